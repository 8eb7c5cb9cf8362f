"""The rectifier's long forms against its short forms, Magic's netlist alone and the layout budget, outside CI.

python benches/long.py [--jobs N] [--corners tt ff_hot ss_cold] [--parts long magic budget] [OUT]
(make long; default doc/rectifier/long.rst)

Every run takes the extracted rectifier (signoff extract, wiring as capacitors) with the tubs of
its layout added (measure.tubs), and the one network of benches/network.toml, one ngspice thread
each, the runs in parallel:
- sens: the short form, then 500 kohm with no hold capacitor at its power and at steps about
  it, each run to steady state, and the power at which the output's mean is 1.0 V;
- startup: the quasi-static short form, then a full transient from 0 V into 1 nF and
  500 kohm, stopped at 1.0 V (checks.full_startup);
- ripple: the short form, then a longer transient, a longer window and a finer time step;
- Magic's netlist alone: the three short forms with no tub added, for comparison only;
- the layout budget: the full 50 ohm bench at ss_cold with 10, 20 and 30 fF added to the RF
  pin and taken from it, and with none.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import platform
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import checks  # noqa: E402
import rectifier as bench  # noqa: E402
from measure import centre, compare, methods, runs, sensitivity, transient, tubs  # noqa: E402

FOLDER = ROOT / "build" / "long"
OUT = ROOT / "doc" / "rectifier" / "long.rst"
CELL = "rectifier"
CORNERS = ("tt", "ff_hot", "ss_cold")
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
# sens long form: levels about the short form's power, each run to steady state
SENS_US = 20.0
SENS_OFFSETS_DB = (-0.25, 0.0, 0.25, 0.5)
# ripple long form from 0 V against the short form's runs of 5 us from the current table's settled
# output, 200 cycles and PERIOD / 100
RIPPLE_US = 30.0
WINDOW_CYCLES = 1000
STEPS_PER_PERIOD = 400
# the layout budget: capacitance added to the RF pin in fF, negative where it is taken away
BUDGET_FF = (-30, -20, -10, 0, 10, 20, 30)
BUDGET_CORNER = "ss_cold"
BUDGET_STEPS = 11
PARTS = ("long", "magic", "budget")


def level_for(levels, means, target=methods.OUTPUT_VOLTAGE):
    """Available power in dBm at which the steady output's mean reaches target, between two
    levels that bracket it, interpolated on log voltage as the benches interpolate current."""
    pairs = sorted(zip(levels, means))
    _, found, _ = methods.crossing([level for level, _ in pairs], [mean for _, mean in pairs], target)
    return found


def short_sens(base, corner, netlist, network, name="sens", guess=None):
    folder, found = checks.setup(f"{name}_{corner}", corner, netlist, base)
    return bench.sens(found, network, folder / "sens", guess=guess)


def sens_level(base, corner, netlist, network, level):
    """The output's mean and peak at steady state into 500 kohm at one available power."""
    folder, found = checks.setup(f"sens_long_{corner}_{level:.3f}", corner, netlist, base)
    figures = transient.settled_run(*found, network, folder / "run", SENS_US, level, window=WINDOW_CYCLES)
    return {"level_dbm": level, "mean_v": figures["late"], "drift_mv": abs(figures["late"] - figures["early"]) * 1e3}


def startup(base, corner, netlist, network):
    return checks.full_startup(netlist, network, corner, base, base / "tables")


def short_startup(base, corner, netlist, network, name="startup"):
    folder, found = checks.setup(f"{name}_{corner}", corner, netlist, base)
    return {"method_us": bench.startup(found, network, folder / "startup", tables=base / "tables")["startup_us"]}


def short_ripple(base, corner, netlist, network, name="ripple"):
    folder, found = checks.setup(f"{name}_{corner}", corner, netlist, base)
    return bench.ripple(found, network, folder / "ripple", tables=base / "tables")


def long_ripple(base, corner, netlist, network):
    folder, found = checks.setup(f"ripple_long_{corner}", corner, netlist, base)
    figures = transient.settled_run(*found, network, folder / "ripple", RIPPLE_US, window=WINDOW_CYCLES,
                                    max_step=runs.PERIOD / STEPS_PER_PERIOD)
    return {"ripple_mv": (figures["top"] - figures["bottom"]) * 1e3, "vout_max_v": figures["top"],
            "vout_mean_v": figures["late"]}


def budget(base, netlist, network, added_ff, centre_dbm):
    """The full bench's available power for 2 uA with added_ff at the RF pin, stepped about centre_dbm."""
    folder, found = checks.setup(f"budget_{added_ff:+d}", BUDGET_CORNER, netlist, base)
    extra = [f"Cbudget rf 0 {added_ff * 1e-15:.6e}"] if added_ff else []
    level = sensitivity.bench_dbm(*found, network, centre_dbm, folder / "bench", extra, count=BUDGET_STEPS)
    return {"added_ff": added_ff, "pin_dbm": level}


def work(job):
    name, function, arguments = job
    began = time.monotonic()
    try:
        found = function(*arguments)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, RuntimeError, OSError,
            subprocess.TimeoutExpired) as error:
        found = {"error": str(error)}
    found["minutes"] = (time.monotonic() - began) / 60
    return name, found


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        return {row["figure"].split(".")[-1]: row for row in tomllib.load(handle)["spec"]}


def row_holds(row, value):
    return not (("max" in row and value > row["max"]) or ("min" in row and value < row["min"]))


def shown(entry, key, digits):
    if "error" in entry:
        return f"no figure ({entry['error']})"
    return f"{entry[key]:.{digits}f}"


def page(found, found_tubs, corners_run, jobs, minutes, parts=PARTS, command="python benches/long.py (make long)",
         network="benches/network.toml"):
    """The report in reStructuredText, with every figure and the run that made it."""
    lines = [f".. written by {command}; edit the script, not this file", "",
             f"Runs on the extracted rectifier with the tubs of its layout and the network of {network}, one "
             f"ngspice thread each, {jobs} at once on {os.cpu_count()} cores ({platform.machine()}), "
             f"{minutes:.0f} min in all.", ""]
    lines += tub_table(found_tubs)
    if "long" in parts:
        lines += long_tables(found, corners_run)
    if "magic" in parts:
        lines += magic_table(found, corners_run)
    if "budget" in parts:
        lines += budget_table(found)
    return "\n".join(lines) + "\n"


def tub_table(found_tubs):
    lines = ["The tubs that every run adds, read from build/gds/rectifier.gds, with Magic's overlap of "
             "p-well over deep n-well that each tub's capacitor leaves out.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Tub", "     - P-well", "     - Deep n-well", "     - Area (um2)", "     - Perimeter (um)",
             "     - Magic's overlap (fF)"]
    overlap = tubs.magic_overlap()
    for tub in found_tubs:
        lines += [f"   * - ({tub.where[0]:.2f}, {tub.where[1]:.2f})", f"     - {tub.pwell}", f"     - {tub.deep}",
                  f"     - {tub.area_um2:.3f}", f"     - {tub.perimeter_um:.3f}",
                  f"     - {tub.area_um2 * overlap * 1e15:.2f}"]
    return lines + [""]


def long_tables(found, corners_run):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Corner", "     - Short form", "     - Long form", "     - Difference",
             "     - Verdict", "     - Run (min)"]
    for corner in corners_run:
        sens = found[f"sens_{corner}"]
        long_sens = found.get(f"sens_long_{corner}", {"error": "not run"})
        start = found[f"startup_{corner}"]
        ripple, long = found[f"ripple_{corner}"], found[f"ripple_long_{corner}"]
        cases = [("pin_dbm", sens, "pin_dbm", long_sens, "pin_dbm", 3, long_sens),
                 ("startup_us", start, "method_us", start, "transient_us", 2, start),
                 ("ripple_mv", ripple, "ripple_mv", long, "ripple_mv", 2, long),
                 ("vout_max_v", ripple, "vout_max_v", long, "vout_max_v", 4, long)]
        for figure, short_entry, short_key, long_entry, long_key, digits, timed in cases:
            if "error" in short_entry or "error" in long_entry:
                gap, word = "none", "no comparison"
            else:
                gap, word = compare.verdict(figure, short_entry[short_key], long_entry[long_key])
                gap = f"{gap:+.{2 if compare.UNIT[figure] != 'V' else 4}f} {compare.UNIT[figure]}"
            lines += [f"   * - {figure}", f"     - {corner}", f"     - {shown(short_entry, short_key, digits)}",
                      f"     - {shown(long_entry, long_key, digits)}", f"     - {gap}", f"     - {word}",
                      f"     - {timed['minutes']:.1f}"]
    lines += ["", "Tolerances on the optimistic side: "
              + ", ".join(f"{figure} {compare.TOLERANCE[figure]:g} {compare.UNIT[figure]}"
                          for figure in compare.TOLERANCE)
              + ". A negative difference means that the short form reads below its long form.", "",
              "The sens long form's steady output into 500 kohm with no hold capacitor, after "
              f"{SENS_US:g} us, averaged over the last {WINDOW_CYCLES} cycles.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Available power (dBm)", "     - Mean output (V)", "     - Drift over 2 us (mV)",
              "     - Run (min)"]
    for corner in corners_run:
        for offset in SENS_OFFSETS_DB:
            entry = found.get(f"sens_level_{corner}_{offset:+.2f}")
            if entry is None:
                continue
            lines += [f"   * - {corner}", f"     - {shown(entry, 'level_dbm', 3)}", f"     - {shown(entry, 'mean_v', 4)}",
                      f"     - {shown(entry, 'drift_mv', 3)}", f"     - {entry['minutes']:.1f}"]
    return lines + [""]


def magic_table(found, corners_run):
    rows = limits()
    lines = ["The short forms with the tubs, as signoff runs them, beside the same short forms on Magic's netlist "
             "alone through the same network, which is never a bound.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Corner", "     - With the tubs", "     - Limit", "     - Row",
             "     - Magic's netlist alone", "     - Run (min)"]
    parts = {"pin_dbm": ("sens", "pin_dbm"), "eff_pct": ("sens", "eff_pct"), "startup_us": ("startup", "method_us"),
             "ripple_mv": ("ripple", "ripple_mv"), "vout_max_v": ("ripple", "vout_max_v")}
    for corner in corners_run:
        for figure, (part, key) in parts.items():
            tubbed, alone = found[f"{part}_{corner}"], found[f"magic_{part}_{corner}"]
            row = rows[figure]
            limit = (f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}") + \
                (" (stretch)" if row.get("stretch") else "")
            held = "no figure" if "error" in tubbed else ("holds" if row_holds(row, tubbed[key]) else "missed")
            lines += [f"   * - {figure}", f"     - {corner}", f"     - {shown(tubbed, key, 3)}", f"     - {limit}",
                      f"     - {held}", f"     - {shown(alone, key, 3)}", f"     - {alone['minutes']:.1f}"]
    return lines + [""]


def budget_table(found):
    lines = [f"The layout budget: the full 50 ohm bench at {BUDGET_CORNER}, output held at 1.0 V and the available "
             f"power stepped in {BUDGET_STEPS} steps of {sensitivity.CHECK_STEP_DB:g} dB, with capacitance added to "
             "the RF pin or taken from it.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Added at RF (fF)", "     - Sensitivity (dBm)", "     - Change (dB)", "     - Run (min)"]
    base = found.get("budget_+0", {"error": "not run"})
    for added in BUDGET_FF:
        entry = found.get(f"budget_{added:+d}", {"error": "not run", "minutes": 0.0})
        change = "none" if "error" in entry or "error" in base else f"{entry['pin_dbm'] - base['pin_dbm']:+.3f}"
        lines += [f"   * - {added:+d}", f"     - {shown(entry, 'pin_dbm', 3)}", f"     - {change}",
                  f"     - {entry['minutes']:.1f}"]
    sens = found.get(f"sens_{BUDGET_CORNER}")
    if sens and "error" not in sens and "error" not in base:
        gap = base["pin_dbm"] - sens["pin_dbm"]
        word = "within" if abs(gap) <= compare.LIMIT_DB else "outside"
        lines += ["", f"With nothing added, the full bench needs {gap:+.3f} dB against the sens short form's "
                  f"{sens['pin_dbm']:.3f} dBm, {word} the {compare.LIMIT_DB:g} dB that the method may differ by."]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--parts", nargs="+", default=list(PARTS), choices=PARTS,
                        help="the long forms, Magic's netlist alone, the layout budget")
    parser.add_argument("--network", type=pathlib.Path, default=centre.NETWORK)
    parser.add_argument("--runs", type=pathlib.Path, default=FOLDER, help="folder of the runs")
    parser.add_argument("--netlist", type=pathlib.Path, help="an extracted netlist in place of signoff extract's")
    parser.add_argument("out", nargs="?", type=pathlib.Path, default=OUT)
    args = parser.parse_args(argv)
    began = time.monotonic()
    base = args.runs.resolve()
    try:
        network = centre.read(args.network)
        guess = centre.guess(args.network)
        magic = args.netlist.resolve() if args.netlist else centre.extract()
        netlist = tubs.written(centre.LAYOUT, magic, CELL, base / "tubs")
        found_tubs = tubs.read(centre.LAYOUT, magic.read_text(), CELL)
    except (methods.Unreadable, tubs.TubError, OSError, subprocess.TimeoutExpired) as error:
        print(f"long: {error}", file=sys.stderr)
        return 1

    # the longest runs first; each sens short form's levels and the budget follow it
    common = (netlist, network)
    jobs = []
    if "long" in args.parts:
        jobs += [(f"startup_{corner}", startup, (base, corner, *common)) for corner in args.corners]
        jobs += [(f"ripple_long_{corner}", long_ripple, (base, corner, *common)) for corner in args.corners]
    jobs += [(f"sens_{corner}", short_sens, (base, corner, *common, "sens", guess)) for corner in args.corners]
    if "long" not in args.parts:
        jobs += [(f"startup_{corner}", short_startup, (base, corner, *common)) for corner in args.corners]
    jobs += [(f"ripple_{corner}", short_ripple, (base, corner, *common)) for corner in args.corners]
    if "magic" in args.parts:
        jobs += [(f"magic_{name}_{corner}", function, (base, corner, magic, network, f"magic_{name}", *more))
                 for corner in args.corners
                 for name, function, more in (("sens", short_sens, (guess,)), ("startup", short_startup, ()),
                                              ("ripple", short_ripple, ()))]
    found = {}
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        waiting = {pool.submit(work, job) for job in jobs}
        while waiting:
            done, waiting = concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name, entry = future.result()
                found[name] = entry
                print(f"{name}: {entry}", flush=True)
                if not name.startswith("sens_") or name.startswith("sens_level") or "error" in entry:
                    continue
                corner = name.removeprefix("sens_")
                if "long" in args.parts:
                    waiting |= {pool.submit(work, (f"sens_level_{corner}_{offset:+.2f}", sens_level,
                                                   (base, corner, *common, entry["pin_dbm"] + offset)))
                                for offset in SENS_OFFSETS_DB}
                if "budget" in args.parts and corner == BUDGET_CORNER:
                    waiting |= {pool.submit(work, (f"budget_{added:+d}", budget,
                                                   (base, *common, added, entry["pin_dbm"])))
                                for added in BUDGET_FF}

    if "long" in args.parts:
        for corner in args.corners:
            levels = [found[f"sens_level_{corner}_{offset:+.2f}"] for offset in SENS_OFFSETS_DB
                      if f"sens_level_{corner}_{offset:+.2f}" in found]
            usable = [entry for entry in levels if "error" not in entry]
            entry = {"minutes": sum(level["minutes"] for level in levels)}
            try:
                if len(usable) < len(SENS_OFFSETS_DB):
                    raise methods.NoFigure(f"{len(usable)} of {len(SENS_OFFSETS_DB)} levels gave a steady output")
                entry["pin_dbm"] = level_for([level["level_dbm"] for level in usable], [level["mean_v"] for level in usable])
            except methods.NoFigure as error:
                entry["error"] = str(error)
            found[f"sens_long_{corner}"] = entry

    (base / "found.json").write_text(json.dumps(found, indent=1))
    network_path = args.network.resolve()
    command = "python benches/long.py (make long)"
    if args.out.resolve() != OUT or args.parts != list(PARTS) or network_path != centre.NETWORK or args.netlist:
        command = "python benches/long.py " + " ".join(sys.argv[1:] if argv is None else argv)
    shown_network = network_path.relative_to(ROOT) if network_path.is_relative_to(ROOT) else network_path
    text = page(found, found_tubs, args.corners, args.jobs, (time.monotonic() - began) / 60, args.parts, command,
                shown_network)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    return 1 if any("error" in entry for entry in found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
