"""Current mirror 1:N on one diffusion, input and output about one centroid."""

from gwarn import draw, guard, mos, netlist, row
from gwarn.tech import RuleError, device, whole

RATIO_MAX = 8


def check(name, w, l, fingers, ratio):
    """Refuse a mirror the kit or the pattern does not allow; return (w per finger, l) in dbu."""
    whole(ratio, "ratio", 1, RATIO_MAX)
    sizes = mos.check(name, w, l, fingers)
    if fingers % 4:
        raise RuleError(f"fingers {fingers} must be a multiple of 4, two units about the centre")
    return sizes


def units(fingers, ratio):
    """Drain nets of each two-finger unit, left to right, mirrored about the centre.

    Each half holds half of the input units, spread evenly among its output units.
    """
    inputs = fingers // 4
    total = inputs * (ratio + 1)
    places = {(2 * j + 1) * total // (2 * inputs) for j in range(inputs)}
    half = ["IN" if k in places else "OUT" for k in range(total)]
    return half + half[::-1]


def draw_mirror(layout, name, w, l, fingers, ratio, cell_name=None):
    """Draw the mirror in its guard ring; return (canvas, reference netlist).

    w and fingers are those of the input device, and the output has ratio times as many
    fingers. The gate is tied to IN. Ports: IN OUT S B.
    """
    w_finger, length = check(name, w, l, fingers, ratio)
    spec = device(name)
    cell_name = cell_name or default_name(name, w, l, fingers, ratio)
    canvas = draw.Canvas(layout, cell_name)

    gates, regions = row.unit_row([("IN", drain) for drain in units(fingers, ratio)], "S")
    core = row.draw_row(canvas, spec, w_finger, length, gates, regions, "S", ["OUT", "IN"],
                        up="IN", tie=("IN", "IN"))
    guard.body_guard(canvas, core, spec["polarity"])

    ports = ["IN", "OUT", "S", "B"]
    found = row.devices(name, w_finger, length, gates, regions)
    return canvas, netlist.reference(cell_name, ports, found)


def default_name(name, w, l, fingers, ratio):
    return f"mirror_{name}_w{mos.number(w)}_l{mos.number(l)}_f{fingers}_n{ratio}"
