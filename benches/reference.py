"""Print the current reference's output currents, its own supply current and its start-up.

python benches/reference.py

A command bench of signoff, run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. OUT ramps from 0 V to the supply over RAMP_US, and every
output is held at half of OUT by an ideal source. A bench that gets no figure prints why on
stderr and exits 1.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import methods, runs  # noqa: E402

CELL = "reference"
PORTS = ("OUT", "GND", "IBLEED", "IPEAK", "ICLAMP", "IVALLEY", "ICOMP")
SINKS = ("IBLEED", "IPEAK", "ICLAMP", "ICOMP")
SOURCES = ("IVALLEY",)
RAMP_US = 10.0
SPAN_US = 600.0
WINDOW_US = 20.0
STEP_US = 0.02
STARTED = 0.9
SETTLED_SHARE = 0.01
SETTLED_FLOOR = 0.05e-9
# an output below this at the end means the core stayed in its zero-current state
ZERO_CURRENT = 0.5e-9


def deck(netlist, header, supply):
    """The supply ramp with OUT's current and every output's current written to currents.dat."""
    lines = [f"* reference: OUT ramped from 0 V to {supply:g} V in {RAMP_US:g} us, outputs at half of OUT",
             f".include {header}", f".include {netlist}",
             f"Vout out 0 pwl(0 0 {RAMP_US:g}u {supply:.6g})",
             f"Xref {' '.join(port.lower() if port != 'GND' else '0' for port in PORTS)} {CELL}",
             "Ehalf half 0 out 0 0.5"]
    lines += [f"V{port.lower()} {port.lower()} half 0" for port in SINKS + SOURCES]
    lines += [".options method=gear", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {STEP_US:g}u {SPAN_US:g}u 0 {STEP_US:g}u", "let supply = -i(vout)"]

    # a sink draws from half, so the current of its source is negative
    for port in SINKS:
        lines.append(f"let {port.lower()} = -i(v{port.lower()})")
    for port in SOURCES:
        lines.append(f"let {port.lower()} = i(v{port.lower()})")
    # on the step's own grid, because the transient may repeat its last time point
    saved = " ".join(["supply"] + [port.lower() for port in SINKS + SOURCES])
    lines += [f"linearize {saved}", f"wrdata currents.dat {saved}", ".endc", ".end", ""]
    return "\n".join(lines)


def settled(times, values, window=WINDOW_US * 1e-6):
    """The mean over the last window, refused where it moved from the window before."""
    end = times[-1]
    if end - 2 * window < times[0]:
        raise methods.NoFigure(f"the run spans {(end - times[0]) * 1e6:.1f} us, less than two windows")
    late = methods.window_mean(times, values, end - window, end)
    early = methods.window_mean(times, values, end - 2 * window, end - window)
    if abs(late - early) > max(SETTLED_FLOOR, SETTLED_SHARE * abs(late)):
        raise methods.NoFigure(f"a current moved from {early * 1e9:.3f} nA to {late * 1e9:.3f} nA "
                               f"between the last two windows")
    return late


def rise_time(times, values, final):
    """The time after which the value stays at or above STARTED of its final value."""
    below = [t for t, value in zip(times, values) if value < STARTED * final]
    return below[-1] if below else times[0]


def figures(rows):
    """Figures from rows of (time, OUT current, sinks..., sources...)."""
    times = [row[0] for row in rows]
    columns = list(zip(*rows))[1:]
    if len(columns) != 1 + len(SINKS) + len(SOURCES):
        raise methods.Unreadable(f"{len(columns)} currents, not {1 + len(SINKS) + len(SOURCES)}")
    finals = [settled(times, column) for column in columns]
    outputs = dict(zip(SINKS + SOURCES, finals[1:]))
    weakest = min(outputs, key=outputs.get)
    if outputs[weakest] < ZERO_CURRENT:
        raise methods.NoFigure(f"{weakest} settles at {outputs[weakest] * 1e9:.3g} nA: "
                               f"the reference stayed in its zero-current state")
    own = finals[0] - sum(outputs[port] for port in SOURCES)
    found = {"supply_na": own * 1e9, "total_na": (finals[0] + sum(outputs[port] for port in SINKS)) * 1e9}
    found.update({f"{port[1:].lower()}_na": value * 1e9 for port, value in outputs.items()})
    pairs = list(zip(columns[1:], finals[1:]))
    found["startup_us"] = max(rise_time(times, column, final) for column, final in pairs) * 1e6
    found["overshoot"] = max(max(column) / final for column, final in pairs)
    return found


def measure_reference(netlist, header, supply, folder):
    stopped, _ = runs.run(deck(netlist, header, supply), folder)
    if stopped is not None:
        raise runs.RunFailed(f"ngspice stopped at {stopped:.4g} s")
    return figures(methods.read_samples(pathlib.Path(folder) / "currents.dat", 1 + len(SINKS) + len(SOURCES)))


def main():
    def work():
        folder, netlist, header, supply = runs.signoff_inputs("reference")
        return measure_reference(netlist, header, supply, folder)
    return runs.command("reference", work)


if __name__ == "__main__":
    sys.exit(main())
