"""Write every cell's GDS, and each primitive's reference netlist: python3 -m gwarn.views BUILD."""

import pathlib
import sys

from gwarn import comparator, dickson, draw, guard, mim, mirror, moscap, mos, netlist, pair, rectifier, reference
from gwarn.tech import RuleError

# device, W, L, fingers, isolated
DEVICES = [
    ("nfet_01v8", 1.0, 0.15, 1, False),
    ("nfet_01v8", 4.0, 0.5, 4, False),
    ("nfet_01v8_lvt", 0.42, 0.15, 1, False),
    ("nfet_01v8_lvt", 12.0, 0.15, 6, False),
    ("pfet_01v8", 1.0, 0.15, 1, False),
    ("pfet_01v8", 6.0, 0.3, 3, False),
    ("pfet_01v8_lvt", 1.0, 0.35, 1, False),
    ("pfet_01v8_lvt", 4.0, 0.5, 2, False),
    ("nfet_01v8", 0.42, 20.0, 1, False),
    ("pfet_01v8", 8.0, 1.0, 16, False),
    ("nfet_01v8_lvt", 30.0, 0.15, 6, True),
    ("nfet_01v8_lvt", 0.84, 0.15, 2, True),
]

# device, W and fingers of each device, L, style
PAIRS = [
    ("nfet_01v8", 8.0, 4.0, 4, "centroid"),
    ("pfet_01v8", 4.0, 1.0, 4, "interdigitated"),
    ("nfet_01v8_lvt", 2.0, 0.15, 2, "interdigitated"),
    ("nfet_01v8_lvt", 1.68, 0.15, 4, "centroid"),
]

# device, W and fingers of the input, L, output ratio
MIRRORS = [
    ("nfet_01v8", 8.0, 20.0, 4, 1),
    ("nfet_01v8", 4.0, 2.0, 4, 4),
    ("pfet_01v8_lvt", 2.0, 1.0, 4, 2),
    ("nfet_01v8", 1.68, 0.15, 4, 8),
]

# unit w, unit l, rows, columns, common-centroid split
MIMS = [
    (12.0, 12.0, 2, 2, False),
    (5.0, 5.0, 4, 4, True),
]

# device, unit w, unit l, rows, columns
MOSCAPS = [
    ("nfet_01v8", 10.0, 10.0, 2, 2),
    ("nfet_01v8", 4.0, 2.0, 3, 4),
    ("pfet_01v8", 4.0, 4.0, 2, 3),
    ("pfet_01v8_lvt", 1.29, 5.03, 6, 3),
]


# cell, generator, inner width, inner height, ports
RINGS = [
    ("ptap_ring", guard.ptap_ring_cell, 4.0, 3.0, ["B"]),
    ("ntap_ring", guard.ntap_ring_cell, 4.0, 3.0, ["B"]),
    ("dnwell_ring", guard.dnwell_cell, 6.0, 5.0, ["B", "ISO"]),
]


def built(generator, *entry, **options):
    """Draw one cell in a layout of its own; return (cell name, layout, reference netlist)."""
    layout = draw.new_layout()
    canvas, reference = generator(layout, *entry, **options)
    return canvas.cell.name, layout, reference


def device(name, w, l, fingers, isolated=False):
    return built(mos.draw_device, name, w, l, fingers, isolated=isolated)


def matched_pair(name, w, l, fingers, style):
    return built(pair.draw_pair, name, w, l, fingers, style)


def current_mirror(name, w, l, fingers, ratio):
    return built(mirror.draw_mirror, name, w, l, fingers, ratio)


def mim_array(w, l, rows, columns, split):
    return built(mim.draw_array, w, l, rows, columns, split)


def moscap_array(name, w, l, rows, columns):
    return built(moscap.draw_array, name, w, l, rows, columns)


def stage(design):
    """The Dickson stage, whose LVS reference is its xschem schematic and not written here."""
    layout = draw.new_layout()
    canvas = dickson.draw_stage(layout, **rectifier.stage_sizes(design))
    return canvas.cell.name, layout, None


def block(design):
    """The rectifier, whose LVS reference is its xschem schematic and not written here."""
    layout = draw.new_layout()
    canvas = rectifier.draw_rectifier(layout, design)
    return canvas.cell.name, layout, None


def bias():
    """The current reference, whose LVS reference is its xschem schematic and not written here."""
    layout = draw.new_layout()
    canvas = reference.draw_reference(layout)
    return canvas.cell.name, layout, None


def slicer():
    """The wake-up comparator, whose LVS reference is its xschem schematic and not written here."""
    layout = draw.new_layout()
    canvas = comparator.draw_comparator(layout)
    return canvas.cell.name, layout, None


def ring(name, generator, width, height, ports):
    layout = draw.new_layout()
    generator(layout, name, width, height)
    return name, layout, netlist.reference(name, ports, [])


def cells(design):
    """Yield (cell name, layout, reference netlist) for every cell, design being the chosen one."""
    for entry in DEVICES:
        yield device(*entry)
    for entry in RINGS:
        yield ring(*entry)
    for entry in PAIRS:
        yield matched_pair(*entry)
    for entry in MIRRORS:
        yield current_mirror(*entry)
    for entry in MIMS:
        yield mim_array(*entry)
    for entry in MOSCAPS:
        yield moscap_array(*entry)
    yield stage(design)
    yield block(design)
    yield bias()
    yield slicer()


def save(build, name, layout, reference):
    """Write build/gds/NAME.gds and, for a primitive, build/reference/NAME.spice."""
    build = pathlib.Path(build)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "reference").mkdir(parents=True, exist_ok=True)
    layout.write(str(build / "gds" / f"{name}.gds"))
    if reference is not None:
        (build / "reference" / f"{name}.spice").write_text(reference)


def write(build, chosen=rectifier.CHOSEN):
    """Draw every cell, then write them all; a design that can't be read or drawn writes nothing."""
    design = rectifier.read(chosen)
    drawn = list(cells(design))
    for entry in drawn:
        save(build, *entry)
    return [name for name, _, _ in drawn]


def main(argv):
    try:
        names = write(*argv[:2]) if argv else write("build")
    except RuleError as error:
        print(f"gwarn.views: {error}; no view written", file=sys.stderr)
        return 1
    for name in names:
        print(name)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
