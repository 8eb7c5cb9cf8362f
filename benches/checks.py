"""The rectifier benches' figures against second simulations and hand estimates, outside CI.

python benches/checks.py [--jobs N] [OUT]   (make rectifier-checks; default doc/rectifier/checks.rst)

Every run takes the extracted rectifier (signoff extract, wiring as capacitors) with the tubs of
its layout (measure.tubs), and the one network of benches/network.toml, one ngspice thread each,
the runs in parallel:
- sens at ss_cold against the full bench, a 50 ohm source stepped in available power through
  the network with the output held at 1.0 V;
- startup at ss_cold against a full transient into 1 nF and 500 kohm, stopped at 1.0 V;
- ripple at ff_hot against 2 A Cf / (Cf + C), with the last device's feedthrough Cf and the
  output's other capacitance C from a small-signal run on the same netlist, and against the
  charge that the last device and the wiring feed through over each node's swing in the run;
- the three benches at ss_cold on the R and C extraction, which carries no tub;
- the available power at which OUT reaches 1.8 V at ff_hot, with 500 kohm and with no load,
  the loaded figure against a transient at that power.
"""

import argparse
import math
import multiprocessing
import os
import pathlib
import platform
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import extraction  # noqa: E402
import pump_node  # noqa: E402
import rectifier as bench  # noqa: E402
from measure import centre, compare, corners, methods, runs, sensitivity, tubs  # noqa: E402

FOLDER = ROOT / "build" / "checks"
CELL = "rectifier"
CEILING_V = 1.8
STARTUP_STOP_US = 300.0
AC_FREQUENCY = 1e6
FEEDTHROUGH_STEPS = 21
SWINGING = ("p1", "p2", "px")


def setup(name, corner, netlist, base=FOLDER):
    """A run folder under base with the corner's models, and the netlist, its cell and the header."""
    folder = base / name
    return folder, (netlist, CELL, corners.header_file(corner, folder))


def full_bench(netlist, network):
    """sens's figure, then the 50 ohm source stepped in available power about it."""
    folder, found = setup("full_bench", "ss_cold", netlist)
    method = bench.sens(found, network, folder / "sens", guess=centre.guess())["pin_dbm"]
    full = sensitivity.bench_dbm(*found, network, method, folder / "bench")
    return {"method_dbm": method, "bench_dbm": full, "difference_db": full - method}


def full_startup(netlist, network, corner="ss_cold", base=FOLDER, tables=None):
    """startup's figure, then a transient from 0 V into 1 nF and 500 kohm, stopped past 1.0 V.

    startup's table is shared under the folder tables where it is given (bench.table).
    """
    folder, found = setup(f"full_startup_{corner}", corner, netlist, base)
    method = bench.startup(found, network, folder / "startup", tables=tables)["startup_us"]
    lines = runs.head("full start-up: -12 dBm through the network into 1 nF and 500 kohm", *found)
    lines += [f"Vsource src 0 sin(0 {methods.source_amplitude(methods.STARTUP_DBM):.9g} {methods.FREQUENCY:g})"]
    lines += runs.source_lines(network)
    lines += [f"Chold out 0 {methods.HOLD_CAPACITANCE:g}", f"Rload out 0 {methods.LOAD_RESISTANCE:g}",
              ".save v(out)", ".options method=gear", ".control", "set num_threads=1",
              f"stop when v(out) > {methods.OUTPUT_VOLTAGE * 1.001:g}",
              f"tran {runs.PERIOD / 64:.9e} {STARTUP_STOP_US * 1e-6:.9e} 0 {runs.MAX_STEP:.9e}",
              f"meas tran crossing when v(out)={methods.OUTPUT_VOLTAGE:g} cross=1", ".endc", ".end", ""]
    stopped, log = runs.run("\n".join(lines), folder / "transient")
    if stopped is not None:
        raise runs.RunFailed(f"the full start-up stopped at {stopped:.4g} s")
    full = runs.measured(log, "crossing") * 1e6
    return {"method_us": method, "transient_us": full, "difference_pct": 100 * (method / full - 1)}


def capacitances(netlist, corner, bias, low, high):
    """The last device's feedthrough from P2 to OUT at each P2 - OUT from low to high, and OUT's
    whole capacitance with P2 0.2 V below it, in fF.

    OUT is held at bias, and RF and GND at 0 V; the other nets float.
    """
    if high <= low:
        raise methods.NoFigure(f"P2 swings from {low:.4g} V to {high:.4g} V about OUT")
    folder, _ = setup(f"feedthrough_{corner}", corner, netlist)
    (folder / "cells.spice").write_text(pump_node.expose(pathlib.Path(netlist).read_text(), CELL, "p2"))
    omega = 2 * math.pi * AC_FREQUENCY
    offsets = [low + (high - low) * k / (FEEDTHROUGH_STEPS - 1) for k in range(FEEDTHROUGH_STEPS)] + [-0.2]
    lines = ["* feedthrough of the last device and capacitance of OUT", f".include {folder / 'header.spice'}",
             f".include {folder / 'cells.spice'}", f"Xrect rf out 0 p2 {CELL}", "Vrf rf 0 0",
             f"Vp2 p2 0 dc {bias - 0.2:.6g} ac 0", f"Vout out 0 dc {bias:.6g} ac 1", ".control"]
    for k, offset in enumerate(offsets):
        lines += [f"alter vp2 dc={bias + offset:.6g}", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"let feedthrough = imag(i(vp2)) / {omega:.10g} * 1e15",
                  f"let whole = imag(-i(vout)) / {omega:.10g} * 1e15",
                  f'echo "f{k} = $&feedthrough"', f'echo "w{k} = $&whole"']
    lines += [".endc", ".end", ""]
    _, log = runs.run("\n".join(lines), folder)
    feedthrough = [runs.measured(log, f"f{k}") for k in range(len(offsets))]
    whole = runs.measured(log, f"w{len(offsets) - 1}")
    if min(feedthrough) <= 0 or whole <= 0:
        raise methods.NoFigure(f"the small-signal run gives {feedthrough} and {whole} fF")
    charge = sum((feedthrough[k - 1] + feedthrough[k]) / 2 * (offsets[k] - offsets[k - 1])
                 for k in range(1, FEEDTHROUGH_STEPS))
    return {"feedthrough_ff": feedthrough[-1], "whole_ff": whole, "charge_fc": charge,
            "feedthrough_low_ff": feedthrough[0], "feedthrough_high_ff": feedthrough[FEEDTHROUGH_STEPS - 1]}


def ripple_hand(netlist, network, corner="ff_hot"):
    """ripple's figure, 2 A Cf / (Cf + C) from the run's RF amplitude, and the charge that the last
    device and the wiring from the other swinging nets feed into OUT over each swing in the run,
    with the load's discharge over one cycle, over OUT's whole capacitance."""
    folder, found = setup(f"ripple_{corner}", corner, netlist)
    figures = bench.ripple_run(found, network, folder / "ripple", probes=[f"xrect.{node}" for node in SWINGING])
    amplitude = (figures["rftop"] - figures["rfbottom"]) / 2
    mean = figures["late"]
    found = capacitances(netlist, corner, mean, figures["p2bottom"] - mean, figures["p2top"] - mean)
    # OUT's whole capacitance already holds the feedthrough
    share = found["feedthrough_ff"] / found["whole_ff"]
    discharge = mean / methods.LOAD_RESISTANCE / methods.FREQUENCY / (found["whole_ff"] * 1e-15)
    # the other pump nodes and RF swing in phase with P2 and reach OUT through the wiring
    wiring = extraction.capacitances(pathlib.Path(netlist).read_text())
    swings = {"RF": 2 * amplitude, "p1": figures["p1top"] - figures["p1bottom"],
              "px": figures["pxtop"] - figures["pxbottom"]}
    coupled = {node: extraction.between(wiring, "OUT", node) for node in swings}
    others = sum(coupled[node] * swings[node] for node in swings)
    return {"ripple_mv": (figures["top"] - figures["bottom"]) * 1e3, "rf_amplitude_v": amplitude,
            "p2_low_v": figures["p2bottom"] - mean, "p2_high_v": figures["p2top"] - mean, **found,
            "hand_rf_mv": 2 * amplitude * share * 1e3, "discharge_mv": discharge * 1e3,
            "others_fc": others, "coupled": coupled, "swings": swings,
            "hand_charge_mv": ((found["charge_fc"] + others) / found["whole_ff"] + discharge) * 1e3,
            "vout_mean_v": mean}


def rc_bench(name, netlist, network):
    """One bench at ss_cold on the R and C extraction, as signoff runs it."""
    folder, found = setup(f"rc_{name}", "ss_cold", netlist)
    if name == "sens":
        return bench.sens(found, network, folder / name, guess=centre.guess())
    return getattr(bench, name)(found, network, folder / name)


def ceiling(netlist, network, loaded, corner="ff_hot"):
    """Available power at which the output holds 1.8 V, into 500 kohm or with no load.

    The output is held at 1.8 V and the pin amplitude stepped; the power is worked back through
    the network from the amplitude where the current reaches what the load takes there.
    """
    name = f"ceiling_{'loaded' if loaded else 'unloaded'}_{corner}"
    folder, found = setup(name, corner, netlist)
    target = CEILING_V / methods.LOAD_RESISTANCE if loaded else 0.0
    steps = sensitivity.located(*found, folder, above_db=1.0, target=target, held=CEILING_V)
    amplitude, admittance, _ = sensitivity.sensitivity(steps, target)
    level = methods.dbm(methods.required_power(network, admittance.real, admittance.imag, amplitude))
    result = {"pin_dbm": level, "amplitude_v": amplitude}
    if loaded:
        settled = bench.ripple(found, network, folder / "transient", level_dbm=level)
        result.update({"transient_mean_v": settled["vout_mean_v"], "transient_max_v": settled["vout_max_v"]})
    return result


def work(job):
    name, function, arguments = job
    began = time.monotonic()
    try:
        found = function(*arguments)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, pump_node.Unreadable, RuntimeError, OSError,
            subprocess.TimeoutExpired) as error:
        found = {"error": str(error)}
    found["minutes"] = (time.monotonic() - began) / 60
    return name, found


def page(found, jobs, minutes):
    """The report in reStructuredText, with every figure and the run that made it."""
    def value(name, key, digits):
        entry = found[name]
        return entry["error"] if "error" in entry else f"{entry[key]:.{digits}f}"

    lines = [".. written by python benches/checks.py (make rectifier-checks); edit the script, not this file", "",
             f"Runs on the extracted rectifier with the tubs of its layout and the network of benches/network.toml, "
             f"one ngspice thread each, {jobs} at once on {os.cpu_count()} cores ({platform.machine()}), "
             f"{minutes:.0f} min in all.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Bench", "     - Second simulation or estimate", "     - Difference",
             "     - Run (min)"]
    table = [
        ("pin_dbm at ss_cold", value("full_bench", "method_dbm", 3),
         f"{value('full_bench', 'bench_dbm', 3)} (full 50 ohm bench)",
         f"{value('full_bench', 'difference_db', 3)} dB"
         + ("" if "error" in found["full_bench"] else
            f" ({'within' if abs(found['full_bench']['difference_db']) <= compare.LIMIT_DB else 'outside'} {compare.LIMIT_DB} dB)"),
         found["full_bench"]["minutes"]),
        ("startup_us at ss_cold", value("full_startup", "method_us", 2),
         f"{value('full_startup', 'transient_us', 2)} (transient into 1 nF and 500 kohm)",
         f"{value('full_startup', 'difference_pct', 2)} %", found["full_startup"]["minutes"]),
        ("ripple_mv at ff_hot", value("ripple_hand", "ripple_mv", 2),
         f"{value('ripple_hand', 'hand_charge_mv', 2)} (charge fed through over each swing), "
         f"{value('ripple_hand', 'hand_rf_mv', 2)} (2 A Cf / (Cf + C))",
         "" if "error" in found["ripple_hand"] else
         f"{100 * (found['ripple_hand']['hand_charge_mv'] / found['ripple_hand']['ripple_mv'] - 1):.1f} % and "
         f"{100 * (found['ripple_hand']['hand_rf_mv'] / found['ripple_hand']['ripple_mv'] - 1):.1f} %",
         found["ripple_hand"]["minutes"]),
    ]
    for row in table:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:4]] + [f"     - {row[4]:.1f}"]
    ripple = found["ripple_hand"]
    if "error" not in ripple:
        lines += ["", f"The ripple estimates come from the ripple run at ff_hot and small-signal runs at 1 MHz on "
                  f"the same netlist with OUT held at its mean of {ripple['vout_mean_v']:.3f} V. OUT's whole "
                  f"capacitance Cf + C is {ripple['whole_ff']:.1f} fF. The architecture's estimate takes "
                  f"A = {ripple['rf_amplitude_v']:.4f} V at RF and the feedthrough Cf = {ripple['feedthrough_ff']:.2f} fF "
                  f"with P2 0.2 V below OUT. The charge estimate integrates the feedthrough over P2's swing in the "
                  f"run, from {ripple['p2_low_v']:.3f} V to {ripple['p2_high_v']:+.3f} V about OUT, where it runs "
                  f"from {ripple['feedthrough_low_ff']:.2f} fF to {ripple['feedthrough_high_ff']:.2f} fF, "
                  f"{ripple['charge_fc']:.2f} fC in all. It adds the charge that the wiring from OUT to the other "
                  f"swinging nets feeds through, "
                  + ", ".join(f"{node.upper()} {ripple['coupled'][node]:.2f} fF over {ripple['swings'][node]:.3f} V"
                              for node in ripple["swings"])
                  + f" peak to peak, {ripple['others_fc']:.2f} fC in all, and the load's discharge over one cycle, "
                  f"{ripple['discharge_mv']:.2f} mV."]
    lines += ["", "The three benches at ss_cold on Magic's R and C extraction alone. The tub method reads no "
              "resistor, so these runs carry no tub and compare with Magic's C-only netlist alone.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - R and C", "     - Run (min)"]
    for name, key in (("rc_sens", "pin_dbm"), ("rc_sens", "eff_pct"), ("rc_ripple", "ripple_mv"),
                      ("rc_ripple", "vout_max_v"), ("rc_startup", "startup_us")):
        lines += [f"   * - {key}", f"     - {value(name, key, 3)}", f"     - {found[name]['minutes']:.1f}"]
    lines += ["", f"Available power at which OUT holds {CEILING_V:g} V at ff_hot, from the output held at "
              f"{CEILING_V:g} V. Loaded, the load's {CEILING_V / methods.LOAD_RESISTANCE * 1e6:.1f} uA is "
              "delivered there, and the ripple bench's transient into 500 kohm at that power checks the figure. "
              "Unloaded, the output current crosses zero there. With no load the output settles on the chain's "
              "leakage alone, far beyond the ripple bench's runs, so that figure has no transient.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Load", "     - Available power (dBm)", "     - Transient mean (V)", "     - Transient peak (V)",
              "     - Run (min)"]
    for name, label in (("ceiling_loaded", "500 kohm"), ("ceiling_unloaded", "none")):
        entry = found[name]
        mean = value(name, "transient_mean_v", 4) if "transient_mean_v" in entry or "error" in entry else "not run"
        peak = value(name, "transient_max_v", 4) if "transient_max_v" in entry or "error" in entry else "not run"
        lines += [f"   * - {label}", f"     - {value(name, 'pin_dbm', 3)}", f"     - {mean}", f"     - {peak}",
                  f"     - {entry['minutes']:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("out", nargs="?", type=pathlib.Path, default=ROOT / "doc" / "rectifier" / "checks.rst")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        network = centre.read()
        netlist = tubs.written(centre.LAYOUT, centre.extract(), CELL, FOLDER / "tubs")
        extraction.extract("rc")
    except (methods.Unreadable, extraction.Unreadable, tubs.TubError, OSError, subprocess.TimeoutExpired) as error:
        print(f"checks: {error}", file=sys.stderr)
        return 1
    resistive = extraction.SCRATCH / "rc" / f"{CELL}.spice"
    jobs = [("full_startup", full_startup, (netlist, network)),
            ("rc_ripple", rc_bench, ("ripple", resistive, network)),
            ("rc_sens", rc_bench, ("sens", resistive, network)),
            ("full_bench", full_bench, (netlist, network)),
            ("ripple_hand", ripple_hand, (netlist, network)),
            ("ceiling_loaded", ceiling, (netlist, network, True)),
            ("rc_startup", rc_bench, ("startup", resistive, network)),
            ("ceiling_unloaded", ceiling, (netlist, network, False))]
    with multiprocessing.Pool(args.jobs) as pool:
        found = dict(pool.map(work, jobs, chunksize=1))
    text = page(found, args.jobs, (time.monotonic() - began) / 60)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    if any("error" in entry for entry in found.values()):
        return 1
    return 0 if abs(found["full_bench"]["difference_db"]) <= compare.LIMIT_DB else 1


if __name__ == "__main__":
    sys.exit(main())
