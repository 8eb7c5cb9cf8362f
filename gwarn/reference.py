"""Nanoampere current reference of the wake-up path: a self-cascode core, its start-up and the
bias outputs, mirrored from the core's diodes."""

from gwarn import draw, moscap, route
from gwarn.bank import draw_bank, draw_stack, order, own

CELL = "reference"
PORTS = ["OUT", "GND", "IBLEED", "IPEAK", "ICLAMP", "IVALLEY", "ICOMP"]

# banks of two-finger units: device, finger W, L. The core's mirrors are large, because their
# mismatch moves X and with it every current of the wake-up path
CORE_NFET = ("nfet_01v8_lvt", 3.0, 6.0)
PAIR_NFET = ("nfet_01v8_lvt", 6.0, 6.0)
CORE_PFET = ("pfet_01v8_lvt", 2.0, 20.0)
OUTPUT_PFET = ("pfet_01v8_lvt", 0.5, 6.0)
PAIR_UNITS = 4
CORE_UNITS = 1

# self-cascode: a saturated stack over one in conduction, each of series devices
CASCODE = ("nfet_01v8_lvt", 0.42, 20.0)
CASCODE_SERIES = 4

# start-up: kick device, its sink, and the capacitor that couples its gate to OUT
KICK = ("nfet_01v8", 0.42, 4.0)
SINK = ("nfet_01v8_lvt", 0.42, 16.0)
COUPLING = ("pfet_01v8", 4.0, 4.0)

# units of each output: sinks and PS mirror the nfet diode G, sources the pfet diode PS
SINKS = {"IBLEED": 4, "IPEAK": 2, "ICLAMP": 2, "ICOMP": 1}
SOURCES = {"IVALLEY": 2}

SHELF_GAP = 1000


def draw_reference(layout, cell_name=CELL):
    """Draw the reference; return its canvas. Ports: OUT GND IBLEED IPEAK ICLAMP IVALLEY ICOMP."""
    canvas = draw.Canvas(layout, cell_name)
    router = route.Router(canvas)

    sinks = draw_bank(layout, f"{cell_name}_sinks", CORE_NFET, order(["G", "PS"], SINKS), "GND", "GND", "G", "G")
    pair = draw_bank(layout, f"{cell_name}_pair", PAIR_NFET, ["PB"] * PAIR_UNITS, "X", "GND", "G", None)
    core = draw_bank(layout, f"{cell_name}_core", CORE_PFET,
                     ["G"] * CORE_UNITS + ["PB"] * CORE_UNITS + ["Y"] * CORE_UNITS, "OUT", "OUT", "PB", "PB")
    sources = draw_bank(layout, f"{cell_name}_sources", OUTPUT_PFET, order(["PS"], SOURCES), "OUT", "OUT", "PS", "PS")
    cascode = draw_stack(layout, f"{cell_name}_cascode", CASCODE, CASCODE_SERIES)
    kick = draw_stack(layout, f"{cell_name}_kick", KICK, 1, source_on_body=True)
    sink = draw_stack(layout, f"{cell_name}_sink", SINK, 1, source_on_body=True)
    coupling, _ = moscap.draw_array(layout, COUPLING[0], COUPLING[1], COUPLING[2], 1, 1, labels=False)

    # shelf one: the nfet diode with its copies, and the start-up path
    first = route.Shelf(0)
    first.place(canvas, sinks, own(sinks))
    first.place(canvas, kick, {"D": "PB", "G": "ST", "B": "GND"})
    first.place(canvas, sink, {"D": "ST", "G": "G", "B": "GND"})
    first.place(canvas, coupling, {"G": "ST", "B": "OUT"})
    top = router.shelf(first.found, first.top)

    # shelf two: the pfet core
    second = route.Shelf(top + SHELF_GAP)
    second.place(canvas, core, own(core))
    top = router.shelf(second.found, second.top)

    # shelf three: the wide half of the pair and the pfet outputs
    third = route.Shelf(top + SHELF_GAP)
    third.place(canvas, pair, own(pair))
    third.place(canvas, sources, own(sources))
    top = router.shelf(third.found, third.top)

    # shelf four: the saturated stack from Y down to X, the conducting one from X to GND
    fourth = route.Shelf(top + SHELF_GAP)
    fourth.place(canvas, cascode, {"D": "Y", "G": "Y", "S": "X", "B": "GND"})
    fourth.place(canvas, cascode, {"D": "X", "G": "Y", "S": "GND", "B": "GND"})
    router.shelf(fourth.found, fourth.top)

    router.finish(max(shelf.x for shelf in (first, second, third, fourth)) - route.CELL_GAP, labels=PORTS)
    return canvas
