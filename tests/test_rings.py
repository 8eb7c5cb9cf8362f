import pathlib

import klayout.db as kdb
import pytest

from gwarn import draw, guard, nets, views
from gwarn.tech import RuleError

GARBLED = pathlib.Path(__file__).parent / "cases" / "garbled_stream.bin"


def ring_gds(tmp_path, entry, extra=()):
    name, layout, _ = views.ring(*entry)
    cell = layout.top_cells()[0]
    for layer_name, shape in extra:
        cell.shapes(draw.layer(layout, layer_name)).insert(shape)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("entry", views.RINGS, ids=lambda entry: entry[0])
def test_ring_ports(tmp_path, entry):
    assert nets.check(ring_gds(tmp_path, entry), entry[4]) == []


def test_joined_ports_fail(tmp_path):
    entry = views.RINGS[2]
    bridge = kdb.Box(-3000, -100, 0, 100)
    path = ring_gds(tmp_path, entry, [("met1", bridge)])
    assert "ports B and ISO are joined on one net" in nets.check(path, entry[4])


def test_missing_label_fails(tmp_path):
    entry = views.RINGS[0]
    assert nets.check(ring_gds(tmp_path, entry), ["B", "ISO"]) == ["port ISO has no labelled net"]


def test_unlabelled_piece_fails(tmp_path):
    entry = views.RINGS[0]
    path = ring_gds(tmp_path, entry, [("met1", kdb.Box(1000, 1000, 1500, 1500))])
    assert nets.check(path, entry[4]) == ["1 nets carry no port label"]


def test_stray_label_fails(tmp_path):
    entry = views.RINGS[0]
    path = ring_gds(tmp_path, entry, [("met1", kdb.Box(1000, 1000, 1500, 1500)),
                                      ("met1_label", kdb.Text("X", kdb.Trans(1200, 1200)))])
    assert nets.check(path, entry[4]) == ["label X is not a port"]


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(nets.LayoutError):
        nets.check(tmp_path / "absent.gds", ["B"])
    with pytest.raises(nets.LayoutError):
        nets.check(GARBLED, ["B"])


@pytest.mark.parametrize("width, height, words", [
    (0.995, 3.0, ["0.995", "1.0"]),
    (4.0, 0.995, ["0.995", "1.0"]),
    (4.002, 3.0, ["4.002", "5 nm grid"]),
])
def test_ring_refused(width, height, words):
    with pytest.raises(RuleError) as error:
        guard.ptap_ring_cell(draw.new_layout(), "scratch", width, height)
    for word in words:
        assert word in str(error.value)


def test_ring_at_minimum():
    canvas = guard.dnwell_cell(draw.new_layout(), "scratch", 1.0, 1.0)
    assert canvas.pins == ["B", "ISO"]
