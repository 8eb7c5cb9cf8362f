"""One study point: sensitivity, admittance, boost network and start-up at one corner.

Run as ``python -m study.point --stages N --width W --length L --corner C``.
"""

import argparse
import csv
import math
import pathlib
import sys

from study import methods, runs

BUILD = pathlib.Path(__file__).resolve().parent.parent / "build" / "study"


def folder_of(corner, stages, width, length):
    return BUILD / corner / f"n{stages}_w{width:g}_l{length:g}"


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


def startup_point(steps, level_dbm=methods.STARTUP_DBM):
    """Pin amplitude and admittance at 1.0 V where level_dbm through a network matched there gives that amplitude.

    At each step the network is matched to the step's admittance, and the amplitude it would give
    is compared with the step's own. The point lies where the two cross.
    """
    available = methods.watts(level_dbm)
    gaps = []
    for step in steps:
        if step["admittance"] is None:
            gaps.append(None)
            continue
        g, b = step["admittance"].real, step["admittance"].imag
        try:
            design = methods.network(g, b)
        except methods.NoFigure:
            gaps.append(None)
            continue
        reached = math.sqrt(2 * design["efficiency"] * available / g)
        gaps.append(reached - step["amplitude"])
    for k in range(1, len(steps)):
        low, high = gaps[k - 1], gaps[k]
        if low is not None and high is not None and low >= 0 > high:
            share = low / (low - high)
            admittance = complex(
                methods.between([s["admittance"].real for s in steps], k - 1, share),
                methods.between([s["admittance"].imag for s in steps], k - 1, share))
            return methods.between([s["amplitude"] for s in steps], k - 1, share), admittance
    raise methods.NoFigure(f"{level_dbm:g} dBm through a matched network meets no stepped amplitude")


REFERENCE = "ss_cold"
RESULTS = pathlib.Path(__file__).resolve().parent / "results"


def read(path=RESULTS / "sweep.csv"):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def network_of(stages, width, length, path=RESULTS / "sweep.csv"):
    """The point's one network, centred at its start-up operating point at ss_cold, from sweep.csv."""
    for row in read(path):
        if (row["corner"], int(row["stages"]), float(row["width_um"]), float(row["length_um"])) == \
                (REFERENCE, stages, width, length):
            if not row.get("network_form"):
                raise methods.NoFigure(f"{path.name} holds no network for n{stages} w{width:g} l{length:g}")
            try:
                return methods.held(row["network_form"], float(row["network_inductor_nh"]) * 1e-9,
                                    float(row["network_shunt_pf"]) * 1e-12)
            except ValueError:
                raise methods.Unreadable(f"{path.name} holds a garbled network for "
                                         f"n{stages} w{width:g} l{length:g}") from None
    raise methods.NoFigure(f"{path.name} has no {REFERENCE} row for n{stages} w{width:g} l{length:g}")


def capacitor_f(design):
    return design["shunt_f"] + design["source_shunt_f"]


def startup(corner, stages, width, length, design, folder, **bench):
    """Quasi-static start-up in us through a network, and the largest junction shares in % of the
    top stage and of all stages, None where the run carried no junction."""
    ramp = runs.startup_staircase(corner, stages, width, length, design, folder, **bench)
    if len(ramp) < len(runs.STARTUP_VOLTAGES):
        raise methods.NoFigure(f"ngspice stopped after {len(ramp)} of {len(runs.STARTUP_VOLTAGES)} steps")
    junction = whole = None
    if ramp[0]["junction"] is not None:
        junction = 100 * max(step["junction"] for step in ramp) / methods.LOAD_CURRENT
        whole = 100 * max(step["whole"] for step in ramp) / methods.LOAD_CURRENT
    voltages = [step["voltage"] for step in ramp]
    late = methods.startup_time(voltages, [step["current"] for step in ramp])
    early = methods.startup_time(voltages, [step["before"] for step in ramp])
    if abs(late / early - 1) > methods.SETTLED_STARTUP:
        raise methods.NoFigure(f"the start-up time moved from {early * 1e6:.1f} us to "
                               f"{late * 1e6:.1f} us between the last two windows")
    return 1e6 * late, junction, whole


def evaluate(corner, stages, width, length, folder=None, network=None, **bench):
    """The point's figures at one corner, with networks designed at that corner and with its one network.

    network is the point's one network; without it, ss_cold takes its own start-up network and
    any other corner reads the ss_cold row of sweep.csv. bench goes to the runs: the kind of
    diode, lines after the rectifier, or a netlist in place of the typed one.
    """
    folder = pathlib.Path(folder or folder_of(corner, stages, width, length))
    omega = 2 * math.pi * methods.FREQUENCY
    row = {"corner": corner, "stages": stages, "width_um": width, "length_um": length}
    if network is None and corner != REFERENCE:
        network = network_of(stages, width, length)

    steps = runs.located(corner, stages, width, length, folder / "amplitude", **bench)
    amplitude, admittance, junction = sensitivity(steps)
    g, b = admittance.real, admittance.imag
    absorbed = 0.5 * amplitude ** 2 * g
    design = methods.network(g, b)
    pin = methods.dbm(absorbed / design["efficiency"])
    delivered = methods.LOAD_CURRENT * methods.OUTPUT_VOLTAGE
    row.update({
        "pin_dbm": pin, "amplitude_v": amplitude, "rp_kohm": 1 / g / 1e3, "cin_ff": b / omega * 1e15,
        "efficiency_pct": 100 * delivered / methods.watts(pin),
        "rectifier_efficiency_pct": 100 * delivered / absorbed,
        "form": design["form"], "inductor_nh": design["inductor_h"] * 1e9,
        "shunt_pf": capacitor_f(design) * 1e12,
        "junction_pct": 100 * junction / methods.LOAD_CURRENT,
        "junction_whole_pct": 100 * methods.between([s["whole"] for s in steps], *crossing_of(steps))
        / methods.LOAD_CURRENT,
    })

    notes, shared = [], False
    try:
        start_amplitude, start_admittance = startup_point(steps)
        own = methods.network(start_admittance.real, start_admittance.imag)
        row.update({"startup_amplitude_v": start_amplitude, "startup_form": own["form"],
                    "startup_inductor_nh": own["inductor_h"] * 1e9,
                    "startup_shunt_pf": capacitor_f(own) * 1e12})
        if network is None:
            # at ss_cold the one network is the start-up network, so its run serves both
            network, shared = methods.held(own["form"], own["inductor_h"], capacitor_f(own)), True
        row["startup_us"], row["startup_junction_pct"], row["startup_junction_whole_pct"] = startup(
            corner, stages, width, length, own, folder / "startup", **bench)
    except methods.NoFigure as reason:
        notes.append(f"start-up: {reason}")

    if network is None:
        notes.append("no network: the start-up operating point was not found")
    else:
        row.update({"network_form": network["form"], "network_inductor_nh": network["inductor_h"] * 1e9,
                    "network_shunt_pf": capacitor_f(network) * 1e12})
        fixed = methods.required_power(network, g, b, amplitude)
        row.update({"pin_fixed_dbm": methods.dbm(fixed),
                    "efficiency_fixed_pct": 100 * delivered / fixed})
        if shared:
            row["startup_fixed_us"] = row.get("startup_us")
            row["startup_fixed_junction_pct"] = row.get("startup_junction_pct")
            row["startup_fixed_junction_whole_pct"] = row.get("startup_junction_whole_pct")
        else:
            try:
                (row["startup_fixed_us"], row["startup_fixed_junction_pct"],
                 row["startup_fixed_junction_whole_pct"]) = startup(
                    corner, stages, width, length, network, folder / "startup_fixed", **bench)
            except methods.NoFigure as reason:
                notes.append(f"start-up with the one network: {reason}")
    row["note"] = "; ".join(notes)
    return row


def show(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4g}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stages", type=int, required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--length", type=float, required=True)
    parser.add_argument("--corner", default="ss_cold")
    default = round(runs.PERIOD / runs.MAX_STEP)
    parser.add_argument("--steps-per-period", type=int, default=default,
                        help="least count of time steps per RF period, to check the step's effect")
    args = parser.parse_args(argv)
    folder = folder_of(args.corner, args.stages, args.width, args.length)
    if args.steps_per_period != default:
        folder = folder.with_name(f"{folder.name}_steps{args.steps_per_period}")
    runs.MAX_STEP = runs.PERIOD / args.steps_per_period
    try:
        row = evaluate(args.corner, args.stages, args.width, args.length, folder)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, FileNotFoundError) as error:
        print(f"study point: {error}", file=sys.stderr)
        return 1
    for key, value in row.items():
        if key not in ("pin_dbm", "startup_us", "pin_fixed_dbm", "startup_fixed_us"):
            print(f"{key} = {show(value)}")
    for key in ("pin_dbm", "pin_fixed_dbm", "startup_us", "startup_fixed_us"):
        print(f"{key} = {show(row.get(key)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
