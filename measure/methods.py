"""The rectifier's figures from ngspice samples: sensitivity, admittance, boost network, start-up.

Each method refuses, with NoFigure, a case in which its figure does not exist, and each reader
refuses, with Unreadable, an output that it cannot take in whole.
"""

import math

FREQUENCY = 868e6
LOAD_CURRENT = 2e-6
OUTPUT_VOLTAGE = 1.0
LOAD_RESISTANCE = 500e3
HOLD_CAPACITANCE = 1e-9
SOURCE_RESISTANCE = 50.0
INDUCTOR_Q = 20.0
STARTUP_DBM = -12.0
MIN_STARTUP_STEPS = 6
SETTLED_CURRENT = 0.1e-6
SETTLED_SHARE = 0.05
SETTLED_DB = 0.05
SETTLED_STARTUP = 0.05


class NoFigure(ValueError):
    """A case in which the method's figure does not exist."""


class Unreadable(ValueError):
    """An ngspice output that cannot be taken in whole."""


def read_samples(path, columns):
    """Rows of (time, value, ...) with columns values each, from an ngspice wrdata file.

    The file holds a time column and then the columns, all on one time scale. A missing file,
    a short or long row, a word that is not a number, or a time that does not rise fails.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != columns + 1:
            raise Unreadable(f"{path} line {number} holds {len(words)} words, not {columns + 1}")
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise Unreadable(f"{path} line {number} is not numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise Unreadable(f"{path} line {number} holds a value that is not finite")
        if rows and row[0] <= rows[-1][0]:
            raise Unreadable(f"{path} line {number}: time does not rise")
        rows.append(row)
    if len(rows) < 2:
        raise Unreadable(f"{path} holds {len(rows)} samples")
    return rows


def _span(times, frequency, cycles=None):
    """End time of the whole cycles from times[0], all of them or the first count of them."""
    period = 1 / frequency
    available = math.floor((times[-1] - times[0]) / period * (1 + 1e-9))
    if available < 1:
        raise Unreadable(f"the samples span {(times[-1] - times[0]) / period:.2f} cycles, not one")
    if cycles is not None:
        if cycles > available:
            raise Unreadable(f"the samples span {available} whole cycles, not {cycles}")
        available = cycles
    return times[0] + available * period


def _integral(times, values, end, start=None):
    """Trapezoidal integral of values from start, times[0] unless told, to end, the pieces at
    both ends interpolated."""
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        if t0 >= end:
            break
        if start is not None and t1 <= start:
            continue
        v0, v1 = values[k - 1], values[k]
        if start is not None and t0 < start:
            v0 = v0 + (v1 - v0) * (start - t0) / (t1 - t0)
            t0 = start
        if t1 > end:
            v1 = v0 + (v1 - v0) * (end - t0) / (t1 - t0)
            t1 = end
        total += (v0 + v1) / 2 * (t1 - t0)
    return total


def window_mean(times, values, start, end):
    """Time average of sampled values from start to end, both within the samples."""
    return _integral(times, values, end, start) / (end - start)


def average(times, values, frequency=FREQUENCY, cycles=None):
    """Mean over whole carrier cycles from the first sample."""
    end = _span(times, frequency, cycles)
    return _integral(times, values, end) / (end - times[0])


def fundamental(times, values, frequency=FREQUENCY, cycles=None):
    """Phasor X of the carrier component over whole cycles, so that x(t) holds Re(X exp(j w t))."""
    end = _span(times, frequency, cycles)
    omega = 2 * math.pi * frequency
    real = _integral(times, [v * math.cos(omega * t) for t, v in zip(times, values)], end)
    imag = _integral(times, [v * math.sin(omega * t) for t, v in zip(times, values)], end)
    scale = 2 / (end - times[0])
    return complex(real * scale, -imag * scale)


def admittance(times, voltage, current, frequency=FREQUENCY):
    """Large-signal input admittance in S from the fundamentals of the pin voltage and the current into the pin.

    A negative conductance means that the current's sense is reversed or the rectifier gives power back, and is refused.
    """
    v1 = fundamental(times, voltage, frequency)
    i1 = fundamental(times, current, frequency)
    if abs(v1) == 0:
        raise NoFigure("the pin voltage has no carrier component")
    absorbed = 0.5 * (v1 * i1.conjugate()).real
    if absorbed <= 0:
        raise NoFigure(f"the rectifier absorbs {absorbed:.3g} W at the carrier")
    return i1 / v1


def settled(first, second):
    """Whether two successive window averages of a current agree."""
    return abs(second - first) <= max(SETTLED_CURRENT, SETTLED_SHARE * abs(second))


def drift_db(levels, first, second, target=LOAD_CURRENT):
    """How far in dB the crossing moves between the earlier and the later window's currents."""
    _, early, _ = crossing(levels, first, target)
    _, late, _ = crossing(levels, second, target)
    return abs(20 * math.log10(late / early))


def crossing(levels, currents, target=LOAD_CURRENT):
    """The level at which the current first reaches target, between two steps that bracket it.

    Levels rise. Between the two steps the level is interpolated on log current where both
    currents are positive, and on current otherwise.
    """
    if len(levels) != len(currents) or len(levels) < 2:
        raise NoFigure(f"{len(levels)} levels and {len(currents)} currents")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise NoFigure("the levels do not rise")
    if currents[0] >= target:
        raise NoFigure(f"the lowest level already gives {currents[0]:.3g} A, so {target:.3g} A is not bracketed")
    for k in range(1, len(levels)):
        low, high = currents[k - 1], currents[k]
        if low < target <= high:
            if low > 0:
                share = math.log(target / low) / math.log(high / low)
            else:
                share = (target - low) / (high - low)
            return k - 1, levels[k - 1] + share * (levels[k] - levels[k - 1]), share
    raise NoFigure(f"the highest level gives {currents[-1]:.3g} A, so {target:.3g} A is not bracketed")


def between(values, index, share):
    """A value interpolated between step index and the next, at share of the way."""
    return values[index] + share * (values[index + 1] - values[index])


def network(conductance, susceptance, frequency=FREQUENCY, q=INDUCTOR_Q, source=SOURCE_RESISTANCE):
    """Boost network from the source to a load of admittance G + jB, matched with a lossy inductor.

    The L form is a series inductor and a shunt capacitor at the load. Where the load's own
    susceptance exceeds what the match needs, the pi form keeps the series inductor, retuned,
    and puts the shunt capacitor on the source side. Returns a dict with form, inductor_h,
    resistance_ohm, shunt_f (load side), source_shunt_f and efficiency, the share of the
    available power that reaches the load.
    """
    if conductance <= 0:
        raise NoFigure(f"the load conductance is {conductance:.3g} S")
    if susceptance < 0:
        raise NoFigure(f"the load susceptance {susceptance:.3g} S is inductive")
    omega = 2 * math.pi * frequency
    g = conductance
    discriminant = 1 / q ** 2 - 4 * source * (source * g ** 2 - g)
    if discriminant < 0:
        raise NoFigure(f"no match of {1 / g:.4g} ohm with an inductor Q of {q:g}")
    total = (1 / q + math.sqrt(discriminant)) / (2 * source)
    if total >= susceptance:
        reactance = total / (g ** 2 + total ** 2)
        resistance = reactance / q
        return {"form": "L", "inductor_h": reactance / omega, "resistance_ohm": resistance,
                "shunt_f": (total - susceptance) / omega, "source_shunt_f": 0.0,
                "efficiency": (source - resistance) / source}

    # pi form: series arm (R + jX) into the load must look like 50 ohm in parallel with a capacitor
    load = 1 / complex(g, susceptance)
    a = -(1 / q ** 2 + 1)
    b = source / q - 2 * load.real / q - 2 * load.imag
    c = source * load.real - load.real ** 2 - load.imag ** 2
    roots = [(-b + sign * math.sqrt(b * b - 4 * a * c)) / (2 * a) for sign in (1, -1)
             if b * b - 4 * a * c >= 0]
    roots = [x for x in roots if x > 0 and x + load.imag > 0]
    if not roots:
        raise NoFigure(f"no pi match of the load {load:.4g} ohm with an inductor Q of {q:g}")
    reactance = min(roots)
    arm = complex(reactance / q + load.real, reactance + load.imag)
    return {"form": "pi", "inductor_h": reactance / omega, "resistance_ohm": reactance / q,
            "shunt_f": 0.0, "source_shunt_f": (-(1 / arm).imag) / omega,
            "efficiency": load.real / arm.real}


def input_impedance(design, conductance, susceptance, frequency=FREQUENCY):
    """Impedance that the source sees into the network and load."""
    omega = 2 * math.pi * frequency
    load = complex(conductance, susceptance + omega * design["shunt_f"])
    arm = complex(design["resistance_ohm"], omega * design["inductor_h"]) + 1 / load
    return 1 / (1 / arm + complex(0, omega * design["source_shunt_f"]))


def held(form, inductor_h, capacitor_f, frequency=FREQUENCY, q=INDUCTOR_Q):
    """A network of given values, as a tag holds it: the L form's capacitor at the load, the pi form's at the source."""
    if form not in ("L", "pi"):
        raise NoFigure(f"no network form {form!r}")
    if inductor_h <= 0 or capacitor_f < 0:
        raise NoFigure(f"no network of {inductor_h:.4g} H and {capacitor_f:.4g} F")
    omega = 2 * math.pi * frequency
    return {"form": form, "inductor_h": inductor_h, "resistance_ohm": omega * inductor_h / q,
            "shunt_f": capacitor_f if form == "L" else 0.0,
            "source_shunt_f": capacitor_f if form == "pi" else 0.0}


def required_power(design, conductance, susceptance, amplitude, frequency=FREQUENCY,
                   source=SOURCE_RESISTANCE):
    """Available power in W that gives a peak amplitude at a load of admittance G + jB through the network.

    The network need not be matched to the load: the source voltage is worked back from the load
    through the shunt capacitor, the lossy inductor and the source-side capacitor.
    """
    if conductance <= 0:
        raise NoFigure(f"the load conductance is {conductance:.3g} S")
    omega = 2 * math.pi * frequency
    pin = complex(amplitude, 0)
    arm = pin * complex(conductance, susceptance + omega * design["shunt_f"])
    node = pin + arm * complex(design["resistance_ohm"], omega * design["inductor_h"])
    drawn = arm + node * complex(0, omega * design["source_shunt_f"])
    open_circuit = node + drawn * source
    return abs(open_circuit) ** 2 / (8 * source)


def dbm(watts):
    if watts <= 0:
        raise NoFigure(f"a power of {watts:.3g} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def watts(level_dbm):
    return 1e-3 * 10 ** (level_dbm / 10)


def source_amplitude(level_dbm, source=SOURCE_RESISTANCE):
    """Peak open-circuit voltage of a source that makes level_dbm available."""
    return math.sqrt(8 * source * watts(level_dbm))


def startup_time(voltages, currents, capacitance=HOLD_CAPACITANCE, resistance=LOAD_RESISTANCE,
                 final=OUTPUT_VOLTAGE):
    """Quasi-static start-up in s: the integral of C dV / (I - V / R) from 0 V to the final voltage.

    No figure when the net charging current is zero or negative at any step, because the output
    then never gets there.
    """
    if len(voltages) != len(currents):
        raise NoFigure(f"{len(voltages)} voltages and {len(currents)} currents")
    if len(voltages) < MIN_STARTUP_STEPS:
        raise NoFigure(f"{len(voltages)} steps, fewer than {MIN_STARTUP_STEPS}")
    if voltages[0] != 0 or voltages[-1] != final or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise NoFigure(f"the steps do not rise from 0 V to {final:g} V")
    net = [i - v / resistance for v, i in zip(voltages, currents)]
    for v, current in zip(voltages, net):
        if current <= 0:
            raise NoFigure(f"the net charging current is {current:.3g} A at {v:g} V")
    total = 0.0
    for k in range(1, len(voltages)):
        total += (capacitance / net[k - 1] + capacitance / net[k]) / 2 * (voltages[k] - voltages[k - 1])
    return total
