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
