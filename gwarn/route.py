"""Shelf routing: cells in horizontal shelves, a metal3 channel above each, metal4 spines.

Every terminal rises on its own metal4 column from a via stack to its net's track in the
channel above its shelf. A net found on more than one shelf runs its tracks out to a metal4
spine right of every cell. Columns of one shelf keep PITCH apart, so a column never crosses
another terminal's stack.
"""

from gwarn import draw
from gwarn.tech import rule

PAD = 600
LANDING = rule("via_size") + 2 * rule("met1_via_enclosure_end")
WIRE = 400
TRACK = 400
PITCH = 1000
TRACK_PITCH = 700
TRACK_LEAST = 800
CHANNEL_GAP = 800
SPINE_GAP = 1500
CELL_GAP = 1500
SEARCH_STEP = 100
LEVELS = ("met1", "met2", "met3", "met4")


class RouteError(AssertionError):
    """A terminal that finds no free column."""


def terminals(canvas, dx, dy, nets):
    """(net, metal, box) of a placed part's ports, its port names mapped to nets by nets."""
    found = []
    for port, net in nets.items():
        if port not in canvas.ports:
            raise RouteError(f"{canvas.cell.name} has no port {port}")
        for metal, (x0, y0, x1, y1) in canvas.ports[port]:
            found.append((net, metal, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    return found


class Shelf:
    """Parts placed left to right on one base line, with the nets of their ports."""

    def __init__(self, base):
        self.base = base
        self.x = 0
        self.found = []
        self.top = base

    def place(self, parent, canvas, nets):
        box = canvas.cell.bbox()
        dx, dy = self.x - box.left, self.base - box.bottom
        parent.insert(canvas.cell, dx, dy)
        self.found += terminals(canvas, dx, dy, nets)
        self.x += box.width() + CELL_GAP
        self.top = max(self.top, box.top + dy)


def _square(canvas, layer_name, x, y, size):
    half = size // 2
    canvas.box(layer_name, x - half, y - half, x + half, y + half)


def stack(canvas, metal, x, y, port):
    """Vias and landing pads from metal up to metal4, centred at (x, y) on the port box."""
    level = LEVELS.index(metal)
    if level == 1:
        # a metal2 track keeps its height, so the landing only lengthens it
        half = rule("via2_size") // 2 + rule("met2_via_enclosure_end")
        canvas.box("met2", x - half, port[1], x + half, port[3])
    if level == 0:
        # the landing keeps within a bus's height, where a wider one would crowd its contact columns
        _square(canvas, "via", x, y, rule("via_size"))
        half = LANDING // 2
        low, high = max(y - half, port[1]), min(y + half, port[3])
        if high - low < rule("via_size") + 2 * rule("met1_via_enclosure"):
            low, high = y - half, y + half
        canvas.box("met1", x - half, low, x + half, high)
        _square(canvas, "met2", x, y, PAD)
    if level <= 1:
        _square(canvas, "via2", x, y, rule("via2_size"))
        _square(canvas, "met3", x, y, PAD)
    if level <= 2:
        _square(canvas, "via3", x, y, rule("via3_size"))
        _square(canvas, "met4", x, y, PAD)


def _margin(metal):
    """Least distance from a stack's centre to the end of its port shape."""
    sizes = {"met1": rule("via_size") // 2 + rule("met1_via_enclosure_end"),
             "met2": rule("via2_size") // 2 + rule("met2_via_enclosure_end"),
             "met3": PAD // 2, "met4": WIRE // 2}
    return sizes[metal]


def _centre(low, high):
    return draw.snap_down((low + high) // 2)


def columns(found, eastward=()):
    """A column x for every terminal, PITCH clear of every other, narrow ports placed first.

    A terminal of a net in eastward takes the rightmost free column of its port, one of any other
    net the free column nearest its port's middle.
    """
    order = sorted(range(len(found)), key=lambda k: found[k][2][2] - found[k][2][0])
    taken, chosen = [], [None] * len(found)
    for k in order:
        net, metal, (x0, _, x1, _) = found[k]
        low = x0 + _margin(metal)
        high = x1 - _margin(metal)
        middle = _centre(x0, x1)
        if low > high and metal in ("met1", "met2"):
            # a bus or track of one column; the landing covers the via
            low = high = middle
        if low > high:
            raise RouteError(f"the {net} port on {metal} is too short for a via")
        if net in eastward:
            candidates = list(range(high, low - 1, -SEARCH_STEP))
        else:
            candidates = [middle]
            step = SEARCH_STEP
            while middle - step >= low or middle + step <= high:
                candidates += [x for x in (middle - step, middle + step) if low <= x <= high]
                step += SEARCH_STEP
        for x in candidates:
            x = draw.snap_down(x)
            if all(abs(x - other) >= PITCH for other in taken):
                taken.append(x)
                chosen[k] = x
                break
        else:
            raise RouteError(f"no free column for the {net} port on {metal} at x {x0} to {x1} dbu")
    return chosen


class Router:
    """Draws shelves bottom to top into canvas, then the spines with finish."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.tracks = []

    def shelf(self, found, top, order=(), eastward=()):
        """Route one shelf whose cells end at top; return the top of its channel.

        Tracks run bottom to top in the order of the nets in order, where None leaves a track
        empty, then of the nets' first terminals. eastward is passed to columns.
        """
        present = list(dict.fromkeys(net for net, _, _ in found))
        slots = [net for net in order if net is None or net in present]
        slots += [net for net in present if net not in order]
        level = {net: top + CHANNEL_GAP + k * TRACK_PITCH + TRACK // 2 for k, net in enumerate(slots)
                 if net is not None}
        nets = [net for net in slots if net is not None]
        spans = {net: [] for net in nets}
        for (net, metal, box), x in zip(found, columns(found, eastward)):
            y = _centre(box[1], box[3])
            stack(self.canvas, metal, x, y, box)
            self.canvas.box("met4", x - WIRE // 2, y - PAD // 2, x + WIRE // 2, level[net] + TRACK // 2)
            _square(self.canvas, "via3", x, level[net], rule("via3_size"))
            spans[net].append(x)
        for net in nets:
            self.tracks.append((net, level[net], min(spans[net]), max(spans[net])))
        return top + CHANNEL_GAP + len(slots) * TRACK_PITCH

    def finish(self, right, labels=()):
        """Draw the tracks and the spines right of right; label the nets in labels on metal3."""
        shelves = {}
        for net, y, _, _ in self.tracks:
            shelves.setdefault(net, []).append(y)
        spines = [net for net, levels in shelves.items() if len(levels) > 1]
        spine_x = {net: right + SPINE_GAP + k * PITCH for k, net in enumerate(spines)}
        labelled = set()
        for net, y, low, high in self.tracks:
            if net in spine_x:
                high = spine_x[net]
                _square(self.canvas, "via3", high, y, rule("via3_size"))
            x0, x1 = low - PAD // 2, high + PAD // 2
            if x1 - x0 < TRACK_LEAST:
                x1 = x0 + TRACK_LEAST
            self.canvas.box("met3", x0, y - TRACK // 2, x1, y + TRACK // 2)
            if net in labels and net not in labelled:
                self.canvas.pin(net, x0, y - TRACK // 2, x1, y + TRACK // 2, metal="met3")
                labelled.add(net)
        for net, x in spine_x.items():
            levels = shelves[net]
            self.canvas.box("met4", x - WIRE // 2, min(levels) - PAD // 2, x + WIRE // 2, max(levels) + PAD // 2)
        missing = set(labels) - labelled
        if missing:
            raise RouteError(f"no track for the port {', '.join(sorted(missing))}")
