import pathlib
import tomllib

import pytest

from gwarn import draw, mos, rectifier, views
from gwarn.tech import LAYERS, RuleError


def build(tmp_path, *entry):
    name, layout, reference = views.device(*entry)
    views.save(tmp_path, name, layout, reference)
    return tmp_path / "gds" / f"{name}.gds", reference


# bad input refused with value and limit named
@pytest.mark.parametrize("device, w, l, fingers, words", [
    ("nfet_01v8_lvt", 0.415, 0.15, 1, ["0.415", "0.42"]),
    ("nfet_01v8_lvt", 0.83, 0.15, 2, ["0.415", "0.42"]),
    ("nfet_01v8", 1.0, 0.145, 1, ["0.145", "0.15"]),
    ("pfet_01v8_lvt", 1.0, 0.345, 1, ["0.345", "0.35"]),
    ("pfet_01v8", 1.0, 0.145, 1, ["0.145", "0.15"]),
    ("nfet_01v8", 1.0, 0.15, 0, ["0", "minimum 1"]),
    ("nfet_01v8", 1.0, 0.15, -2, ["-2", "minimum 1"]),
    ("nfet_01v8", 1.0, 0.15, 65, ["65", "64"]),
    ("nfet_01v8", 1.0, 0.15, 1.0, ["1.0", "whole number"]),
    ("nokit", 1.0, 0.15, 1, ["nokit"]),
    ("nfet_01v8", 1.003, 0.15, 1, ["1.003", "5 nm grid"]),
    ("nfet_01v8", 1.0, 0.152, 1, ["0.152", "5 nm grid"]),
    ("nfet_01v8", 1.0, 0.15, 3, ["1.0", "3 fingers"]),
    ("nfet_01v8", 2.505, 0.15, 5, ["0.501", "5 nm grid"]),
    ("nfet_01v8", 100.005, 0.15, 1, ["100.005", "100"]),
    ("nfet_01v8", 1.0, 20.005, 1, ["20.005", "20"]),
])
def test_refused(refused, device, w, l, fingers, words):
    refused(views.device, (device, w, l, fingers), words)


def test_pfet_cannot_be_isolated(tmp_path):
    with pytest.raises(RuleError, match="only an nfet"):
        build(tmp_path, "pfet_01v8", 1.0, 0.15, 1, True)


# values at each limit are drawn
@pytest.mark.parametrize("device, w, l, fingers", [
    ("nfet_01v8_lvt", 0.42, 0.15, 1),
    ("nfet_01v8_lvt", 0.84, 0.15, 2),
    ("pfet_01v8_lvt", 0.42, 0.35, 1),
    ("nfet_01v8", 1.0, 20.0, 1),
    ("nfet_01v8", 100.0, 0.15, 1),
])
def test_limit_accepted(tmp_path, device, w, l, fingers):
    path, _ = build(tmp_path, device, w, l, fingers)
    assert path.is_file()


def test_reference_netlist_from_parameters(tmp_path):
    _, reference = build(tmp_path, "nfet_01v8_lvt", 30.0, 0.15, 6, True)
    devices = [line for line in reference.splitlines() if line.startswith("X")]
    assert len(devices) == 6
    assert all(line.endswith("sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15") for line in devices)
    assert ".subckt nfet_01v8_lvt_iso_w30_l0p15_f6 D G S B ISO SUB\n" in reference


def test_substrate_tie_only_where_the_cell_ties_the_substrate_itself():
    # the tie is a p-tap ring on SUB outside the n-well ring; a Dickson diode has none, since
    # its stage's ring on GND ties the substrate
    tied, _ = mos.draw_device(draw.new_layout(), "nfet_01v8_lvt", 0.84, 0.15, 2, isolated=True)
    bare, reference = mos.draw_device(draw.new_layout(), "nfet_01v8_lvt", 0.84, 0.15, 2, isolated=True,
                                      substrate=False)
    assert "SUB" in tied.ports and "SUB" not in bare.ports
    assert ".subckt nfet_01v8_lvt_iso_w0p84_l0p15_f2 D G S B ISO\n" in reference
    well = tied.cell.bbox_per_layer(tied.layout.layer(*LAYERS["nwell"]))
    (_, sub), = tied.ports["SUB"]
    assert sub[1] < well.bottom
    _, plain = mos.draw_device(draw.new_layout(), "nfet_01v8_lvt", 0.84, 0.15, 2)
    assert " SUB" not in plain


def test_canvas_refuses_off_grid_box():
    canvas = draw.Canvas(draw.new_layout(), "scratch")
    with pytest.raises(AssertionError, match="off grid"):
        canvas.box("met1", 0, 0, 142, 300)


def test_signoff_lists_every_view():
    folder = pathlib.Path(__file__).parent.parent / "signoff"
    with open(folder / "primitives.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    for name in ("rectifier", "wakeup"):
        with open(folder / f"{name}.toml", "rb") as handle:
            listed += [cell["name"] for cell in tomllib.load(handle).get("cell", []) if cell.get("layout")]
    assert listed == [name for name, _, _ in views.cells(rectifier.read())]


# a diode's gate contacted above every finger, under a drain bus that spans them all
def poly_contacts(cell, layout):
    licon = draw.merged(cell, "licon")
    poly = draw.merged(cell, "poly")
    return (licon & poly).count(), (draw.merged(cell, "mcon") & licon & poly).count()


@pytest.mark.parametrize("fingers", [1, 8])
def test_diode_gate_contacted_above_every_finger(fingers):
    layout = draw.new_layout()
    diode, _ = mos.draw_device(layout, "nfet_01v8_lvt", 5.0 * fingers, 0.3, fingers, cell_name="diode",
                               isolated=True, labels=False, substrate=False, diode=True)
    plain, _ = mos.draw_device(layout, "nfet_01v8_lvt", 5.0 * fingers, 0.3, fingers, cell_name="plain",
                               isolated=True, labels=False, substrate=False)
    # the gate pad's own contact, and one more above each finger in the diode
    assert poly_contacts(plain.cell, layout) == (1, 1)
    assert poly_contacts(diode.cell, layout) == (fingers + 1, fingers + 1)
    (_, drain), = diode.ports["D"]
    for cut in (draw.merged(diode.cell, "mcon") & draw.merged(diode.cell, "poly")).each():
        box = cut.bbox()
        if box.left >= 0:
            assert drain[0] <= box.left and box.right <= drain[2]
            assert drain[1] <= box.bottom and box.top <= drain[3]
