import pytest

from gwarn import bank, draw, route


def test_columns_keep_a_pitch_apart_and_place_narrow_ports_first():
    found = [("A", "met1", (0, 0, 5000, 290)), ("B", "met1", (2000, 1000, 2330, 1330))]
    a, b = route.columns(found)
    assert b == 2165
    assert abs(a - b) >= route.PITCH


def test_two_narrow_ports_closer_than_a_pitch_are_refused():
    found = [("A", "met1", (0, 0, 330, 330)), ("B", "met1", (600, 1000, 930, 1330))]
    with pytest.raises(route.RouteError, match="no free column for the B port"):
        route.columns(found)


def test_two_narrow_ports_just_a_pitch_apart_are_placed():
    found = [("A", "met1", (0, 0, 330, 330)), ("B", "met1", (route.PITCH, 1000, route.PITCH + 330, 1330))]
    assert route.columns(found) == [165, route.PITCH + 165]


def test_a_metal2_track_too_short_for_a_via_takes_its_centre():
    assert route.columns([("A", "met2", (1000, 0, 1260, 320))]) == [1130]


def test_a_port_the_part_lacks_is_refused():
    layout = draw.new_layout()
    canvas = bank.draw_stack(layout, "stack", ("nfet_01v8_lvt", 0.42, 16.0), 1, source_on_body=True)
    assert set(canvas.ports) == {"D", "G", "B"}
    with pytest.raises(route.RouteError, match="has no port S"):
        route.terminals(canvas, 0, 0, {"S": "GND"})


def test_a_label_with_no_track_is_refused():
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "top")
    router = route.Router(canvas)
    router.shelf([("A", "met1", (0, 0, 5000, 290))], 1000)
    with pytest.raises(route.RouteError, match="no track for the port B"):
        router.finish(6000, labels=["A", "B"])


def test_outputs_split_about_the_diodes():
    assert bank.order(["G"], {"IBLEED": 4, "IPEAK": 2, "ICLAMP": 2}) == \
        ["IBLEED", "IBLEED", "IPEAK", "ICLAMP", "G", "ICLAMP", "IPEAK", "IBLEED", "IBLEED"]
    assert bank.order(["PB"], {"ICOMP": 3}) == ["ICOMP", "PB", "ICOMP", "ICOMP"]


def test_an_eastward_net_takes_the_rightmost_free_column():
    found = [("A", "met2", (0, 0, 10000, 320)), ("B", "met2", (0, 1000, 10000, 1320))]
    middle, _ = route.columns(found)
    east, west = route.columns(found, eastward=["A"])
    margin = route._margin("met2")
    assert middle == 5000
    assert east == 10000 - margin
    assert west == 5000


def test_an_empty_track_in_the_order_keeps_its_place():
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "top")
    router = route.Router(canvas)
    found = [("A", "met1", (0, 0, 2000, 290)), ("B", "met1", (3000, 0, 5000, 290))]
    top = router.shelf(found, 1000, order=["B", None, "A"])
    levels = {net: y for net, y, _, _ in router.tracks}
    assert levels["A"] - levels["B"] == 2 * route.TRACK_PITCH
    assert top == 1000 + route.CHANNEL_GAP + 3 * route.TRACK_PITCH


def test_a_landing_on_a_bus_keeps_within_its_height():
    layout = draw.new_layout()
    canvas = draw.Canvas(layout, "top")
    bus = (0, 0, 4000, 290)
    route.stack(canvas, "met1", 2000, 145, bus)
    metal1 = [box for box in canvas.cell.shapes(draw.layer(layout, "met1")).each()]
    assert len(metal1) == 1
    assert metal1[0].bbox().bottom == 0 and metal1[0].bbox().top == 290
