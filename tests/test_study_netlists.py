import re

import pytest

from gwarn import dickson
from study import netlists

RATIOS = {"pw": 0.98, "ps": 10.5}


def test_typed_rectifier_has_isolated_diodes_and_drawn_junctions():
    text = netlists.typed(3, 20.0, 0.15, 4, RATIOS)
    assert text.startswith(netlists.TITLE + "\n")
    devices = re.findall(r"^X([AB]\d) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4",
                         text, re.MULTILINE)
    assert len(devices) == 6
    for label, drain, gate, source, body in devices:
        assert drain == gate == body != source
        assert re.search(rf"^XJ{label} {drain} OUT GND study_tub area=", text, re.MULTILINE)
        assert re.search(rf"^XD{label} GND OUT sky130_fd_pr__model__parasitic__diode_ps2dn ", text, re.MULTILINE)
    chain = [(drain, source) for _, drain, _, source, _ in devices]
    assert chain == [("GND", "P1"), ("P1", "O1"), ("O1", "P2"), ("P2", "O2"), ("O2", "P3"), ("P3", "OUT")]
    assert len(re.findall(r"^XCP\d_\d RF P\d ", text, re.MULTILINE)) == 12


def test_junction_area_comes_from_the_drawn_tub():
    area, perimeter = dickson.tub(40.0, 0.15, 8)
    deep_area, deep_perimeter = dickson.deep_nwell(40.0, 0.15, 8)
    assert netlists.equivalent_areas(40.0, 0.15, RATIOS) == pytest.approx(
        (area + 0.98 * perimeter, deep_area + 10.5 * deep_perimeter))
    text = netlists.typed(2, 40.0, 0.15, 6, RATIOS)
    assert f"study_tub area={area + 0.98 * perimeter:.6g}\n" in text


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
RATIOS_ALL = {"pw": 0.98, "ps": 10.5, "nw": 1.2}


def devices_of(text, model="nfet_01v8_lvt"):
    return re.findall(rf"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__{model} ", text, re.MULTILINE)


def test_substrate_bodies_reach_ground_through_their_sense_sources():
    text = netlists.typed(2, 20.0, 0.3, 4, RATIOS_ALL, "substrate")
    devices = devices_of(text)
    assert len(devices) == 4 and "study_tub" not in text and "ps2dn" not in text
    for label, drain, gate, _, body in devices:
        assert drain == gate and body == f"S{label}"
        assert re.search(rf"^VB{label} S{label} GND 0$", text, re.MULTILINE)


def test_pfet_source_on_the_anode_and_well_on_the_cathode():
    text = netlists.typed(2, 20.0, 0.35, 4, RATIOS_ALL, "pfet")
    devices = devices_of(text, "pfet_01v8_lvt")
    chain = [(source, drain) for _, drain, _, source, _ in devices]
    assert chain == [("GND", "P1"), ("P1", "O1"), ("O1", "P2"), ("P2", "OUT")]
    for label, drain, gate, _, body in devices:
        assert drain == gate == body
        assert re.search(rf"^XW{label} {drain} GND study_well area=", text, re.MULTILINE)


def test_compensated_gates_take_a_fraction_of_the_next_node():
    text = netlists.typed(2, 40.0, 0.3, 6, RATIOS_ALL, "compensated")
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
    text = netlists.typed(3, 20.0, 0.3, 4, RATIOS_ALL, "auxiliary")
    tubs = dict(re.findall(r"^XJ(\S+) \S+ (\S+) GND study_tub", text, re.MULTILINE))
    assert tubs == {"A1": "OUT", "B1": "OUT", "A2": "OUT", "B2": "OUT", "A3": "OUT", "B3": "AUX",
                    "AX": "AUX", "BX": "AUX"}
    assert re.search(r"^XBX PX PX AUX PX sky130_fd_pr__nfet_01v8_lvt W=5 ", text, re.MULTILINE)
    assert netlists.probes(3, "auxiliary")[-2:] == ["i(v.xrect.xjax.vsense)", "i(v.xrect.xjbx.vsense)"]


def test_extra_pump_and_output_capacitance_name_the_cell_apart():
    text = netlists.typed(2, 40.0, 0.3, 6, RATIOS_ALL, extra_pump_ff=10.0, output_units=4)
    assert ".subckt rect_n2_w40_l0p3_px10_co4 RF OUT GND" in text
    assert re.findall(r"^CXP\d (\S+) GND 10f$", text, re.MULTILINE) == ["P1", "P2"]
    assert len(re.findall(r"^XCO_\d OUT GND ", text, re.MULTILINE)) == 4


def test_probes_of_top_stage_and_of_all():
    assert netlists.probes(3, "substrate") == ["i(v.xrect.vba3)", "i(v.xrect.vbb3)"]
    assert len(netlists.probes(3, "pfet", top=False)) == 6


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
