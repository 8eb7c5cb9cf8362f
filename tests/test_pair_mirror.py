import pytest

from gwarn import draw, mirror, pair, row, views


def centre(units, net):
    places = [k for k, unit in enumerate(units) if net in unit]
    return sum(places) / len(places)


def device_lines(reference):
    return [line.split() for line in reference.splitlines() if line.startswith("X")]


# bad input refused with value and limit named, and nothing written
@pytest.mark.parametrize("generator, entry, words", [
    (views.matched_pair, ("nfet_01v8", 3.0, 1.0, 3, "interdigitated"), ["3", "even"]),
    (views.matched_pair, ("nfet_01v8", 4.0, 1.0, 2, "centroid"), ["2", "multiple of 4"]),
    (views.matched_pair, ("nfet_01v8", 12.0, 1.0, 6, "centroid"), ["6", "multiple of 4"]),
    (views.matched_pair, ("nfet_01v8", 4.0, 1.0, 4, "diagonal"), ["diagonal", "centroid"]),
    (views.matched_pair, ("nokit", 4.0, 1.0, 4, "centroid"), ["nokit"]),
    (views.matched_pair, ("pfet_01v8_lvt", 4.0, 0.345, 4, "centroid"), ["0.345", "0.35"]),
    (views.matched_pair, ("nfet_01v8", 1.66, 0.15, 4, "centroid"), ["0.415", "0.42"]),
    (views.matched_pair, ("nfet_01v8", 4.0, 1.002, 4, "centroid"), ["1.002", "5 nm grid"]),
    (views.current_mirror, ("nfet_01v8", 4.0, 1.0, 4, 0), ["0", "1 to 8"]),
    (views.current_mirror, ("nfet_01v8", 4.0, 1.0, 4, 9), ["9", "1 to 8"]),
    (views.current_mirror, ("nfet_01v8", 4.0, 1.0, 4, 2.0), ["2.0", "whole number"]),
    (views.current_mirror, ("nfet_01v8", 2.0, 1.0, 2, 1), ["2", "multiple of 4"]),
    (views.current_mirror, ("nfet_01v8", 6.0, 1.0, 6, 1), ["6", "multiple of 4"]),
    (views.current_mirror, ("nokit", 4.0, 1.0, 4, 1), ["nokit"]),
    (views.current_mirror, ("nfet_01v8", 4.0, 0.145, 4, 1), ["0.145", "0.15"]),
    (views.current_mirror, ("pfet_01v8", 1.66, 1.0, 4, 1), ["0.415", "0.42"]),
])
def test_refused(refused, generator, entry, words):
    refused(generator, entry, words)


# values at each limit are drawn
@pytest.mark.parametrize("entry", [
    ("nfet_01v8", 0.84, 0.15, 2, "interdigitated"),
    ("nfet_01v8", 1.68, 0.15, 4, "centroid"),
    ("pfet_01v8_lvt", 1.68, 0.35, 4, "centroid"),
])
def test_pair_limit_accepted(tmp_path, entry):
    views.save(tmp_path, *views.matched_pair(*entry))
    assert len(list((tmp_path / "gds").iterdir())) == 1


@pytest.mark.parametrize("ratio", [1, 8])
def test_mirror_limit_accepted(tmp_path, ratio):
    views.save(tmp_path, *views.current_mirror("nfet_01v8", 1.68, 0.15, 4, ratio))
    assert len(list((tmp_path / "gds").iterdir())) == 1


# unit patterns
def test_interdigitated_alternates():
    assert pair.units(6, "interdigitated") == [("GA", "DA"), ("GB", "DB")] * 3


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_centroid_pair_shares_its_centre(fingers):
    units = pair.units(fingers, "centroid")
    assert centre(units, "DA") == centre(units, "DB")
    assert len(units) == fingers


@pytest.mark.parametrize("fingers", [4, 8])
@pytest.mark.parametrize("ratio", range(1, 9))
def test_mirror_shares_its_centre(fingers, ratio):
    units = mirror.units(fingers, ratio)
    assert centre(units, "IN") == centre(units, "OUT")
    assert units.count("OUT") == ratio * units.count("IN") == ratio * fingers // 2


def test_mirror_spreads_its_inputs():
    assert mirror.units(4, 4) == ["OUT", "OUT", "IN", "OUT", "OUT"] * 2


# reference netlists written from the parameters
def test_pair_reference():
    _, _, reference = views.matched_pair("nfet_01v8", 8.0, 4.0, 4, "centroid")
    lines = device_lines(reference)
    assert ".subckt pair_nfet_01v8_w8_l4_f4_cc DA DB GA GB S B" in reference
    assert sum(line[1:5] == ["DA", "GA", "S", "B"] for line in lines) == 4
    assert sum(line[1:5] == ["DB", "GB", "S", "B"] for line in lines) == 4
    assert [line[1:5] for line in lines[:1] + lines[-1:]] == [["S", "S", "S", "B"]] * 2
    assert all(line[5:] == ["sky130_fd_pr__nfet_01v8", "w=2", "l=4"] for line in lines)


def test_mirror_reference():
    _, _, reference = views.current_mirror("pfet_01v8_lvt", 2.0, 1.0, 4, 3)
    lines = device_lines(reference)
    assert ".subckt mirror_pfet_01v8_lvt_w2_l1_f4_n3 IN OUT S B" in reference
    assert sum(line[1:5] == ["IN", "IN", "S", "B"] for line in lines) == 4
    assert sum(line[1:5] == ["OUT", "IN", "S", "B"] for line in lines) == 12
    assert len(lines) == 18


def test_row_needs_dummies_at_its_ends():
    canvas = draw.Canvas(draw.new_layout(), "scratch")
    spec = {"polarity": "n", "lvt": False}
    with pytest.raises(AssertionError, match="dummy gate at each end"):
        row.draw_row(canvas, spec, 1000, 150, ["G", "G"], ["S", "D", "S"], "S", ["D"], up="G")
