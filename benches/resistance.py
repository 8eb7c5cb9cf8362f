"""Where the rectifier's wiring resistance costs sensitivity, by group of nets, outside CI.

python benches/resistance.py [--jobs N] [--corner ss_cold] [OUT]   (make resistance)

Every run takes the R and C extraction (signoff extract -D wiring=rc) with the tubs of its
layout (measure.tubs) and the one network of benches/network.toml, and runs the sens bench on it
with the resistors of one group kept and every other resistor shorted, its two pieces merged.
The cases with no resistor and with all of them bound the groups. Because the groups' losses do
not add up, one more run takes the power that each resistor dissipates, with all of them kept,
the output held at 1.0 V and the pin driven at the centring's amplitude for 2 uA, over the last
cycles of the run. A resistor belongs to the first group that claims it:
- gates: it ends on the gate of a main diode;
- diffusions: it ends on the drain, source or body of a main diode;
- rf: it lies on RF or a pump node, the auxiliary stage's px among them (the buses and the pump
  arrays' plates);
- out_gnd: it lies on OUT or GND (the output bus, the storage and output arrays' plates, the rings);
- other: every other one (the first stage's output o1 and the auxiliary stage's AUX).
A main diode is a MOS device with no terminal on the auxiliary stage's nets.
"""

import argparse
import math
import multiprocessing
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import rectifier as bench  # noqa: E402
from measure import centre, corners, methods, runs, tubs  # noqa: E402

CELL = "rectifier"
FOLDER = ROOT / "build" / "resistance"
RC_FOLDER = FOLDER / "extracted"
PUMP_NETS = ("RF", "p1", "p2", "px")
# cycles before the dissipation is taken, and over which it is taken
SETTLE_CYCLES = 800
WINDOW_CYCLES = 40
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


def dissipation_deck(netlist, header, amplitude, cell=CELL):
    """A held-output transient of the cell at the pin amplitude, written out over its last window."""
    period = runs.PERIOD
    lines = runs.head(f"wiring dissipation, pin at {amplitude:.5g} V, output held at "
                      f"{methods.OUTPUT_VOLTAGE:g} V", netlist, cell, header)
    lines += [f"Brf rf 0 v = {amplitude:.6g} * sin({2 * math.pi * methods.FREQUENCY:.10g} * time)"]
    lines += runs.hold(methods.OUTPUT_VOLTAGE)
    lines += [".options method=gear", ".control", "set num_threads=1", "set filetype=ascii",
              f"tran {period / runs.SAMPLES_PER_CYCLE:.9e} {(SETTLE_CYCLES + WINDOW_CYCLES) * period:.9e} "
              f"{SETTLE_CYCLES * period:.9e} {runs.MAX_STEP:.9e}",
              "linearize", "write dissipation.raw", ".endc", ".end", ""]
    return lines


def read_raw(path):
    """Time and every saved vector of an ascii raw file, by lower-case name."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    head, found, values = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables: (\d+)$", head, re.MULTILINE)
    points = re.search(r"^No\. Points: (\d+)$", head, re.MULTILINE)
    if not found or count is None or points is None or "\nVariables:" not in head:
        raise Unreadable(f"{path} is no ascii raw file")
    names = re.findall(r"^\t\d+\t(\S+)\t\S+$", head.split("\nVariables:")[1], re.MULTILINE)
    width, length = int(count.group(1)), int(points.group(1))
    words = values.split()
    if len(names) != width or len(words) != length * (width + 1) or length < 2:
        raise Unreadable(f"{path} holds {len(words)} numbers, not {length} points of {width} vectors")
    try:
        rows = [[float(word) for word in words[k * (width + 1) + 1:(k + 1) * (width + 1)]] for k in range(length)]
    except ValueError as error:
        raise Unreadable(f"{path}: {error}") from None
    return {name.lower(): [row[k] for row in rows] for k, name in enumerate(names)}


def dissipated(text, vectors, instance="xrect", cell=CELL):
    """The mean power in W of every wiring resistor of the cell, by name, from the node voltages
    of a run; a node that the run did not save is refused."""
    times = vectors.get("time")
    if not times:
        raise Unreadable("the run saved no time")

    def voltage(node):
        if node == "0":
            return [0.0] * len(times)
        for key in (f"v({instance}.{node.lower()})", f"{instance}.{node.lower()}", f"v({node.lower()})"):
            if key in vectors:
                return vectors[key]
        raise Unreadable(f"the run saved no voltage of {node}")

    ports = _ports(text, cell)
    span = times[-1] - times[0]
    found = {}
    for line in cell_lines(text, cell):
        words = line.split()
        if not words or not words[0].startswith("Rw"):
            continue
        a, b = (ports.get(node, node) for node in words[1:3])
        drop = [x - y for x, y in zip(voltage(a), voltage(b))]
        squares = [d * d for d in drop]
        mean = sum((squares[k] + squares[k + 1]) / 2 * (times[k + 1] - times[k])
                   for k in range(len(times) - 1)) / span
        found[words[0]] = mean / float(words[3])
    return found


def _ports(text, cell):
    """The bench's node of each port of the cell, as runs.head places it (RF OUT GND on rf out 0)."""
    header = next(line for line in text.splitlines() if line.lower().startswith(f".subckt {cell.lower()} "))
    ports = header.split()[2:]
    return {port: node for port, node in zip(ports, ("rf", "out", "0"))}


def extract(corner_folder=RC_FOLDER):
    """The R and C extraction of the rectifier, by signoff extract with -D wiring=rc; its path."""
    done = subprocess.run(["signoff", "extract", centre.CONFIG, "-D", "wiring=rc", CELL, "--to",
                           str(corner_folder.relative_to(ROOT)), "--out", str((FOLDER / "log").relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode:
        raise Unreadable(f"signoff extract exited with {done.returncode}: {done.stdout[-400:]}")
    return corner_folder / f"{CELL}.spice"


def dissipation(netlist, corner, amplitude):
    """Power dissipated in each group and in the ten largest resistors, from one held-output run."""
    folder = FOLDER / f"dissipation_{corner}"
    header = corners.header_file(corner, folder)
    stopped, _ = runs.run("\n".join(dissipation_deck(netlist, header, amplitude)), folder)
    if stopped is not None:
        raise runs.RunFailed(f"ngspice stopped at {stopped:.4g} s")
    text = pathlib.Path(netlist).read_text()
    each = dissipated(text, read_raw(folder / "dissipation.raw"))
    grouped = groups(text)
    shares = {group: sum(watts for name, watts in each.items() if grouped[name] == group) for group in GROUPS}
    ends = {line.split()[0]: line.split()[1:4] for line in cell_lines(text) if line.startswith("Rw")}
    largest = [(name, *ends[name], grouped[name], watts) for name, watts in sorted(each.items(), key=lambda item: -item[1])[:10]]
    return {"groups": shares, "largest": largest, "amplitude": amplitude}


def work(job):
    if job[0] == "dissipation":
        _, netlist, corner, amplitude = job
        began = time.monotonic()
        try:
            found = dissipation(netlist, corner, amplitude)
        except (Unreadable, methods.Unreadable, runs.RunFailed, OSError) as error:
            return "dissipation", {"error": str(error), "minutes": (time.monotonic() - began) / 60}
        return "dissipation", dict(found, minutes=(time.monotonic() - began) / 60)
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
    cases = [case for case in CASES if case in found]
    for case in cases:
        entry = found[case]
        if "error" in entry:
            figure, loss = f"no figure ({entry['error']})", "none"
        else:
            figure = f"{entry['pin_dbm']:.2f}"
            loss = f"{entry['pin_dbm'] - bottom:.2f}" if bottom is not None else "none"
        lines += [f"   * - {case}", f"     - {counts.get(case, 0)}", f"     - {figure}", f"     - {loss}",
                  f"     - {entry['minutes']:.1f}"]
    heat = found.get("dissipation")
    if heat is not None:
        lines += [""]
        if "error" in heat:
            lines += [f"The dissipation run gave no figure: {heat['error']}."]
        else:
            total = sum(heat["groups"].values())
            lines += [f"Power dissipated in the wiring with every resistor kept, the output held at 1.0 V and the pin "
                      f"at {heat['amplitude']:.4f} V, the centring's amplitude for 2 uA, averaged over "
                      f"{WINDOW_CYCLES} cycles after {SETTLE_CYCLES}: {total * 1e6:.2f} uW in all, "
                      f"in {heat['minutes']:.1f} min.", "",
                      ".. list-table::", "   :header-rows: 1", "",
                      "   * - Group", "     - Dissipated (uW)", "     - Share (%)"]
            for group in sorted(GROUPS, key=lambda group: -heat["groups"][group]):
                watts = heat["groups"][group]
                lines += [f"   * - {group}", f"     - {watts * 1e6:.3f}", f"     - {100 * watts / total:.1f}"]
            lines += ["", "The ten resistors that dissipate most:", "", ".. list-table::", "   :header-rows: 1", "",
                      "   * - Resistor", "     - Between", "     - Group", "     - Ohm", "     - Dissipated (uW)"]
            for name, first, second, ohms, group, watts in heat["largest"]:
                lines += [f"   * - {name}", f"     - {first}, {second}", f"     - {group}", f"     - {float(ohms):.4g}",
                          f"     - {watts * 1e6:.3f}"]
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
        with open(centre.NETWORK, "rb") as handle:
            amplitude = tomllib.load(handle)["centring"]["sensitivity_amplitude_v"]
        resistive = extract()
        carried = tubs.written(centre.LAYOUT, resistive, CELL, FOLDER / "tubs")
        text = carried.read_text()
        grouped = groups(text)
    except (methods.Unreadable, Unreadable, tubs.TubError, OSError, subprocess.TimeoutExpired, KeyError,
            tomllib.TOMLDecodeError) as error:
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
    jobs.insert(1, ("dissipation", FOLDER / "netlists" / "all.spice", args.corner, amplitude))
    with multiprocessing.Pool(args.jobs) as pool:
        found = dict(pool.map(work, jobs, chunksize=1))
    written = page(found, counts, args.corner, args.jobs, (time.monotonic() - began) / 60)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(written)
    print(written)
    return 1 if any("error" in entry for entry in found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
