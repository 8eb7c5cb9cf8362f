import klayout.db as kdb
import pytest

from gwarn import dickson, draw, guard, mim, rectifier, views


def device_lines(reference):
    return [line.split() for line in reference.splitlines() if line.startswith("X")]


# bad input refused with value and limit named, and nothing written
@pytest.mark.parametrize("generator, entry, words", [
    (views.mim_array, (0.995, 5.0, 2, 2, False), ["0.995", "capm minimum 1.0"]),
    (views.mim_array, (5.0, 0.995, 2, 2, False), ["0.995", "capm minimum 1.0"]),
    (views.mim_array, (50.005, 5.0, 2, 2, False), ["50.005", "maximum 50"]),
    (views.mim_array, (5.002, 5.0, 2, 2, False), ["5.002", "5 nm grid"]),
    (views.mim_array, (5.0, 5.0, 0, 2, False), ["rows 0", "1 to 16"]),
    (views.mim_array, (5.0, 5.0, 2, 17, False), ["columns 17", "1 to 16"]),
    (views.mim_array, (5.0, 5.0, 2.0, 2, False), ["2.0", "whole number"]),
    (views.mim_array, (5.0, 5.0, 3, 2, True), ["3 by 2", "even"]),
    (views.mim_array, (5.0, 5.0, 2, 1, True), ["2 by 1", "even"]),
    (views.moscap_array, ("nfet_01v8", 0.415, 1.0, 1, 1), ["0.415", "0.42"]),
    (views.moscap_array, ("nfet_01v8", 1.0, 20.005, 1, 1), ["20.005", "20"]),
    (views.moscap_array, ("pfet_01v8_lvt", 1.0, 0.345, 1, 1), ["0.345", "0.35"]),
    (views.moscap_array, ("nokit", 1.0, 1.0, 1, 1), ["nokit"]),
    (views.moscap_array, ("nfet_01v8", 1.0, 1.0, 17, 1), ["rows 17", "1 to 16"]),
    (views.moscap_array, ("nfet_01v8", 1.0, 1.0, 1, 0), ["columns 0", "1 to 16"]),
    (views.moscap_array, ("nfet_01v8", 1.0, 1.0, 1, True), ["True", "whole number"]),
])
def test_refused(refused, generator, entry, words):
    refused(generator, entry, words)


# values at each limit are drawn
@pytest.mark.parametrize("generator, entry", [
    (views.mim_array, (1.0, 1.0, 1, 1, False)),
    (views.mim_array, (50.0, 1.0, 1, 16, False)),
    (views.mim_array, (1.0, 1.0, 2, 2, True)),
    (views.moscap_array, ("nfet_01v8_lvt", 0.42, 0.15, 1, 1)),
    (views.moscap_array, ("pfet_01v8_lvt", 0.42, 0.35, 16, 1)),
    (views.moscap_array, ("nfet_01v8", 1.0, 20.0, 1, 16)),
])
def test_limit_accepted(tmp_path, generator, entry):
    views.save(tmp_path, *generator(*entry))
    assert len(list((tmp_path / "gds").iterdir())) == 1


# common centroid of a split array
@pytest.mark.parametrize("rows, columns", [(2, 2), (2, 4), (4, 6), (6, 2)])
def test_split_shares_its_centre(rows, columns):
    places = {"TA": [], "TB": []}
    for i in range(rows):
        for j in range(columns):
            places[mim.unit_net(i, j, True)].append((i, j))
    assert len(places["TA"]) == len(places["TB"]) == rows * columns // 2
    centres = [tuple(sum(axis) / len(axis) for axis in zip(*units)) for units in places.values()]
    assert centres[0] == centres[1]


def test_split_capacitors_see_equal_top_plate_metal():
    layout = draw.new_layout()
    canvas, _ = mim.draw_array(layout, 5.0, 5.0, 2, 4, split=True)
    metal = kdb.Region(canvas.cell.begin_shapes_rec(draw.layer(layout, "met4"))).merged()
    areas = sorted(polygon.area() for polygon in metal.each())
    assert len(areas) == 2
    assert areas[0] == areas[1]


# reference netlists written from the parameters
def test_mim_reference():
    _, _, reference = views.mim_array(5.0, 6.0, 2, 4, True)
    lines = device_lines(reference)
    assert ".subckt mim_w5_l6_r2_c4_cc TA TB BOT" in reference
    assert sum(line[1:3] == ["TA", "BOT"] for line in lines) == 4
    assert sum(line[1:3] == ["TB", "BOT"] for line in lines) == 4
    assert all(line[3:] == ["sky130_fd_pr__cap_mim_m3_1", "w=5", "l=6"] for line in lines)


def test_moscap_reference():
    _, _, reference = views.moscap_array("pfet_01v8", 4.0, 2.0, 3, 2)
    lines = device_lines(reference)
    assert ".subckt moscap_pfet_01v8_w4_l2_r3_c2 G B" in reference
    assert len(lines) == 6
    assert all(line[1:] == ["B", "G", "B", "B", "sky130_fd_pr__pfet_01v8", "w=4", "l=2"]
               for line in lines)


# the stage
def test_stage_writes_no_reference(tmp_path):
    views.save(tmp_path, *views.stage(rectifier.read()))
    assert (tmp_path / "gds" / "dickson_stage.gds").is_file()
    assert not any((tmp_path / "reference").iterdir())


def test_stage_labels_only_its_ports():
    layout = draw.new_layout()
    canvas = dickson.draw_stage(layout, **rectifier.stage_sizes(rectifier.read()))
    assert canvas.pins == ["ISO", "IN", "OUT", "RF", "GND"]
    texts = set()
    for name in ("met1_label", "met2_label", "met3_label", "met4_label"):
        shapes = canvas.cell.begin_shapes_rec(draw.layer(layout, name))
        while not shapes.at_end():
            texts.add(shapes.shape().text_string)
            shapes.next()
    assert texts == {"ISO", "IN", "OUT", "RF", "GND"}


def test_tub_is_the_inner_well():
    # the p-well is the hole of the n-well ring, one clearance outside the body ring
    layout = draw.new_layout()
    canvas, _ = dickson.draw_diode(layout, 30.0, 0.15, 6)
    (_, body), = canvas.ports["B"]
    inset = (guard.TAP_WIDTH - guard.MET1_WIDTH) // 2
    width = body[2] - body[0] + 2 * (inset + guard.CLEARANCE)
    wells = kdb.Region(canvas.cell.begin_shapes_rec(draw.layer(layout, "nwell"))).merged()
    hole = wells.holes().bbox()
    assert hole.width() == width
    area, perimeter = dickson.tub(30.0, 0.15, 6)
    assert area == pytest.approx(hole.width() * hole.height() * 1e-6)
    assert perimeter == pytest.approx(2 * (hole.width() + hole.height()) * 1e-3)


# a pump array narrower than the diodes, and diodes of one finger
@pytest.mark.parametrize("w, l, fingers, pump, storage", [
    (4.0, 0.15, 1, (5.0, 5.0, 1, 1), (5.0, 5.0, 1, 1)),
    (9.24, 0.15, 4, (7.5, 12.25, 2, 1), (5.0, 20.0, 1, 3)),
])
def test_small_stage_draws(w, l, fingers, pump, storage):
    canvas = dickson.draw_stage(draw.new_layout(), w, l, fingers, pump, storage)
    assert sorted(canvas.pins) == ["GND", "IN", "ISO", "OUT", "RF"]


# measured geometry that the study reads
def test_area_perimeter_of_one_polygon():
    layout = draw.new_layout()
    cell = layout.create_cell("scratch")
    cell.shapes(draw.layer(layout, "met3")).insert(kdb.Box(0, 0, 4000, 3000))
    cell.shapes(draw.layer(layout, "met3")).insert(kdb.Box(0, 3000, 1000, 5000))
    assert draw.area_perimeter(draw.merged(cell, "met3"), layout.dbu) == pytest.approx((14.0, 18.0))
    cell.shapes(draw.layer(layout, "met3")).insert(kdb.Box(6000, 0, 7000, 1000))
    with pytest.raises(AssertionError, match="2 polygons"):
        draw.area_perimeter(draw.merged(cell, "met3"), layout.dbu)


def test_bottom_plate_is_the_array_sheet():
    area, perimeter = mim.bottom_plate(12.0, 12.0, 2, 3)
    layout = draw.new_layout()
    canvas, _ = mim.draw_array(layout, 12.0, 12.0, 2, 3, labels=False)
    box = draw.merged(canvas.cell, "met3").bbox()
    width, height = box.width() * layout.dbu, box.height() * layout.dbu
    assert area == pytest.approx(width * height)
    assert perimeter == pytest.approx(2 * (width + height))
    assert area > 6 * 12.0 * 12.0


def test_deep_nwell_holds_the_tub():
    well, _ = dickson.tub(30.0, 0.15, 6)
    deep, deep_perimeter = dickson.deep_nwell(30.0, 0.15, 6)
    assert well == pytest.approx(43.6482)
    assert deep > well and deep_perimeter > 26.89
