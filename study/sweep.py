"""The stage and size sweep at one corner, written to study/results/sweep.csv.

Run as ``python -m study.sweep [--corner C] [--jobs N]``. Points run in parallel, one ngspice
process with one thread and one folder each.
"""

import argparse
import csv
import multiprocessing
import os
import pathlib
import platform
import sys
import time

from study import methods, netlists, point, runs

RESULTS = pathlib.Path(__file__).resolve().parent / "results"
COLUMNS = ["corner", "stages", "width_um", "length_um", "fingers", "pump_units", "pin_dbm",
           "startup_us", "amplitude_v", "rp_kohm", "cin_ff", "efficiency_pct",
           "rectifier_efficiency_pct", "form", "inductor_nh", "shunt_pf", "junction_pct",
           "startup_amplitude_v", "startup_form", "startup_inductor_nh", "startup_shunt_pf",
           "startup_junction_pct", "note"]


def points():
    return [(stages, width, length) for length in netlists.LENGTHS for width in netlists.WIDTHS
            for stages in netlists.STAGES]


def units_of(width, length):
    with open(netlists.FOLDER / "sizes.csv") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            if float(row["width_um"]) == width and float(row["length_um"]) == length:
                return int(row["units"])
    raise KeyError(f"sizes.csv has no W {width} L {length}")


def work(job):
    corner, stages, width, length = job
    row = {"corner": corner, "stages": stages, "width_um": width, "length_um": length,
           "fingers": netlists.fingers(width), "pump_units": units_of(width, length)}
    try:
        found = point.evaluate(corner, stages, width, length)
        row["note"] = found.pop("startup_note")
        row.update(found)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed) as error:
        row["note"] = str(error)
    return row


def write(rows, path, header):
    rows = sorted(rows, key=lambda row: (row["corner"], row["length_um"], row["width_um"], row["stages"]))
    with open(path, "w", newline="") as handle:
        handle.write(header)
        table = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        table.writeheader()
        for row in rows:
            table.writerow({key: point.show(row.get(key)) for key in COLUMNS})


def read(path=RESULTS / "sweep.csv"):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    jobs = [(args.corner, *job) for job in points()]
    began = time.monotonic()
    with multiprocessing.Pool(args.jobs) as pool:
        rows = []
        for row in pool.imap_unordered(work, jobs):
            rows.append(row)
            print(f"{len(rows)}/{len(jobs)} n{row['stages']} w{row['width_um']:g} l{row['length_um']:g}: "
                  f"pin_dbm {point.show(row.get('pin_dbm'))} startup_us {point.show(row.get('startup_us'))} "
                  f"{row.get('note', '')}", flush=True)
    minutes = (time.monotonic() - began) / 60
    RESULTS.mkdir(exist_ok=True)
    header = (f"# written by python -m study.sweep --corner {args.corner} --jobs {args.jobs}: "
              f"{len(jobs)} points in {minutes:.1f} min on {os.cpu_count()} cores "
              f"({platform.machine()}), one ngspice thread per point\n")
    write(rows, RESULTS / f"sweep_{args.corner}.csv" if args.corner != "ss_cold" else RESULTS / "sweep.csv",
          header)
    print(header.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
