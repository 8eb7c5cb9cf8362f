import math
import re

import pytest

from gwarn import dickson
from measure import corners, runs, tubs
from study import netlists

RATIOS = {"pw": 0.98, "ps": 10.5}


def test_typed_rectifier_has_isolated_diodes_and_drawn_junctions():
    text = netlists.typed(3, 20.0, 0.15, 4)
    assert text.startswith(netlists.TITLE + "\n")
    devices = re.findall(r"^X([AB]\d) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4",
                         text, re.MULTILINE)
    assert len(devices) == 6
    for label, drain, gate, source, body in devices:
        assert drain == gate == body != source
        assert re.search(rf"^XJ{label} {drain} OUT gwarn_tub area=", text, re.MULTILINE)
        assert re.search(rf"^XD{label} GND OUT study_deep area=", text, re.MULTILINE)
    chain = [(drain, source) for _, drain, _, source, _ in devices]
    assert chain == [("GND", "P1"), ("P1", "O1"), ("O1", "P2"), ("P2", "O2"), ("O2", "P3"), ("P3", "OUT")]
    assert len(re.findall(r"^XCP\d_\d RF P\d ", text, re.MULTILINE)) == 12


def test_junction_area_comes_from_the_drawn_tub():
    area, perimeter = dickson.tub(40.0, 0.15, 8)
    deep_area, deep_perimeter = dickson.deep_nwell(40.0, 0.15, 8)
    # the pump node's sizing still carries each perimeter as extra area
    assert netlists.equivalent_areas(40.0, 0.15, RATIOS) == pytest.approx(
        (area + 0.98 * perimeter, deep_area + 10.5 * deep_perimeter))
    text = netlists.typed(2, 40.0, 0.15, 6)
    assert f"gwarn_tub area={area:.6g} perim={perimeter:.6g}\n" in text
    assert f"study_deep area={deep_area:.6g} perim={deep_perimeter:.6g}\n" in text


def test_pump_units_just_past_the_ratio():
    unit = 250.0
    for units in (2, 4, 6):
        node = units * unit / netlists.PUMP_RATIO - netlists.bottom_plate_ff(units)
        assert netlists.pump_units(node, unit) == units
        assert netlists.pump_units(node * 1.001, unit) == units + 2


def test_odd_array_refused():
    with pytest.raises(ValueError, match="3 units"):
        netlists.array_shape(3)


def test_fingers_of_five_micron():
    assert [netlists.fingers(w) for w in (5.0, 10.0, 20.0, 40.0, 80.0)] == [1, 2, 4, 8, 16]


# the other kinds of diode


def devices_of(text, model="nfet_01v8_lvt"):
    return re.findall(rf"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__{model} ", text, re.MULTILINE)


def test_substrate_bodies_reach_ground_through_their_sense_sources():
    text = netlists.typed(2, 20.0, 0.3, 4, "substrate")
    devices = devices_of(text)
    assert len(devices) == 4 and "gwarn_tub" not in text and "study_deep" not in text
    for label, drain, gate, _, body in devices:
        assert drain == gate and body == f"S{label}"
        assert re.search(rf"^VB{label} S{label} GND 0$", text, re.MULTILINE)


def test_pfet_source_on_the_anode_and_well_on_the_cathode():
    text = netlists.typed(2, 20.0, 0.35, 4, "pfet")
    devices = devices_of(text, "pfet_01v8_lvt")
    chain = [(source, drain) for _, drain, _, source, _ in devices]
    assert chain == [("GND", "P1"), ("P1", "O1"), ("O1", "P2"), ("P2", "OUT")]
    for label, drain, gate, _, body in devices:
        assert drain == gate == body
        assert re.search(rf"^XW{label} GND {drain} study_well area=\S+ perim=\S+$", text, re.MULTILINE)


def test_compensated_gates_take_a_fraction_of_the_next_node():
    text = netlists.typed(2, 40.0, 0.3, 6, "compensated")
    gates = {label: gate for label, _, gate, _, _ in devices_of(text)}
    assert gates == {"A1": "GA1", "B1": "GB1", "A2": "GA2", "B2": "P2"}
    dividers = re.findall(r"^XR(\S+)[ab] (\S+) (\S+) GND \S+ l=(\S+)$", text, re.MULTILINE)
    spans = {}
    for label, low, high, length in dividers:
        spans.setdefault(label, []).append((low, high, float(length)))
    assert spans["A1"] == [("GND", "GA1", 2700.0), ("GA1", "O1", 2700.0)]
    assert spans["B1"] == [("P1", "GB1", 2700.0), ("GB1", "P2", 2700.0)]
    assert spans["A2"] == [("O1", "GA2", 2700.0), ("GA2", "OUT", 2700.0)]
    assert len(re.findall(r"^XCGA1_\d GND GA1 ", text, re.MULTILINE)) == 6


def test_auxiliary_stage_carries_only_the_top_second_tub():
    text = netlists.typed(3, 20.0, 0.3, 4, "auxiliary")
    found = dict(re.findall(r"^XJ(\S+) \S+ (\S+) gwarn_tub", text, re.MULTILINE))
    assert found == {"A1": "OUT", "B1": "OUT", "A2": "OUT", "B2": "OUT", "A3": "OUT", "B3": "AUX",
                    "AX": "AUX", "BX": "AUX"}
    assert re.search(r"^XBX PX PX AUX PX sky130_fd_pr__nfet_01v8_lvt W=5 ", text, re.MULTILINE)
    assert netlists.probes(3, "auxiliary")[-2:] == ["i(v.xrect.xjax.vjunction)", "i(v.xrect.xjbx.vjunction)"]


def test_extra_pump_and_output_capacitance_name_the_cell_apart():
    text = netlists.typed(2, 40.0, 0.3, 6, extra_pump_ff=10.0, output_units=4)
    assert ".subckt rect_n2_w40_l0p3_px10_co4 RF OUT GND" in text
    assert re.findall(r"^CXP\d (\S+) GND 10f$", text, re.MULTILINE) == ["P1", "P2"]
    assert len(re.findall(r"^XCO_\d OUT GND ", text, re.MULTILINE)) == 4


def test_probes_of_top_stage_and_of_all():
    assert netlists.probes(3, "substrate") == ["i(v.xrect.vba3)", "i(v.xrect.vbb3)"]
    assert len(netlists.probes(3, "pfet", top=False)) == 6
    assert netlists.probes(2, "pfet") == ["-i(v.xrect.xwa2.vjunction)", "-i(v.xrect.xwb2.vjunction)"]
    assert netlists.probes(2) == ["i(v.xrect.xja2.vjunction)", "i(v.xrect.xjb2.vjunction)"]


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="no kind"):
        netlists.name(2, 40.0, 0.3, "nokit")


def test_sizing_reads_a_point_and_refuses_one_it_lacks(tmp_path):
    (tmp_path / "sizes.csv").write_text(
        "# written for this test\nwidth_um,length_um,fingers,node_ff,bottom_plate_ff,unit_ff,units,pump_ratio\n"
        "40.0,0.3,8,110.81,22.95,258.68,6,11.60\n40.0,0.15,8,92.89,22.95,250.00,8,13.40\n")
    assert netlists.sizing(40, 0.3, folder=tmp_path) == {"units": 6, "unit_ff": 258.68}
    assert netlists.sizing(40.0, 0.15, "auxiliary", tmp_path) == {"units": 8, "unit_ff": 250.0}
    with pytest.raises(KeyError):
        netlists.sizing(20, 0.3, folder=tmp_path)
    with pytest.raises(FileNotFoundError):
        netlists.sizing(40, 0.3, "pfet", tmp_path)
    (tmp_path / "sizes.csv").write_text("width_um,length_um,unit_ff,units\n40.0,0.3,258.68,six\n")
    with pytest.raises(ValueError):
        netlists.sizing(40, 0.3, folder=tmp_path)


# the junctions that the study carries, by the tubs' method of the benches
def junction_deck(corner, lines):
    return "\n".join(["* study junctions", corners.header(corner), netlists.junction_subcircuits(), *lines,
                       ".end", ""])


def test_only_the_tub_sends_its_current_to_the_substrate():
    text = netlists.junction_subcircuits()
    parts = {block.split()[0]: block for block in text.split(".subckt ")[1:]}
    assert set(parts) == {tubs.SUBCIRCUIT, netlists.DEEP, netlists.WELL}
    assert "Fsubstrate" in parts[tubs.SUBCIRCUIT]
    assert "Fsubstrate" not in parts[netlists.DEEP] and "Fsubstrate" not in parts[netlists.WELL]
    assert "+ rs = 900\n" in parts[netlists.DEEP] and "+ rs = 900\n" in parts[netlists.WELL]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_deep_and_well_capacitance_follow_their_cards_in_reverse_bias(corner):
    # 100 um2 and 40 um, the deep n-well of a main diode, at 1 V of reverse bias
    lines = []
    for name, card in (("deep", netlists.PS2DN), ("well", netlists.PD2NW)):
        carried = netlists.DEEP if name == "deep" else netlists.WELL
        lines += [f"V{name} {name} 0 dc 1 ac 1", f"X{name} 0 {name} {carried} area=100 perim=40",
                  f"V{name}card {name}card 0 dc 1 ac 1", f"X{name}card 0 {name}card {card} area=100 perim=40"]
    lines += [".control", "ac lin 1 1meg 1meg", "let deep = imag(i(vdeep)) / imag(i(vdeepcard))",
              "let well = imag(i(vwell)) / imag(i(vwellcard))", "print deep well", ".endc"]
    printed = runs.batch(junction_deck(corner, lines))
    for name in ("deep", "well"):
        ratio = float(re.search(rf"^{name} = (\S+)", printed, re.MULTILINE).group(1))
        assert ratio == pytest.approx(1.0, abs=1e-3), name


def test_forward_well_gives_the_chain_current_by_the_diode_law():
    # a pfet's n-well 0.45 V below the substrate at the card's reference temperature: current
    # flows from the substrate into the chain, so the probe's loss is negative
    parameters = tubs.card(tubs.card_text(), netlists.PD2NW)
    thermal = 8.617333262e-5 * (30 + 273.15)
    hand = (float(parameters["js"]) * 200 + float(parameters["jsw"]) * 60) * (
        math.exp(0.45 / (float(parameters["n"]) * thermal)) - 1)
    lines = [".temp 30", "Vwell w 0 -0.45", f"XW 0 w {netlists.WELL} area=200 perim=60",
             ".control", "op", "let loss = -i(v.xw.vjunction)", "print loss", ".endc"]
    printed = runs.batch(junction_deck("tt", lines))
    loss = float(re.search(r"^loss = (\S+)", printed, re.MULTILINE).group(1))
    assert loss < 0
    assert -loss == pytest.approx(hand, rel=0.02, abs=0)
    assert -loss != pytest.approx(2 * hand, rel=0.3, abs=0)
