"""ngspice runs of the rectifier's benches, with the staircase decks that they share."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

from measure import methods

PERIOD = 1 / methods.FREQUENCY
SAMPLES_PER_CYCLE = 64
MAX_STEP = PERIOD / 100
FIRST_SETTLE = 600
SETTLE = 150
WINDOW = 40
RAMP = 10
TIMEOUT = 3600
BATCH_TIMEOUT = 600


class RunFailed(RuntimeError):
    """An ngspice run that did not finish."""


def schedule(count, settle=SETTLE, window=WINDOW):
    """(start, window start, end) in cycles for each step of a staircase.

    settle is one count for every step after the first, or a list with one count per step.
    """
    settles = settle if isinstance(settle, list) else [settle] * count
    steps, start = [], 0
    for k in range(count):
        hold = FIRST_SETTLE if k == 0 else settles[k]
        steps.append((start, start + hold, start + hold + 2 * window))
        start += hold + 2 * window
    return steps


def staircase(levels, steps):
    """PWL points that hold each level over its step, ramping from the last over RAMP cycles."""
    points = []
    for k, (level, (start, _, end)) in enumerate(zip(levels, steps)):
        ramp_end = start + (RAMP if k else 0)
        points += [(start * PERIOD, levels[k - 1] if k else level), (ramp_end * PERIOD, level)]
    points.append((steps[-1][2] * PERIOD, levels[-1]))
    unique = []
    for t, value in points:
        if unique and t <= unique[-1][0]:
            unique[-1] = (t, value)
        else:
            unique.append((t, value))
    return " ".join(f"{t:.9e} {value:.9g}" for t, value in unique)


def control(steps, into, junctions=None, nets=()):
    """Control block that runs the transient once and reports every step.

    Averages of the output and junction currents are measured on the simulator's own time
    points. The pin voltage and input current are resampled on a uniform grid and each step's
    second window is written to stepK.dat for the fundamentals. junctions holds two ngspice
    expressions, the junction current to ground of the top stage and of every stage. Without
    them no junction is measured. nets are nodes such as xrect.o1 whose mean over each step's
    second window is measured.
    """
    tstep = PERIOD / SAMPLES_PER_CYCLE
    lines = [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {tstep:.9e} {steps[-1][2] * PERIOD:.9e} 0 {MAX_STEP:.9e}"]
    if junctions is not None:
        top, whole = junctions
        lines += [f"let junction = {top}", f"let whole = {whole}"]
    lines.append(f"let into = {into}")
    for k, (_, first, end) in enumerate(steps):
        middle = (first + end) / 2
        lines += [f"meas tran d{k}a avg i(vhold) from={first * PERIOD:.9e} to={middle * PERIOD:.9e}",
                  f"meas tran d{k}b avg i(vhold) from={middle * PERIOD:.9e} to={end * PERIOD:.9e}"]
        if junctions is not None:
            lines += [f"meas tran j{k} avg junction from={middle * PERIOD:.9e} to={end * PERIOD:.9e}",
                      f"meas tran w{k} avg whole from={middle * PERIOD:.9e} to={end * PERIOD:.9e}"]
        lines += [f"meas tran {mean_name(net, k)} avg v({net}) from={middle * PERIOD:.9e} to={end * PERIOD:.9e}"
                  for net in nets]
    lines += ["linearize v(rf) into"]
    for k, (_, first, end) in enumerate(steps):
        low, high = (first + end) // 2 * SAMPLES_PER_CYCLE, end * SAMPLES_PER_CYCLE
        lines += ["setplot new", f"let t = tran2.time[{low},{high}]",
                  f"let pin = tran2.v(rf)[{low},{high}]", f"let into = tran2.into[{low},{high}]",
                  "setscale t", f"wrdata step{k}.dat pin into", "setplot tran2"]
    lines += [".endc", ".end", ""]
    return lines


def mean_name(net, k):
    """The measure of a net's mean at step k, from the net's last part: xrect.o1 gives o1mean3."""
    return f"{net.split('.')[-1]}mean{k}"


def hold(voltage):
    """Output held through a small filter, so the source's current carries little of the carrier."""
    return ["Chold out 0 10n", "Rhold out hold 1", f"Vhold hold 0 {voltage}"]


def measured(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise methods.Unreadable(f"the run printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise methods.Unreadable(f"the run printed {name} = {found[0]}") from None


def run(deck, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("step*.dat"):
        old.unlink()
    (folder / "deck.spice").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunFailed(f"ngspice did not finish in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    stopped = stop_of(log, folder)
    # after a stopped transient ngspice still runs the control block, and exits with 1
    if done.returncode and stopped is None:
        raise RunFailed(f"ngspice exited with {done.returncode} in {folder}, see deck.log")
    return stopped, log


def stop_of(log, folder):
    """The time at which the run's transient stopped, None where it ran through; a run that stopped
    more than once fails."""
    stopped = re.findall(r"Timestep too small; time = (\S+),", log)
    if len(stopped) > 1:
        raise RunFailed(f"ngspice stopped {len(stopped)} times in {folder}, see deck.log")
    return float(stopped[0]) if stopped else None


def batch(deck):
    """Run a small deck in a scratch folder and return what ngspice printed."""
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / "deck.spice").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                              text=True, timeout=BATCH_TIMEOUT)
    if done.returncode:
        raise RuntimeError(f"ngspice exited with {done.returncode}: {done.stderr[-400:]}")
    return done.stdout


def complete(steps, stopped):
    """How many steps ended before the transient stopped, all of them when it ran through."""
    if stopped is None:
        return len(steps)
    return sum(1 for _, _, end in steps if end * PERIOD <= stopped)


def step(folder, log, k, junction=True, nets=()):
    """Figures of step k: output current in both windows, junction current, the fundamentals and
    the mean of each of nets, by net.

    Without junction the junction figures are None.
    """
    rows = methods.read_samples(pathlib.Path(folder) / f"step{k}.dat", 2)
    times = [row[0] for row in rows]
    pin = [row[1] for row in rows]
    into = [row[2] for row in rows]
    before, current = measured(log, f"d{k}a"), measured(log, f"d{k}b")
    figures = {"amplitude": abs(methods.fundamental(times, pin)), "current": current, "before": before,
               "junction": measured(log, f"j{k}") if junction else None,
               "whole": measured(log, f"w{k}") if junction else None,
               "settled": methods.settled(before, current),
               "means": {net: measured(log, mean_name(net, k)) for net in nets}}
    try:
        figures["admittance"] = methods.admittance(times, pin, into)
    except methods.NoFigure:
        figures["admittance"] = None
    return figures


def finished(lines, folder, steps, junction=True, nets=()):
    """Run the deck and return the figures of every step that ended before any stop."""
    stopped, log = run("\n".join(lines), folder)
    return [step(folder, log, k, junction, nets) for k in range(complete(steps, stopped))]


def head(title, netlist, cell, header, extra=()):
    """Title, the corner's header and the netlist, the rectifier's instance, and extra lines after it."""
    return [f"* {title}", f".include {pathlib.Path(header).resolve()}", f".include {netlist}",
            f"Xrect rf out 0 {cell}", *extra]


def source_lines(design):
    """Source resistance, the network and the series inductor's loss, from node src to rf."""
    lines = [f"Rsource src n1 {methods.SOURCE_RESISTANCE:g}"]
    if design["source_shunt_f"] > 0:
        lines.append(f"Csource n1 0 {design['source_shunt_f']:.6e}")
    lines += [f"Rloss n1 n2 {design['resistance_ohm']:.6e}", f"Lboost n2 rf {design['inductor_h']:.6e}"]
    if design["shunt_f"] > 0:
        lines.append(f"Cshunt rf 0 {design['shunt_f']:.6e}")
    return lines


SIGNOFF_INPUTS = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")


def signoff_inputs(name):
    """A command bench's folder NAME in its run's folder, its netlist, header and supply.

    A setting that signoff did not give, a netlist or header that is no file, or a supply that
    is no number is refused with methods.Unreadable or ValueError.
    """
    missing = [setting for setting in SIGNOFF_INPUTS if not os.environ.get(setting)]
    if missing:
        raise methods.Unreadable(f"{', '.join(missing)} not set")
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    supply = float(os.environ["SIGNOFF_VDD"])
    for path in (netlist, header):
        if not path.is_file():
            raise methods.Unreadable(f"no file {path}")
    return pathlib.Path(os.environ["SIGNOFF_DIR"]) / name, netlist, header, supply


def command(name, work):
    """Print the figures of work() as signoff reads them and return 0, or print why it gave none
    and return 1."""
    try:
        found = work()
    except (methods.NoFigure, methods.Unreadable, RunFailed, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    return 0
