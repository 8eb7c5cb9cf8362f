import pathlib

import klayout.db as kdb
import pytest

from gwarn import draw, gates

GARBLED = pathlib.Path(__file__).parent / "cases" / "garbled_stream.bin"


def gds(tmp_path, boxes):
    layout = draw.new_layout()
    cell = layout.create_cell("top")
    for name, box in boxes:
        cell.shapes(draw.layer(layout, name)).insert(kdb.Box(*box))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def test_vertical_gate(tmp_path):
    path = gds(tmp_path, [("diff", (0, 0, 730, 1000)), ("poly", (290, -130, 440, 1200))])
    assert gates.measure(path) == [(1000, 150)]


def test_horizontal_gate(tmp_path):
    path = gds(tmp_path, [("diff", (0, 0, 1000, 730)), ("poly", (-130, 290, 1200, 440))])
    assert gates.measure(path) == [(1000, 150)]


def test_one_step_short_is_reported():
    assert gates.compare([(995, 150)], 1000, 150, 1) == ["gate 0: W 995 dbu drawn, 1000 dbu requested"]
    assert gates.compare([(1000, 155)], 1000, 150, 1) == ["gate 0: L 155 dbu drawn, 150 dbu requested"]
    assert gates.compare([(1000, 150)], 1000, 150, 1) == []


def test_finger_count_is_reported():
    assert gates.compare([(1000, 150)], 1000, 150, 2) == ["1 gates drawn, 2 requested"]
    assert gates.compare([(1000, 150)] * 3, 1000, 150, 2) == ["3 gates drawn, 2 requested"]


def test_missing_file(tmp_path):
    with pytest.raises(gates.MeasureError, match="no GDS"):
        gates.measure(tmp_path / "absent.gds")


def test_garbled_file():
    with pytest.raises(gates.MeasureError, match="cannot read"):
        gates.measure(GARBLED)


def test_gate_without_direction(tmp_path):
    path = gds(tmp_path, [("diff", (0, 0, 500, 500)), ("poly", (-100, -100, 600, 600))])
    with pytest.raises(gates.MeasureError, match="channel direction"):
        gates.measure(path)
