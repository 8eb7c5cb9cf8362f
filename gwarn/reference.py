"""Nanoampere current reference of the wake-up path: a self-cascode core, its start-up and the
bias outputs, mirrored from the core's diodes."""

from gwarn import draw, guard, mos, moscap, route, row
from gwarn.mos import BAR_GAP, BAR_HEIGHT, BUS_HEIGHT, GATE_PAD, SD_WIDTH
from gwarn.tech import device, rule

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
SINKS = {"IBLEED": 4, "IPEAK": 2, "ICLAMP": 2}
SOURCES = {"IVALLEY": 2, "ICOMP": 4}

SERIES_GAP = 300
END_BUS = 600
SHELF_GAP = 1000


def order(diode, outputs):
    """Drain nets of the units, the diode's in the middle and each output split about it."""
    left, right = [], []
    for net, count in outputs.items():
        left += [net] * (count // 2)
        right = [net] * (count - count // 2) + right
    return left + diode + right


def draw_bank(layout, cell_name, part, drains, source, body, gate, tie):
    """Units of one device on one diffusion with a common source and gate; return the canvas.

    part is the device, its finger W and its L. drains lists each unit's drain net, left to
    right. tie names the drain that the gate joins, or None for a gate with a pin of its own.
    """
    name, finger_w, l = part
    w_finger, length = mos.check(name, 2 * finger_w, l, 2)
    spec = device(name)
    canvas = draw.Canvas(layout, cell_name, labels=False)
    gates, regions = row.unit_row([(gate, drain) for drain in drains], source)
    nets = list(dict.fromkeys(drains))
    core = row.draw_row(canvas, spec, w_finger, length, gates, regions, source, nets, up=gate,
                        tie=(gate, tie) if tie else None)
    guard.body_guard(canvas, core, spec["polarity"], net=body)
    return canvas


def own(canvas):
    """A bank's ports, which carry the names of their nets."""
    return {net: net for net in canvas.ports}


def draw_stack(layout, cell_name, part, count, source_on_body=False):
    """count devices in series on one diffusion, gates joined; return the canvas.

    Only the two ends are contacted, the source at the left and the drain at the right, each
    on a metal1 bus below the diffusion. The gates meet in a poly bar above it, contacted at
    its middle so that no pin lies near another. Ports: D G S B, or D G B with the source
    strapped down to the body ring.
    """
    name, w, l = part
    w_finger, length = mos.check(name, w, l, 1)
    spec = device(name)
    canvas = draw.Canvas(layout, cell_name, labels=False)
    licon = rule("licon_size")
    mcon = rule("mcon_size")
    m1_side = rule("met1_mcon_enclosure")
    endcap = rule("poly_endcap")
    width = 2 * SD_WIDTH + count * length + (count - 1) * SERIES_GAP

    mos.diffusion(canvas, spec, width, w_finger)

    # gates and their bar, contacted at the middle
    bar_low = w_finger + BAR_GAP
    bar_high = bar_low + BAR_HEIGHT
    first = SD_WIDTH
    for k in range(count):
        x = SD_WIDTH + k * (length + SERIES_GAP)
        canvas.box("poly", x, -endcap, x + length, bar_low)
    last = width - SD_WIDTH
    pad = draw.snap_down((first + last - GATE_PAD) // 2)
    canvas.box("poly", min(first, pad), bar_low, max(last, pad + GATE_PAD), bar_high)
    mos.gate_contact(canvas, pad, bar_low)
    canvas.pin("G", pad, bar_low, pad + GATE_PAD, bar_high)

    # end contacts down to their buses
    strip = mos.Strip(w_finger)
    bus_high = strip.low - rule("met1_space")
    bus_low = bus_high - BUS_HEIGHT
    offset = (SD_WIDTH - licon) // 2
    straps = []
    for net, x in (("S", offset), ("D", width - SD_WIDTH + offset)):
        strip.contacts(canvas, x)
        left, right = x - m1_side, x + mcon + m1_side
        canvas.box("met1", left, bus_low, right, strip.high)
        if net == "S":
            right = left + END_BUS
        else:
            left = right - END_BUS
        canvas.box("met1", left, bus_low, right, bus_high)
        if net == "S" and source_on_body:
            straps.append((left, right))
        else:
            canvas.pin(net, left, bus_low, right, bus_high)

    core = (min(0, pad), min(bus_low, -endcap), max(width, pad + GATE_PAD), bar_high)
    ring = guard.body_guard(canvas, core, spec["polarity"], net="B")
    inset = (guard.TAP_WIDTH - guard.MET1_WIDTH) // 2
    for left, right in straps:
        canvas.box("met1", left, ring[1] + inset, right, bus_low)
    return canvas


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
