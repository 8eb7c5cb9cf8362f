"""The settled transient through the boost network into 500 kohm: ripple, peak and mean output."""

import pathlib

from measure import methods, runs

WINDOW_CYCLES = 200
SETTLED_MV = 2.0
KEYS = ("top", "bottom", "late", "early", "rftop", "rfbottom", "peak")


def ripple_deck(netlist, cell, header, design, span_us, level_dbm=methods.STARTUP_DBM, probes=(),
                window=WINDOW_CYCLES, max_step=None, extra=(), start=None):
    """The ripple transient over span_us; probes are nets such as xrect.p2 whose highest and lowest
    voltage over the last window are measured as NAMEtop and NAMEbottom, NAME being the net's last part.

    window is the count of cycles over which the figures are taken, and max_step the largest
    time step, runs.MAX_STEP unless told. start maps nets such as out and xrect.o1 to the voltages
    that they start at, and each such net's mean over the last window is measured as NAMEend.
    """
    period = runs.PERIOD
    end = span_us * 1e-6
    last = end - window * period
    earlier = end - 2e-6
    if last <= 0 or earlier - window * period < 0:
        raise methods.NoFigure(f"a window of {window} cycles 2 us apart does not fit in {span_us:g} us")
    lines = runs.head(f"ripple: {level_dbm:g} dBm through the network into 500 kohm, no hold capacitor", netlist,
                      cell, header, extra)
    lines += [f"Vsource src 0 sin(0 {methods.source_amplitude(level_dbm):.9g} {methods.FREQUENCY:g})"]
    lines += runs.source_lines(design)
    saved = " ".join(dict.fromkeys(["v(out)", "v(rf)"] + [f"v({net})" for net in [*probes, *(start or {})]]))
    lines.append(f"Rload out 0 {methods.LOAD_RESISTANCE:g}")
    # without uic the operating point holds each start, and a split net's other pieces follow it
    lines += [f".ic v({net})={voltage:.6g}" for net, voltage in (start or {}).items()]
    lines += [f".save {saved}", ".options method=gear",
              ".control", "set num_threads=1",
              f"tran {period / 64:.9e} {end:.9e} 0 {max_step or runs.MAX_STEP:.9e}",
              f"meas tran top max v(out) from={last:.9e} to={end:.9e}",
              f"meas tran bottom min v(out) from={last:.9e} to={end:.9e}",
              f"meas tran late avg v(out) from={last:.9e} to={end:.9e}",
              f"meas tran early avg v(out) from={earlier - window * period:.9e} to={earlier:.9e}",
              f"meas tran rftop max v(rf) from={last:.9e} to={end:.9e}",
              f"meas tran rfbottom min v(rf) from={last:.9e} to={end:.9e}",
              f"meas tran peak max v(out) from=0 to={end:.9e}"]
    for net in probes:
        name = net.split(".")[-1]
        lines += [f"meas tran {name}top max v({net}) from={last:.9e} to={end:.9e}",
                  f"meas tran {name}bottom min v({net}) from={last:.9e} to={end:.9e}"]
    lines += [f"meas tran {end_name(net)} avg v({net}) from={last:.9e} to={end:.9e}" for net in start or {}]
    lines += [".endc", ".end", ""]
    return lines


def end_name(net):
    return f"{net.split('.')[-1]}end"


def measured_run(netlist, cell, header, design, folder, span_us, level_dbm=methods.STARTUP_DBM, probes=(),
                 window=WINDOW_CYCLES, max_step=None, extra=(), start=None):
    """The ripple transient's measurements, with drift_mv, how far the output's mean moved over the
    last 2 us, settled or not (ripple_deck)."""
    lines = ripple_deck(netlist, cell, header, design, span_us, level_dbm, probes, window, max_step, extra, start)
    stopped, log = runs.run("\n".join(lines), folder)
    if stopped is not None:
        raise runs.RunFailed(f"ngspice stopped at {stopped:.4g} s")
    keys = list(KEYS) + [f"{net.split('.')[-1]}{side}" for net in probes for side in ("top", "bottom")]
    keys += [end_name(net) for net in start or {}]
    found = {key: runs.measured(log, key) for key in keys}
    found["drift_mv"] = abs(found["late"] - found["early"]) * 1e3
    return found


def settled_run(netlist, cell, header, design, folder, span_us, level_dbm=methods.STARTUP_DBM, probes=(),
                window=WINDOW_CYCLES, max_step=None, extra=(), start=None):
    """The ripple transient's measurements, refused where the output had not settled.

    Each probe net adds its highest and lowest voltage over the last window, and start sets the
    nets' voltages at the start (ripple_deck).
    """
    found = measured_run(netlist, cell, header, design, folder, span_us, level_dbm, probes, window, max_step, extra,
                         start)
    if found["drift_mv"] > SETTLED_MV:
        raise methods.NoFigure(f"the output moved {found['drift_mv']:.2f} mV over the last 2 us of {span_us:g} us")
    return found


def continued_run(netlist, cell, header, design, folder, span_us, start, level_dbm=methods.STARTUP_DBM, probes=(),
                  window=WINDOW_CYCLES, max_step=None, extra=(), count=1):
    """The ripple transient from start, a map of nets to their voltages, run again from each of
    those nets' means over the last window while the output moves more than SETTLED_MV over the
    last 2 us, in at most count runs of span_us each.

    The measurements of the run that settled, with runs, the count of runs it took, or no figure
    where the last run still moved.
    """
    if not start or count < 1:
        raise methods.NoFigure(f"a continued run needs a voltage to start at and a run, not {start} and {count}")
    folder = pathlib.Path(folder)
    for k in range(count):
        found = measured_run(netlist, cell, header, design, folder / f"run{k}", span_us, level_dbm, probes, window,
                             max_step, extra, start)
        if found["drift_mv"] <= SETTLED_MV:
            return dict(found, runs=k + 1)
        start = {net: found[end_name(net)] for net in start}
    raise methods.NoFigure(f"the output moved {found['drift_mv']:.2f} mV over the last 2 us of the last of "
                           f"{count} runs of {span_us:g} us")
