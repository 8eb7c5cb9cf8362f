"""Tables and plots of doc/study.rst from the study's results.

Run as ``python -m study.report``. It writes doc/study/tables.rst from sweep.csv at ss_cold,
doc/study/corners.rst from the other results (sweep.csv at every corner, variants.csv,
leakage.csv, budget.csv and width.csv) and the PNG files beside them.
"""

import pathlib
import sys

from study import netlists, point, sweep

DOC = pathlib.Path(__file__).resolve().parent.parent / "doc" / "study"
COMMAND = "python -m study.report"

# Table I of the reference paper, minimum power in dBm for diode areas of 10 um and 12 um square
PAPER_TABLE = {2: (-14.7, -13.7), 3: (-15.1, -14.2), 4: (-15.2, -14.4), 5: (-15.2, -14.3),
               6: (-15.1, -14.2), 7: (-14.9, -14.1)}


def value(row, key):
    text = row.get(key, "")
    return float(text) if text not in ("", None) else None


def grid(rows, key, length):
    """{(stages, width): value} of one column at one length."""
    return {(int(row["stages"]), float(row["width_um"])): value(row, key)
            for row in rows if float(row["length_um"]) == length}


def cell(number, digits):
    return "" if number is None else f"{number:.{digits}f}"


def table(title, rows, key, digits, paper=False):
    header = ["Stages"] + [f"W {width:g} um, L {length:g} um" for length in netlists.LENGTHS
                           for width in netlists.WIDTHS]
    if paper:
        header += ["Paper, 10 um square", "Paper, 12 um square"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for stages in netlists.STAGES:
        entries = [str(stages)]
        for length in netlists.LENGTHS:
            values = grid(rows, key, length)
            entries += [cell(values.get((stages, width)), digits) for width in netlists.WIDTHS]
        if paper:
            entries += [f"{number:.1f}" for number in PAPER_TABLE[stages]]
        lines.append("   * - " + "\n     - ".join(entries))
    return "\n".join(lines) + "\n"


def notes(rows):
    lines = [".. list-table:: Points without a start-up figure, and why", "   :header-rows: 1", "",
             "   * - Point\n     - Reason"]
    for row in rows:
        if row.get("note"):
            lines.append(f"   * - {row['stages']} stages, W {float(row['width_um']):g} um, "
                         f"L {float(row['length_um']):g} um\n     - {row['note']}")
    return "\n".join(lines) + "\n"


def plot(rows, key, label, path, lengths=netlists.LENGTHS, paper=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(lengths), figsize=(3.4 * len(lengths), 2.8), sharey=True,
                                   squeeze=False)
    for axis, length in zip(axes[0], lengths):
        values = grid(rows, key, length)
        for width in netlists.WIDTHS:
            points = [(stages, values.get((stages, width))) for stages in netlists.STAGES]
            points = [(x, y) for x, y in points if y is not None]
            if points:
                axis.plot(*zip(*points), marker="o", markersize=3, label=f"W {width:g} um")
        if paper:
            axis.plot(list(PAPER_TABLE), [pair[0] for pair in PAPER_TABLE.values()], "k--",
                      linewidth=0.8, label="paper, 10 um")
        axis.set_title(f"L {length:g} um", fontsize=8)
        axis.set_xlabel("stages", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel(label, fontsize=8)
    axes[0][-1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def listing(title, rows, columns, widths=None):
    """A list-table of the given (header, key or function, digits) columns."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header for header, _, _ in columns))
    for row in rows:
        entries = []
        for _, key, digits in columns:
            found = key(row) if callable(key) else row.get(key, "")
            if digits is not None and found not in ("", None):
                found = f"{float(found):.{digits}f}"
            entries.append("" if found is None else str(found))
        lines.append("   * - " + "\n     - ".join(entries))
    return "\n".join(lines) + "\n"


def size(row):
    return f"{row['stages']}, {float(row['width_um']):g}, {float(row['length_um']):g}"


def difference(row, key, other):
    a, b = value(row, key), value(row, other)
    return None if a is None or b is None else a - b


def corners_page():
    rows = sweep.read()
    order = {corner: k for k, corner in enumerate(("ss_cold", "tt", "ff_hot"))}
    leaders = sweep.leading(rows)
    chosen = [row for row in rows
              if (int(row["stages"]), float(row["width_um"]), float(row["length_um"])) in leaders]
    chosen.sort(key=lambda row: (leaders.index((int(row["stages"]), float(row["width_um"]),
                                                float(row["length_um"]))), order[row["corner"]]))
    parts = [f".. written by {COMMAND} from study/results; edit the script, not this file", ""]
    parts.append(listing(
        "Leading points at every corner with the one network (fixed) and with networks designed at "
        "the corner (own); detuning is fixed less own", chosen,
        [("Stages, W, L", size, None), ("Corner", "corner", None), ("pin_dbm, own", "pin_dbm", 2),
         ("pin_dbm, fixed", "pin_fixed_dbm", 2),
         ("Detuning (dB)", lambda r: difference(r, "pin_fixed_dbm", "pin_dbm"), 2),
         ("startup_us, own", "startup_us", 1), ("startup_us, fixed", "startup_fixed_us", 1),
         ("Detuning (us)", lambda r: difference(r, "startup_fixed_us", "startup_us"), 1),
         ("Top junction at sensitivity (%)", "junction_pct", 3),
         ("Top junction over start-up (%)", "startup_fixed_junction_pct", 2), ("Note", "note", None)]))
    found = point.read(point.RESULTS / "variants.csv")
    columns = [("Kind", "kind", None), ("Corner", "corner", None), ("Stages, W, L", size, None),
               ("pin_dbm, own", "pin_dbm", 2), ("pin_dbm, fixed", "pin_fixed_dbm", 2),
               ("startup_us, fixed", "startup_fixed_us", 1),
               ("Junction to ground at sensitivity (%)", "junction_whole_pct", 3),
               ("Junction to ground over start-up (%)", "startup_fixed_junction_whole_pct", 2),
               ("Top stage over start-up (%)", "startup_fixed_junction_pct", 2), ("Note", "note", None)]
    best = []
    for kind in netlists.KINDS:
        mine = [row for row in found if row["kind"] == kind]
        cold = [row for row in mine if row["corner"] == "ss_cold" and row["pin_dbm"]]
        if not cold:
            continue
        top = min(cold, key=lambda row: float(row["pin_dbm"]))
        best += [row for row in mine if size(row) == size(top)]
    parts.append(listing("Body connections, device types, the compensated and the auxiliary stage at "
                         "the best point of each kind", best, columns))
    swept = [row for row in found if row["kind"] in ("substrate", "pfet") and row["corner"] == "ss_cold"]
    parts.append(listing("The substrate-body nfet and the pfet over stages and widths, ss_cold", swept,
                         columns[:6] + [("Note", "note", None)]))
    parts.append(listing("Reverse current of one diode, W 40 um, L 0.3 um, plain and compensated",
                         point.read(point.RESULTS / "leakage.csv"),
                         [("Corner", "corner", None), ("Reverse (V)", "reverse_v", 2),
                          ("Compensated gate (V)", "gate_v", 2), ("Plain (nA)", "plain_na", None),
                          ("Compensated (nA)", "compensated_na", None)]))
    parts.append(listing("Layout budget of the chosen design, with its auxiliary stage where it has one, at ss_cold",
                         point.read(point.RESULTS / "budget.csv"),
                         [("Capacitance added", lambda r: f"{float(r['extra_ff']):g} fF at {r['place']}"
                           if r["place"] != "none" else "none", None),
                          ("Network", "network", None), ("pin_dbm", "pin_fixed_dbm", 2),
                          ("startup_us", "startup_fixed_us", 1), ("Input capacitance (fF)", "cin_ff", 1),
                          ("Note", "note", None)]))
    widths = point.read(point.RESULTS / "width.csv")
    parts.append(listing("Rectifier efficiency against width at fixed pin amplitude, tt, output held at "
                         "1.0 V", widths,
                         [("Stages, W, L", size, None), ("Amplitude (V)", "amplitude_v", 2),
                          ("Current (uA)", "current_ua", 3), ("Absorbed (uW)", "absorbed_uw", 2),
                          ("Efficiency (%)", "rectifier_efficiency_pct", 1), ("Settled", "settled", None)]))
    (DOC / "corners.rst").write_text("\n".join(parts))
    plot_width(widths, DOC / "width.png")


def chosen_page(path=point.RESULTS / "chosen.toml", out=None):
    """The chosen design and its figures at every corner, from chosen.toml."""
    import tomllib

    with open(path, "rb") as handle:
        design = tomllib.load(handle)
    missing = [corner for corner in ("ss_cold", "tt", "ff_hot") if corner not in design.get("corner", {})]
    if missing:
        raise SystemExit(f"{path} has no figures at {', '.join(missing)}")
    parts = [f".. written by {COMMAND} from study/results/chosen.toml; edit the script, not this file", ""]
    sizes = [("Stages", "stages"), ("Width (um)", "width_um"), ("Length (um)", "length_um"),
             ("Fingers", "fingers"), ("Device", "device"), ("Auxiliary top-stage bias", "auxiliary_stage"),
             ("Pump array (12 um units)", "pump_units"), ("Storage array (units)", "storage_units"),
             ("Output array (units)", "output_units"), ("Network form", "network_form"),
             ("Inductor (nH)", "inductor_nh"), ("Shunt capacitor (pF)", "shunt_pf"),
             ("Feedthrough capacitance of the last device (fF)", "feedthrough_ff"),
             ("Largest RF amplitude at -12 dBm (V)", "rf_amplitude_v"),
             ("Area estimate (um2)", "area_um2"), ("Area margin to 100,000 um2", "area_margin_um2")]
    lines = [".. list-table:: The chosen rectifier", "   :header-rows: 1", "", "   * - Item\n     - Value"]
    for header, key in sizes:
        lines.append(f"   * - {header}\n     - {design[key]}")
    parts.append("\n".join(lines) + "\n")
    figures = [("pin_dbm", "pin_dbm", 2), ("Margin to -12 dBm (dB)", "pin_margin_db", 2),
               ("startup_us", "startup_us", 1), ("Margin to 200 us", "startup_margin_us", 1),
               ("ripple_mv", "ripple_mv", 1), ("Margin to 50 mV", "ripple_margin_mv", 1),
               ("vout_max_v", "vout_max_v", 3), ("Margin to 1.8 V", "vout_max_margin_v", 3),
               ("Efficiency at the sensitivity point (%)", "efficiency_pct", 2),
               ("Efficiency at -12 dBm into 500 kohm (%)", "load_efficiency_pct", 2),
               ("pin_dbm with a network designed at the corner", "pin_own_network_dbm", 2),
               ("Top-stage junction over start-up (%)", "startup_junction_pct", 3)]
    rows = [dict(design["corner"][corner], corner=corner) for corner in ("ss_cold", "tt", "ff_hot")]
    parts.append(listing("Figures of the chosen rectifier at every corner", rows,
                         [("Corner", "corner", None)] + figures))
    (out or DOC / "chosen.rst").write_text("\n".join(parts))


def plot_width(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(5.4, 2.8))
    for length in netlists.LENGTHS:
        for level in sorted({round(float(row["amplitude_v"]), 2) for row in rows}):
            points = [(float(row["width_um"]), float(row["rectifier_efficiency_pct"])) for row in rows
                      if float(row["length_um"]) == length and round(float(row["amplitude_v"]), 2) == level
                      and row["rectifier_efficiency_pct"]]
            if points:
                axis.plot(*zip(*sorted(points)), marker="o", markersize=3,
                          linestyle="-" if length == netlists.LENGTHS[0] else "--",
                          label=f"{level:.1f} V, L {length:g} um")
    axis.set_xscale("log")
    axis.set_xticks(list(netlists.WIDTHS), [f"{width:g}" for width in netlists.WIDTHS])
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("device width (um)", fontsize=8)
    axis.set_ylabel("rectifier efficiency (%)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.02, 0.5))
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main():
    rows = [row for row in sweep.read() if row["corner"] == point.REFERENCE]
    DOC.mkdir(parents=True, exist_ok=True)
    parts = [f".. written by {COMMAND} from study/results/sweep.csv; edit the script, not this file", ""]
    parts.append(table("Available power for 1.0 V at 2 uA (dBm), ss_cold", rows, "pin_dbm", 2, paper=True))
    parts.append(table("Start-up time at -12 dBm into 1 nF and 500 kohm (us), ss_cold", rows,
                       "startup_us", 0))
    parts.append(table("Boost inductor at the sensitivity point (nH), ss_cold", rows, "inductor_nh", 1))
    parts.append(table("Pin amplitude at the sensitivity point (V), ss_cold", rows, "amplitude_v", 3))
    parts.append(table("Parallel resistance at the sensitivity point (kohm), ss_cold", rows, "rp_kohm", 1))
    parts.append(table("Harvester efficiency at the sensitivity point (%), ss_cold", rows,
                       "efficiency_pct", 1))
    parts.append(table("Top-stage junction current at the sensitivity point (% of 2 uA), ss_cold",
                       rows, "junction_pct", 2))
    parts.append(table("Largest top-stage junction current over start-up (% of 2 uA), ss_cold; "
                       "blank where the point does not start up",
                       rows, "startup_junction_pct", 1))
    parts.append(notes(rows))
    (DOC / "tables.rst").write_text("\n".join(parts))
    plot(rows, "pin_dbm", "available power (dBm)", DOC / "pin.png", paper=True)
    plot(rows, "startup_us", "start-up time (us)", DOC / "startup.png")
    plot(rows, "inductor_nh", "inductor (nH)", DOC / "inductor.png", lengths=netlists.LENGTHS[:1])
    plot(rows, "amplitude_v", "pin amplitude (V)", DOC / "amplitude.png", lengths=netlists.LENGTHS[:1])
    plot(rows, "rp_kohm", "parallel resistance (kohm)", DOC / "resistance.png",
         lengths=netlists.LENGTHS[:1])
    corners_page()
    chosen_page()
    return 0


if __name__ == "__main__":
    sys.exit(main())
