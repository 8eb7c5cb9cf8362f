"""The wake-up comparator with the reference that biases it: its trip points and offset, or its
delays and supply current.

python benches/comparator.py offset    ENV ramps slowly up through both trip points and back
python benches/comparator.py figures   ENV steps about REF, both edges

A command bench of signoff, run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set, and SIGNOFF_REF where REF is not 0.3 V; the netlist holds the
reference and the comparator. OUT ramps from 0 V so that the reference starts as it does in the
tag. A bench that gets no figure prints why on stderr and exits 1.
"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import methods, runs  # noqa: E402

REFERENCE_PORTS = ("OUT", "GND", "IBLEED", "IPEAK", "ICLAMP", "IVALLEY", "ICOMP")
UNUSED = ("IBLEED", "IPEAK", "ICLAMP", "IVALLEY")
RAMP_US = 10.0
DATA_LOAD_FF = 10.0

# REF sits at the midpoint of a 0.6 V ENV over 0 V (finding W4), unless SIGNOFF_REF gives another
REF = 0.3

# offset: ENV from REF - SPAN to REF + SPAN and back at RATE, once the reference has settled. A
# time step of at most 0.2 us resolves a trip point to 0.02 mV, even where DATA switches at once.
SPAN = 0.06
RATE_MV_PER_US = 0.1
RAMP_START_US = 300.0
RAMP_STEP_US = 0.1
RAMP_MAX_STEP_US = 0.2

# figures: ENV steps of 2 HALF_STEP about REF with linear edges, the supply current taken over
# WINDOW_US before each edge
HALF_STEP = 0.2
EDGE_US = 1.0
RISE_US = 500.0
FALL_US = 600.0
END_US = 650.0
WINDOW_US = 20.0
CHARGE_US = 10.0
FIGURE_STEP_US = 0.01


def head(title, netlist, header, supply, ref, env):
    """Title, header and netlist, the reference and the comparator on OUT, and ENV's source."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}",
             f"Vout out 0 pwl(0 0 {RAMP_US:g}u {supply:.6g})",
             "Vsense out outc 0",
             f"Xref {' '.join('0' if port == 'GND' else port.lower() for port in REFERENCE_PORTS)} reference",
             "Xcmp outc 0 env ref data icomp comparator",
             f"Cdata data 0 {DATA_LOAD_FF:g}f",
             "Ehalf half 0 out 0 0.5"]
    lines += [f"V{port.lower()} {port.lower()} half 0" for port in UNUSED]
    lines += [f"Vref ref 0 {ref:g}", f"Venv env 0 pwl({env})", ".options method=gear", ".control",
              "set num_threads=1", "set wr_singlescale"]
    return lines


def ramp_times():
    """Start, top and end of ENV's ramp in us."""
    span_us = 2 * SPAN * 1e3 / RATE_MV_PER_US
    return RAMP_START_US, RAMP_START_US + span_us, RAMP_START_US + 2 * span_us


def offset_deck(netlist, header, supply, ref):
    start, top, end = ramp_times()
    low, high = ref - SPAN, ref + SPAN
    env = f"0 {low:.6g} {start:g}u {low:.6g} {top:g}u {high:.6g} {end:g}u {low:.6g}"
    lines = head(f"comparator offset: ENV ramps {RATE_MV_PER_US:g} mV/us about REF {ref:g} V", netlist, header,
                 supply, ref, env)
    lines += [f"tran {RAMP_STEP_US:g}u {end:g}u 0 {RAMP_MAX_STEP_US:g}u", "linearize v(env) v(data)",
              "wrdata ramp.dat v(env) v(data)", ".endc", ".end", ""]
    return "\n".join(lines)


def step_points(ref):
    """ENV's corner points in us and volts: low, up at RISE_US, down at FALL_US."""
    low, high = ref - HALF_STEP, ref + HALF_STEP
    return [(0, low), (RISE_US, low), (RISE_US + EDGE_US, high), (FALL_US, high), (FALL_US + EDGE_US, low),
            (END_US, low)]


def figures_deck(netlist, header, supply, ref):
    env = " ".join(f"{t:g}u {v:.6g}" for t, v in step_points(ref))
    lines = head(f"comparator figures: ENV steps {2 * HALF_STEP:g} V about REF {ref:g} V", netlist, header,
                 supply, ref, env)
    # ENV's and REF's sources carry the charge that the inputs draw
    lines += [f"tran {FIGURE_STEP_US:g}u {END_US:g}u 0 {FIGURE_STEP_US:g}u", "let supply = i(vsense)",
              "let env_in = -i(venv)", "let ref_in = -i(vref)",
              "linearize v(env) v(data) supply env_in ref_in", "wrdata step.dat v(env) v(data) supply env_in ref_in",
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(times, values, level):
    """(time, sense) of every crossing of level, sense 1 rising and -1 falling, interpolated."""
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - level, values[k] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), 1 if after >= 0 else -1))
    return found


def value_at(times, values, when):
    """values interpolated at time when."""
    for k in range(1, len(times)):
        if times[k] >= when:
            share = (when - times[k - 1]) / (times[k] - times[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise methods.Unreadable(f"no sample at {when * 1e6:.3f} us")


def edge(found, sense, start, end, what):
    """The one crossing of the given sense between start and end; any other crossing there fails."""
    inside = [(t, s) for t, s in found if start <= t <= end]
    if not inside:
        raise methods.NoFigure(f"DATA did not {what} between {start * 1e6:g} us and {end * 1e6:g} us")
    if len(inside) > 1 or inside[0][1] != sense:
        edges = ", ".join(f"{'up' if s > 0 else 'down'} at {t * 1e6:.3f} us" for t, s in inside)
        raise methods.NoFigure(f"DATA should {what} once between {start * 1e6:g} us and {end * 1e6:g} us, "
                               f"but went {edges}")
    return inside[0][0]


def offset_figures(rows, supply, ref=REF):
    """Trip points, their centre against REF and the hysteresis, in mV, from rows of (time, ENV, DATA)."""
    if any(len(row) != 3 for row in rows):
        raise methods.Unreadable("a ramp sample is not (time, ENV, DATA)")
    times = [row[0] for row in rows]
    env = [row[1] for row in rows]
    data = [row[2] for row in rows]
    start, top, end = (t * 1e-6 for t in ramp_times())
    if times[-1] < end * (1 - 1e-9):
        raise methods.Unreadable(f"the run ends at {times[-1] * 1e6:.1f} us, before the ramp at {end * 1e6:g} us")
    if value_at(times, data, start) > supply / 2:
        raise methods.NoFigure("DATA is high with ENV below REF before the ramp")
    found = crossings(times, data, supply / 2)
    rising = value_at(times, env, edge(found, 1, start, top, "rise"))
    falling = value_at(times, env, edge(found, -1, top, end, "fall"))
    return {"offset_mv": ((rising + falling) / 2 - ref) * 1e3,
            "trip_rise_mv": (rising - ref) * 1e3,
            "trip_fall_mv": (falling - ref) * 1e3,
            "hysteresis_mv": (rising - falling) * 1e3}


def step_figures(rows, supply, ref=REF):
    """Delays of DATA from ENV's crossing of REF in us, the supply current in each state in nA, and
    the charge that ENV and REF give the inputs over ENV's falling edge.

    The charge is taken from the start of the edge over CHARGE_US. ENV's is given as a
    capacitance over its step, and REF's is the largest that has flowed at any time in that span,
    which a capacitor on REF would see as its largest excursion.
    """
    if any(len(row) != 6 for row in rows):
        raise methods.Unreadable("a step sample is not (time, ENV, DATA, supply current, ENV's and REF's current)")
    times = [row[0] for row in rows]
    data = [row[2] for row in rows]
    current = [row[3] for row in rows]
    env_in = [row[4] for row in rows]
    ref_in = [row[5] for row in rows]
    if times[-1] < END_US * 1e-6 * (1 - 1e-9):
        raise methods.Unreadable(f"the run ends at {times[-1] * 1e6:.1f} us, before {END_US:g} us")
    found = crossings(times, data, supply / 2)
    rise, fall = RISE_US * 1e-6, FALL_US * 1e-6
    if value_at(times, data, rise) > supply / 2:
        raise methods.NoFigure("DATA is high with ENV below REF before the rising edge")
    middle = EDGE_US * 1e-6 / 2
    rose = edge(found, 1, rise, fall, "rise")
    fell = edge(found, -1, fall, END_US * 1e-6, "fall")
    window = WINDOW_US * 1e-6
    low = methods.window_mean(times, current, rise - window, rise)
    high = methods.window_mean(times, current, fall - window, fall)
    span = CHARGE_US * 1e-6
    env_charge = methods.window_mean(times, env_in, fall, fall + span) * span
    ref_charge = largest_charge(times, ref_in, fall, fall + span)
    return {"delay_rise_us": (rose - rise - middle) * 1e6,
            "delay_fall_us": (fell - fall - middle) * 1e6,
            "supply_low_na": low * 1e9,
            "supply_high_na": high * 1e9,
            "supply_na": max(low, high) * 1e9,
            "env_fall_ff": env_charge / (-2 * HALF_STEP) * 1e15,
            "ref_charge_fc": ref_charge * 1e15}


def largest_charge(times, current, start, end):
    """The running integral of current from start, at its largest magnitude before end, with its sign."""
    total, largest = 0.0, 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], end)
        if t1 <= t0:
            continue
        span = times[k] - times[k - 1]
        at = [current[k - 1] + (current[k] - current[k - 1]) * (t - times[k - 1]) / span for t in (t0, t1)]
        total += (at[0] + at[1]) / 2 * (t1 - t0)
        if abs(total) > abs(largest):
            largest = total
    return largest


KINDS = {"offset": (offset_deck, "ramp.dat", 2, offset_figures),
         "figures": (figures_deck, "step.dat", 5, step_figures)}


def measure(kind, netlist, header, supply, folder, ref=REF):
    deck, data, columns, figures = KINDS[kind]
    stopped, _ = runs.run(deck(netlist, header, supply, ref), folder)
    if stopped is not None:
        raise runs.RunFailed(f"ngspice stopped at {stopped:.4g} s")
    return figures(methods.read_samples(pathlib.Path(folder) / data, columns), supply, ref)


def main(argv):
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"comparator: give one of {', '.join(KINDS)}", file=sys.stderr)
        return 1
    kind = argv[0]

    def work():
        folder, netlist, header, supply = runs.signoff_inputs(kind)
        return measure(kind, netlist, header, supply, folder, float(os.environ.get("SIGNOFF_REF", REF)))
    return runs.command("comparator", work)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
