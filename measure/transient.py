"""The settled transient through the boost network into 500 kohm: ripple, peak and mean output."""

from measure import methods, runs

WINDOW_CYCLES = 200
SETTLED_MV = 2.0
KEYS = ("top", "bottom", "late", "early", "rftop", "rfbottom", "peak")


def ripple_deck(netlist, cell, header, design, span_us, level_dbm=methods.STARTUP_DBM, probes=(),
                window=WINDOW_CYCLES, max_step=None, extra=()):
    """The ripple transient over span_us; probes are nets such as xrect.p2 whose highest and lowest
    voltage over the last window are measured as NAMEtop and NAMEbottom, NAME being the net's last part.

    window is the count of cycles over which the figures are taken, and max_step the largest
    time step, runs.MAX_STEP unless told.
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
    saved = " ".join(["v(out)", "v(rf)"] + [f"v({net})" for net in probes])
    lines += [f"Rload out 0 {methods.LOAD_RESISTANCE:g}", f".save {saved}", ".options method=gear",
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
    lines += [".endc", ".end", ""]
    return lines


def settled_run(netlist, cell, header, design, folder, span_us, level_dbm=methods.STARTUP_DBM, probes=(),
                window=WINDOW_CYCLES, max_step=None, extra=()):
    """The ripple transient's measurements, refused where the output had not settled.

    Each probe net adds its highest and lowest voltage over the last window (ripple_deck).
    """
    lines = ripple_deck(netlist, cell, header, design, span_us, level_dbm, probes, window, max_step, extra)
    stopped, log = runs.run("\n".join(lines), folder)
    if stopped is not None:
        raise runs.RunFailed(f"ngspice stopped at {stopped:.4g} s")
    keys = list(KEYS) + [f"{net.split('.')[-1]}{side}" for net in probes for side in ("top", "bottom")]
    found = {key: runs.measured(log, key) for key in keys}
    drift = abs(found["late"] - found["early"]) * 1e3
    if drift > SETTLED_MV:
        raise methods.NoFigure(f"the output moved {drift:.2f} mV over the last 2 us of {span_us:g} us")
    return found
