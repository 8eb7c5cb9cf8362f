"""ngspice runs of one study point: the amplitude staircase, the start-up staircase and the full bench."""

import math
import pathlib
import re
import subprocess

from study import corners, junction, methods, netlists

PERIOD = 1 / methods.FREQUENCY
SAMPLES_PER_CYCLE = 64
MAX_STEP = PERIOD / 100
FIRST_SETTLE = 600
SETTLE = 150
WINDOW = 40
COARSE_SETTLE = 120
COARSE_WINDOW = 20
RAMP = 10
AMPLITUDE_LOW = 0.5
AMPLITUDE_HIGH = 1.1
AMPLITUDE_FLOOR = 0.1
COARSE_STEP_DB = 0.6
FINE_STEP_DB = 0.2
FINE_BELOW_DB = 0.4
FINE_ABOVE_DB = 4.0
ABOVE_STEP_DB = 0.4
NEAR_SETTLE = 600
STARTUP_VOLTAGES = tuple(k / 10 for k in range(11))
STARTUP_SETTLE = 200
CHECK_STEP_DB = 0.5
CHECK_STEPS = 7
TIMEOUT = 3600


class RunFailed(RuntimeError):
    """An ngspice run that did not finish."""


def amplitudes(low, high, step_db):
    count = math.ceil(20 * math.log10(high / low) / step_db - 1e-9) + 1
    return [low * 10 ** (k * step_db / 20) for k in range(count)]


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


def control(steps, stages, into, kind="isolated"):
    """Control block that runs the transient once and reports every step.

    Averages of the output and junction currents are measured on the simulator's own time
    points. The pin voltage and input current are resampled on a uniform grid and each step's
    second window is written to stepK.dat for the fundamentals. With kind None the netlist
    carries no junction, and none is measured.
    """
    tstep = PERIOD / SAMPLES_PER_CYCLE
    lines = [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {tstep:.9e} {steps[-1][2] * PERIOD:.9e} 0 {MAX_STEP:.9e}"]
    if kind is not None:
        lines += [f"let junction = {' + '.join(netlists.probes(stages, kind))}",
                  f"let whole = {' + '.join(netlists.probes(stages, kind, top=False))}"]
    lines.append(f"let into = {into}")
    for k, (_, first, end) in enumerate(steps):
        middle = (first + end) / 2
        lines += [f"meas tran d{k}a avg i(vhold) from={first * PERIOD:.9e} to={middle * PERIOD:.9e}",
                  f"meas tran d{k}b avg i(vhold) from={middle * PERIOD:.9e} to={end * PERIOD:.9e}"]
        if kind is not None:
            lines += [f"meas tran j{k} avg junction from={middle * PERIOD:.9e} to={end * PERIOD:.9e}",
                      f"meas tran w{k} avg whole from={middle * PERIOD:.9e} to={end * PERIOD:.9e}"]
    lines += ["linearize v(rf) into"]
    for k, (_, first, end) in enumerate(steps):
        low, high = (first + end) // 2 * SAMPLES_PER_CYCLE, end * SAMPLES_PER_CYCLE
        lines += ["setplot new", f"let t = tran2.time[{low},{high}]",
                  f"let pin = tran2.v(rf)[{low},{high}]", f"let into = tran2.into[{low},{high}]",
                  "setscale t", f"wrdata step{k}.dat pin into", "setplot tran2"]
    lines += [".endc", ".end", ""]
    return lines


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
    # after a stopped transient ngspice still runs the control block, and exits with 1
    stopped = re.findall(r"Timestep too small; time = (\S+),", log)
    if len(stopped) > 1:
        raise RunFailed(f"ngspice stopped {len(stopped)} times in {folder}, see deck.log")
    if done.returncode and not stopped:
        raise RunFailed(f"ngspice exited with {done.returncode} in {folder}, see deck.log")
    return (float(stopped[0]) if stopped else None), log


def complete(steps, stopped):
    """How many steps ended before the transient stopped, all of them when it ran through."""
    if stopped is None:
        return len(steps)
    return sum(1 for _, _, end in steps if end * PERIOD <= stopped)


def step(folder, log, k, junction=True):
    """Figures of step k: output current in both windows, junction current and the fundamentals.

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
               "settled": methods.settled(before, current)}
    try:
        figures["admittance"] = methods.admittance(times, pin, into)
    except methods.NoFigure:
        figures["admittance"] = None
    return figures


def finished(lines, folder, steps, junction=True):
    """Run the deck and return the figures of every step that ended before any stop."""
    stopped, log = run("\n".join(lines), folder)
    return [step(folder, log, k, junction) for k in range(complete(steps, stopped))]


def netlist_path(stages, width, length, kind="isolated"):
    path = netlists.FOLDER / f"{netlists.name(stages, width, length, kind)}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path.name}; run python -m study.netlists")
    return path


def head(title, corner, stages, width, length, folder, kind="isolated", extra=(), netlist=None, header=None):
    """Title, models, the corner's tub and well subcircuits written into folder, and the rectifier.

    netlist, a (path, cell) pair, stands in for the study's typed netlist of the point, and
    extra lines follow the rectifier's instance. header, a file of models at the corner such as
    signoff's, stands in for the study's own models and tub subcircuits.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, cell = netlist or (netlist_path(stages, width, length, kind), netlists.name(stages, width, length, kind))
    if header is not None:
        return [f"* {title}", f".include {pathlib.Path(header).resolve()}", f".include {path}",
                f"Xrect rf out 0 {cell}", *extra]
    (folder / "tub.spice").write_text(junction.subcircuit(junction.measure(corner)) + "\n"
                                      + junction.well_subcircuit(junction.measure(corner, junction.WELL_MODEL)))
    return [f"* {title}", corners.header(corner), f".include {folder.resolve() / 'tub.spice'}",
            f".include {path}", f"Xrect rf out 0 {cell}", *extra]


def amplitude_staircase(corner, stages, width, length, folder, levels, settle=SETTLE, window=WINDOW,
                        held=methods.OUTPUT_VOLTAGE, **bench):
    """Output held at held volts and the pin amplitude stepped; per step the measured pin amplitude,
    output current, admittance, top-stage junction current and whether the output had settled."""
    steps = schedule(len(levels), settle, window)
    lines = head(f"amplitude staircase, output held at {held:g} V", corner, stages, width, length, folder,
                 **bench)
    lines += [f"Vamp amp 0 pwl({staircase(levels, steps)})",
              f"Brf rf 0 v = v(amp) * sin({2 * math.pi * methods.FREQUENCY:.10g} * time)"]
    kind = bench.get("kind", "isolated")
    lines += hold(held) + control(steps, stages, "-i(brf)", kind)
    return finished(lines, folder, steps, kind is not None)


def located(corner, stages, width, length, folder, above_db=FINE_ABOVE_DB, target=methods.LOAD_CURRENT,
            **bench):
    """Two passes of the amplitude staircase: coarse steps find the bracket of the target current,
    2 uA unless told, and fine steps from just below it to above_db over its lower level give the
    figures. The default reaches well above it, where start-up operates."""
    folder = pathlib.Path(folder)
    low = AMPLITUDE_LOW
    while True:
        coarse = amplitude_staircase(corner, stages, width, length, folder / "coarse",
                                     amplitudes(low, AMPLITUDE_HIGH, COARSE_STEP_DB),
                                     COARSE_SETTLE, COARSE_WINDOW, **bench)
        # a rectifier that gives the target current below the lowest level starts again an octave lower
        if coarse and coarse[0]["current"] >= target and low / 2 >= AMPLITUDE_FLOOR:
            low /= 2
            continue
        break
    index, _, _ = methods.crossing([step["amplitude"] for step in coarse],
                                   [step["current"] for step in coarse], target)
    # near the bracket the chain conducts weakly and settles slowly
    base, near = coarse[index]["amplitude"], coarse[index + 1]["amplitude"]
    levels = amplitudes(base * 10 ** (-FINE_BELOW_DB / 20), near, FINE_STEP_DB)
    levels += amplitudes(levels[-1], base * 10 ** (above_db / 20), ABOVE_STEP_DB)[1:]
    settles = [NEAR_SETTLE if level <= near * (1 + 1e-9) else SETTLE for level in levels]
    return amplitude_staircase(corner, stages, width, length, folder / "fine", levels, settles, **bench)


def source_lines(design):
    """Source resistance, the network and the series inductor's loss, from node src to rf."""
    lines = [f"Rsource src n1 {methods.SOURCE_RESISTANCE:g}"]
    if design["source_shunt_f"] > 0:
        lines.append(f"Csource n1 0 {design['source_shunt_f']:.6e}")
    lines += [f"Rloss n1 n2 {design['resistance_ohm']:.6e}", f"Lboost n2 rf {design['inductor_h']:.6e}"]
    if design["shunt_f"] > 0:
        lines.append(f"Cshunt rf 0 {design['shunt_f']:.6e}")
    return lines


def startup_staircase(corner, stages, width, length, design, folder, level_dbm=methods.STARTUP_DBM, **bench):
    """level_dbm through the network with the output held at each start-up voltage; per step the
    output current, top-stage junction current and whether it had settled."""
    steps = schedule(len(STARTUP_VOLTAGES), STARTUP_SETTLE)
    lines = head("start-up staircase through the boost network", corner, stages, width, length, folder, **bench)
    lines += [f"Vsource src 0 sin(0 {methods.source_amplitude(level_dbm):.9g} {methods.FREQUENCY:g})"]
    lines += source_lines(design)
    kind = bench.get("kind", "isolated")
    lines += hold(f"pwl({staircase(STARTUP_VOLTAGES, steps)})") + control(steps, stages, "i(lboost)", kind)
    return [dict(figures, voltage=voltage)
            for figures, voltage in zip(finished(lines, folder, steps, kind is not None), STARTUP_VOLTAGES)]


def power_staircase(corner, stages, width, length, design, centre_dbm, folder, **bench):
    """Full bench: the 50 ohm source stepped in available power about centre_dbm through the
    network, output held at 1.0 V; per step the level, output current and settling."""
    levels = [centre_dbm + (k - CHECK_STEPS // 2) * CHECK_STEP_DB for k in range(CHECK_STEPS)]
    steps = schedule(len(levels))
    lines = head("full bench, 50 ohm source through the boost network, output held at 1.0 V",
                 corner, stages, width, length, folder, **bench)
    lines += [f"Vamp amp 0 pwl({staircase([methods.source_amplitude(x) for x in levels], steps)})",
              f"Bsource src 0 v = v(amp) * sin({2 * math.pi * methods.FREQUENCY:.10g} * time)"]
    lines += source_lines(design)
    kind = bench.get("kind", "isolated")
    lines += hold(methods.OUTPUT_VOLTAGE) + control(steps, stages, "i(lboost)", kind)
    return [dict(figures, level_dbm=level)
            for figures, level in zip(finished(lines, folder, steps, kind is not None), levels)]
