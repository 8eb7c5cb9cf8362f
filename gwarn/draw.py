"""Shapes on the 5 nm grid, contact rows and pins, shared by every generator."""

import klayout.db as kdb

from gwarn.tech import GRID, LAYERS, DBU


def snap_down(value):
    return (value // GRID) * GRID


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def merged(cell, name):
    """One layer of cell and its children, merged."""
    return kdb.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def area_perimeter(region, dbu):
    """Area in um2 and perimeter in um of a region that holds exactly one polygon."""
    polygons = list(region.each())
    if len(polygons) != 1:
        raise AssertionError(f"the region holds {len(polygons)} polygons, not one")
    return polygons[0].area() * dbu ** 2, polygons[0].perimeter() * dbu


class Canvas:
    """A cell being drawn, with its pins collected for the reference netlist.

    A part drawn for a larger cell takes labels=False: its pins are only recorded in ports,
    for the parent to wire to, because the parent's LVS reads every label as its own net.
    """

    def __init__(self, layout, name, labels=True):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.labels = labels
        self.pins = []
        self.ports = {}

    def box(self, name, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise AssertionError(f"{name} edge {value} dbu is off grid in {self.cell.name}")
        if x1 <= x0 or y1 <= y0:
            raise AssertionError(f"empty {name} box in {self.cell.name}")
        self.cell.shapes(layer(self.layout, name)).insert(kdb.Box(x0, y0, x1, y1))

    def ring(self, name, outer, width):
        """A closed rectangular ring; outer is (x0, y0, x1, y1)."""
        x0, y0, x1, y1 = outer
        region = kdb.Region(kdb.Box(x0, y0, x1, y1)) - kdb.Region(
            kdb.Box(x0 + width, y0 + width, x1 - width, y1 - width))
        for polygon in region.each():
            for point in polygon.each_point_hull():
                if point.x % GRID or point.y % GRID:
                    raise AssertionError(f"{name} ring off grid in {self.cell.name}")
        self.cell.shapes(layer(self.layout, name)).insert(region)

    def pin(self, net, x0, y0, x1, y1, metal="met1"):
        """Label a net on metal, as a pin shape and a text in the top cell."""
        self.ports.setdefault(net, []).append((metal, (x0, y0, x1, y1)))
        if net not in self.pins:
            self.pins.append(net)
        if not self.labels:
            return
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        centre = kdb.Trans(snap_down((x0 + x1) // 2), snap_down((y0 + y1) // 2))
        self.cell.shapes(layer(self.layout, f"{metal}_label")).insert(kdb.Text(net, centre))
        self.cell.shapes(layer(self.layout, f"{metal}_pin")).insert(kdb.Text(net, centre))

    def insert(self, other, dx=0, dy=0):
        self.cell.insert(kdb.CellInstArray(other.cell_index(), kdb.Trans(dx, dy)))


def cuts(start, end, size, space, margin):
    """Lower edges of a centred row of cuts between start and end, keeping margin at both ends."""
    room = end - start - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + margin + snap_down((room - span) // 2)
    return [first + k * (size + space) for k in range(count)]
