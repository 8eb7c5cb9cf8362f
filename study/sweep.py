"""The stage and size sweep, one corner at a time, merged into study/results/sweep.csv.

Run as ``python -m study.sweep [--corner C] [--leading] [--jobs N]``. Points run in parallel,
one ngspice process with one thread and one folder each. ss_cold runs every point; with
--leading, a corner runs the leading points of the ss_cold rows.
"""

import argparse
import csv
import multiprocessing
import os
import platform
import sys
import time

from measure import methods, runs
from study import netlists, point

RESULTS = point.RESULTS
SWEEP = RESULTS / "sweep.csv"
COLUMNS = ["corner", "stages", "width_um", "length_um", "fingers", "pump_units", "pin_dbm",
           "pin_fixed_dbm", "startup_us", "startup_fixed_us", "amplitude_v", "rp_kohm", "cin_ff",
           "efficiency_pct", "efficiency_fixed_pct", "rectifier_efficiency_pct", "form",
           "inductor_nh", "shunt_pf", "junction_pct", "startup_amplitude_v", "startup_form",
           "startup_inductor_nh", "startup_shunt_pf", "startup_junction_pct",
           "startup_fixed_junction_pct", "network_form", "network_inductor_nh", "network_shunt_pf",
           "note"]
# the one network is read back for the other corners, so it keeps more digits
PRECISE = ("network_inductor_nh", "network_shunt_pf")
LEADING_LEAST = 6
LEADING_DB = 1.5


def points():
    return [(stages, width, length) for length in netlists.LENGTHS for width in netlists.WIDTHS
            for stages in netlists.STAGES]


def leading(rows, least=LEADING_LEAST, within=LEADING_DB):
    """(stages, width, length) of the ss_cold rows within `within` dB of the best pin_dbm, no fewer than `least`.

    A row without pin_dbm is not a candidate; a pin_dbm that is not a number fails.
    """
    ranked = []
    for row in rows:
        if row["corner"] != point.REFERENCE or not row["pin_dbm"]:
            continue
        try:
            ranked.append((float(row["pin_dbm"]), int(row["stages"]), float(row["width_um"]),
                           float(row["length_um"])))
        except ValueError:
            raise methods.Unreadable(f"a {point.REFERENCE} row holds a garbled figure: {row}") from None
    if len(ranked) < least:
        raise methods.NoFigure(f"{len(ranked)} {point.REFERENCE} rows have pin_dbm, fewer than {least}")
    ranked.sort()
    best = ranked[0][0]
    chosen = [entry for k, entry in enumerate(ranked) if k < least or entry[0] <= best + within]
    return [entry[1:] for entry in chosen]


def units_of(width, length):
    return netlists.sizing(width, length)["units"]


def work(job):
    corner, stages, width, length = job
    row = {"corner": corner, "stages": stages, "width_um": width, "length_um": length,
           "fingers": netlists.fingers(width), "pump_units": units_of(width, length)}
    try:
        row.update(point.evaluate(corner, stages, width, length))
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed) as error:
        row["note"] = str(error)
    return row


def cell(key, value):
    if key in PRECISE and isinstance(value, float):
        return f"{value:.6g}"
    return point.show(value)


def key_of(row):
    return (row["corner"], int(row["stages"]), float(row["width_um"]), float(row["length_um"]))


def write(rows, path, headers):
    order = {corner: k for k, corner in enumerate(("ss_cold", "tt", "ff_hot"))}
    rows = sorted(rows, key=lambda row: (order.get(row["corner"], 9), float(row["length_um"]),
                                         float(row["width_um"]), int(row["stages"])))
    with open(path, "w", newline="") as handle:
        handle.writelines(headers)
        table = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        table.writeheader()
        for row in rows:
            table.writerow({key: cell(key, row.get(key)) for key in COLUMNS})


def merge(rows, header, corner, path=SWEEP):
    """Rows of this run in place of the same points' rows at its corner; other rows and headers stay."""
    kept, headers = [], []
    if path.exists():
        new = {key_of(row) for row in rows}
        kept = [row for row in point.read(path) if key_of(row) not in new]
        headers = [line for line in path.read_text().splitlines(keepends=True)
                   if line.startswith("#") and f"--corner {corner} " not in line]
    write(kept + rows, path, headers + [header])


def read(path=SWEEP):
    return point.read(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=point.REFERENCE)
    parser.add_argument("--leading", action="store_true",
                        help="run only the leading points of the ss_cold rows")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    chosen = leading(read()) if args.leading else points()
    jobs = [(args.corner, *job) for job in chosen]
    began = time.monotonic()
    with multiprocessing.Pool(args.jobs) as pool:
        rows = []
        for row in pool.imap_unordered(work, jobs):
            rows.append(row)
            print(f"{len(rows)}/{len(jobs)} n{row['stages']} w{row['width_um']:g} l{row['length_um']:g}: "
                  f"pin_dbm {point.show(row.get('pin_dbm'))} fixed {point.show(row.get('pin_fixed_dbm'))} "
                  f"startup_us {point.show(row.get('startup_us'))} fixed "
                  f"{point.show(row.get('startup_fixed_us'))} {row.get('note', '')}", flush=True)
    minutes = (time.monotonic() - began) / 60
    RESULTS.mkdir(exist_ok=True)
    which = " --leading" if args.leading else ""
    header = (f"# written by python -m study.sweep --corner {args.corner}{which} --jobs {args.jobs}: "
              f"{len(jobs)} points in {minutes:.1f} min on {os.cpu_count()} cores "
              f"({platform.machine()}), one ngspice thread per point\n")
    merge(rows, header, args.corner)
    print(header.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
