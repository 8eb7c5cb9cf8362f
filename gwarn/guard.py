"""Guard rings: p-tap ring, n-tap ring in n-well, and deep n-well isolation."""

from gwarn import draw
from gwarn.tech import RuleError, dbu, rule

TAP_WIDTH = rule("licon_size") + 2 * rule("licon_tap_enclosure")
LI_WIDTH = rule("licon_size") + 2 * rule("li_licon_enclosure_end")
MET1_WIDTH = rule("mcon_size") + 2 * rule("met1_mcon_enclosure_end")
CLEARANCE = 300
WELL_MARGIN = 70
DNWELL_INSIDE = rule("dnwell_nwell_inside") + WELL_MARGIN
NWELL_RING_WIDTH = DNWELL_INSIDE + rule("dnwell_nwell_outside") + WELL_MARGIN
MIN_INNER = 1000


def tap_ring(canvas, inner, polarity, net):
    """Draw a contacted tap ring whose inner edge is the box inner; return its outer box."""
    x0, y0, x1, y1 = (inner[0] - TAP_WIDTH, inner[1] - TAP_WIDTH,
                      inner[2] + TAP_WIDTH, inner[3] + TAP_WIDTH)
    implant = rule("implant_enclosure")
    implant_layer = "psdm" if polarity == "p" else "nsdm"

    # tap and implant
    canvas.ring("tap", (x0, y0, x1, y1), TAP_WIDTH)
    canvas.ring(implant_layer, (x0 - implant, y0 - implant, x1 + implant, y1 + implant),
                TAP_WIDTH + 2 * implant)

    # contacts along the whole ring
    inset = (TAP_WIDTH - LI_WIDTH) // 2
    canvas.ring("li", (x0 + inset, y0 + inset, x1 - inset, y1 - inset), LI_WIDTH)
    inset = (TAP_WIDTH - MET1_WIDTH) // 2
    canvas.ring("met1", (x0 + inset, y0 + inset, x1 - inset, y1 - inset), MET1_WIDTH)
    _ring_cuts(canvas, (x0, y0, x1, y1), "licon", rule("licon_size"), rule("licon_space"),
               rule("licon_tap_enclosure"))
    _ring_cuts(canvas, (x0, y0, x1, y1), "mcon", rule("mcon_size"), rule("mcon_space"),
               rule("licon_tap_enclosure"))

    canvas.pin(net, x0 + inset, y0 + inset, x1 - inset, y0 + inset + MET1_WIDTH)
    return (x0, y0, x1, y1)


def _ring_cuts(canvas, outer, layer_name, size, space, margin):
    x0, y0, x1, y1 = outer
    offset = (TAP_WIDTH - size) // 2

    # bottom and top rows run into the corners
    for x in draw.cuts(x0, x1, size, space, margin):
        canvas.box(layer_name, x, y0 + offset, x + size, y0 + offset + size)
        canvas.box(layer_name, x, y1 - offset - size, x + size, y1 - offset)

    # side columns keep one space clear of the corner cuts
    low = y0 + offset + size + space
    high = y1 - offset - size - space
    for y in draw.cuts(low, high, size, space, 0):
        canvas.box(layer_name, x0 + offset, y, x0 + offset + size, y + size)
        canvas.box(layer_name, x1 - offset - size, y, x1 - offset, y + size)


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def ptap_guard(canvas, core, net="B"):
    """A p-tap ring around core, for an nfet in the substrate."""
    return tap_ring(canvas, grow(core, CLEARANCE), "p", net)


def nwell_guard(canvas, core, net="B"):
    """An n-tap ring around core, inside one n-well that holds both."""
    outer = tap_ring(canvas, grow(core, CLEARANCE), "n", net)
    well = grow(outer, rule("nwell_diff_enclosure"))
    canvas.box("nwell", *well)
    return well


def body_guard(canvas, core, polarity, net="B"):
    """The body ring of a device in the substrate or its n-well, by polarity."""
    if polarity == "n":
        return ptap_guard(canvas, core, net)
    return nwell_guard(canvas, core, net)


def dnwell_guard(canvas, core, body="B", iso="ISO"):
    """Deep n-well isolation: inner p-tap ring as the body, n-well ring with n-tap as the tub."""
    body_outer = tap_ring(canvas, grow(core, CLEARANCE), "p", body)

    # n-well ring straddles the deep n-well edge
    well_inner = grow(body_outer, CLEARANCE)
    well_outer = grow(well_inner, NWELL_RING_WIDTH)
    canvas.ring("nwell", well_outer, NWELL_RING_WIDTH)
    canvas.box("dnwell", *grow(well_inner, DNWELL_INSIDE))

    tap_inner = grow(well_inner, (NWELL_RING_WIDTH - TAP_WIDTH) // 2)
    tap_ring(canvas, tap_inner, "n", iso)
    return well_outer


def substrate_tie(canvas, outer, net="SUB"):
    """A p-tap ring on the substrate around outer, the outer box of an n-well ring; return its outer box.

    An isolated device's cell carries it as a port of its own, so that LVS tells the device's
    body from the substrate: without the deep n-well the body ring and this ring would be one net.
    """
    return tap_ring(canvas, grow(outer, CLEARANCE), "p", net)


def _inner_box(width, height):
    w = dbu(width, "ring inner width")
    h = dbu(height, "ring inner height")
    for value, what in ((width, "width"), (height, "height")):
        if value * 1000 < MIN_INNER:
            raise RuleError(f"ring inner {what} {value} um is below the minimum {MIN_INNER / 1000} um")
    return (0, 0, w, h)


def ptap_ring_cell(layout, name, width, height):
    inner = _inner_box(width, height)
    canvas = draw.Canvas(layout, name)
    tap_ring(canvas, inner, "p", "B")
    return canvas


def ntap_ring_cell(layout, name, width, height):
    inner = _inner_box(width, height)
    canvas = draw.Canvas(layout, name)
    outer = tap_ring(canvas, inner, "n", "B")
    canvas.box("nwell", *grow(outer, rule("nwell_diff_enclosure")))
    return canvas


def dnwell_cell(layout, name, width, height):
    inner = _inner_box(width, height)
    canvas = draw.Canvas(layout, name)
    dnwell_guard(canvas, grow(inner, -CLEARANCE))
    return canvas
