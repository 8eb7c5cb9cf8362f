"""cap_mim_m3_1 arrays: units in rows and columns on one metal3 bottom plate."""

from gwarn import draw, mos, netlist
from gwarn.tech import MODEL_PREFIX, RuleError, dbu, rule, whole

MODEL = MODEL_PREFIX + "cap_mim_m3_1"
BUS_WIDTH = 1000
COUNT_MAX = 16
UNIT_MAX = 50.0


def check(w, l, rows, columns, split):
    """Refuse an array the kit or the pattern does not allow; return the unit (w, l) in dbu."""
    whole(rows, "rows", 1, COUNT_MAX)
    whole(columns, "columns", 1, COUNT_MAX)
    sizes = []
    for value, what in ((w, "unit w"), (l, "unit l")):
        units = dbu(value, what)
        if units < rule("capm_width"):
            raise RuleError(f"{what} {value} um is below the capm minimum {rule('capm_width') / 1000} um")
        if units > round(UNIT_MAX * 1000):
            raise RuleError(f"{what} {value} um is above the maximum {UNIT_MAX} um")
        sizes.append(units)
    if split and (rows % 2 or columns % 2):
        raise RuleError(f"a common-centroid split needs even rows and columns, not {rows} by {columns}")
    return tuple(sizes)


def nets(split):
    """Top-plate nets, and the bottom plate's."""
    return (["TA", "TB"] if split else ["TOP"]), "BOT"


def reaches_right(row, column):
    """Units alternate between the channel to their right and the one to their left."""
    return (row + column) % 2 == 0


def unit_net(row, column, split):
    if not split:
        return "TOP"
    return "TA" if reaches_right(row, column) else "TB"


def draw_array(layout, w, l, rows, columns, split=False, cell_name=None, labels=True):
    """Draw the array; return (canvas, reference netlist).

    Units alternate in a checkerboard between a bus in the channel to their right and one in
    the channel to their left, so every channel holds two metal4 buses and every bus meets a
    plate only on every other row. In a split array the two sets of units are TA and TB, and
    both capacitors see the same wiring. Ports: TOP BOT, or TA TB BOT when split.
    """
    width, length = check(w, l, rows, columns, split)
    cell_name = cell_name or default_name(w, l, rows, columns, split)
    canvas = draw.Canvas(layout, cell_name, labels)
    tops, bottom = nets(split)

    space = rule("met4_wide_space")
    channel = space + 2 * (BUS_WIDTH + space)
    pitch_x = width + channel
    pitch_y = length + rule("capm_space")
    array_top = rows * pitch_y - rule("capm_space")
    top_bus = (array_top + space, array_top + space + BUS_WIDTH)
    bottom_bus = (-space - BUS_WIDTH, -space)
    right = columns * pitch_x + channel

    def bus_x(k, slot):
        """Left edge of bus slot in channel k, slot 0 taking units from its left."""
        return k * pitch_x + space + slot * (BUS_WIDTH + space)

    # bottom plate under the whole array and its buses
    canvas.box("met3", 0, bottom_bus[0], right, top_bus[1])

    # units with their via3 arrays
    via = rule("via3_size")
    margin = rule("capm_via3_enclosure")
    for i in range(rows):
        for j in range(columns):
            x0 = channel + j * pitch_x
            y0 = i * pitch_y
            canvas.box("capm", x0, y0, x0 + width, y0 + length)
            for x in draw.cuts(x0, x0 + width, via, rule("via3_space"), margin):
                for y in draw.cuts(y0, y0 + length, via, rule("via3_space"), margin):
                    canvas.box("via3", x, y, x + via, y + via)

            # top plate out to one side only, because Magic's wide-metal spacing flags a bus
            # that meets plates on two rows running
            if reaches_right(i, j):
                canvas.box("met4", x0, y0, bus_x(j + 1, 0) + BUS_WIDTH, y0 + length)
            else:
                canvas.box("met4", bus_x(j, 1), y0, x0 + width, y0 + length)

    # channel buses, split ones reaching only their own horizontal bus
    for k in range(columns + 1):
        for slot in (0, 1):
            if (k, slot) in ((0, 0), (columns, 1)):
                continue
            low = 0 if split and slot == 0 else bottom_bus[0]
            high = array_top if split and slot == 1 else top_bus[1]
            canvas.box("met4", bus_x(k, slot), low, bus_x(k, slot) + BUS_WIDTH, high)

    # horizontal buses
    first, last = bus_x(0, 1), bus_x(columns, 0) + BUS_WIDTH
    canvas.box("met4", first, top_bus[0], last, top_bus[1])
    canvas.box("met4", first, bottom_bus[0], last, bottom_bus[1])
    canvas.pin(tops[0], first, top_bus[0], last, top_bus[1], metal="met4")
    canvas.pin(tops[-1], first, bottom_bus[0], last, bottom_bus[1], metal="met4")
    canvas.pin(bottom, 0, bottom_bus[0], right, bottom_bus[1], metal="met3")

    ports = tops + [bottom]
    devices = [(f"C{i * columns + j + 1}", (unit_net(i, j, split), bottom), MODEL,
                {"w": width / 1000, "l": length / 1000})
               for i in range(rows) for j in range(columns)]
    return canvas, netlist.reference(cell_name, ports, devices)


def default_name(w, l, rows, columns, split=False):
    tag = "_cc" if split else ""
    return f"mim_w{mos.number(w)}_l{mos.number(l)}_r{rows}_c{columns}{tag}"


def bottom_plate(w, l, rows, columns):
    """Area in um2 and perimeter in um of the metal3 bottom plate of an array."""
    layout = draw.new_layout()
    canvas, _ = draw_array(layout, w, l, rows, columns, labels=False)
    return draw.area_perimeter(draw.merged(canvas.cell, "met3"), layout.dbu)
