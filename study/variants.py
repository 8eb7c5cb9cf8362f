"""The body and device table and the threshold-compensated stage, at ss_cold and ff_hot.

Run as ``python -m study.variants [--kinds K ...] [--jobs N]``. Every point of each other kind of
diode runs at ss_cold; the best of each kind by pin_dbm, the best isolated point of sweep.csv and
the compensated stage at that point then run at ff_hot through their own ss_cold network, and
the auxiliary stage, being the chosen design's, at tt and ff_hot too. The rows
go to study/results/variants.csv and the reverse leakage of one device to
study/results/leakage.csv.
"""

import argparse
import csv
import multiprocessing
import os
import platform
import sys
import time

from measure import corners, methods, runs
from study import netlists, point, sweep

VARIANTS = point.RESULTS / "variants.csv"
LEAKAGE = point.RESULTS / "leakage.csv"
CORNERS = ("ss_cold", "ff_hot")
COLUMNS = ["kind", "corner", "stages", "width_um", "length_um", "pump_units", "pin_dbm", "pin_fixed_dbm",
           "startup_us", "startup_fixed_us", "amplitude_v", "rp_kohm", "cin_ff", "efficiency_fixed_pct",
           "junction_whole_pct", "startup_fixed_junction_whole_pct", "junction_pct",
           "startup_fixed_junction_pct", "network_form", "network_inductor_nh", "network_shunt_pf", "note"]
REVERSE_VOLTS = (0.25, 0.5, 1.0)


def folder_of(kind, corner, stages, width, length):
    return point.BUILD / "variants" / kind / corner / f"n{stages}_w{width:g}_l{length:g}"


def work(job):
    kind, corner, stages, width, length, network = job
    row = {"kind": kind, "corner": corner, "stages": stages, "width_um": width, "length_um": length,
           "pump_units": netlists.sizing(width, length, kind)["units"]}
    try:
        row.update(point.evaluate(corner, stages, width, length, folder_of(kind, corner, stages, width, length),
                                  network=network, kind=kind))
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed) as error:
        row["note"] = str(error)
    return row


def best(rows, kind):
    """The ss_cold row of a kind with the least pin_dbm."""
    found = [row for row in rows if row["kind"] == kind and row["corner"] == "ss_cold"
             and row.get("pin_dbm") is not None]
    if not found:
        raise methods.NoFigure(f"no {kind} point has a pin_dbm at ss_cold")
    return min(found, key=lambda row: row["pin_dbm"])


def held_network(row):
    if not row.get("network_form"):
        raise methods.NoFigure(f"the {row['kind']} point n{row['stages']} w{row['width_um']:g} has no network")
    return methods.held(row["network_form"], row["network_inductor_nh"] * 1e-9, row["network_shunt_pf"] * 1e-12)


def pool_run(jobs, count, rows):
    with multiprocessing.Pool(count) as pool:
        for row in pool.imap_unordered(work, jobs):
            rows.append(row)
            print(f"{row['kind']} {row['corner']} n{row['stages']} w{row['width_um']:g} l{row['length_um']:g}: "
                  f"pin_dbm {point.show(row.get('pin_dbm'))} fixed {point.show(row.get('pin_fixed_dbm'))} "
                  f"startup {point.show(row.get('startup_fixed_us'))} {row.get('note', '')}", flush=True)


def leakage_deck(corner, width, length):
    """Reverse current of one isolated diode, plain and compensated, at each reverse voltage.

    The cathode sits at the reverse voltage above the anode. The plain gate is on the anode; the
    compensated gate sits FRACTION of a stage above it, a stage being the 1.0 V output shared by
    the stages of the point, taken as two.
    """
    lines = ["* reverse leakage of one diode", corners.header(corner),
             netlists.device("P", "0", "cp", width, length),
             netlists.device("C", "0", "cc", width, length, gate="gc"),
             "Vcp cp 0 0", "Vcc cc 0 0", f"Vgc gc 0 {netlists.FRACTION * methods.OUTPUT_VOLTAGE / 2:g}", ".control"]
    for k, volts in enumerate(REVERSE_VOLTS):
        lines += [f"alter vcp dc={volts}", f"alter vcc dc={volts}", "op",
                  f"let plain{k} = -i(vcp)", f"let compensated{k} = -i(vcc)",
                  f'echo "plain{k} = $&plain{k}"', f'echo "compensated{k} = $&compensated{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage(width, length):
    rows = []
    for corner in CORNERS:
        keys = [f"{part}{k}" for k in range(len(REVERSE_VOLTS)) for part in ("plain", "compensated")]
        found = netlists.figures(runs.batch(leakage_deck(corner, width, length)), keys)
        for k, volts in enumerate(REVERSE_VOLTS):
            rows.append({"corner": corner, "width_um": width, "length_um": length, "reverse_v": volts,
                         "gate_v": netlists.FRACTION * methods.OUTPUT_VOLTAGE / 2,
                         "plain_na": f"{found[f'plain{k}'] * 1e9:.4g}",
                         "compensated_na": f"{found[f'compensated{k}'] * 1e9:.4g}"})
    return rows


def write(path, rows, columns, header):
    with open(path, "w", newline="") as handle:
        handle.write(header)
        table = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        table.writeheader()
        for row in rows:
            table.writerow({key: sweep.cell(key, row.get(key)) for key in columns})


def read(path=VARIANTS):
    """Rows of variants.csv with their figures as numbers, and its header lines."""
    if not path.exists():
        return [], []
    text = path.read_text()
    rows = []
    for row in point.read(path):
        found = {}
        for key, value in row.items():
            if key in ("kind", "corner", "network_form", "note") or value == "":
                found[key] = value if value != "" else None
            else:
                try:
                    found[key] = int(value) if key in ("stages", "pump_units") else float(value)
                except ValueError:
                    raise methods.Unreadable(f"{path.name}: {key} = {value!r} is not a number") from None
        rows.append(found)
    return rows, [line for line in text.splitlines(keepends=True) if line.startswith("#")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--kinds", nargs="+", choices=netlists.KINDS, default=list(netlists.KINDS),
                        help="run these kinds only; the rows of the others stay in variants.csv")
    args = parser.parse_args(argv)
    began = time.monotonic()
    leader = sweep.leading(sweep.read(), least=1, within=0)[0]
    stages, width, length = leader
    jobs = []
    for kind in args.kinds:
        if kind in ("substrate", "pfet", "auxiliary"):
            jobs += [(kind, "ss_cold", *job, None) for job in netlists.variant_points(kind)]
        elif kind == "isolated":
            jobs.append((kind, "ss_cold", *leader, None))
        elif leader in netlists.variant_points(kind):
            jobs.append((kind, "ss_cold", *leader, None))
        else:
            raise SystemExit(f"no compensated netlist at the best point n{stages} w{width:g} l{length:g}")
    rows = []
    pool_run(jobs, args.jobs, rows)
    later = []
    for kind in args.kinds:
        try:
            chosen = best(rows, kind)
        except methods.NoFigure as reason:
            print(f"{kind}: {reason}", flush=True)
            continue
        # the auxiliary stage is the chosen design's, so it runs at every corner
        for corner in ("tt", "ff_hot") if kind == "auxiliary" else ("ff_hot",):
            later.append((kind, corner, chosen["stages"], chosen["width_um"], chosen["length_um"],
                          held_network(chosen)))
    pool_run(later, args.jobs, rows)
    kept, headers = read()
    rows += [row for row in kept if row["kind"] not in args.kinds]
    order = {kind: k for k, kind in enumerate(netlists.KINDS)}
    corners_order = ("ss_cold", "tt", "ff_hot")
    rows.sort(key=lambda row: (order[row["kind"]], corners_order.index(row["corner"]), row["length_um"],
                               row["width_um"], row["stages"]))
    minutes = (time.monotonic() - began) / 60
    which = " ".join(args.kinds)
    header = (f"# written by python -m study.variants --kinds {which} --jobs {args.jobs}: {len(jobs) + len(later)} "
              f"runs in {minutes:.1f} min on {os.cpu_count()} cores ({platform.machine()}), one ngspice thread "
              "per run\n")
    # each run's header stays; a later run's rows replace those of its kinds
    write(VARIANTS, rows, COLUMNS, "".join(headers) + header)
    write(LEAKAGE, leakage(width, length), ["corner", "width_um", "length_um", "reverse_v", "gate_v",
                                            "plain_na", "compensated_na"],
          "# written by python -m study.variants: reverse current of one diode, plain and compensated\n")
    print(header.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
