"""The layout budget and the efficiency against width, for one point of the study.

Run as ``python -m study.budget [--stages N --width W --length L --kind K] [--jobs J]``. Without
a point it takes the chosen design of study/results/chosen.toml, with its auxiliary stage if
it has one.

The budget adds capacitance at ss_cold, once at the RF pin and once at every pump node, and
gives each figure with the point's one network held and with a network centred afresh on the
loaded rectifier. It is written to study/results/budget.csv. The efficiency against width
(the reference paper's Fig. 6) holds the output at 1.0 V at tt and steps the pin amplitude
through fixed levels at every width of the sweep; it is written to study/results/width.csv.
"""

import argparse
import multiprocessing
import os
import platform
import sys
import time

from measure import methods, runs, sensitivity
from study import netlists, point, sweep, variants

BUDGET = point.RESULTS / "budget.csv"
WIDTH = point.RESULTS / "width.csv"
EXTRA_FF = (10.0, 30.0)
LEVELS = (0.6, 0.8, 1.0)
WIDTH_SETTLE = 600
COLUMNS = ["place", "extra_ff", "network", "pin_fixed_dbm", "startup_fixed_us", "pin_dbm", "cin_ff", "note"]


def held(stages, width, length, kind):
    """The point's one network: the sweep's for the isolated nfet, variants.csv's for another kind."""
    if kind == "isolated":
        return point.network_of(stages, width, length)
    found, _ = variants.read()
    rows = [row for row in found if row["kind"] == kind and row["corner"] == point.REFERENCE
            and (row["stages"], row["width_um"], row["length_um"]) == (stages, width, length)]
    if not rows:
        raise methods.NoFigure(f"variants.csv has no {kind} row of n{stages} w{width:g} l{length:g} "
                               f"at {point.REFERENCE}")
    return variants.held_network(rows[0])


def chosen_point(path=point.RESULTS / "chosen.toml"):
    """Stages, width, length and kind of the chosen design."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
        return (int(design["stages"]), float(design["width_um"]), float(design["length_um"]),
                "auxiliary" if design["auxiliary_stage"] else "isolated")
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"no chosen design in {path}: {error!r}") from None


def budget_job(job):
    stages, width, length, kind, place, extra, recentred = job
    folder = point.BUILD / "budget" / f"{kind}_n{stages}_w{width:g}_l{length:g}" / \
        f"{place}{extra:g}_{'recentred' if recentred else 'held'}"
    bench = {"kind": kind}
    if place == "rf" and extra:
        bench["extra"] = [f"Cextra rf 0 {extra:g}f"]
    if place == "pump" and extra:
        units = sweep.units_of(width, length)
        text = netlists.typed(stages, width, length, units, kind, extra_pump_ff=extra)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "rectifier.spice"
        path.write_text(text)
        cell = text.split(".subckt ", 1)[1].split()[0]
        bench["netlist"] = (path, cell)
    row = {"place": place, "extra_ff": extra, "network": "centred afresh" if recentred else "held"}
    try:
        network = None if recentred else held(stages, width, length, kind)
        found = point.evaluate("ss_cold", stages, width, length, folder, network=network, **bench)
        row.update({key: found.get(key) for key in ("pin_fixed_dbm", "startup_fixed_us", "pin_dbm", "cin_ff")})
        row["note"] = found.get("note", "")
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed) as error:
        row["note"] = str(error)
    return row


def width_job(job):
    stages, width, length = job
    folder = point.BUILD / "width" / f"n{stages}_w{width:g}_l{length:g}"
    rows = []
    try:
        bench = point.setup("tt", stages, width, length, folder)
        steps = sensitivity.amplitude_staircase(*bench, folder, list(LEVELS), [WIDTH_SETTLE] * len(LEVELS),
                                                junctions=netlists.junctions(stages))
    except (methods.Unreadable, runs.RunFailed) as error:
        return [{"stages": stages, "width_um": width, "length_um": length, "note": str(error)}]
    for step in steps:
        row = {"stages": stages, "width_um": width, "length_um": length, "amplitude_v": step["amplitude"],
               "current_ua": step["current"] * 1e6, "settled": step["settled"], "note": ""}
        if step["admittance"] is None:
            row["note"] = "the rectifier absorbs no power at the carrier"
        else:
            absorbed = 0.5 * step["amplitude"] ** 2 * step["admittance"].real
            row["absorbed_uw"] = absorbed * 1e6
            row["rectifier_efficiency_pct"] = 100 * step["current"] * methods.OUTPUT_VOLTAGE / absorbed
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stages", type=int)
    parser.add_argument("--width", type=float)
    parser.add_argument("--length", type=float)
    parser.add_argument("--kind", choices=("isolated", "auxiliary"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--part", choices=("budget", "width", "both"), default="both")
    args = parser.parse_args(argv)
    given = [args.stages, args.width, args.length, args.kind]
    if all(value is None for value in given):
        args.stages, args.width, args.length, args.kind = chosen_point()
    elif None in given:
        parser.error("give --stages, --width, --length and --kind together, or none for the chosen design")
    point_of = (args.stages, args.width, args.length)
    jobs = [(*point_of, args.kind, "none", 0.0, False)]
    jobs += [(*point_of, args.kind, place, extra, recentred) for place in ("rf", "pump") for extra in EXTRA_FF
             for recentred in (False, True)]
    widths = [(args.stages, width, length) for length in netlists.LENGTHS for width in netlists.WIDTHS]
    stamp = f"on {os.cpu_count()} cores ({platform.machine()}), one ngspice thread per run\n"
    with multiprocessing.Pool(args.jobs) as pool:
        if args.part in ("budget", "both"):
            began = time.monotonic()
            rows = pool.map(budget_job, jobs)
            header = (f"# written by python -m study.budget --stages {args.stages} --width {args.width:g} "
                      f"--length {args.length:g} --kind {args.kind} at ss_cold: {len(jobs)} runs in "
                      f"{(time.monotonic() - began) / 60:.1f} min " + stamp)
            variants.write(BUDGET, rows, COLUMNS, header)
            for row in rows:
                print(" ".join(f"{key}={point.show(row.get(key))}" for key in COLUMNS), flush=True)
        if args.part in ("width", "both"):
            began = time.monotonic()
            rows = [row for found in pool.map(width_job, widths) for row in found]
            header = (f"# written by python -m study.budget --stages {args.stages} at tt, output held at 1.0 V: "
                      f"{len(widths)} runs in {(time.monotonic() - began) / 60:.1f} min " + stamp)
            variants.write(WIDTH, rows, ["stages", "width_um", "length_um", "amplitude_v", "current_ua",
                                         "absorbed_uw", "rectifier_efficiency_pct", "settled", "note"], header)
            for row in rows:
                print(row, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
