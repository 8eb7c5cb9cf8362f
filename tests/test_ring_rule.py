import pathlib

import klayout.db as kdb
import pytest

from gwarn import draw, guard, rings, views

GARBLED = pathlib.Path(__file__).parent / "cases" / "garbled_stream.bin"
CUT = 170
OFFSET = (guard.TAP_WIDTH - CUT) // 2


def drawn(entry):
    """Layout and top cell of one primitive drawn by the generator."""
    if entry in ("ptap_ring", "ntap_ring", "dnwell_ring"):
        _, layout, _ = views.ring(*next(ring for ring in views.RINGS if ring[0] == entry))
    else:
        _, layout, _ = views.device(*entry)
    return layout, layout.top_cells()[0]


def replace(cell, name, shapes):
    """Put the region shapes in place of the layer name of cell."""
    index = draw.layer(cell.layout(), name)
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def erase(cell, names, where):
    for name in names:
        replace(cell, name, draw.merged(cell, name) - where)


def judged(tmp_path, layout, name="scratch"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return rings.judge(path)


def faults_of(tmp_path, layout):
    return judged(tmp_path, layout)[2]


def tap_side(cell, side):
    """The left or right side of the outermost tap ring, as a region across its whole width."""
    box = draw.merged(cell, "tap").bbox()
    left = box.left if side == "left" else box.right - guard.TAP_WIDTH
    return kdb.Region(kdb.Box(left, box.bottom, left + guard.TAP_WIDTH, box.top))


def bare_gate(implant):
    """One gate of poly over diffusion under implant, with no contacts, in a new layout."""
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "scratch")
    canvas.box("diff", 0, 0, 1000, 420)
    canvas.box("poly", 400, -130, 550, 550)
    canvas.box(implant, -125, -125, 1125, 545)
    return layout, canvas


ISO = ("nfet_01v8_lvt", 0.84, 0.15, 2, True)
NFET = ("nfet_01v8", 1.0, 0.15, 1, False)
PFET = ("pfet_01v8", 1.0, 0.15, 1, False)


@pytest.mark.parametrize("entry", [ISO, NFET, PFET, "ptap_ring", "ntap_ring", "dnwell_ring"], ids=str)
def test_clean_layouts_pass(tmp_path, entry):
    layout, _ = drawn(entry)
    gates, ring_count, faults = judged(tmp_path, layout)
    assert faults == []
    # an isolated device: its body ring, its n-tap ring and its substrate tie
    expected = {ISO: (2, 3), NFET: (1, 1), PFET: (1, 1)}.get(entry, (0, 2 if entry == "dnwell_ring" else 1))
    assert (gates, ring_count) == expected


def test_verdict_lines(tmp_path):
    layout, _ = drawn(ISO)
    layout.write(str(tmp_path / "iso.gds"))
    assert rings.verdict(tmp_path / "iso.gds") == (True, ["iso: pass, 2 gates guarded, 3 rings closed and contacted"])
    layout, _ = drawn("ptap_ring")
    layout.write(str(tmp_path / "lone.gds"))
    assert rings.verdict(tmp_path / "lone.gds") == (True, ["lone: pass, no MOS gate, 1 ring closed and contacted"])


@pytest.mark.parametrize("entry", [NFET, "ptap_ring"], ids=str)
def test_gap_of_one_grid_step_fails(tmp_path, entry):
    layout, cell = drawn(entry)
    box = draw.merged(cell, "tap").bbox()
    middle = (box.left + box.right) // 2
    erase(cell, ["tap"], kdb.Region(kdb.Box(middle, box.bottom, middle + 5, box.bottom + guard.TAP_WIDTH)))
    faults = faults_of(tmp_path, layout)
    assert any("is not a closed ring" in fault for fault in faults)
    if entry == NFET:
        assert any(fault.startswith("nfet at") and "p-tap ring in the substrate" in fault for fault in faults)


@pytest.mark.parametrize("entry, ring_implant, other, device", [
    (NFET, "psdm", "nsdm", "nfet at"),
    (PFET, "nsdm", "psdm", "pfet at"),
], ids=["nfet", "pfet"])
def test_ring_of_wrong_implant_fails(tmp_path, entry, ring_implant, other, device):
    layout, cell = drawn(entry)
    ring = draw.merged(cell, ring_implant)
    erase(cell, [ring_implant], ring)
    replace(cell, other, draw.merged(cell, other) + ring)
    faults = faults_of(tmp_path, layout)
    assert any("neither p-tap outside n-well nor n-tap in n-well" in fault for fault in faults)
    assert any(fault.startswith(device) and "ring" in fault for fault in faults)


def test_nfet_in_n_tap_ring_fails(tmp_path):
    """An nfet guarded by a sound n-tap ring, all of it in one n-well, is an nfet in n-well."""
    layout, canvas = bare_gate("nsdm")
    guard.nwell_guard(canvas, (0, -130, 1000, 550))
    assert faults_of(tmp_path, layout) == ["nfet at (0.475, 0.210) um: lies in n-well"]


@pytest.mark.parametrize("layer_name, words", [
    ("licon", "no licon under local interconnect"),
    ("mcon", "no mcon between local interconnect and metal1"),
    ("li", "no licon under local interconnect"),
])
def test_side_without_contacts_fails(tmp_path, layer_name, words):
    layout, cell = drawn(NFET)
    erase(cell, [layer_name], tap_side(cell, "left"))
    faults = faults_of(tmp_path, layout)
    assert any(words in fault for fault in faults)
    assert any("p-tap ring in the substrate" in fault for fault in faults)


def cut_ring(gap, per_side=3):
    """A p-tap ring whose licons and mcons stand gap apart all round, with its li and met1."""
    pitch = CUT + gap
    size = 2 * OFFSET + CUT + per_side * pitch
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "scratch")
    outer = (0, 0, size, size)
    canvas.ring("tap", outer, guard.TAP_WIDTH)
    canvas.ring("psdm", guard.grow(outer, 125), guard.TAP_WIDTH + 250)
    canvas.ring("li", outer, guard.TAP_WIDTH)
    canvas.ring("met1", outer, guard.TAP_WIDTH)
    steps = [OFFSET + k * pitch for k in range(per_side + 1)]
    places = {(x, y) for x in steps for y in (steps[0], steps[-1])}
    places |= {(x, y) for x in (steps[0], steps[-1]) for y in steps}
    for x, y in places:
        for cut in ("licon", "mcon"):
            canvas.box(cut, x, y, x + CUT, y + CUT)
    return layout


def test_contact_gap_at_limit_passes(tmp_path):
    assert faults_of(tmp_path, cut_ring(rings.CONTACT_SPAN)) == []


def test_contact_gap_past_limit_fails(tmp_path):
    faults = faults_of(tmp_path, cut_ring(rings.CONTACT_SPAN + 5))
    assert len(faults) == 2
    assert "no licon under local interconnect within 0.5 um along 12 stretches" in faults[0]
    assert "no mcon between local interconnect and metal1" in faults[1]


def test_isolated_nfet_without_its_n_tap_ring_fails(tmp_path):
    """Finding 6: the n-tap ring is gone, its n-well and metal stay."""
    layout, cell = drawn(ISO)
    erase(cell, ["tap", "nsdm", "licon", "mcon"], draw.merged(cell, "nwell"))
    faults = faults_of(tmp_path, layout)
    assert len(faults) == 2
    for fault in faults:
        assert fault.startswith("nfet over deep n-well at")
        assert fault.endswith("no closed, contacted n-tap ring in n-well on its deep n-well around it")


def test_isolated_nfet_with_substrate_ring_only_fails(tmp_path):
    layout, cell = drawn(ISO)
    erase(cell, ["tap", "psdm", "licon", "mcon"], draw.merged(cell, "dnwell") - draw.merged(cell, "nwell"))
    outer = draw.Canvas(layout, "substrate_ring", labels=False)
    box = draw.merged(cell, "nwell").bbox()
    guard.ptap_guard(outer, (box.left, box.bottom, box.right, box.top))
    cell.insert(kdb.CellInstArray(outer.cell.cell_index(), kdb.Trans()))
    faults = faults_of(tmp_path, layout)
    assert len(faults) == 2
    assert all(fault.endswith("no closed, contacted p-tap ring on its deep n-well around it") for fault in faults)


def test_pfet_outside_its_ring_fails(tmp_path):
    layout, cell = drawn(PFET)
    well = draw.merged(cell, "nwell").bbox()
    right = well.right + 2000
    cell.shapes(draw.layer(layout, "nwell")).insert(kdb.Box(well.right, well.bottom, right, well.top))
    cell.shapes(draw.layer(layout, "diff")).insert(kdb.Box(right - 1500, 0, right - 500, 420))
    cell.shapes(draw.layer(layout, "poly")).insert(kdb.Box(right - 1075, -130, right - 925, 550))
    cell.shapes(draw.layer(layout, "psdm")).insert(kdb.Box(right - 1625, -125, right - 375, 545))
    faults = faults_of(tmp_path, layout)
    assert faults == [f"pfet at ({(right - 1000) / 1000:.3f}, 0.210) um: "
                      "no closed, contacted n-tap ring in its n-well around it"]


def test_gate_across_n_well_edge_fails(tmp_path):
    layout, cell = drawn(PFET)
    gate = (draw.merged(cell, "poly") & draw.merged(cell, "diff")).bbox()
    erase(cell, ["nwell"], kdb.Region(kdb.Box(gate.left, gate.bottom, gate.center().x, gate.top)))
    faults = faults_of(tmp_path, layout)
    assert any(fault.endswith("crosses the n-well edge") for fault in faults)


def test_pfet_outside_n_well_fails(tmp_path):
    layout, canvas = bare_gate("psdm")
    guard.ptap_guard(canvas, (0, -130, 1000, 550))
    assert faults_of(tmp_path, layout) == ["pfet at (0.475, 0.210) um: lies outside n-well"]


def test_gate_without_implant_fails(tmp_path):
    layout, cell = drawn(NFET)
    replace(cell, "nsdm", kdb.Region())
    assert "gate at" in faults_of(tmp_path, layout)[0]


def test_missing_and_garbled_files_fail(tmp_path):
    passed, lines = rings.verdict(tmp_path / "absent.gds")
    assert not passed and lines[0].startswith("absent: FAIL, no GDS at")
    passed, lines = rings.verdict(GARBLED)
    assert not passed and lines[0].startswith("garbled_stream: FAIL, cannot read")


@pytest.mark.parametrize("order", ["good first", "bad first"])
def test_main_fails_on_any_failure(tmp_path, capsys, order):
    layout, _ = drawn(NFET)
    layout.write(str(tmp_path / "good.gds"))
    paths = [str(tmp_path / "good.gds"), str(tmp_path / "absent.gds")]
    if order == "bad first":
        paths.reverse()
    assert rings.main(paths) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: 1 of 2 layouts pass"


def test_main_passes_and_needs_a_file(tmp_path, capsys):
    layout, _ = drawn(NFET)
    layout.write(str(tmp_path / "good.gds"))
    assert rings.main([str(tmp_path / "good.gds")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: 1 of 1 layouts pass"
    assert rings.main([]) == 2


@pytest.mark.parametrize("sides, first_x", [(["left"], -1.035), (["right"], 1.235), (["right", "left"], -1.035)])
def test_first_bare_stretch_is_leftmost(tmp_path, sides, first_x):
    layout, cell = drawn(NFET)
    for side in sides:
        erase(cell, ["licon"], tap_side(cell, side))
    fault = faults_of(tmp_path, layout)[0]
    assert f"along {len(sides)} stretch" in fault
    assert f"the first at ({first_x:.3f}," in fault
