"""Connectivity of a device-free cell, from taps and wells up to metal1 and its labels."""

import pathlib

import klayout.db as kdb

from gwarn.tech import LAYERS

CONDUCTORS = ["dnwell", "nwell", "tap", "licon", "li", "mcon", "met1"]
STACK = [("dnwell", "nwell"), ("nwell", "tap"), ("tap", "licon"), ("licon", "li"),
         ("li", "mcon"), ("mcon", "met1")]


class LayoutError(ValueError):
    """A GDS file that cannot be read as one cell."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"no GDS at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def labelled_nets(path):
    """Return (nets by label, count of nets with no label) for the cell in path."""
    layout, top = read(path)
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS:
        number, datatype = LAYERS[name]
        layers[name] = extractor.make_layer(layout.layer(number, datatype), name)
        extractor.connect(layers[name])
    for lower, upper in STACK:
        extractor.connect(layers[lower], layers[upper])
    number, datatype = LAYERS["met1_label"]
    labels = extractor.make_text_layer(layout.layer(number, datatype), "met1_label")
    extractor.connect(layers["met1"], labels)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise LayoutError(f"no circuit extracted for {top.name}")
    by_label = {}
    unlabelled = 0
    for net in circuit.each_net():
        names = set()
        for text in extractor.shapes_of_net(net, labels, True).each():
            names.add(text.string)
        if not names:
            unlabelled += 1
        for name in names:
            by_label.setdefault(name, []).append(net.expanded_name())
    return by_label, unlabelled


def check(path, ports):
    """List the faults: a port missing or in pieces, two ports joined, or an unlabelled net."""
    by_label, unlabelled = labelled_nets(path)
    problems = []
    for port in ports:
        pieces = by_label.get(port, [])
        if not pieces:
            problems.append(f"port {port} has no labelled net")
        elif len(pieces) > 1:
            problems.append(f"port {port} lies on {len(pieces)} separate nets")
    for name in sorted(set(by_label) - set(ports)):
        problems.append(f"label {name} is not a port")
    owners = {}
    for port in ports:
        for net in by_label.get(port, []):
            owners.setdefault(net, []).append(port)
    for net, names in sorted(owners.items()):
        if len(names) > 1:
            problems.append(f"ports {' and '.join(names)} are joined on one net")
    if unlabelled:
        problems.append(f"{unlabelled} nets carry no port label")
    return problems
