"""Matched pair of MOS devices on one diffusion, interdigitated or common centroid."""

from gwarn import draw, guard, mos, netlist, row
from gwarn.tech import RuleError, device

STYLES = {"interdigitated": "id", "centroid": "cc"}


def check(name, w, l, fingers, style):
    """Refuse a pair the kit or the pattern does not allow; return (w per finger, l) in dbu."""
    if style not in STYLES:
        known = ", ".join(sorted(STYLES))
        raise RuleError(f"unknown pair style {style!r}; the styles are {known}")
    sizes = mos.check(name, w, l, fingers)
    if fingers % 2:
        raise RuleError(f"fingers {fingers} must be even, two about each drain")
    if style == "centroid" and fingers % 4:
        raise RuleError(f"fingers {fingers} must be a multiple of 4 for a common centroid")
    return sizes


def units(fingers, style):
    """Gate and drain nets of each two-finger unit, left to right."""
    a, b = ("GA", "DA"), ("GB", "DB")
    count = fingers // 2
    if style == "interdigitated":
        return [a, b] * count
    return [a, b, b, a] * (count // 2)


def draw_pair(layout, name, w, l, fingers, style="centroid", cell_name=None, labels=True):
    """Draw the pair in its guard ring; return (canvas, reference netlist).

    w and fingers are those of each device. Ports: DA DB GA GB S B. A pair drawn as part of a
    larger cell takes labels=False.
    """
    w_finger, length = check(name, w, l, fingers, style)
    spec = device(name)
    cell_name = cell_name or default_name(name, w, l, fingers, style)
    canvas = draw.Canvas(layout, cell_name, labels=labels)

    gates, regions = row.unit_row(units(fingers, style), "S")
    core = row.draw_row(canvas, spec, w_finger, length, gates, regions, "S", ["DA", "DB"],
                        up="GA", down="GB")
    guard.body_guard(canvas, core, spec["polarity"])

    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    found = row.devices(name, w_finger, length, gates, regions)
    return canvas, netlist.reference(cell_name, ports, found)


def default_name(name, w, l, fingers, style):
    return f"pair_{name}_w{mos.number(w)}_l{mos.number(l)}_f{fingers}_{STYLES[style]}"
