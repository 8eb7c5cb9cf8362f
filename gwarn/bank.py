"""Banks of two-finger units on one diffusion, and single-gate stacks, each in its guard ring."""

from gwarn import draw, guard, mos, row
from gwarn.mos import BAR_GAP, BAR_HEIGHT, BUS_HEIGHT, GATE_PAD, SD_WIDTH
from gwarn.tech import device, rule

END_BUS = 600
SERIES_GAP = 300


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
