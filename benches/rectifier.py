"""Print the rectifier's sens, ripple or startup figures at one corner.

python benches/rectifier.py sens|ripple|startup [--network FILE] [--layout GDS | --magic]

A command bench of signoff, run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_CORNER set. The tubs of the layout are added to the extracted netlist
(measure.tubs) unless --magic asks for Magic's netlist alone. The 50 ohm source and the boost
network of benches/network.toml are ideal elements of the bench. A bench that gets no figure
prints why on stderr and exits 1.
"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import centre, charging, methods, runs, sensitivity, transient, tubs  # noqa: E402

CELL = "rectifier"
# fine steps reach this far over the 2 uA bracket's lower level, past its upper one
SENS_ABOVE_DB = 1.0
RIPPLE_US = 15.0


def sens(bench, network, folder, junctions=None):
    """Available power for 2 uA at 1.0 V through the network, and the harvester efficiency.

    Given the junction probes of a netlist whose tubs carry their junctions, it adds the junction
    current of the top stage and of every stage in % of the load as top_pct and whole_pct.
    """
    steps = sensitivity.located(*bench, folder, above_db=SENS_ABOVE_DB, junctions=junctions)
    amplitude, admittance, top = sensitivity.sensitivity(steps)
    available = methods.required_power(network, admittance.real, admittance.imag, amplitude)
    found = {"pin_dbm": methods.dbm(available),
             "eff_pct": 100 * methods.LOAD_CURRENT * methods.OUTPUT_VOLTAGE / available}
    if top is not None:
        whole = methods.between([step["whole"] for step in steps], *sensitivity.crossing_of(steps))
        found.update(top_pct=100 * top / methods.LOAD_CURRENT, whole_pct=100 * whole / methods.LOAD_CURRENT)
    return found


def startup(bench, network, folder, junctions=None):
    """Quasi-static start-up at -12 dBm through the network into 1 nF and 500 kohm.

    Given the junction probes of a netlist whose tubs carry their junctions, it adds the largest
    junction current over the steps, of the top stage and of every stage in % of the load.
    """
    us, top, whole = charging.startup(*bench, network, folder, junctions=junctions)
    found = {"startup_us": us}
    if top is not None:
        found.update(top_pct=top, whole_pct=whole)
    return found


def ripple(bench, network, folder, level_dbm=methods.STARTUP_DBM):
    """Ripple, peak and mean output at level_dbm through the network into 500 kohm, after settling."""
    found = transient.settled_run(*bench, network, folder, RIPPLE_US, level_dbm)
    return {"ripple_mv": (found["top"] - found["bottom"]) * 1e3, "vout_max_v": found["top"],
            "vout_mean_v": found["late"]}


BENCHES = {"sens": sens, "ripple": ripple, "startup": startup}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--network", type=pathlib.Path, default=centre.NETWORK)
    parser.add_argument("--layout", type=pathlib.Path, default=centre.LAYOUT, help="the layout whose tubs are added")
    parser.add_argument("--magic", action="store_true", help="Magic's netlist alone, with no tub added")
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
        figures = BENCHES[args.bench]((netlist, CELL, header), network, folder)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, tubs.TubError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
