import math
import pathlib
import re

import klayout.db as kdb
import pytest

from gwarn import rectifier, views
from gwarn.tech import LAYERS
from measure import corners, runs, tubs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAGE = (CASES / "dickson_stage_extracted.spice").read_text()
STAGE_RC = (ROOT / "tests" / "fixtures" / "dickson_stage_rc.spice").read_text()
CARD = tubs.card_text()
PARAMETERS = tubs.card(CARD)
BOLTZMANN_Q = 8.617333262e-5


@pytest.fixture(scope="module")
def stage_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage")
    views.save(folder, *views.stage(rectifier.read()))
    return folder / "gds" / "dickson_stage.gds"


def card_number(key):
    return float(PARAMETERS[key])


def tub_deck(lines, temperature):
    """The tub on its own at a temperature, with the two process parameters that the card reads."""
    return "\n".join(["* tub alone", ".param sw_pw_dnw_cj = 3.824e-4", ".param sw_func_pw_dnw_cj = 1",
                      f".temp {temperature}", tubs.subcircuit(PARAMETERS), *lines, ".end", ""])


# the tubs of a Dickson stage and their nets
def test_stage_tubs_named_as_the_extracted_netlist_names_them(stage_gds):
    found = tubs.read(stage_gds, STAGE, "dickson_stage")
    assert sorted((tub.pwell, tub.deep) for tub in found) == [("IN", "ISO"), ("p", "ISO")]
    # Magic's own p-well of each tub, 2408616 and 6210 in the 5 nm units of its .ext file
    for tub in found:
        assert tub.area_um2 == pytest.approx(2408616 * 0.005 ** 2, rel=1e-6, abs=0)
        assert tub.perimeter_um == pytest.approx(6210 * 0.005, rel=1e-6, abs=0)


def magic_capacitance(text, first, second):
    """Magic's capacitance in F between the pieces of two nets of a netlist."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw"):
            if {tubs.base(words[1]), tubs.base(words[2])} == {first, second}:
                total += float(words[3])
    return total


def test_added_tubs_sit_inside_the_cell(stage_gds):
    text, found = tubs.carried(stage_gds, STAGE, "dickson_stage")
    body = text[text.index(".subckt dickson_stage"):text.index(".ends dickson_stage")]
    placed = re.findall(r"^Xtub\d+ (\S+) (\S+) gwarn_tub area=(\S+) perim=(\S+)$", body, re.MULTILINE)
    assert sorted(line[:2] for line in placed) == [("IN", "ISO"), ("p", "ISO")]
    assert text.index(".subckt gwarn_tub") < text.index(".subckt dickson_stage")


# on C only and on the pieces where signoff put Magic's capacitance on R and C
@pytest.mark.parametrize("netlist", [STAGE, STAGE_RC], ids=["c", "rc"])
def test_overlap_comes_off_magic_capacitors_between_the_tub_nets(stage_gds, netlist):
    text, found = tubs.carried(stage_gds, netlist, "dickson_stage")
    overlap = found[0].area_um2 * 0.12e-15
    for pwell in ("IN", "p"):
        before, after = magic_capacitance(netlist, pwell, "ISO"), magic_capacitance(text, pwell, "ISO")
        assert before - after == pytest.approx(overlap, rel=1e-4, abs=0)
    for pair in (("RF", "p"), ("GND", "OUT")):
        assert magic_capacitance(text, *pair) == pytest.approx(magic_capacitance(netlist, *pair), rel=1e-6)


def test_tubs_in_either_order_give_one_netlist():
    small = tubs.Tub((0.0, 0.0), 10.0, 20.0, "a", "deep")
    large = tubs.Tub((0.0, 50.0), 60.0, 31.0, "b", "deep")
    text = ".subckt cell a b deep\nR1 a b 1\nC1 a deep 10f\nC2 deep b 20f\n.ends cell\n"
    one = tubs.added(text, "cell", [small, large], PARAMETERS, 0.12e-15)
    other = tubs.added(text, "cell", [large, small], PARAMETERS, 0.12e-15)
    assert one == other
    assert "Xtub1 a deep gwarn_tub area=10 perim=20" in one
    assert "Xtub2 b deep gwarn_tub area=60 perim=31" in one
    assert "C1 a deep 8.800000e-15" in one
    assert "C2 deep b 1.280000e-14" in one


def test_overlap_larger_than_magic_capacitance_fails():
    tub = tubs.Tub((0.0, 0.0), 60.0, 31.0, "a", "deep")
    # 60 um2 carry 7.2 fF of overlap, just past the 7.1 fF that Magic holds
    text = ".subckt cell a deep\nC1 a deep 7.1f\n.ends cell\n"
    with pytest.raises(tubs.TubError, match="hold 7.100 fF, less than the overlap of 7.200 fF"):
        tubs.added(text, "cell", [tub], PARAMETERS, 0.12e-15)
    assert "C1 a deep 1.000000e-16" in tubs.added(text.replace("7.1f", "7.3f"), "cell", [tub], PARAMETERS, 0.12e-15)


# the tubs on an R and C netlist, whose nets are split into pieces
def test_split_stage_tubs_on_the_bodies_inside_them(stage_gds):
    found = tubs.read(stage_gds, STAGE_RC, "dickson_stage")
    assert sorted((tub.pwell, tub.deep) for tub in found) == [("IN", "ISO"), ("p", "ISO")]
    for tub in found:
        # eight fingers a device, each with its own body piece; no piece of ISO lies in the tub
        bodies = [body for body, _ in tub.pieces]
        assert len(bodies) == 8 == len(set(bodies))
        assert all(tubs.base(body) == tub.pwell and "__" in body for body in bodies)
        assert {deep for _, deep in tub.pieces} == {"ISO"}
        assert tub.area_um2 == pytest.approx(2408616 * 0.005 ** 2, rel=1e-6, abs=0)
    # the body pieces of the two tubs are those of the devices that the layout puts there
    bodies = {tub.pwell: {body for body, _ in tub.pieces} for tub in found}
    body_pins = {}
    for line in STAGE_RC.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and "nfet" in words[5]:
            body_pins.setdefault(tubs.base(words[4]), set()).add(words[4])
    assert bodies == body_pins


def test_split_tub_shares_its_area_over_its_pieces(stage_gds):
    text, found = tubs.carried(stage_gds, STAGE_RC, "dickson_stage")
    placed = re.findall(r"^Xtub\d+ (\S+) (\S+) gwarn_tub area=(\S+) perim=(\S+)$", text, re.MULTILINE)
    assert len(placed) == 16
    for tub in found:
        mine = [(float(area), float(perim)) for body, deep, area, perim in placed if tubs.base(body) == tub.pwell]
        assert sum(area for area, _ in mine) == pytest.approx(tub.area_um2, rel=1e-5)
        assert sum(perim for _, perim in mine) == pytest.approx(tub.perimeter_um, rel=1e-5)
        assert len({area for area, _ in mine}) == 1


def square_tub():
    """A tub of 10 um by 10 um at the origin, as measure.tubs.extracted gives it."""
    return {"where": (5.0, 5.0), "shape": kdb.Polygon(kdb.Box(0, 0, 2000, 2000))}


def plain(node):
    return tubs.base(node)


def test_split_tie_on_a_device_inside_the_tub_before_the_named_piece():
    inside = {"X1": kdb.Point(1000, 1000), "X2": kdb.Point(1500, 500), "X3": kdb.Point(5000, 5000)}
    pins = {"X1": ["b__t1", "b__t2", "deep__t9", "b__t3"], "X2": ["b__t4", "b__t4", "b__t5", "b__t6"],
            "X3": ["deep__t1", "c__t1", "c__t2", "c__t3"]}
    named = {"pwell": "b", "deep": "deep"}
    found = tubs.pieces_of(square_tub(), named, pins, plain, inside, {"deep", "b"})
    assert found == (("b__t3", "deep__t9"), ("b__t6", "deep__t9"))
    pins["X1"][2] = "b__t7"
    found = tubs.pieces_of(square_tub(), named, pins, plain, inside, {"deep", "b"})
    assert found == (("b__t3", "deep"), ("b__t6", "deep"))


@pytest.mark.parametrize("body, nodes, words", [
    ("c__t3", {"deep"}, "X1 lies in the tub at \\(5.000, 5.000\\) um, but its body c__t3 is on no piece of its p-well b"),
    ("b__t3", {"b"}, "holds no piece of its tie deep, and the netlist has no piece named deep"),
])
def test_split_tub_that_matches_no_piece_fails(body, nodes, words):
    inside = {"X1": kdb.Point(1000, 1000)}
    pins = {"X1": ["b__t1", "b__t2", "b__t4", body]}
    with pytest.raises(tubs.TubError, match=words):
        tubs.pieces_of(square_tub(), {"pwell": "b", "deep": "deep"}, pins, plain, inside, nodes)


def test_split_tub_with_no_device_inside_fails():
    inside = {"X1": kdb.Point(5000, 5000)}
    pins = {"X1": ["b__t1", "b__t2", "b__t4", "b__t5"]}
    with pytest.raises(tubs.TubError, match="holds no device whose body is a piece of b"):
        tubs.pieces_of(square_tub(), {"pwell": "b", "deep": "deep"}, pins, plain, inside, {"deep"})


def test_signoff_ground_paths_are_accepted(stage_gds):
    text = STAGE_RC.replace(".ends dickson_stage", "Rfloat0 RF__label8xt0 0 1e15\nRsubstrate untied_substrate 0 1m\n"
                                                   ".ends dickson_stage")
    assert len(tubs.read(stage_gds, text, "dickson_stage")) == 2


@pytest.mark.parametrize("extra, words", [
    ("Rw9999 p__w_3526_314t32 OUT__label5xt0 1", "wiring resistor Rw9999 joins two nets, p__w_3526_314t32 and "
                                                 "OUT__label5xt0"),
    ("Rfloat0 RF__label8xt0 OUT 1e15", "resistor Rfloat0 joins RF__label8xt0 to OUT, not to ground"),
    ("R5 p OUT 1k", "R element"),
])
def test_split_netlist_with_a_foreign_resistor_fails(stage_gds, extra, words):
    text = STAGE_RC.replace(".ends dickson_stage", f"{extra}\n.ends dickson_stage")
    with pytest.raises(tubs.TubError, match=words):
        tubs.read(stage_gds, text, "dickson_stage")


def test_split_piece_on_no_net_of_the_layout_fails(stage_gds):
    # one finger's body moved to a piece whose net the layout does not have
    line = next(line for line in STAGE_RC.splitlines()
                if line.startswith("X") and "nfet" in line and line.split()[4].startswith("p__"))
    words = line.split()
    edited = STAGE_RC.replace(line, " ".join([*words[:4], "stray__w_1_1t0", *words[5:]]))
    with pytest.raises(tubs.TubError, match="do not match"):
        tubs.read(stage_gds, edited, "dickson_stage")


def test_split_tub_without_a_tie_piece_fails(stage_gds):
    # the tie's named piece renamed, so ISO has no piece in the tubs and none of its own name
    lines = []
    for line in STAGE_RC.splitlines():
        words = line.split()
        if words and not line.startswith((".", "*")):
            words = [words[0]] + ["ISO__moved" if word == "ISO" else word for word in words[1:]]
            line = " ".join(words)
        lines.append(line)
    with pytest.raises(tubs.TubError, match="holds no piece of its tie ISO, and the netlist has no piece named ISO"):
        tubs.read(stage_gds, "\n".join(lines) + "\n", "dickson_stage")


# tubs that cannot be added
def two_bodies_gds(folder):
    """Two isolated devices side by side under one deep n-well, each body its own net."""
    layout = kdb.Layout()
    for k in range(2):
        name, drawn, _ = views.device("nfet_01v8_lvt", 0.84, 0.15, 2, isolated=True)
        path = folder / f"device{k}.gds"
        drawn.write(str(path))
        layout.read(str(path))
    cells = [cell for cell in layout.each_cell() if cell.name == name]
    top = layout.create_cell("two")
    width = cells[0].bbox().width()
    top.insert(kdb.CellInstArray(cells[0].cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(cells[0].cell_index(), kdb.Trans(width + 2000, 0)))
    top.shapes(layout.layer(*LAYERS["dnwell"])).insert(top.bbox())
    path = folder / "two.gds"
    layout.write(str(path))
    return path


def test_tub_with_two_bodies_fails(tmp_path):
    path = two_bodies_gds(tmp_path)
    with pytest.raises(tubs.TubError, match="nets, not one body"):
        tubs.extracted(path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(tubs.TubError, match="no GDS"):
        tubs.read(tmp_path / "missing.gds", STAGE, "dickson_stage")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((CASES / "garbled_stream.bin").read_bytes())
    with pytest.raises(tubs.TubError, match="cannot read"):
        tubs.read(path, STAGE, "dickson_stage")


@pytest.mark.parametrize("text, words", [
    ((CASES / "garbled_stream.bin").read_bytes().decode("latin-1"), "extracted netlist"),
    (STAGE.replace(".ends dickson_stage", ""), "extracted netlist"),
    (STAGE.replace(" p p p sky130", " p q p sky130"), "do not match"),
    (STAGE.replace("Cw0 GND ISO", "Lw0 GND ISO"), "L element"),
])
def test_garbled_netlist_fails(stage_gds, text, words):
    with pytest.raises(tubs.TubError, match=words):
        tubs.carried(stage_gds, text, "dickson_stage")


def test_netlist_of_another_cell_fails(stage_gds):
    other = (CASES / "extracted_standin.spice").read_text()
    with pytest.raises(tubs.TubError):
        tubs.read(stage_gds, other, "rectifier")


def in_card(old, new):
    """The kit's models with one edit inside the pw2dn card, past the _defet card that precedes it."""
    start = CARD.index(f".subckt  {tubs.CARD} a c")
    return CARD[:start] + CARD[start:].replace(old, new, 1)


@pytest.mark.parametrize("old, new, words", [
    ("+ rs = {900*1e-12}\n", "", "series resistance"),
    ("+ rs = {900*1e-12}", "+ rs = {900*1e-6}", "series resistance"),
    ("+ mjsw = 0.23357\n", "", "no mjsw"),
    (f".subckt  {tubs.CARD} a c", ".subckt  other a c", "no subcircuit"),
])
def test_card_without_its_lines_fails(old, new, words):
    edited = in_card(old, new)
    assert edited != CARD
    with pytest.raises(tubs.TubError, match=words):
        tubs.card(edited)


def test_another_card_is_read_by_its_name_and_checked_alike():
    name = "sky130_fd_pr__model__parasitic__diode_ps2dn"
    assert tubs.card(CARD, name)["mj"] == "0.49"
    start = CARD.index(f".subckt  {name} a c")
    edited = CARD[:start] + CARD[start:].replace("+ rs = {900*1e-12}", "+ rs = {900*1e-6}", 1)
    with pytest.raises(tubs.TubError, match="ps2dn card's series resistance"):
        tubs.card(edited, name)
    assert tubs.card(edited)["mj"] == PARAMETERS["mj"]
    with pytest.raises(tubs.TubError, match="no subcircuit"):
        tubs.card(CARD, "sky130_fd_pr__model__parasitic__diode_nokit")


def test_mended_card_changes_only_capacitance_and_resistance():
    model = tubs.forward_model(PARAMETERS)
    assert "+ rs = 900\n" in model and "+ cj = 0\n" in model and "+ cjsw = 0\n" in model
    for key in ("js", "jsw", "n", "ik", "bv", "eg", "xti"):
        assert f"+ {key} = {PARAMETERS[key]}" in model


# the added current and capacitance against formulas from the card's own parameters
def hand_current(area, perimeter, voltage, temperature):
    """The card's diode law at its reference temperature, where no temperature term acts."""
    thermal = BOLTZMANN_Q * (temperature + 273.15)
    saturation = card_number("js") * area + card_number("jsw") * perimeter
    return saturation * (math.exp(voltage / (card_number("n") * thermal)) - 1)


def hand_capacitance(area, perimeter, voltage):
    """Area and sidewall terms at 27 C, each held at half its built-in potential above it."""
    cj, cjsw = 3.824e-4 * 1e-12, 3.743e-10 * 1e-6
    pb, php = card_number("pb"), card_number("php")
    bottom = area * cj * (1 - min(voltage, 0.5 * pb) / pb) ** -card_number("mj")
    side = perimeter * cjsw * (1 - min(voltage, 0.5 * php) / php) ** -card_number("mjsw")
    return bottom + side


def test_added_current_at_one_forward_bias():
    # 200 um2 and 20 um make a swap of area and perimeter cost 43 %; the deep n-well's source
    # carries none of the current, which the vertical pnp sends to ground
    deck = tub_deck(["Vbias a 0 0.55", "Vdeep deep 0 0", "Xtub a deep gwarn_tub area=200 perim=20",
                     ".control", "op", "print -i(vbias) i(vdeep)", ".endc"], 30)
    printed = runs.batch(deck)
    found = float(re.search(r"-i\(vbias\) = (\S+)", printed).group(1))
    assert abs(float(re.search(r"i\(vdeep\) = (\S+)", printed).group(1))) < 1e-3 * found
    assert found == pytest.approx(hand_current(200, 20, 0.55, 30), rel=0.02, abs=0)
    assert found != pytest.approx(hand_current(20, 200, 0.55, 30), rel=0.3, abs=0)
    assert found != pytest.approx(2 * hand_current(200, 20, 0.55, 30), rel=0.3, abs=0)


@pytest.mark.parametrize("voltage", [0.0, -2.0, 0.4])
def test_added_capacitance_at_a_bias(voltage):
    # 10 um2 and 100 um: at -2 V a swap of area and perimeter costs 9 %
    deck = tub_deck([f"Vbias a 0 dc {voltage} ac 1", "Xtub a 0 gwarn_tub area=10 perim=100",
                     ".control", "ac lin 1 1meg 1meg", "let c = imag(-i(vbias)) / (2 * pi * 1e6)", "print c",
                     ".endc"], 27)
    found = float(re.search(r"^c = (\S+)", runs.batch(deck), re.MULTILINE).group(1))
    assert found == pytest.approx(hand_capacitance(10, 100, voltage), rel=0.005, abs=0)
    if voltage < 0:
        assert found != pytest.approx(hand_capacitance(100, 10, voltage), rel=0.05, abs=0)


def test_capacitance_follows_the_card_in_reverse_bias_at_every_corner():
    lines = []
    for name in ("tt", "ss_cold", "ff_hot"):
        deck = "\n".join(["* tub against the card", corners.header(name), tubs.subcircuit(PARAMETERS),
                          "Vbias a 0 dc -1 ac 1", "Xtub a 0 gwarn_tub area=60 perim=31",
                          "Vcard c 0 dc -1 ac 1", f"Xcard c 0 {tubs.CARD} area=60 perim=31",
                          ".control", "ac lin 1 1meg 1meg", "let ratio = imag(i(vbias)) / imag(i(vcard))",
                          "print ratio", ".endc", ".end", ""])
        ratio = float(re.search(r"^ratio = (\S+)", runs.batch(deck), re.MULTILINE).group(1))
        lines.append((name, ratio))
    for name, ratio in lines:
        assert ratio == pytest.approx(1.0, abs=1e-3), name


def test_zero_bias_against_the_card_at_tt():
    # at tt the card's process parameters give 3.824e-4 pF/um2 and 3.743e-10 F/m; a factor of 2
    # or a lost perimeter term lies far outside 0.5 %
    per_area, per_edge = tubs.zero_bias("tt")
    assert per_area == pytest.approx(3.824e-16, rel=0.005, abs=0)
    assert per_edge == pytest.approx(3.743e-16, rel=0.005, abs=0)


@pytest.mark.parametrize("printed, words", [
    ("ca = 3.8e-14\n", "cb 0 times"),
    ("ca = 3.8e-14\ncb = 7.6e-14\ncb = 7.6e-14\n", "cb 2 times"),
    ("ca = 3.8e-14\ncb = 7.6e-1A\n", "printed cb as"),
    ("ca = 7.6e-14\ncb = 3.8e-14\n", "with perimeter"),
])
def test_garbled_zero_bias_run_fails(printed, words):
    with pytest.raises(tubs.TubError, match=words):
        tubs.zero_bias_figures(printed)


def test_zero_bias_figures_per_area_and_per_edge():
    assert tubs.zero_bias_figures("ca = 3.8e-14\ncb = 7.6e-14\n") == (pytest.approx(3.8e-16), pytest.approx(3.8e-16))
    assert tubs.zero_bias_figures("ca = 2e-14\ncb = 8e-14\n") == (pytest.approx(2e-16), pytest.approx(6e-16))


def test_magic_overlap_from_its_technology():
    assert tubs.magic_overlap() == pytest.approx(0.12e-15)


def test_magic_technology_without_the_overlap_fails(tmp_path):
    (tmp_path / "magic").mkdir()
    (tmp_path / "magic" / "sky130A.tech").write_text("defaultareacap dnwell dwell 120\n")
    with pytest.raises(tubs.TubError, match="no overlap"):
        tubs.magic_overlap(tmp_path)
