"""Print density_ff_um2: the cap_ff of a bench run over the layout area of its one cell.

Run by signoff after the moscap deck, from the project root, with SIGNOFF_DIR set to the run's
folder. The cell is the one subcircuit of the run's cells.spice, and its layout is read from
GDS_FOLDER (build/gds unless given).
"""

import math
import os
import pathlib
import re
import sys

from gwarn.nets import LayoutError, read

CAPACITANCE = re.compile(r"^cap_ff = (.*)$", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


class Unreadable(ValueError):
    """A run or layout that gives no density."""


def capacitance_ff(log):
    found = CAPACITANCE.findall(log.read_text())
    if len(found) != 1:
        raise Unreadable(f"{log} holds {len(found)} cap_ff lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise Unreadable(f"{log} gives cap_ff as {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise Unreadable(f"{log} gives cap_ff = {value}, which is no capacitance")
    return value


def cell_name(cells):
    names = SUBCIRCUIT.findall(cells.read_text())
    if len(names) != 1:
        raise Unreadable(f"{cells} holds {len(names)} subcircuits, not one")
    return names[0]


def area_um2(gds):
    try:
        _, top = read(gds)
    except LayoutError as error:
        raise Unreadable(str(error)) from None
    box = top.dbbox()
    if box.empty() or box.area() <= 0:
        raise Unreadable(f"{gds} is empty")
    return box.area()


def density(run, gds_folder):
    name = cell_name(run / "cells.spice")
    return capacitance_ff(run / "run.log") / area_um2(gds_folder / f"{name}.gds")


def main(argv):
    gds_folder = pathlib.Path(argv[1] if len(argv) > 1 else "build/gds")
    if not os.environ.get("SIGNOFF_DIR"):
        print("density: SIGNOFF_DIR not set", file=sys.stderr)
        return 1
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        value = density(run, gds_folder)
    except (Unreadable, OSError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    print(f"density_ff_um2 = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
