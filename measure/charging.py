"""The output's charging through the boost network: the current table against output voltage,
quasi-static start-up from it, and the start-up operating point."""

import math

from measure import methods, runs

TABLE_VOLTAGES = tuple(k / 10 for k in range(21))
STARTUP_VOLTAGES = tuple(voltage for voltage in TABLE_VOLTAGES if voltage <= methods.OUTPUT_VOLTAGE)
TABLE_SETTLE = 200


def current_table(netlist, cell, header, design, folder, level_dbm=methods.STARTUP_DBM, voltages=TABLE_VOLTAGES,
                  extra=(), junctions=None):
    """level_dbm through the network with the output held at each voltage in turn; per voltage the
    current into OUT after settling and in the window before, the junction currents and whether
    it had settled.

    The voltages must rise. A run that stops before the last voltage gives no table.
    """
    if not voltages or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise methods.NoFigure(f"the held voltages {list(voltages)} do not rise")
    steps = runs.schedule(len(voltages), TABLE_SETTLE)
    lines = runs.head(f"current table, {level_dbm:g} dBm through the boost network, output held from "
                      f"{voltages[0]:g} V to {voltages[-1]:g} V", netlist, cell, header, extra)
    lines += [f"Vsource src 0 sin(0 {methods.source_amplitude(level_dbm):.9g} {methods.FREQUENCY:g})"]
    lines += runs.source_lines(design)
    lines += runs.hold(f"pwl({runs.staircase(voltages, steps)})") + runs.control(steps, "i(lboost)", junctions)
    table = [dict(figures, voltage=voltage)
             for figures, voltage in zip(runs.finished(lines, folder, steps, junctions is not None), voltages)]
    if len(table) < len(voltages):
        raise methods.NoFigure(f"ngspice stopped after {len(table)} of {len(voltages)} steps")
    return table


def startup(netlist, cell, header, design, folder, extra=(), junctions=None):
    """Quasi-static start-up in us at -12 dBm through the network, from the current table up to
    1.0 V, and the largest junction shares in % of the top stage and of all stages, None where
    the run carried no junction."""
    table = current_table(netlist, cell, header, design, folder, methods.STARTUP_DBM, STARTUP_VOLTAGES, extra,
                          junctions)
    junction = whole = None
    if junctions is not None:
        junction = 100 * max(row["junction"] for row in table) / methods.LOAD_CURRENT
        whole = 100 * max(row["whole"] for row in table) / methods.LOAD_CURRENT
    voltages = [row["voltage"] for row in table]
    late = methods.startup_time(voltages, [row["current"] for row in table])
    early = methods.startup_time(voltages, [row["before"] for row in table])
    if abs(late / early - 1) > methods.SETTLED_STARTUP:
        raise methods.NoFigure(f"the start-up time moved from {early * 1e6:.1f} us to "
                               f"{late * 1e6:.1f} us between the last two windows")
    return 1e6 * late, junction, whole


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
