"""Where the rectifier's wiring resistance costs sensitivity, by group of nets, outside CI.

python benches/resistance.py [--jobs N] [--corner ss_cold] [OUT]   (make resistance)

Every run takes the R and C extraction (signoff extract -D wiring=rc) with the tubs of its
layout (measure.tubs) and the one network of benches/network.toml, and runs the sens bench on it
with the resistors of one group kept and every other resistor shorted, its two pieces merged.
The cases with no resistor and with all of them bound the groups. A resistor belongs to the
first group that claims it:
- gates: it ends on the gate of a main diode;
- diffusions: it ends on the drain, source or body of a main diode;
- rf: it lies on RF or a pump node, the auxiliary stage's px among them (the buses and the pump
  arrays' plates);
- out_gnd: it lies on OUT or GND (the output bus, the storage and output arrays' plates, the rings);
- other: every other one (the first stage's output o1 and the auxiliary stage's AUX).
A main diode is a MOS device with no terminal on the auxiliary stage's nets.
"""

import argparse
import multiprocessing
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import rectifier as bench  # noqa: E402
from measure import centre, corners, methods, runs, tubs  # noqa: E402

CELL = "rectifier"
FOLDER = ROOT / "build" / "resistance"
RC_FOLDER = FOLDER / "extracted"
PUMP_NETS = ("RF", "p1", "p2", "px")
OUTPUT_NETS = ("OUT", "GND")
AUXILIARY_NETS = ("px", "aux")
GROUPS = ("gates", "diffusions", "rf", "out_gnd", "other")
CASES = ("none", "all") + GROUPS
COMMAND = "python benches/resistance.py (make resistance)"


class Unreadable(ValueError):
    """A netlist whose resistors cannot be put in groups."""


def _terminals(lines):
    """The MOS terminals of each piece as (device, terminal) and the MOS devices' pieces by name."""
    found, devices = {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model = next((k for k, word in enumerate(words) if k and word.lower().startswith("sky130_fd_pr__")), None)
        if model is None or "fet" not in words[model].lower():
            continue
        pins = words[1:model]
        if len(pins) != 4:
            raise Unreadable(f"{words[0]} has {len(pins)} nets, not 4")
        devices[words[0]] = pins
        for terminal, piece in zip("DGSB", pins):
            found.setdefault(piece, []).append((words[0], terminal))
    return found, devices


def groups(text, cell=CELL):
    """The group of every wiring resistor of the cell, by its name."""
    lines = cell_lines(text, cell)
    terminals, devices = _terminals(lines)
    main = {name for name, pins in devices.items() if not any(tubs.base(pin) in AUXILIARY_NETS for pin in pins)}
    found = {}
    for line in lines:
        words = line.split()
        if not words or not words[0].startswith("Rw"):
            continue
        if len(words) != 4:
            raise Unreadable(f"a wiring resistor that is not NAME A B VALUE: {line!r}")
        ends = [(device, terminal) for piece in words[1:3] for device, terminal in terminals.get(piece, [])
                if device in main]
        net = tubs.base(words[1])
        if any(terminal == "G" for _, terminal in ends):
            found[words[0]] = "gates"
        elif ends:
            found[words[0]] = "diffusions"
        elif net in PUMP_NETS:
            found[words[0]] = "rf"
        elif net in OUTPUT_NETS:
            found[words[0]] = "out_gnd"
        else:
            found[words[0]] = "other"
    if not found:
        raise Unreadable(f"the subcircuit {cell} holds no wiring resistor")
    return found


def cell_lines(text, cell=CELL):
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")), None)
    end = next((k for k, line in enumerate(lines) if line.lower().strip() == f".ends {cell.lower()}"), None)
    if start is None or end is None or end < start:
        raise Unreadable(f"the netlist has no whole subcircuit {cell}")
    return lines[start + 1:end]


def kept(text, keep, cell=CELL):
    """The netlist with the wiring resistors of the groups in keep, and every other one shorted by
    merging its two pieces. A piece merges into a port or a named piece where it can."""
    grouped = groups(text, cell)
    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    for line in cell_lines(text, cell):
        words = line.split()
        if words and words[0] in grouped and grouped[words[0]] not in keep:
            a, b = root(words[1]), root(words[2])
            if a != b:
                # the named piece or port survives the merge
                if "__" in a and "__" not in b:
                    a, b = b, a
                joined[b] = a
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} "))
    end = next(k for k, line in enumerate(lines) if line.lower().strip() == f".ends {cell.lower()}")
    out = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0] in grouped and grouped[words[0]] not in keep:
            continue
        if words and not line.startswith(("*", "+")):
            words = [words[0]] + [root(word) if "=" not in word else word for word in words[1:]]
            if words[0][0] in "Cc" and len(words) == 4 and words[1] == words[2]:
                continue
            line = " ".join(words)
        out.append(line)
    return "\n".join(lines[:start + 1] + out + lines[end:]) + "\n"


def extract(corner_folder=RC_FOLDER):
    """The R and C extraction of the rectifier, by signoff extract with -D wiring=rc; its path."""
    done = subprocess.run(["signoff", "extract", centre.CONFIG, "-D", "wiring=rc", CELL, "--to",
                           str(corner_folder.relative_to(ROOT)), "--out", str((FOLDER / "log").relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode:
        raise Unreadable(f"signoff extract exited with {done.returncode}: {done.stdout[-400:]}")
    return corner_folder / f"{CELL}.spice"


def work(job):
    case, netlist, network, corner = job
    folder = FOLDER / f"{case}_{corner}"
    began = time.monotonic()
    try:
        found = bench.sens((netlist, CELL, corners.header_file(corner, folder)), network, folder / "sens")
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, OSError) as error:
        return case, {"error": str(error), "minutes": (time.monotonic() - began) / 60}
    return case, dict(found, minutes=(time.monotonic() - began) / 60)


def page(found, counts, corner, jobs, minutes):
    lines = [f".. written by {COMMAND} from the R and C extraction with its tubs;",
             "   edit the script, not this file", "",
             f"Sensitivity at {corner} on the R and C extraction with the tubs, with the resistors of one group "
             "kept and every other one shorted, through the network of benches/network.toml. The loss is taken "
             "against the case with no resistor. A resistor belongs to the first group that claims it: gates "
             "(it ends on a main diode's gate), diffusions (on a main diode's drain, source or body), rf (on RF "
             "or a pump node), out_gnd (on OUT or GND) and other (the first stage's output and AUX). "
             f"{len(found)} runs, {jobs} at once, one ngspice thread each, in {minutes:.1f} min.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Resistors kept", "     - Count", "     - Sensitivity (dBm)", "     - Loss (dB)",
             "     - Run (min)"]
    bottom = found.get("none", {}).get("pin_dbm")
    for case in CASES:
        entry = found[case]
        if "error" in entry:
            figure, loss = f"no figure ({entry['error']})", "none"
        else:
            figure = f"{entry['pin_dbm']:.2f}"
            loss = f"{entry['pin_dbm'] - bottom:.2f}" if bottom is not None else "none"
        lines += [f"   * - {case}", f"     - {counts.get(case, 0)}", f"     - {figure}", f"     - {loss}",
                  f"     - {entry['minutes']:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("out", nargs="?", type=pathlib.Path, default=ROOT / "doc" / "rectifier" / "resistance.rst")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        network = centre.read()
        resistive = extract()
        carried = tubs.written(centre.LAYOUT, resistive, CELL, FOLDER / "tubs")
        text = carried.read_text()
        grouped = groups(text)
    except (methods.Unreadable, Unreadable, tubs.TubError, OSError, subprocess.TimeoutExpired) as error:
        print(f"resistance: {error}", file=sys.stderr)
        return 1
    counts = {"none": 0, "all": len(grouped)}
    counts.update({group: sum(1 for found in grouped.values() if found == group) for group in GROUPS})
    jobs = []
    for case in CASES:
        keep = set(GROUPS) if case == "all" else {case} & set(GROUPS)
        path = FOLDER / "netlists" / f"{case}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(kept(text, keep))
        jobs.append((case, path, network, args.corner))
    # the slowest runs first
    jobs.sort(key=lambda job: -counts[job[0]])
    with multiprocessing.Pool(args.jobs) as pool:
        found = dict(pool.map(work, jobs, chunksize=1))
    written = page(found, counts, args.corner, args.jobs, (time.monotonic() - began) / 60)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(written)
    print(written)
    return 1 if any("error" in entry for entry in found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
