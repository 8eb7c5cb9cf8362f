"""The kit's pw2dn junction at one corner, measured per um2 and carried as a tub subcircuit.

ngspice 45 evaluates the card's forward current with a floor of about 1.2e-7 A per um2 that
jumps from one Newton step to the next, and a transient with the card in a forward-biased tub
stops with a time step too small. The study therefore measures the card at the corner. Its DC
current, where it stands far above that floor, is fitted as I0 (exp(V / a) - 1), and each tub
carries that current and the card's zero-bias capacitance.
"""

import math
import re

from measure import corners, runs

MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
NAME = "study_tub"
# the kit's n-well to substrate junction, under a pfet diode
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_pd2nw"
WELL = "study_well"
# the fitted forward law of a tub, in the B source's terms
TUB_LAW = "area * {saturation} * (exp(v(pwell, deep) / {slope}) - 1)"
REVERSE = [round(-3.0 + 0.2 * k, 2) for k in range(14)]
FORWARD = [round(-0.2 + 0.02 * k, 2) for k in range(71)]
BIASES = REVERSE + FORWARD
FREQUENCY = 1e6
FIT_LOW = 1e-5
FIT_HIGH = 1.0
FIT_SPREAD = 0.05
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


def fit(rows):
    """(I0 in A per um2, a in V) of the forward current over the biases between FIT_LOW and FIT_HIGH.

    A least-squares line through log current; a point more than FIT_SPREAD off the line fails.
    """
    points = [(v, math.log(i)) for v, i, _ in rows if FIT_LOW <= i <= FIT_HIGH]
    if len(points) < 3:
        raise RuntimeError(f"{len(points)} biases give a current between {FIT_LOW:g} and {FIT_HIGH:g} A per um2")
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((v - mean_v) * (y - mean_y) for v, y in points)
             / sum((v - mean_v) ** 2 for v, _ in points))
    offset = mean_y - slope * mean_v
    worst = max(abs(y - offset - slope * v) for v, y in points)
    if worst > math.log(1 + FIT_SPREAD):
        raise RuntimeError(f"the forward current lies {math.exp(worst) - 1:.1%} off its exponential fit")
    return math.exp(offset), 1 / slope


def carried(rows, card, name, ports, current, plates, capacitance=None):
    """A subcircuit of the fitted junction per um2: current is the B source's law in I0, a and area.

    The capacitance is the zero-bias value on the area unless capacitance names a parameter in F.
    """
    saturation, slope = fit(rows)
    law = current.format(saturation=f"{saturation:.6e}", slope=f"{slope:.6e}")
    parameters = f"area=1 {capacitance}=0" if capacitance else "area=1"
    value = f"{{{capacitance}}}" if capacitance else f"{{area * {zero_bias(rows):.6e}}}"
    return "\n".join([
        f"* {card} per um2: I0 {saturation:.4e} A, a {slope * 1e3:.3f} mV, C0 {zero_bias(rows):.4e} F",
        f".subckt {name} {ports} {parameters}",
        f"Bjunction {plates[0]} sense i = {law}",
        "Vsense sense ground 0",
        f"Cjunction {plates[0]} {plates[1]} {value}",
        f".ends {name}",
        "",
    ])


def subcircuit(rows):
    """A tub from pwell to the deep n-well on deep, its junction current drawn from pwell to ground.

    The current passes through VSENSE, whose current is the tub's junction current. The
    capacitance is the zero-bias value, above what a reverse-biased tub holds. A behavioural
    charge was tried and dropped, because ngspice's time derivative in a B source halved the
    rectifier's parallel resistance against a capacitor of the same value.
    """
    return carried(rows, "pw2dn", NAME, "pwell deep ground", TUB_LAW, ("pwell", "deep"))


def well_subcircuit(rows):
    """A pfet's n-well on well against the substrate on ground, from the pd2nw card's fit.

    The current that leaves the well for the substrate passes through VSENSE, so its current is
    positive where the chain loses charge to ground, as the tub's is.
    """
    return carried(rows, "pd2nw", WELL, "well ground",
                   "-area * {saturation} * (exp(-v(well, ground) / {slope}) - 1)", ("well", "ground"))
