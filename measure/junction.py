"""The kit's pw2dn junction at one corner, measured per um2 in DC and small signal.

The study sizes its output array from the card's zero-bias capacitance measured here. Its
transients carry the tubs by the benches' method of measure.tubs, and no longer the forward law
that the study once fitted to these currents: the card's series resistance of 900e-12 ohm on an
area in um2 gives them a false current in steps of about 1.2e-7 A per um2.
"""

import math
import re

from measure import corners, runs

MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
REVERSE = [round(-3.0 + 0.2 * k, 2) for k in range(14)]
FORWARD = [round(-0.2 + 0.02 * k, 2) for k in range(71)]
BIASES = REVERSE + FORWARD
FREQUENCY = 1e6
LINE = re.compile(r"^bias (\S+) (current|capacitance) (\S+)$", re.MULTILINE)


def deck(corner, model=MODEL):
    omega = 2 * math.pi * FREQUENCY
    lines = [f"* {model.rsplit('_', 1)[-1]} junction per um2", corners.header(corner), "Vbias a 0 dc 0 ac 1",
             f"XJ a 0 {model} area=1 perim=0", ".control"]
    for bias in BIASES:
        lines += [f"alter vbias dc={bias:.4f}", "op", "let current = -i(vbias)",
                  f'echo "bias {bias:.4f} current $&current"',
                  "ac lin 1 1meg 1meg", f"let capacitance = imag(-i(vbias)) / {omega:.10g}",
                  f'echo "bias {bias:.4f} capacitance $&capacitance"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(output):
    """(bias, current in A per um2, capacitance in F per um2) at every bias, in order."""
    found = {}
    for bias, kind, value in LINE.findall(output):
        try:
            key = (round(float(bias), 4), kind)
            if key in found:
                raise RuntimeError(f"the junction run printed the {kind} at {bias} V twice")
            found[key] = float(value)
        except ValueError:
            raise RuntimeError(f"the junction run printed the {kind} at {bias} V as {value}") from None
    rows = []
    for bias in BIASES:
        key = round(bias, 4)
        if (key, "current") not in found or (key, "capacitance") not in found:
            raise RuntimeError(f"the junction run printed no current or capacitance at {bias:.2f} V")
        current, capacitance = found[(key, "current")], found[(key, "capacitance")]
        if not (math.isfinite(current) and math.isfinite(capacitance)) or capacitance <= 0:
            raise RuntimeError(f"the junction run gives {current} A and {capacitance} F at {bias:.2f} V")
        rows.append((bias, current, capacitance))
    return rows


def measure(corner, model=MODEL):
    return parse(runs.batch(deck(corner, model)))


def zero_bias(rows):
    """Capacitance per um2 at 0 V."""
    for v, _, capacitance in rows:
        if abs(v) < 1e-9:
            return capacitance
    raise RuntimeError("the junction run holds no 0 V bias")
