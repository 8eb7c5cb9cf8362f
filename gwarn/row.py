"""A row of gate fingers on one diffusion, with a net for every gate and region."""

from gwarn import draw, mos
from gwarn.mos import BAR_HEIGHT, BUS_HEIGHT, GATE_PAD, GATE_PAD_GAP, SD_WIDTH
from gwarn.tech import MODEL_PREFIX, rule

DUMMY = None
ROW_GAP = 400
BUS_GAP = 200
TRACK_GAP = 200
TRACK_HEIGHT = rule("via_size") + 2 * rule("met2_via_enclosure_end")
TRACK_PITCH = TRACK_HEIGHT + 200


def unit_row(units, source):
    """Gates and regions for units of two fingers around a shared drain, a dummy at each end.

    units lists (gate net, drain net) from left to right; neighbouring units share a source.
    """
    gates = [DUMMY]
    regions = [source, source]
    for gate, drain in units:
        gates += [gate, gate]
        regions += [drain, source]
    gates.append(DUMMY)
    regions.append(source)
    return gates, regions


def devices(name, w_finger, length, gates, regions):
    """One kit device per finger; a dummy has every terminal but its body on the source."""
    model = MODEL_PREFIX + name
    size = {"w": w_finger / 1000, "l": length / 1000}
    source = regions[0]
    found = []
    for k, gate in enumerate(gates):
        drain = next((net for net in regions[k:k + 2] if net != source), source)
        nets = (drain, source if gate is DUMMY else gate, source, "B")
        found.append((f"M{k + 1}", nets, model, size))
    return found


def draw_row(canvas, spec, w_finger, length, gates, regions, source, drains,
             up=None, down=None, tie=None):
    """Draw the row; return the box that its guard ring must clear.

    The up gate net is joined by a poly bar above the diffusion, contacted at the left end,
    and the down gate net by one below, contacted at the right end. Source regions run down
    to a metal1 bus, and each drain net runs up to a metal2 track of its own, in the order of
    drains. A dummy gate is tied to the source through its own contact, below the diffusion
    at the left end and above it at the right end, where neither bar passes. tie joins a gate
    pad to a drain track and leaves that gate without a pin.
    """
    if gates[0] is not DUMMY or gates[-1] is not DUMMY:
        raise AssertionError("a row needs a dummy gate at each end")
    if {regions[0], regions[1], regions[-2], regions[-1]} != {source}:
        raise AssertionError("the regions beside a dummy must be the source")
    licon = rule("licon_size")
    mcon = rule("mcon_size")
    endcap = rule("poly_endcap")
    m1_side = rule("met1_mcon_enclosure")
    count = len(gates)
    pitch = length + SD_WIDTH
    width = count * length + (count + 1) * SD_WIDTH
    offset = (SD_WIDTH - licon) // 2

    def gate_x(k):
        return SD_WIDTH + k * pitch

    def column(j):
        return j * pitch + offset

    mos.diffusion(canvas, spec, width, w_finger)

    # levels above and below the diffusion
    up_low = w_finger + ROW_GAP
    up_high = up_low + BAR_HEIGHT
    down_high = -ROW_GAP
    down_low = down_high - BAR_HEIGHT
    bus_high = down_low - BUS_GAP
    bus_low = bus_high - BUS_HEIGHT
    track_low = {net: up_high + TRACK_GAP + t * TRACK_PITCH for t, net in enumerate(drains)}

    # a head pad wider than its gate grows outwards, away from the bars
    def head_pad(k):
        return gate_x(k) if k else gate_x(k) + length - GATE_PAD

    def head_extent(k):
        x = gate_x(k)
        return min(x, head_pad(k)), max(x + length, head_pad(k) + GATE_PAD)

    # gate fingers, each reaching its own bar or dummy head
    heads = {0: (down_low, down_high), count - 1: (up_low, up_high)}
    for k, net in enumerate(gates):
        x = gate_x(k)
        if net is DUMMY:
            low, high = heads[k]
            canvas.box("poly", x, min(low, -endcap), x + length, max(high, w_finger + endcap))
            pad = head_pad(k)
            canvas.box("poly", pad, low, pad + GATE_PAD, high)
            mos.gate_contact(canvas, pad, low)
        elif net == up:
            canvas.box("poly", x, -endcap, x + length, up_low)
        elif net == down:
            canvas.box("poly", x, down_high, x + length, w_finger + endcap)
        else:
            raise AssertionError(f"gate net {net} has no bar")

    # poly bars with their contacts
    edge = {}
    if up is not None:
        last = max(k for k, net in enumerate(gates) if net == up)
        pad = -GATE_PAD_GAP - GATE_PAD
        canvas.box("poly", pad, up_low, gate_x(last) + length, up_high)
        mos.gate_contact(canvas, pad, up_low)
        edge[up] = (pad, up_low, pad + GATE_PAD, up_high)
        _keep_poly_space(gate_x(last) + length, head_extent(count - 1)[0])
    if down is not None:
        first = min(k for k, net in enumerate(gates) if net == down)
        pad = width + GATE_PAD_GAP
        canvas.box("poly", gate_x(first), down_low, pad + GATE_PAD, down_high)
        mos.gate_contact(canvas, pad, down_low)
        edge[down] = (pad, down_low, pad + GATE_PAD, down_high)
        _keep_poly_space(head_extent(0)[1], gate_x(first))

    # source and drain columns
    strip = mos.Strip(w_finger)
    landing = rule("via_size") // 2 + rule("met1_via_enclosure")
    landing_end = rule("via_size") // 2 + rule("met1_via_enclosure_end")
    spans = {}
    for j, net in enumerate(regions):
        x = column(j)
        strip.contacts(canvas, x)
        if net == source:
            canvas.box("met1", x - m1_side, bus_low, x + mcon + m1_side, strip.high)
        else:
            middle = track_low[net] + TRACK_HEIGHT // 2
            canvas.box("met1", x - m1_side, strip.low, x + mcon + m1_side, middle + landing_end)
            centre = x + mcon // 2
            canvas.box("met1", centre - landing, middle - landing_end, centre + landing,
                       middle + landing_end)
            spans.setdefault(net, []).append((centre - landing, centre + landing))
            _via(canvas, centre, track_low[net])

    # metal1 of the dummy heads, joined to the source columns beside them
    for k, (low, high) in heads.items():
        left = column(k) - m1_side
        right = column(k + 1) + mcon + m1_side
        canvas.box("met1", left, low, right, high)
    for j in (count - 1, count):
        x = column(j)
        canvas.box("met1", x - m1_side, strip.high - mcon, x + mcon + m1_side, up_high)

    # source bus
    first = column(0) - m1_side
    last = column(len(regions) - 1) + mcon + m1_side
    canvas.box("met1", first, bus_low, last, bus_high)
    canvas.pin(source, first, bus_low, last, bus_high)

    # gate tied to a drain track through a metal1 column and a via
    if tie is not None:
        gate, drain = tie
        x0, y0, x1, _ = edge.pop(gate)
        top = track_low[drain] + TRACK_HEIGHT
        canvas.box("met1", x0, y0, x1, top)
        centre = draw.snap_down((x0 + x1) // 2)
        _via(canvas, centre, track_low[drain])
        spans[drain].append((x0, x1))
    for net, (x0, y0, x1, y1) in edge.items():
        canvas.pin(net, x0, y0, x1, y1)

    # drain tracks
    for net in drains:
        left = min(x0 for x0, _ in spans[net])
        right = max(x1 for _, x1 in spans[net])
        low = track_low[net]
        canvas.box("met2", left, low, right, low + TRACK_HEIGHT)
        canvas.pin(net, left, low, right, low + TRACK_HEIGHT, metal="met2")

    top = up_high if not drains else max(track_low.values()) + TRACK_HEIGHT
    left = -GATE_PAD_GAP - GATE_PAD if up is not None else 0
    right = width + GATE_PAD_GAP + GATE_PAD if down is not None else width
    return (left, bus_low, right, top)


def _via(canvas, centre, track_low):
    via = rule("via_size")
    low = track_low + rule("met2_via_enclosure_end")
    canvas.box("via", centre - via // 2, low, centre + via // 2, low + via)


def _keep_poly_space(left, right):
    if right - left < rule("poly_space"):
        raise AssertionError(f"a poly bar ends {right - left} dbu from a dummy head")
