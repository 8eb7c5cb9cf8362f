"""The rectifier's extracted capacitance at RF and the pump nodes, and its netlist's size.

python benches/extraction.py [OUT]   (default doc/rectifier/extraction.rst; make rectifier-sheet)

The R and C extraction comes from a scratch configuration in build/extraction/, because
signoff/rectifier.toml keeps the wiring as capacitors only.
"""

import collections
import math
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import corners  # noqa: E402
from measure import tubs  # noqa: E402

CELL = "rectifier"
CONFIG = ROOT / "signoff" / "rectifier.toml"
SCRATCH = ROOT / "build" / "extraction"
STUDY = ROOT / "study" / "netlists"
CHOSEN = ROOT / "study" / "results" / "chosen.toml"
CORNER = "tt"
FREQUENCY = 868e6
CYCLES = 200
STEPS_PER_CYCLE = 40
LOAD = 500e3
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class Unreadable(ValueError):
    """A netlist or a run that gives no figure."""


def net(node):
    """The net of a node: Magic names the pieces of a net with resistance NET__PIECE."""
    return node.split("__")[0]


def value(text):
    """A SPICE number, with an optional scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise Unreadable(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def body(text, cell=CELL):
    """The element lines of the one subcircuit cell, refusing a netlist that lacks it or runs lines on."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise Unreadable(f"the netlist holds {len(starts)} subcircuits {cell}, not one")
    end = next((k for k in range(starts[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise Unreadable(f"the subcircuit {cell} has no .ends")
    found = [line for line in lines[starts[0] + 1:end] if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in found):
        raise Unreadable(f"an element of {cell} runs onto a second line")
    return found


def capacitances(text):
    """Magic's wiring capacitance in fF between every pair of nets, the pair in name order."""
    found = collections.Counter()
    for line in body(text):
        if line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) != 4:
            raise Unreadable(f"a capacitor line that is not NAME A B VALUE: {line!r}")
        a, b = net(words[1]), net(words[2])
        farads = value(words[3])
        if farads < 0 or not math.isfinite(farads):
            raise Unreadable(f"a capacitor of {farads} F: {line!r}")
        if a != b:
            found[tuple(sorted((a, b)))] += farads * 1e15
    if not found:
        raise Unreadable("the netlist holds no wiring capacitance")
    return dict(found)


def between(found, a, b):
    return found.get(tuple(sorted((a, b))), 0.0)


def sizes(text):
    """Counts of lines, devices, resistors, capacitors and nodes in the subcircuit."""
    lines = body(text)
    nodes = set()
    counts = collections.Counter()
    for line in lines:
        words = line.split()
        kind = line[0].upper()
        if kind not in "XRC":
            raise Unreadable(f"an element that is not X, R or C: {line!r}")
        counts[kind] += 1
        ends = words[1:3] if kind in "RC" else [word for word in words[1:] if "=" not in word][:-1]
        nodes.update(ends)
    return {"lines": len(lines), "devices": counts["X"], "resistors": counts["R"],
            "capacitors": counts["C"], "nodes": len(nodes)}


def study_values(design):
    """Per pump node of the study's netlist: bottom plate to GND in fF, tub area in um2 and
    perimeter in um, and its deep n-well."""
    name = f"rect_aux_n{design['stages']}" if design["auxiliary_stage"] else f"rect_n{design['stages']}"
    name += f"_w{number(design['width_um'])}_l{number(design['length_um'])}"
    path = STUDY / f"{name}.spice"
    text = path.read_text()
    found = {}
    for line in body(text, name):
        words = line.split()
        if re.fullmatch(r"CBP\w+", words[0]):
            found.setdefault(words[1].lower(), {})["plate_ff"] = value(words[3]) * 1e15
        if len(words) == 6 and words[3] == tubs.SUBCIRCUIT and words[1].lower().startswith("p"):
            sizes = dict(word.split("=", 1) for word in words[4:])
            found.setdefault(words[1].lower(), {}).update(
                tub_um2=value(sizes["area"]), tub_um=value(sizes["perim"]), deep=words[2].lower())
    if not found:
        raise Unreadable(f"{path.name} gives no pump node")
    return name, found


def number(width):
    return f"{width:g}".replace(".", "p")


def extract(parasitics):
    """Run signoff extract with the given parasitics; return the netlist's text."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    config = SCRATCH / f"rectifier_{parasitics}.toml"
    cell = tomllib.loads(CONFIG.read_text())["cell"][0]
    lines = ['include = "signoff/rectifier.limits.toml"', "", "[[cell]]",
             f'name = "{cell["name"]}"', f'layout = "{cell["layout"]}"',
             f'schematic = "{cell["schematic"]}"', f'parasitics = "{parasitics}"', ""]
    config.write_text("\n".join(lines))
    into = SCRATCH / parasitics
    done = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), CELL,
                           "--to", str(into.relative_to(ROOT)),
                           "--out", str((SCRATCH / f"log_{parasitics}").relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode:
        raise Unreadable(f"signoff extract ({parasitics}) exited with {done.returncode}: {done.stdout[-400:]}")
    return (into / f"{CELL}.spice").read_text()


def timed(netlist_path, amplitude):
    """Seconds and time points of one transient of CYCLES RF cycles on the netlist, one thread."""
    period = 1 / FREQUENCY
    deck = "\n".join([
        "* timing of the extracted rectifier",
        corners.header(CORNER),
        f".include {netlist_path}",
        "Xdut rf out 0 rectifier",
        f"Vrf rf 0 sin(0 {amplitude} {FREQUENCY})",
        f"Rload out 0 {LOAD}",
        ".control",
        "set num_threads=1",
        f"tran {period / STEPS_PER_CYCLE:.6g} {CYCLES * period:.6g} 0 {period / STEPS_PER_CYCLE:.6g}",
        "rusage everything",
        "echo done",
        ".endc",
        ".end", ""])
    folder = SCRATCH / f"timing_{pathlib.Path(netlist_path).parent.name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.spice").write_text(deck)
    began = time.monotonic()
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=3600)
    seconds = time.monotonic() - began
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    points = re.findall(r"Transient timepoints\s*=\s*(\d+)", done.stdout)
    if done.returncode or "done" not in done.stdout.split() or len(points) != 1:
        raise Unreadable(f"the timing run in {folder} failed, see deck.log")
    return seconds, int(points[0])


def page(found, sizes_c, sizes_rc, times, study, design, tub):
    """The report in reStructuredText, the figures and the runs that made them."""
    name, nodes = study
    pumps = sorted(nodes)
    nets = sorted({node for pair in found for node in pair})
    rows = [".. written by python benches/extraction.py (make rectifier-sheet) from the built rectifier;",
            "   edit the script, not this file", "",
            f"Capacitance in fF from Magic's extraction (``signoff extract``, wiring as capacitors only), "
            f"beside the study's netlist {name} for the same design. The study's tub is the pw2dn card's "
            f"capacitance at zero bias, {tub[0] * 1e15:.4f} fF/um2 and {tub[1] * 1e15:.4f} fF/um at {CORNER} "
            f"from a small-signal run of the tub of measure.tubs, on the tub's area and perimeter. The study's "
            f"netlist holds no capacitance at RF besides the MIM devices.", "",
            ".. list-table::", "   :header-rows: 1", "",
            "   * - Node", "     - to GND", "     - to OUT", "     - to AUX", "     - to RF",
            "     - to other nets", "     - study: to GND", "     - study: tub to its deep n-well"]
    for node in ["RF"] + pumps:
        named = {node, "GND", "OUT", "aux", "RF"} | (set(pumps) if node == "RF" else set())
        others = sum(between(found, node, other) for other in nets if other not in named)
        to_rf = "pump nodes: " + ", ".join(f"{between(found, node, pump):.1f}" for pump in pumps) \
            if node == "RF" else f"{between(found, node, 'RF'):.1f}"
        plate = nodes.get(node, {}).get("plate_ff", 0.0)
        area = nodes.get(node, {}).get("tub_um2")
        tub_text = (f"{(area * tub[0] + nodes[node]['tub_um'] * tub[1]) * 1e15:.1f} "
                    f"(to {nodes[node]['deep'].upper()})" if area else "none")
        rows += [f"   * - {node}", f"     - {between(found, node, 'GND'):.1f}",
                 f"     - {between(found, node, 'OUT'):.1f}", f"     - {between(found, node, 'aux'):.1f}",
                 f"     - {to_rf}", f"     - {others:.1f}", f"     - {plate:.1f}", f"     - {tub_text}"]
    rows += ["", f"Size of the extracted netlist, and one ngspice transient of {CYCLES} cycles at "
             f"{FREQUENCY / 1e6:g} MHz ({STEPS_PER_CYCLE} steps a cycle, one thread, {CORNER}, "
             f"{design['rf_amplitude_v']:g} V at RF, {LOAD / 1e3:g} kohm load) on it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Wiring", "     - Lines", "     - Devices", "     - Resistors", "     - Capacitors",
             "     - Nodes", "     - Transient (s)", "     - Time points"]
    for label, counted, (seconds, points) in (("C only", sizes_c, times[0]), ("R and C", sizes_rc, times[1])):
        rows += [f"   * - {label}", f"     - {counted['lines']}", f"     - {counted['devices']}",
                 f"     - {counted['resistors']}", f"     - {counted['capacitors']}",
                 f"     - {counted['nodes']}", f"     - {seconds:.1f}", f"     - {points}"]
    return "\n".join(rows) + "\n"


def main(argv):
    target = pathlib.Path(argv[0]) if argv else ROOT / "doc" / "rectifier" / "extraction.rst"
    try:
        design = tomllib.loads(CHOSEN.read_text())
        text_c, text_rc = extract("c"), extract("rc")
        found = capacitances(text_c)
        if abs(sum(found.values()) - sum(capacitances(text_rc).values())) > 0.01 * sum(found.values()):
            raise Unreadable("the two extractions hold different wiring capacitance")
        study = study_values(design)
        tub = tubs.zero_bias(CORNER)
        times = [timed(SCRATCH / kind / f"{CELL}.spice", design["rf_amplitude_v"]) for kind in ("c", "rc")]
        text = page(found, sizes(text_c), sizes(text_rc), times, study, design, tub)
    except (Unreadable, OSError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
