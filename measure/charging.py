"""The output's charging through the boost network: the current table against output voltage,
run once for the benches that share it, quasi-static start-up and the settled output from it, and
the start-up operating point."""

import fcntl
import hashlib
import math
import pathlib

from measure import methods, runs

TABLE_VOLTAGES = tuple(k / 10 for k in range(21))
STARTUP_VOLTAGES = tuple(voltage for voltage in TABLE_VOLTAGES if voltage <= methods.OUTPUT_VOLTAGE)
TABLE_SETTLE = 200


def table_deck(netlist, cell, header, design, level_dbm=methods.STARTUP_DBM, voltages=TABLE_VOLTAGES, extra=(),
               junctions=None, nets=()):
    """The current table's deck as lines, and its steps (runs.schedule)."""
    if not voltages or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise methods.NoFigure(f"the held voltages {list(voltages)} do not rise")
    steps = runs.schedule(len(voltages), TABLE_SETTLE)
    lines = runs.head(f"current table, {level_dbm:g} dBm through the boost network, output held from "
                      f"{voltages[0]:g} V to {voltages[-1]:g} V", netlist, cell, header, extra)
    lines += [f"Vsource src 0 sin(0 {methods.source_amplitude(level_dbm):.9g} {methods.FREQUENCY:g})"]
    lines += runs.source_lines(design)
    lines += runs.hold(f"pwl({runs.staircase(voltages, steps)})")
    lines += runs.control(steps, "i(lboost)", junctions, nets)
    return lines, steps


def current_table(netlist, cell, header, design, folder, level_dbm=methods.STARTUP_DBM, voltages=TABLE_VOLTAGES,
                  extra=(), junctions=None, nets=()):
    """level_dbm through the network with the output held at each voltage in turn; per voltage the
    current into OUT after settling and in the window before, the junction currents, the mean of
    each of nets and whether it had settled.

    The voltages must rise. A run that stops before the last voltage gives no table.
    """
    lines, steps = table_deck(netlist, cell, header, design, level_dbm, voltages, extra, junctions, nets)
    return _rows(runs.finished(lines, folder, steps, junctions is not None, nets), voltages)


def _rows(found, voltages):
    table = [dict(figures, voltage=voltage) for figures, voltage in zip(found, voltages)]
    if len(table) < len(voltages):
        raise methods.NoFigure(f"ngspice stopped after {len(table)} of {len(voltages)} steps")
    return table


def shared_table(cache, netlist, cell, header, design, level_dbm=methods.STARTUP_DBM, voltages=TABLE_VOLTAGES,
                 extra=(), junctions=None, nets=()):
    """current_table, run once under the folder cache for every bench that asks for the same table.

    A table is known by a digest of its deck in which the netlist's and the header's text, less
    their comment lines, stand in place of their includes, so that benches whose copies of one
    netlist differ in path or comments share one run. The first bench to take the table's lock
    runs it in cache/DIGEST and marks it done, and a bench that comes while it runs waits for the
    lock and then reads that run. A run that failed leaves no mark, and the next bench runs it
    again. The digest does not cover the kit's model files, which the header names by path.
    """
    lines, steps = table_deck(netlist, cell, header, design, level_dbm, voltages, extra, junctions, nets)
    folder = pathlib.Path(cache) / digest(lines, (netlist, header))
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = folder / "done"
        if done.is_file():
            log = (folder / "deck.log").read_text()
            stopped = runs.stop_of(log, folder)
        else:
            stopped, log = runs.run("\n".join(lines), folder)
            done.write_text("")
        found = [runs.step(folder, log, k, junctions is not None, nets) for k in range(runs.complete(steps, stopped))]
    return _rows(found, voltages)


def digest(lines, files):
    """SHA-256 of the deck's lines, each include of one of files replaced by that file's text less
    its comment lines."""
    included = {pathlib.Path(path).resolve() for path in files}
    found = hashlib.sha256()
    for line in lines:
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0].lower() == ".include" and pathlib.Path(words[1]).resolve() in included:
            text = pathlib.Path(words[1]).read_text()
            line = "\n".join(kept for kept in text.splitlines() if not kept.lstrip().startswith("*"))
        found.update(line.encode() + b"\n")
    return found.hexdigest()


def startup(netlist, cell, header, design, folder, extra=(), junctions=None):
    """Quasi-static start-up in us at -12 dBm through the network, from the current table up to
    1.0 V, and the largest junction shares in % of the top stage and of all stages, None where
    the run carried no junction."""
    table = current_table(netlist, cell, header, design, folder, methods.STARTUP_DBM, STARTUP_VOLTAGES, extra,
                          junctions)
    return startup_of(table, junctions is not None)


def startup_of(table, junction=False):
    """Quasi-static start-up in us from the rows of a current table up to 1.0 V, and with junction
    the largest junction shares over those rows in % of the top stage and of all stages, else None.

    The time from the currents in the window before each row's last one must agree with it
    within methods.SETTLED_STARTUP.
    """
    rows = [row for row in table if row["voltage"] <= methods.OUTPUT_VOLTAGE]
    top = whole = None
    if junction:
        top = 100 * max(row["junction"] for row in rows) / methods.LOAD_CURRENT
        whole = 100 * max(row["whole"] for row in rows) / methods.LOAD_CURRENT
    voltages = [row["voltage"] for row in rows]
    late = methods.startup_time(voltages, [row["current"] for row in rows])
    early = methods.startup_time(voltages, [row["before"] for row in rows])
    if abs(late / early - 1) > methods.SETTLED_STARTUP:
        raise methods.NoFigure(f"the start-up time moved from {early * 1e6:.1f} us to "
                               f"{late * 1e6:.1f} us between the last two windows")
    return 1e6 * late, top, whole


def settled_output(table, nets=(), resistance=methods.LOAD_RESISTANCE):
    """The output voltage at which the table's current equals the load's V / R, and the mean of each
    of nets there, interpolated on the net charging current between the two rows that bracket it.

    The voltages of the table rise. Where the net charging current is not positive at the lowest
    row or stays positive up to the highest, the output settles outside the table and there is no figure.
    """
    voltages = [row["voltage"] for row in table]
    if len(table) < 2 or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise methods.NoFigure(f"the table's voltages {voltages} do not rise over two rows or more")
    net = [row["current"] - row["voltage"] / resistance for row in table]
    if net[0] <= 0:
        raise methods.NoFigure(f"the net charging current is {net[0]:.3g} A at {voltages[0]:g} V")
    for k in range(1, len(table)):
        if net[k] <= 0:
            share = net[k - 1] / (net[k - 1] - net[k])
            point = {"out": methods.between(voltages, k - 1, share)}
            for name in nets:
                if any(name not in row.get("means", {}) for row in table[k - 1:k + 1]):
                    raise methods.NoFigure(f"the table holds no mean of {name} at {voltages[k]:g} V")
                point[name] = methods.between([row["means"].get(name) for row in table], k - 1, share)
            return point
    raise methods.NoFigure(f"the net charging current is still {net[-1]:.3g} A at {voltages[-1]:g} V, "
                           "so the output settles above the table")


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
