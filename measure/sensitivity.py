"""Sensitivity with the output held: the amplitude staircase, its 2 uA crossing and the full bench."""

import math
import pathlib

from measure import methods, runs

AMPLITUDE_LOW = 0.5
AMPLITUDE_HIGH = 1.1
AMPLITUDE_FLOOR = 0.1
COARSE_SETTLE = 120
COARSE_WINDOW = 20
COARSE_STEP_DB = 0.6
FINE_STEP_DB = 0.2
FINE_BELOW_DB = 0.4
FINE_ABOVE_DB = 4.0
ABOVE_STEP_DB = 0.4
NEAR_SETTLE = 600
CHECK_STEP_DB = 0.5
CHECK_STEPS = 7
SEARCH_SPAN_DB = 0.1
SEARCH_RUNS = 4


def amplitudes(low, high, step_db):
    count = math.ceil(20 * math.log10(high / low) / step_db - 1e-9) + 1
    return [low * 10 ** (k * step_db / 20) for k in range(count)]


def amplitude_staircase(netlist, cell, header, folder, levels, settle=runs.SETTLE, window=runs.WINDOW,
                        held=methods.OUTPUT_VOLTAGE, extra=(), junctions=None):
    """Output held at held volts and the pin amplitude stepped; per step the measured pin amplitude,
    output current, admittance, junction currents and whether the output had settled."""
    steps = runs.schedule(len(levels), settle, window)
    lines = runs.head(f"amplitude staircase, output held at {held:g} V", netlist, cell, header, extra)
    lines += [f"Vamp amp 0 pwl({runs.staircase(levels, steps)})",
              f"Brf rf 0 v = v(amp) * sin({2 * math.pi * methods.FREQUENCY:.10g} * time)"]
    lines += runs.hold(held) + runs.control(steps, "-i(brf)", junctions)
    return runs.finished(lines, folder, steps, junctions is not None)


def located(netlist, cell, header, folder, above_db=FINE_ABOVE_DB, target=methods.LOAD_CURRENT,
            held=methods.OUTPUT_VOLTAGE, extra=(), junctions=None):
    """Two passes of the amplitude staircase: coarse steps find the bracket of the target current,
    2 uA unless told, and fine steps from just below it to above_db over its lower level give the
    figures. The default reaches well above it, where start-up operates."""
    folder = pathlib.Path(folder)
    bench = {"held": held, "extra": extra, "junctions": junctions}
    low = AMPLITUDE_LOW
    while True:
        coarse = amplitude_staircase(netlist, cell, header, folder / "coarse",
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
    settles = [NEAR_SETTLE if level <= near * (1 + 1e-9) else runs.SETTLE for level in levels]
    return amplitude_staircase(netlist, cell, header, folder / "fine", levels, settles, **bench)


def searched(netlist, cell, header, folder, guess, target=methods.LOAD_CURRENT, held=methods.OUTPUT_VOLTAGE,
             extra=(), junctions=None, count=SEARCH_RUNS, span_db=SEARCH_SPAN_DB):
    """The two steps of a run that bracket the target current, 2 uA unless told, found from a guess
    of its amplitude in at most count runs, or None where the search gives up.

    Each run holds two levels span_db apart about its estimate, the guess in the first run, and
    each level settles as long as a fine step near the bracket. The next estimate is the secant's
    through the last run's two steps, on log current against log amplitude. The search gives up
    where a run stops early, where a current is not positive or does not rise with the amplitude,
    or after count runs.
    """
    if isinstance(guess, bool) or not isinstance(guess, (int, float)) or not math.isfinite(guess) or guess <= 0:
        raise methods.NoFigure(f"no amplitude to start the search from in {guess!r}")
    folder = pathlib.Path(folder)
    estimate = guess
    for k in range(count):
        levels = [estimate * 10 ** (-span_db / 40), estimate * 10 ** (span_db / 40)]
        steps = amplitude_staircase(netlist, cell, header, folder / f"search{k}", levels, NEAR_SETTLE, held=held,
                                    extra=extra, junctions=junctions)
        if len(steps) < 2:
            return None
        low, high = steps
        if low["current"] < target <= high["current"]:
            return steps
        if low["current"] <= 0 or high["current"] <= low["current"]:
            return None
        slope = math.log(high["current"] / low["current"]) / math.log(high["amplitude"] / low["amplitude"])
        estimate = low["amplitude"] * (target / low["current"]) ** (1 / slope)
    return None


def crossing_of(steps):
    """Index and share of the 2 uA crossing among the steps."""
    index, _, share = methods.crossing([step["amplitude"] for step in steps], [step["current"] for step in steps])
    return index, share


def sensitivity(steps, target=methods.LOAD_CURRENT):
    """Pin amplitude, admittance and junction current where the held output takes the target
    current, 2 uA unless told.

    The junction current is None where the run carried no junction.
    """
    levels = [step["amplitude"] for step in steps]
    currents = [step["current"] for step in steps]
    index, amplitude, share = methods.crossing(levels, currents, target)
    try:
        drift = methods.drift_db(levels, [step["before"] for step in steps], currents, target)
    except methods.NoFigure:
        drift = math.inf
    if drift > methods.SETTLED_DB:
        raise methods.NoFigure(f"the {target * 1e6:g} uA amplitude moved {drift:.3f} dB between the last two windows")
    for step in steps[index:index + 2]:
        if step["admittance"] is None:
            raise methods.NoFigure(f"no admittance at {step['amplitude']:.4g} V")
    admittance = complex(methods.between([s["admittance"].real for s in steps], index, share),
                         methods.between([s["admittance"].imag for s in steps], index, share))
    junction = None
    if steps[index]["junction"] is not None:
        junction = methods.between([s["junction"] for s in steps], index, share)
    return amplitude, admittance, junction


def power_staircase(netlist, cell, header, design, centre_dbm, folder, extra=(), junctions=None, count=CHECK_STEPS):
    """Full bench: the 50 ohm source stepped in available power about centre_dbm through the
    network, output held at 1.0 V, in count steps; per step the level, output current and settling."""
    levels = [centre_dbm + (k - count // 2) * CHECK_STEP_DB for k in range(count)]
    steps = runs.schedule(len(levels))
    lines = runs.head("full bench, 50 ohm source through the boost network, output held at 1.0 V",
                      netlist, cell, header, extra)
    lines += [f"Vamp amp 0 pwl({runs.staircase([methods.source_amplitude(x) for x in levels], steps)})",
              f"Bsource src 0 v = v(amp) * sin({2 * math.pi * methods.FREQUENCY:.10g} * time)"]
    lines += runs.source_lines(design)
    lines += runs.hold(methods.OUTPUT_VOLTAGE) + runs.control(steps, "i(lboost)", junctions)
    return [dict(figures, level_dbm=level)
            for figures, level in zip(runs.finished(lines, folder, steps, junctions is not None), levels)]


def bench_dbm(netlist, cell, header, design, method_dbm, folder, extra=(), junctions=None, count=CHECK_STEPS):
    """Available power for 2 uA from the full bench stepped about the method's figure in count
    steps, refused where the bench had not settled at the two steps that bracket it."""
    steps = power_staircase(netlist, cell, header, design, method_dbm, folder, extra, junctions, count)
    index, found, _ = methods.crossing([step["level_dbm"] for step in steps],
                                       [step["current"] for step in steps])
    for step in steps[index:index + 2]:
        if not step["settled"]:
            raise methods.NoFigure(f"the bench had not settled at {step['level_dbm']:.2f} dBm")
    return found
