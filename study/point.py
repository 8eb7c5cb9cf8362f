"""One study point: sensitivity, admittance, boost network and start-up at one corner.

Run as ``python -m study.point --stages N --width W --length L --corner C``.
"""

import argparse
import csv
import math
import pathlib
import sys

from measure import charging, corners, methods, runs, sensitivity
from study import netlists

BUILD = pathlib.Path(__file__).resolve().parent.parent / "build" / "study"


def folder_of(corner, stages, width, length):
    return BUILD / corner / f"n{stages}_w{width:g}_l{length:g}"


REFERENCE = "ss_cold"
RESULTS = pathlib.Path(__file__).resolve().parent / "results"


def read(path=RESULTS / "sweep.csv"):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def network_of(stages, width, length, path=RESULTS / "sweep.csv"):
    """The point's one network, centred at its start-up operating point at ss_cold, from sweep.csv."""
    for row in read(path):
        if (row["corner"], int(row["stages"]), float(row["width_um"]), float(row["length_um"])) == \
                (REFERENCE, stages, width, length):
            if not row.get("network_form"):
                raise methods.NoFigure(f"{path.name} holds no network for n{stages} w{width:g} l{length:g}")
            try:
                return methods.held(row["network_form"], float(row["network_inductor_nh"]) * 1e-9,
                                    float(row["network_shunt_pf"]) * 1e-12)
            except ValueError:
                raise methods.Unreadable(f"{path.name} holds a garbled network for "
                                         f"n{stages} w{width:g} l{length:g}") from None
    raise methods.NoFigure(f"{path.name} has no {REFERENCE} row for n{stages} w{width:g} l{length:g}")


def capacitor_f(design):
    return design["shunt_f"] + design["source_shunt_f"]


def setup(corner, stages, width, length, folder, kind="isolated", netlist=None):
    """The point's netlist, its cell and its corner header, as the bench methods take them.

    netlist, a (path, cell) pair, stands in for the study's typed netlist of the point. The
    header, the kit's models at the corner with the study's junction subcircuits, is written
    into folder.
    """
    path, cell = netlist or (netlists.netlist_path(stages, width, length, kind),
                             netlists.name(stages, width, length, kind))
    return path, cell, corners.header_file(corner, folder, netlists.junction_subcircuits())


def evaluate(corner, stages, width, length, folder=None, network=None, kind="isolated", extra=(), netlist=None):
    """The point's figures at one corner, with networks designed at that corner and with its one network.

    network is the point's one network; without it, ss_cold takes its own start-up network and
    any other corner reads the ss_cold row of sweep.csv. kind is the kind of diode, extra lines
    follow the rectifier's instance, and netlist stands in for the typed one (setup).
    """
    folder = pathlib.Path(folder or folder_of(corner, stages, width, length))
    omega = 2 * math.pi * methods.FREQUENCY
    row = {"corner": corner, "stages": stages, "width_um": width, "length_um": length}
    if network is None and corner != REFERENCE:
        network = network_of(stages, width, length)
    bench = setup(corner, stages, width, length, folder, kind, netlist)
    probes = {"extra": extra, "junctions": netlists.junctions(stages, kind)}

    steps = sensitivity.located(*bench, folder / "amplitude", **probes)
    amplitude, admittance, junction = sensitivity.sensitivity(steps)
    g, b = admittance.real, admittance.imag
    absorbed = 0.5 * amplitude ** 2 * g
    design = methods.network(g, b)
    pin = methods.dbm(absorbed / design["efficiency"])
    delivered = methods.LOAD_CURRENT * methods.OUTPUT_VOLTAGE
    row.update({
        "pin_dbm": pin, "amplitude_v": amplitude, "rp_kohm": 1 / g / 1e3, "cin_ff": b / omega * 1e15,
        "efficiency_pct": 100 * delivered / methods.watts(pin),
        "rectifier_efficiency_pct": 100 * delivered / absorbed,
        "form": design["form"], "inductor_nh": design["inductor_h"] * 1e9,
        "shunt_pf": capacitor_f(design) * 1e12,
        "junction_pct": 100 * junction / methods.LOAD_CURRENT,
        "junction_whole_pct": 100 * methods.between([s["whole"] for s in steps], *sensitivity.crossing_of(steps))
        / methods.LOAD_CURRENT,
    })

    notes, shared = [], False
    try:
        start_amplitude, start_admittance = charging.startup_point(steps)
        own = methods.network(start_admittance.real, start_admittance.imag)
        row.update({"startup_amplitude_v": start_amplitude, "startup_form": own["form"],
                    "startup_inductor_nh": own["inductor_h"] * 1e9,
                    "startup_shunt_pf": capacitor_f(own) * 1e12})
        if network is None:
            # at ss_cold the one network is the start-up network, so its run serves both
            network, shared = methods.held(own["form"], own["inductor_h"], capacitor_f(own)), True
        row["startup_us"], row["startup_junction_pct"], row["startup_junction_whole_pct"] = charging.startup(
            *bench, own, folder / "startup", **probes)
    except methods.NoFigure as reason:
        notes.append(f"start-up: {reason}")

    if network is None:
        notes.append("no network: the start-up operating point was not found")
    else:
        row.update({"network_form": network["form"], "network_inductor_nh": network["inductor_h"] * 1e9,
                    "network_shunt_pf": capacitor_f(network) * 1e12})
        fixed = methods.required_power(network, g, b, amplitude)
        row.update({"pin_fixed_dbm": methods.dbm(fixed),
                    "efficiency_fixed_pct": 100 * delivered / fixed})
        if shared:
            row["startup_fixed_us"] = row.get("startup_us")
            row["startup_fixed_junction_pct"] = row.get("startup_junction_pct")
            row["startup_fixed_junction_whole_pct"] = row.get("startup_junction_whole_pct")
        else:
            try:
                (row["startup_fixed_us"], row["startup_fixed_junction_pct"],
                 row["startup_fixed_junction_whole_pct"]) = charging.startup(
                    *bench, network, folder / "startup_fixed", **probes)
            except methods.NoFigure as reason:
                notes.append(f"start-up with the one network: {reason}")
    row["note"] = "; ".join(notes)
    return row


def show(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stages", type=int, required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--length", type=float, required=True)
    parser.add_argument("--corner", default="ss_cold")
    default = round(runs.PERIOD / runs.MAX_STEP)
    parser.add_argument("--steps-per-period", type=int, default=default,
                        help="least count of time steps per RF period, to check the step's effect")
    args = parser.parse_args(argv)
    folder = folder_of(args.corner, args.stages, args.width, args.length)
    if args.steps_per_period != default:
        folder = folder.with_name(f"{folder.name}_steps{args.steps_per_period}")
    runs.MAX_STEP = runs.PERIOD / args.steps_per_period
    try:
        row = evaluate(args.corner, args.stages, args.width, args.length, folder)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, FileNotFoundError) as error:
        print(f"study point: {error}", file=sys.stderr)
        return 1
    for key, value in row.items():
        if key not in ("pin_dbm", "startup_us", "pin_fixed_dbm", "startup_fixed_us"):
            print(f"{key} = {show(value)}")
    for key in ("pin_dbm", "pin_fixed_dbm", "startup_us", "startup_fixed_us"):
        print(f"{key} = {show(row.get(key)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
