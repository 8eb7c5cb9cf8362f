"""Wake-up comparator: ENV against REF with hysteresis, DATA from GND to OUT, biased by the
reference's sink ICOMP."""

from gwarn import draw, pair, route
from gwarn.bank import draw_bank, own

CELL = "comparator"
PORTS = ["OUT", "GND", "ENV", "REF", "DATA", "ICOMP"]

# input pair: device, W and fingers of each device, L. Its n-well is on OUT, where the body
# effect at low common mode keeps the pair out of triode over its mirror.
PAIR = ("pfet_01v8_lvt", 16.0, 3.0, 4)

# bias mirror, units of two fingers: the diode on ICOMP and the tail to T, six times its current,
# and apart from them, beside the second stage, the stage load to O1, one unit of three times
# the width and three times the diode's current
BIAS_PFET = ("pfet_01v8_lvt", 0.5, 3.0)
BIAS_UNITS = ["T", "T", "T", "ICOMP", "T", "T", "T"]
STAGE_LOAD = ("pfet_01v8_lvt", 1.5, 3.0)

# mirror load of the pair, gates on A: M3 the diode and M4 to B on one diffusion, and the
# hysteresis units M3x beside M3 and M4x beside M4, each with a source of its own. S3 grounds
# M3x's source while DATA is high and S4 grounds M4x's while DATA is low. A switch in the source
# kicks its own source node when it turns, never A or B.
LOAD_NFET = ("nfet_01v8", 3.0, 1.0)
LOAD_UNITS = ["A", "B", "B", "A"]

# channel tracks from the cells up. A and B carry nanoamperes, so they keep an empty track or a
# supply between them and every other net, and take their columns at the right end of each port,
# towards the loads and the second stage.
TRACKS = ["ENV", "OUT", "A", None, "GND", None, "B", None, "REF", "T", "ICOMP", None, "O1", None, "A3", "B4", "DATA"]
EASTWARD = ["A", "B"]

# small devices, one unit of two fingers each. The inverter's nfet is a low-threshold one, which
# turns DATA early while the stage load raises O1 slowly.
SWITCH = ("nfet_01v8", 0.5, 1.0)
STAGE = ("nfet_01v8_lvt", 0.5, 1.0)
INVERTER_N = ("nfet_01v8_lvt", 0.5, 1.0)
INVERTER_P = ("pfet_01v8", 0.5, 1.0)


def draw_comparator(layout, cell_name=CELL):
    """Draw the comparator; return its canvas. Ports: OUT GND ENV REF DATA ICOMP.

    Every part stands on one shelf, so that the high-impedance nets A, B and O1 run only
    between neighbours and need no spine.
    """
    canvas = draw.Canvas(layout, cell_name)
    router = route.Router(canvas)

    def bank(name, part, drains, source, body, gate, tie=None):
        return draw_bank(layout, f"{cell_name}_{name}", part, drains, source, body, gate, tie)

    device, width, length, fingers = PAIR
    inputs, _ = pair.draw_pair(layout, device, width, length, fingers, "centroid",
                               cell_name=f"{cell_name}_pair", labels=False)
    parts = [bank("bias", BIAS_PFET, BIAS_UNITS, "OUT", "OUT", "ICOMP", "ICOMP"),
             inputs,
             bank("load_high", LOAD_NFET, ["A"], "A3", "GND", "A", "A"),
             bank("load", LOAD_NFET, LOAD_UNITS, "GND", "GND", "A", "A"),
             bank("load_low", LOAD_NFET, ["B"], "B4", "GND", "A"),
             bank("stage", STAGE, ["O1"], "GND", "GND", "B"),
             bank("switch_low", SWITCH, ["B4"], "GND", "GND", "O1"),
             bank("stage_load", STAGE_LOAD, ["O1"], "OUT", "OUT", "ICOMP"),
             bank("inverter_n", INVERTER_N, ["DATA"], "GND", "GND", "O1"),
             bank("inverter_p", INVERTER_P, ["DATA"], "OUT", "OUT", "O1"),
             bank("switch_high", SWITCH, ["A3"], "GND", "GND", "DATA")]

    shelf = route.Shelf(0)
    for part in parts:
        nets = {"DA": "A", "DB": "B", "GA": "ENV", "GB": "REF", "S": "T", "B": "OUT"} if part is inputs else own(part)
        shelf.place(canvas, part, nets)
    router.shelf(shelf.found, shelf.top, order=TRACKS, eastward=EASTWARD)
    router.finish(shelf.x - route.CELL_GAP, labels=PORTS)
    return canvas
