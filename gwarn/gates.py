"""Gate sizes measured back from a GDS: poly over diffusion, one rectangle per finger."""

import pathlib

import klayout.db as kdb

from gwarn.tech import LAYERS


class MeasureError(ValueError):
    """A layout whose gates cannot be measured."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def measure(path):
    """Return [(w, l)] in database units for every gate, left to right, bottom to top."""
    layout, top = read(path)

    def region(name):
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index))

    poly = region("poly")
    diff = region("diff")
    gates = (poly & diff).merged()
    junctions = diff - poly

    sizes = []
    for gate in gates.each():
        if not gate.is_box():
            raise MeasureError(f"gate at {gate.bbox()} is not a rectangle")
        box = gate.bbox()
        # source and drain lie beside the gate along its channel length
        across = kdb.Region(box.enlarged(1, 0)) - kdb.Region(box)
        along = kdb.Region(box.enlarged(0, 1)) - kdb.Region(box)
        beside_x = not (across & junctions).is_empty()
        beside_y = not (along & junctions).is_empty()
        if beside_x == beside_y:
            raise MeasureError(f"gate at {box} has no single channel direction")
        if beside_x:
            sizes.append(((box.left, box.bottom), box.height(), box.width()))
        else:
            sizes.append(((box.left, box.bottom), box.width(), box.height()))
    return [(w, l) for _, w, l in sorted(sizes)]


def compare(measured, w_finger, length, fingers):
    """List the differences between measured gates and the request, all in database units."""
    problems = []
    if len(measured) != fingers:
        problems.append(f"{len(measured)} gates drawn, {fingers} requested")
    for k, (w, l) in enumerate(measured):
        if w != w_finger:
            problems.append(f"gate {k}: W {w} dbu drawn, {w_finger} dbu requested")
        if l != length:
            problems.append(f"gate {k}: L {l} dbu drawn, {length} dbu requested")
    return problems
