"""Tables and plots of doc/study.rst from study/results/sweep.csv.

Run as ``python -m study.report``. It writes doc/study/tables.rst and the PNG files beside it.
"""

import pathlib
import sys

from study import netlists, sweep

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


def main():
    rows = sweep.read()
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
    parts.append(table("Largest top-stage junction current over start-up (% of 2 uA), ss_cold",
                       rows, "startup_junction_pct", 1))
    parts.append(notes(rows))
    (DOC / "tables.rst").write_text("\n".join(parts))
    plot(rows, "pin_dbm", "available power (dBm)", DOC / "pin.png", paper=True)
    plot(rows, "startup_us", "start-up time (us)", DOC / "startup.png")
    plot(rows, "inductor_nh", "inductor (nH)", DOC / "inductor.png", lengths=netlists.LENGTHS[:1])
    plot(rows, "amplitude_v", "pin amplitude (V)", DOC / "amplitude.png", lengths=netlists.LENGTHS[:1])
    plot(rows, "rp_kohm", "parallel resistance (kohm)", DOC / "resistance.png",
         lengths=netlists.LENGTHS[:1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
