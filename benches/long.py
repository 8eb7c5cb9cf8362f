"""The rectifier's long forms against its short forms, and the junction run, outside CI.

python benches/long.py [--jobs N] [--corners tt ff_hot ss_cold] [OUT]   (make long; default doc/rectifier/long.rst)

Every run takes the extracted rectifier (signoff extract, wiring as capacitors) and the one
network of benches/network.toml, one ngspice thread each, the runs in parallel:
- sens: the short form, then 500 kohm with no hold capacitor at its power and at steps about
  it, each run to steady state, and the power at which the output's mean is 1.0 V;
- startup: the quasi-static short form, then a full transient from 0 V into 1 nF and
  500 kohm, stopped at 1.0 V (checks.full_startup);
- ripple: the short form, then a longer transient, a longer window and a finer time step;
- the junction run: the three short forms on the extracted netlist with every tub's pw2dn
  junction and the capacitance that Magic leaves out added, as the study carries them, and
  each deep n-well's ps2dn junction to the substrate.
"""

import argparse
import concurrent.futures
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
import extraction  # noqa: E402
import rectifier as bench  # noqa: E402
from gwarn import rectifier as block  # noqa: E402
from gwarn.tech import RuleError  # noqa: E402
from measure import methods, runs, transient  # noqa: E402
from study import centre, junction, netlists  # noqa: E402

FOLDER = ROOT / "build" / "long"
OUT = ROOT / "doc" / "rectifier" / "long.rst"
CELL = "rectifier"
CORNERS = ("tt", "ff_hot", "ss_cold")
LIMITS = ROOT / "signoff" / "rectifier.limits.toml"
# sens long form: levels about the short form's power, each run to steady state
SENS_US = 20.0
SENS_OFFSETS_DB = (-0.25, 0.0, 0.25, 0.5)
# ripple long form against the short form's 15 us, 200 cycles and PERIOD / 100
RIPPLE_US = 30.0
WINDOW_CYCLES = 1000
STEPS_PER_PERIOD = 400
# how far each short form may err on the optimistic side, in the difference's unit
TOLERANCE = {"pin_dbm": 0.5, "startup_us": 5.0, "ripple_mv": 10.0, "vout_max_v": 0.01}
UNIT = {"pin_dbm": "dB", "startup_us": "%", "ripple_mv": "%", "vout_max_v": "V"}
PARTS = ("long", "junction")


def difference(figure, short, long):
    """How far the short form lies below the long form, negative where it is optimistic.

    Every row of the rectifier is a maximum, so a short form that reads lower than its long form
    errs on the optimistic side. Power and voltage differ in dB and V, times in % of the long form.
    """
    if figure not in UNIT:
        raise methods.NoFigure(f"no tolerance for {figure}")
    if UNIT[figure] == "%":
        if long <= 0:
            raise methods.NoFigure(f"a long form of {long:g} for {figure}")
        return 100 * (short / long - 1)
    return short - long


def verdict(figure, short, long):
    """Whether the short form agrees with the long form within its tolerance on the optimistic side."""
    found = difference(figure, short, long)
    if found < -TOLERANCE[figure]:
        return found, "optimistic beyond the tolerance"
    if found < 0:
        return found, "optimistic within the tolerance"
    return found, "on the safe side"


def level_for(levels, means, target=methods.OUTPUT_VOLTAGE):
    """Available power in dBm at which the steady output's mean reaches target, between two
    levels that bracket it, interpolated on log voltage as the benches interpolate current."""
    pairs = sorted(zip(levels, means))
    _, found, _ = methods.crossing([level for level, _ in pairs], [mean for _, mean in pairs], target)
    return found


# tubs of the extracted netlist: (device, p-well net, deep n-well net, width)
def tubs(design):
    """Every device's tub as the layout ties it: p-well on the anode, deep n-well on OUT, except
    the top stage's second device and the auxiliary stage, whose deep n-wells are on AUX."""
    stages, width = design["stages"], design["width_um"]
    auxiliary = design.get("auxiliary_stage", False)
    found, anode = [], "GND"
    for k in range(1, stages + 1):
        pump, cathode = f"p{k}", "OUT" if k == stages else f"o{k}"
        found.append((f"A{k}", anode, "OUT", width))
        found.append((f"B{k}", pump, "aux" if auxiliary and k == stages else "OUT", width))
        anode = cathode
    if auxiliary:
        found += [("AX", "OUT", "aux", design["auxiliary_width_um"]),
                  ("BX", "px", "aux", design["auxiliary_width_um"])]
    return found


def with_junctions(text, design, length, rows, ratios, cell=CELL):
    """The extracted netlist with every tub's pw2dn junction and ps2dn junction added.

    Each tub carries the study's junction current on its area, and the part of the study's
    zero-bias capacitance that Magic's capacitance between the same two nets does not already
    give. A pair of nets that also holds GND carries more than the tub, so the tub there is added
    whole. Returns the netlist and, per tub, (device, nets, study fF, Magic fF, added fF).
    """
    wiring = extraction.capacitances(text)
    nets = {extraction.net(word).lower(): extraction.net(word) for line in extraction.body(text, cell)
            for word in line.split()[1:3]}
    capacitance = junction.zero_bias(rows)
    lines, table = [], []
    for device, pwell, deep, width in tubs(design):
        for name in (pwell, deep):
            if name.lower() not in nets:
                raise methods.Unreadable(f"the extracted netlist has no net {name} for the tub of {device}")
        pwell, deep = nets[pwell.lower()], nets[deep.lower()]
        area, deep_area = netlists.equivalent_areas(width, length, ratios)
        study = area * capacitance * 1e15
        magic = 0.0 if "GND" in (pwell, deep) else extraction.between(wiring, pwell, deep)
        added = max(study - magic, 0.0)
        lines += [f"XJ{device} {pwell} {deep} GND {junction.ADDED} area={area:.6g} cap={added * 1e-15:.6e}",
                  f"XD{device} GND {deep} {netlists.PS2DN} area={deep_area:.6g} perim=0"]
        table.append((device, f"{pwell} to {deep}", study, magic, added))
    body = text.splitlines()
    end = next((k for k, line in enumerate(body) if line.lower().startswith(f".ends {cell}")), None)
    if end is None:
        raise methods.Unreadable(f"the extracted netlist has no .ends {cell}")
    out = [junction.added_subcircuit(rows)] + body[:end] + ["* tubs added by benches/long.py"] + lines + body[end:]
    return "\n".join(out) + "\n", table


def short_sens(base, corner, netlist, network):
    folder, found = checks.setup(f"sens_{corner}", corner, netlist, base)
    return bench.sens(found, network, folder / "sens")


def sens_level(base, corner, netlist, network, level):
    """The output's mean and peak at steady state into 500 kohm at one available power."""
    folder, found = checks.setup(f"sens_long_{corner}_{level:.3f}", corner, netlist, base)
    figures = transient.settled_run(*found, network, folder / "run", SENS_US, level, window=WINDOW_CYCLES)
    return {"level_dbm": level, "mean_v": figures["late"], "drift_mv": abs(figures["late"] - figures["early"]) * 1e3}


def startup(base, corner, netlist, network):
    return checks.full_startup(netlist, network, corner, base)


def short_startup(base, corner, netlist, network):
    folder, found = checks.setup(f"startup_{corner}", corner, netlist, base)
    return {"method_us": bench.startup(found, network, folder / "startup")["startup_us"]}


def short_ripple(base, corner, netlist, network):
    folder, found = checks.setup(f"ripple_{corner}", corner, netlist, base)
    return bench.ripple(found, network, folder / "ripple")


def long_ripple(base, corner, netlist, network):
    folder, found = checks.setup(f"ripple_long_{corner}", corner, netlist, base)
    figures = transient.settled_run(*found, network, folder / "ripple", RIPPLE_US, window=WINDOW_CYCLES,
                                    max_step=runs.PERIOD / STEPS_PER_PERIOD)
    return {"ripple_mv": (figures["top"] - figures["bottom"]) * 1e3, "vout_max_v": figures["top"],
            "vout_mean_v": figures["late"]}


def junction_bench(base, name, corner, netlist, network, stages):
    """One short form on the netlist with tubs, with the top stage's and every stage's junction
    current as a share of the 2 uA load where the bench measures it."""
    folder, found = checks.setup(f"junction_{name}_{corner}", corner, netlist, base)
    if name == "ripple":
        return bench.ripple(found, network, folder / "ripple")
    return bench.BENCHES[name](found, network, folder / name, netlists.junctions(stages, "auxiliary"))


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


def page(found, tub_table, corners_run, jobs, minutes, parts=PARTS, command="python benches/long.py (make long)",
         network="benches/network.toml"):
    """The report in reStructuredText, with every figure and the run that made it."""
    def shown(entry, key, digits):
        if "error" in entry:
            return f"no figure ({entry['error']})"
        return f"{entry[key]:.{digits}f}"

    lines = [f".. written by {command}; edit the script, not this file", "",
             f"Runs on the extracted rectifier with the network of {network}, one ngspice thread "
             f"each, {jobs} at once on {os.cpu_count()} cores ({platform.machine()}), {minutes:.0f} min in all.", ""]
    if "long" in parts:
        lines += long_tables(found, corners_run, shown)
    if "junction" in parts:
        lines += junction_tables(found, tub_table, corners_run, shown)
    return "\n".join(lines) + "\n"


def long_tables(found, corners_run, shown):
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
                gap, word = verdict(figure, short_entry[short_key], long_entry[long_key])
                gap = f"{gap:+.{2 if UNIT[figure] != 'V' else 4}f} {UNIT[figure]}"
            lines += [f"   * - {figure}", f"     - {corner}", f"     - {shown(short_entry, short_key, digits)}",
                      f"     - {shown(long_entry, long_key, digits)}", f"     - {gap}", f"     - {word}",
                      f"     - {timed['minutes']:.1f}"]
    lines += ["", "Tolerances on the optimistic side: "
              + ", ".join(f"{figure} {TOLERANCE[figure]:g} {UNIT[figure]}" for figure in TOLERANCE)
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


def junction_tables(found, tub_table, corners_run, shown):
    rows = limits()
    lines = ["The junction run: the short forms on the extracted netlist with the tubs added, beside the same "
              "short forms on the extracted netlist alone, with each binding row's verdict with the tubs.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Figure", "     - Corner", "     - Extracted", "     - With tubs", "     - Limit",
              "     - With tubs, row", "     - Run (min)"]
    for corner in corners_run:
        sens, start, ripple = found[f"sens_{corner}"], found[f"startup_{corner}"], found[f"ripple_{corner}"]
        plain = {"pin_dbm": (sens, "pin_dbm"), "eff_pct": (sens, "eff_pct"), "startup_us": (start, "method_us"),
                 "ripple_mv": (ripple, "ripple_mv"), "vout_max_v": (ripple, "vout_max_v")}
        tubbed = {"pin_dbm": "sens", "eff_pct": "sens", "startup_us": "startup", "ripple_mv": "ripple",
                  "vout_max_v": "ripple"}
        for figure, part in tubbed.items():
            entry = found[f"junction_{part}_{corner}"]
            row = rows[figure]
            limit = (f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}") + \
                (" (stretch)" if row.get("stretch") else "")
            held = "no figure" if "error" in entry else ("holds" if row_holds(row, entry[figure]) else "missed")
            lines += [f"   * - {figure}", f"     - {corner}", f"     - {shown(*plain[figure], 3)}",
                      f"     - {shown(entry, figure, 3)}", f"     - {limit}", f"     - {held}",
                      f"     - {entry['minutes']:.1f}"]
    lines += ["", "The junction current drawn to ground as a share of the 2 uA load, of the top stage with the "
              "auxiliary stage and of every stage, at the sensitivity point and its largest over the start-up "
              "steps, with the tubs added.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Top, sensitivity (%)", "     - All, sensitivity (%)",
              "     - Top, start-up (%)", "     - All, start-up (%)"]
    for corner in corners_run:
        sens, start = found[f"junction_sens_{corner}"], found[f"junction_startup_{corner}"]
        lines += [f"   * - {corner}", f"     - {shown(sens, 'top_pct', 4)}", f"     - {shown(sens, 'whole_pct', 4)}",
                  f"     - {shown(start, 'top_pct', 4)}", f"     - {shown(start, 'whole_pct', 4)}"]
    lines += ["", "Tub capacitance in fF at each corner: the study's zero-bias pw2dn capacitance on the tub's "
              "area, the part that Magic's extraction already holds between the same two nets, and what the "
              "run adds.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Device", "     - Nets", "     - Corner", "     - Study", "     - Magic", "     - Added"]
    for corner in corners_run:
        for device, nets, study, magic, added in tub_table[corner]:
            lines += [f"   * - {device}", f"     - {nets}", f"     - {corner}", f"     - {study:.1f}",
                      f"     - {magic:.1f}", f"     - {added:.1f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--parts", nargs="+", default=list(PARTS), choices=PARTS,
                        help="the long forms, the junction run or both")
    parser.add_argument("--network", type=pathlib.Path, default=centre.NETWORK)
    parser.add_argument("--runs", type=pathlib.Path, default=FOLDER, help="folder of the runs")
    parser.add_argument("--netlist", type=pathlib.Path, help="an extracted netlist in place of signoff extract's")
    parser.add_argument("out", nargs="?", type=pathlib.Path, default=OUT)
    args = parser.parse_args(argv)
    began = time.monotonic()
    base = args.runs.resolve()
    try:
        network = centre.read(args.network)
        netlist = args.netlist.resolve() if args.netlist else centre.extract()
        design = block.read()
        ratios = netlists.perimeter_ratios()
        tub_table, tubbed = {}, {}
        for corner in args.corners:
            text, tub_table[corner] = with_junctions(netlist.read_text(), design, design["length_um"],
                                                     junction.measure(corner), ratios)
            tubbed[corner] = base / f"tubs_{corner}" / f"{CELL}.spice"
            tubbed[corner].parent.mkdir(parents=True, exist_ok=True)
            tubbed[corner].write_text(text)
    except (methods.NoFigure, methods.Unreadable, extraction.Unreadable, RuleError, RuntimeError, OSError,
            KeyError, subprocess.TimeoutExpired) as error:
        print(f"long: {error}", file=sys.stderr)
        return 1

    # the longest runs first; each sens short form's levels follow it
    common = (netlist, network)
    jobs = []
    if "long" in args.parts:
        jobs += [(f"startup_{corner}", startup, (base, corner, *common)) for corner in args.corners]
    jobs += [(f"sens_{corner}", short_sens, (base, corner, *common)) for corner in args.corners]
    if "long" in args.parts:
        jobs += [(f"ripple_long_{corner}", long_ripple, (base, corner, *common)) for corner in args.corners]
    else:
        jobs += [(f"startup_{corner}", short_startup, (base, corner, *common)) for corner in args.corners]
    jobs += [(f"ripple_{corner}", short_ripple, (base, corner, *common)) for corner in args.corners]
    if "junction" in args.parts:
        jobs += [(f"junction_{name}_{corner}", junction_bench,
                  (base, name, corner, tubbed[corner], network, design["stages"]))
                 for corner in args.corners for name in ("ripple", "sens", "startup")]
    found = {}
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        waiting = {pool.submit(work, job) for job in jobs}
        while waiting:
            done, waiting = concurrent.futures.wait(waiting, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in done:
                name, entry = future.result()
                found[name] = entry
                print(f"{name}: {entry}", flush=True)
                if "long" in args.parts and name.startswith("sens_") and not name.startswith("sens_level") \
                        and "error" not in entry:
                    corner = name.removeprefix("sens_")
                    waiting |= {pool.submit(work, (f"sens_level_{corner}_{offset:+.2f}", sens_level,
                                                   (base, corner, *common, entry["pin_dbm"] + offset)))
                                for offset in SENS_OFFSETS_DB}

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

    network_path = args.network.resolve()
    command = "python benches/long.py (make long)"
    if args.out.resolve() != OUT or args.parts != list(PARTS) or network_path != centre.NETWORK or args.netlist:
        command = "python benches/long.py " + " ".join(sys.argv[1:] if argv is None else argv)
    shown = network_path.relative_to(ROOT) if network_path.is_relative_to(ROOT) else network_path
    text = page(found, tub_table, args.corners, args.jobs, (time.monotonic() - began) / 60, args.parts, command,
                shown)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(text)
    return 1 if any("error" in entry for entry in found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
