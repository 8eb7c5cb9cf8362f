"""The chosen rectifier: its figures at every corner, ripple, peak output and area estimate.

Run as ``python -m study.chosen [--jobs N]`` after the sweep at all three corners. It picks the
design from study/results/sweep.csv, sizes the output capacitor from the feedthrough of the
last device, runs the ripple transient at -12 dBm into 500 kohm at each corner and writes
study/results/chosen.toml.
"""

import argparse
import math
import multiprocessing
import os
import pathlib
import platform
import sys
import time

from gwarn import dickson, draw, mim
from measure import corners, methods, runs, transient, tubs
from study import netlists, point, sweep, variants

CHOSEN = point.RESULTS / "chosen.toml"
CORNERS = ("ss_cold", "tt", "ff_hot")
SENSITIVITY_DBM = -12.0
STARTUP_US = 200.0
RIPPLE_MV = 50.0
VOUT_MAX_V = 1.8
AREA_UM2 = 100000.0
# the top stage's junction share of the load at ff_hot above which its deep n-well goes on the
# auxiliary stage (Rectifier, Circuit)
JUNCTION_PCT = 5.0
# the output capacitor holds the feedthrough ripple to half the specification's limit
RIPPLE_TARGET_MV = 25.0
RIPPLE_US = 40.0
FEEDTHROUGH_BIASES = (1.0, 1.5, 2.0, 2.5)
AC_FREQUENCY = 1e6


def number(row, key):
    value = row.get(key, "")
    if value in ("", None):
        return None
    try:
        return float(value)
    except ValueError:
        raise methods.Unreadable(f"{key} = {value!r} is not a number") from None


def choose(rows, corners_needed=CORNERS):
    """The point with the least start-up time at its worst corner among those that miss fewest rows.

    Each point needs a row at every corner; a row missed is a pin_fixed_dbm above -12 dBm or a
    startup_fixed_us above 200 us or none. Ties go to the lesser worst-corner pin_fixed_dbm.
    """
    by_point = {}
    for row in rows:
        key = (int(row["stages"]), float(row["width_um"]), float(row["length_um"]))
        by_point.setdefault(key, {})[row["corner"]] = row
    ranked = []
    for key, found in by_point.items():
        if any(corner not in found for corner in corners_needed):
            continue
        pins = [number(found[c], "pin_fixed_dbm") for c in corners_needed]
        starts = [number(found[c], "startup_fixed_us") for c in corners_needed]
        missed = sum(1 for pin in pins if pin is None or pin > SENSITIVITY_DBM)
        missed += sum(1 for start in starts if start is None or start > STARTUP_US)
        worst_start = max(math.inf if s is None else s for s in starts)
        worst_pin = max(math.inf if p is None else p for p in pins)
        ranked.append((missed, worst_start, worst_pin, key))
    if not ranked:
        raise methods.NoFigure(f"no point has rows at {', '.join(corners_needed)}")
    return min(ranked)[3]


def feedthrough_ff(corner, width, length):
    """Largest capacitance in fF from the top pump node to OUT: the last device and its tub.

    OUT is held at each bias and the pump node 0.2 V below it, as near the crest. The tub is
    its capacitance at 0 V, above what it holds there.
    """
    omega = 2 * math.pi * AC_FREQUENCY
    (area, perimeter), _ = netlists.wells(width, length)
    per_area, per_edge = tubs.zero_bias(corner)
    lines = ["* feedthrough from the top pump node to OUT", corners.header(corner),
             netlists.device("B", "p", "out", width, length),
             f"CJ p out {area * per_area + perimeter * per_edge:.6e}",
             "Vp p 0 dc 0 ac 1", "Vout out 0 0", ".control"]
    keys = []
    for k, bias in enumerate(FEEDTHROUGH_BIASES):
        lines += [f"alter vout dc={bias}", f"alter vp dc={bias - 0.2}", "ac lin 1 1meg 1meg",
                  f"let c{k} = imag(i(vout)) / {omega:.10g} * 1e15", f'echo "c{k} = $&c{k}"']
        keys.append(f"c{k}")
    lines += [".endc", ".end", ""]
    found = netlists.figures(runs.batch("\n".join(lines)), keys)
    if min(found.values()) <= 0:
        raise RuntimeError(f"the feedthrough run gives {found} fF")
    return max(found.values())


def output_units(feedthrough, amplitude, storage_ff, unit_ff, target_mv=RIPPLE_TARGET_MV):
    """Fewest output units, in two rows and none if the storage array is enough, that hold the
    feedthrough ripple 2 A Cf / (Cf + C) to the target, C being the storage and output arrays."""
    needed = feedthrough * (2 * amplitude * 1e3 / target_mv - 1)
    extra = max(0.0, needed - storage_ff)
    units = math.ceil(extra / unit_ff)
    return units + units % 2


def ripple(job):
    """ripple_mv, vout_max_v and the RF amplitude of one corner, or a note of why not."""
    corner, stages, width, length, design, units, kind = job
    folder = point.BUILD / "chosen" / f"{kind}_n{stages}_w{width:g}_l{length:g}" / f"{corner}_co{units}"
    folder.mkdir(parents=True, exist_ok=True)
    text = netlists.typed(stages, width, length, sweep.units_of(width, length), kind, output_units=units)
    (folder / "rectifier.spice").write_text(text)
    cell = text.split(".subckt ", 1)[1].split()[0]
    found = {"corner": corner, "output_units": units}
    try:
        bench = point.setup(corner, stages, width, length, folder, kind, (folder / "rectifier.spice", cell))
        figures = transient.settled_run(*bench, design, folder, RIPPLE_US)
        found.update({"ripple_mv": (figures["top"] - figures["bottom"]) * 1e3, "vout_max_v": figures["top"],
                      "vout_mean_v": figures["late"], "peak_v": figures["peak"],
                      "rf_amplitude_v": (figures["rftop"] - figures["rfbottom"]) / 2})
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed) as error:
        found["note"] = str(error)
    return found


def load_efficiency_pct(vout_mean_v, level_dbm=methods.STARTUP_DBM, load=methods.LOAD_RESISTANCE):
    """Share of the available power that reaches the 500 kohm load, from the output's mean.

    The mean's square stands in for the mean of the square: a ripple of r about a mean V adds at
    most r^2 / (12 V^2) to it, 1e-5 at 20 mV on 1.6 V.
    """
    if vout_mean_v is None or vout_mean_v <= 0:
        raise methods.NoFigure(f"no load efficiency from an output mean of {vout_mean_v}")
    return 100 * vout_mean_v ** 2 / load / methods.watts(level_dbm)


def area(stages, width, length, units, output):
    """Footprints in um2 from gwarn: N stages drawn at the sizes and the output array."""
    layout = draw.new_layout()
    shape = (netlists.UNIT, netlists.UNIT, *netlists.array_shape(units))
    stage = dickson.draw_stage(layout, width, length, netlists.fingers(width), shape, shape)
    box = stage.cell.bbox()
    stage_um2 = box.width() * box.height() * layout.dbu ** 2
    output_um2 = 0.0
    if output:
        array, _ = mim.draw_array(layout, netlists.UNIT, netlists.UNIT, *netlists.array_shape(output),
                                  cell_name="output_array")
        found = array.cell.bbox()
        output_um2 = found.width() * found.height() * layout.dbu ** 2
    return stage_um2, output_um2, stages * stage_um2 + output_um2


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return f"{value:.6g}" if isinstance(value, float) else str(value)
    return '"' + str(value).replace('"', "'") + '"'


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    began = time.monotonic()
    rows = sweep.read()
    stages, width, length = choose(rows)
    found, _ = variants.read()
    plain = [row for row in found if row["kind"] == "isolated" and row["corner"] == "ff_hot"
             and (row["stages"], row["width_um"], row["length_um"]) == (stages, width, length)]
    if not plain:
        raise SystemExit(f"variants.csv has no isolated ff_hot row of n{stages} w{width:g} l{length:g}")
    shares = [plain[0].get("junction_pct"), plain[0].get("startup_fixed_junction_pct")]
    if None in shares:
        raise SystemExit(f"the isolated ff_hot row gives no top-stage junction share: {shares}")
    kind = "auxiliary" if max(shares) > JUNCTION_PCT else "isolated"
    if kind == "isolated":
        mine = {row["corner"]: row for row in rows
                if (int(row["stages"]), float(row["width_um"]), float(row["length_um"])) == (stages, width, length)}
        design = point.network_of(stages, width, length)
    else:
        mine = {row["corner"]: {key: "" if value is None else str(value) for key, value in row.items()}
                for row in found if row["kind"] == kind
                and (row["stages"], row["width_um"], row["length_um"]) == (stages, width, length)}
        if set(mine) != set(CORNERS):
            raise SystemExit(f"variants.csv holds the auxiliary stage at {sorted(mine)}, not at every corner")
        design = variants.held_network(next(row for row in found if row["kind"] == kind
                                            and row["corner"] == "ss_cold"
                                            and (row["stages"], row["width_um"]) == (stages, width)))
    sizes = netlists.sizing(width, length)
    units, unit_ff = sizes["units"], sizes["unit_ff"]

    # first pass without an output array, for the RF amplitude that the feedthrough sees
    with multiprocessing.Pool(args.jobs) as pool:
        first = pool.map(ripple, [(corner, stages, width, length, design, 0, kind) for corner in CORNERS])
        amplitude = max(found.get("rf_amplitude_v", 0.0) for found in first)
        if not amplitude:
            raise SystemExit(f"no ripple run gave an RF amplitude: {first}")
        feedthrough = max(feedthrough_ff(corner, width, length) for corner in CORNERS)
        output = output_units(feedthrough, amplitude, units * unit_ff, unit_ff)
        second = pool.map(ripple, [(corner, stages, width, length, design, output, kind) for corner in CORNERS])

    stage_um2, output_um2, total_um2 = area(stages, width, length, units, output)
    if kind == "auxiliary":
        # the auxiliary stage drawn at its own size, with its two arrays
        aux_um2 = area(1, netlists.AUX_WIDTH, length, netlists.AUX_UNITS, 0)[2]
        total_um2 += aux_um2
    else:
        aux_um2 = 0.0
    lines = [f"# written by python -m study.chosen --jobs {args.jobs} from study/results/sweep.csv in "
             f"{(time.monotonic() - began) / 60:.1f} min on {os.cpu_count()} cores ({platform.machine()}),"
             f" one ngspice thread per run",
             ("# figures: sweep.csv rows (python -m study.sweep, make study-point) with the one network;"
              if kind == "isolated" else
              "# figures: the auxiliary rows of variants.csv (python -m study.variants) with their one network;"),
             "# ripple and peak output: the ripple transient of this script at -12 dBm into 500 kohm",
             f"stages = {stages}", f"width_um = {width:g}", f"length_um = {length:g}",
             f"fingers = {netlists.fingers(width)}", f"device = \"nfet_01v8_lvt\"",
             f"auxiliary_stage = {toml_value(kind == 'auxiliary')}",
             *([f"auxiliary_width_um = {netlists.AUX_WIDTH:g}",
                f"auxiliary_fingers = {netlists.fingers(netlists.AUX_WIDTH)}",
                f"auxiliary_units = {netlists.AUX_UNITS}"] if kind == "auxiliary" else []),
             f"top_junction_pct_ff_hot = {max(shares):.4g}",
             f"pump_units = {units}", f"storage_units = {units}", f"output_units = {output}",
             f"unit_um = {netlists.UNIT:g}", f"array_rows = {netlists.ROWS}",
             f"network_form = {toml_value(design['form'])}",
             f"inductor_nh = {design['inductor_h'] * 1e9:.6g}",
             f"shunt_pf = {(design['shunt_f'] + design['source_shunt_f']) * 1e12:.6g}",
             f"feedthrough_ff = {feedthrough:.4g}", f"rf_amplitude_v = {amplitude:.4g}",
             f"area_um2 = {total_um2:.0f}", f"area_margin_um2 = {AREA_UM2 - total_um2:.0f}",
             f"stage_area_um2 = {stage_um2:.0f}", f"output_area_um2 = {output_um2:.0f}",
             f"auxiliary_area_um2 = {aux_um2:.0f}", ""]
    for corner in CORNERS:
        row = mine[corner]
        pin, start = number(row, "pin_fixed_dbm"), number(row, "startup_fixed_us")
        ripple_row = next(found for found in second if found["corner"] == corner)
        lines.append(f"[corner.{corner}]")
        entries = {"pin_dbm": pin, "pin_margin_db": None if pin is None else SENSITIVITY_DBM - pin,
                   "startup_us": start, "startup_margin_us": None if start is None else STARTUP_US - start,
                   "efficiency_pct": number(row, "efficiency_fixed_pct"),
                   "pin_own_network_dbm": number(row, "pin_dbm"),
                   "startup_own_network_us": number(row, "startup_us"),
                   "junction_pct": number(row, "junction_pct"),
                   "startup_junction_pct": number(row, "startup_fixed_junction_pct")}
        for key in ("ripple_mv", "vout_max_v", "vout_mean_v"):
            entries[key] = ripple_row.get(key)
        if "vout_mean_v" in ripple_row:
            entries["load_efficiency_pct"] = load_efficiency_pct(ripple_row["vout_mean_v"])
        if "ripple_mv" in ripple_row:
            entries["ripple_margin_mv"] = RIPPLE_MV - ripple_row["ripple_mv"]
            entries["vout_max_margin_v"] = VOUT_MAX_V - ripple_row["vout_max_v"]
        for key, value in entries.items():
            if value is not None:
                lines.append(f"{key} = {toml_value(value)}")
        if row.get("note") or ripple_row.get("note"):
            lines.append(f"note = {toml_value('; '.join(filter(None, (row.get('note'), ripple_row.get('note')))))}")
        lines.append("")
    lines.append("[first_pass]")
    for found in first:
        lines.append(f"{found['corner']} = {toml_value(found.get('ripple_mv', found.get('note', '')))}")
    CHOSEN.write_text("\n".join(lines) + "\n")
    print(CHOSEN.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
