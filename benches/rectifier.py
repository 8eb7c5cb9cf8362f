"""Print the rectifier's sens, ripple or startup figures at one corner.

python benches/rectifier.py sens|ripple|startup [--network FILE] [--layout GDS | --magic] [--tables DIR]

A command bench of signoff, run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER set. The tubs of the layout are added to the extracted netlist
(measure.tubs) unless --magic asks for Magic's netlist alone. The 50 ohm source and the boost
network of benches/network.toml are ideal elements of the bench, and sens searches from the
sensitivity amplitude of the file's centring. startup and ripple share one current table a
corner, run once under DIR (build/tables unless told) by whichever of them comes first. A bench
that gets no figure prints why on stderr and exits 1.
"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import centre, charging, methods, runs, sensitivity, transient, tubs  # noqa: E402

CELL = "rectifier"
TABLES = ROOT / "build" / "tables"
# fine steps reach this far over the 2 uA bracket's lower level, past its upper one
SENS_ABOVE_DB = 1.0
RIPPLE_US = 5.0
RIPPLE_RUNS = 6
# the storage nodes below and above OUT, which the ripple run starts at their means in the table
STORAGE = ("xrect.o1", "xrect.aux")


def sens(bench, network, folder, junctions=None, guess=None):
    """Available power for 2 uA at 1.0 V through the network, and the harvester efficiency.

    Given a guess of the pin amplitude for 2 uA, the secant search about it gives the two steps
    that bracket 2 uA, and the coarse and fine staircases do where it gives up or without a guess.
    Given the junction probes of a netlist whose tubs carry their junctions, it adds the junction
    current of the top stage and of every stage in % of the load as top_pct and whole_pct.
    """
    steps = None
    if guess is not None:
        steps = sensitivity.searched(*bench, folder, guess, junctions=junctions)
    if steps is None:
        steps = sensitivity.located(*bench, folder, above_db=SENS_ABOVE_DB, junctions=junctions)
    amplitude, admittance, top = sensitivity.sensitivity(steps)
    available = methods.required_power(network, admittance.real, admittance.imag, amplitude)
    found = {"pin_dbm": methods.dbm(available),
             "eff_pct": 100 * methods.LOAD_CURRENT * methods.OUTPUT_VOLTAGE / available}
    if top is not None:
        whole = methods.between([step["whole"] for step in steps], *sensitivity.crossing_of(steps))
        found.update(top_pct=100 * top / methods.LOAD_CURRENT, whole_pct=100 * whole / methods.LOAD_CURRENT)
    return found


def table(bench, network, folder, tables=None, level_dbm=methods.STARTUP_DBM, junctions=None):
    """The current table from 0 V to 2 V at level_dbm with the storage nodes' means, shared under
    the folder tables, or run in folder without it."""
    if tables is None:
        return charging.current_table(*bench, network, folder, level_dbm, junctions=junctions, nets=STORAGE)
    return charging.shared_table(tables, *bench, network, level_dbm, junctions=junctions, nets=STORAGE)


def startup(bench, network, folder, junctions=None, tables=None):
    """Quasi-static start-up at -12 dBm through the network into 1 nF and 500 kohm, from the
    table's rows up to 1.0 V.

    Given the junction probes of a netlist whose tubs carry their junctions, it adds the largest
    junction current over those rows, of the top stage and of every stage in % of the load.
    """
    rows = table(bench, network, pathlib.Path(folder) / "table", tables, junctions=junctions)
    us, top, whole = charging.startup_of(rows, junctions is not None)
    found = {"startup_us": us}
    if top is not None:
        found.update(top_pct=top, whole_pct=whole)
    return found


def ripple_run(bench, network, folder, level_dbm=methods.STARTUP_DBM, probes=(), tables=None):
    """The ripple transient at level_dbm into 500 kohm, started at the table's settled output and
    the storage nodes' means there, and again from where it ended while it still drifts.

    The measurements of the run that settled (transient.continued_run), with each probe net's
    highest and lowest voltage over its last window.
    """
    rows = table(bench, network, pathlib.Path(folder) / "table", tables, level_dbm)
    start = charging.settled_output(rows, STORAGE)
    return transient.continued_run(*bench, network, folder, RIPPLE_US, start, level_dbm, probes, count=RIPPLE_RUNS)


def ripple(bench, network, folder, level_dbm=methods.STARTUP_DBM, tables=None):
    """Ripple, peak and mean output at level_dbm through the network into 500 kohm, after settling."""
    found = ripple_run(bench, network, folder, level_dbm, tables=tables)
    return {"ripple_mv": (found["top"] - found["bottom"]) * 1e3, "vout_max_v": found["top"],
            "vout_mean_v": found["late"]}


BENCHES = {"sens": sens, "ripple": ripple, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--network", type=pathlib.Path, default=centre.NETWORK)
    parser.add_argument("--layout", type=pathlib.Path, default=centre.LAYOUT, help="the layout whose tubs are added")
    parser.add_argument("--magic", action="store_true", help="Magic's netlist alone, with no tub added")
    parser.add_argument("--tables", type=pathlib.Path, default=TABLES, help="folder of the shared current tables")
    args = parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
               if not os.environ.get(name)]
    if missing:
        print(f"{args.bench}: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / args.bench
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    try:
        for path in (netlist, header):
            if not path.is_file():
                raise methods.Unreadable(f"no file {path}")
        network = centre.read(args.network)
        if not args.magic:
            netlist = tubs.written(args.layout, netlist, CELL, folder / "tubs")
        bench = (netlist, CELL, header)
        if args.bench == "sens":
            figures = sens(bench, network, folder, guess=centre.guess(args.network))
        else:
            figures = BENCHES[args.bench](bench, network, folder, tables=args.tables)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, tubs.TubError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
