import math
import pathlib

import pytest

from measure import charging, methods, runs

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = CASES / "standin_header.spice"
NETWORK = methods.held("L", 94.13e-9, 96.6e-15)
OMEGA = 2 * math.pi * methods.FREQUENCY


def test_startup_point_where_matched_power_meets_the_amplitude(synthetic):
    levels = [0.6 + 0.02 * k for k in range(20)]
    steps = synthetic(levels, [1e-6 * 3 ** k for k in range(20)])
    amplitude, admittance = charging.startup_point(steps)
    design = methods.network(admittance.real, admittance.imag)
    reached = math.sqrt(2 * design["efficiency"] * methods.watts(-12) / admittance.real)
    assert reached == pytest.approx(amplitude, rel=0.02)


def test_startup_point_out_of_reach(synthetic):
    steps = synthetic([0.6, 0.62, 0.64], [1e-6, 2e-6, 3e-6], conductance=1e-2)
    with pytest.raises(methods.NoFigure, match="meets no stepped amplitude"):
        charging.startup_point(steps)


# the current table, from a run that stands in for ngspice
def standin(monkeypatch, currents, stop=None, garble=None, decks=None):
    """Replace the run by one that writes each step's samples and prints its currents.

    stop is the share of the last step's end at which the transient stops, and garble names a
    step whose samples hold a word or a current that is not printed.
    """
    def run(deck, folder):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if decks is not None:
            decks.append(deck)
        times = [k * runs.PERIOD / 64 for k in range(2 * 64 + 1)]
        lines = []
        for k, current in enumerate(currents):
            rows = [f"{t:.9e} {0.8 * math.sin(OMEGA * t):.9e} {0.8e-4 * math.sin(OMEGA * t):.9e}" for t in times]
            if garble == ("samples", k):
                rows[5] = rows[5].replace("e", "x", 1)
            (folder / f"step{k}.dat").write_text("\n".join(rows) + "\n")
            if garble != ("log", k):
                lines += [f"d{k}a = {current:.6e}", f"d{k}b = {current:.6e}"]
        end = runs.schedule(len(currents), charging.TABLE_SETTLE)[-1][2] * runs.PERIOD
        return (None if stop is None else end * stop), "\n".join(lines)
    monkeypatch.setattr(runs, "run", run)


def table(tmp_path, voltages=(0.0, 1.0, 2.0)):
    return charging.current_table(CASES / "table_standin.spice", "rectifier", HEADER, NETWORK, tmp_path,
                                  voltages=voltages)


def test_table_holds_every_voltage_when_the_run_stops_just_after_the_last_step(monkeypatch, tmp_path):
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], stop=1.0001)
    found = table(tmp_path)
    assert [row["voltage"] for row in found] == [0.0, 1.0, 2.0]
    assert [row["current"] for row in found] == pytest.approx([6e-6, 5e-6, 4e-6])


def test_table_refused_when_the_run_stops_just_before_the_last_step(monkeypatch, tmp_path):
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], stop=0.9999)
    with pytest.raises(methods.NoFigure, match="stopped after 2 of 3"):
        table(tmp_path)


@pytest.mark.parametrize("voltages", [(0.0, 0.5, 0.5), (0.0, 1.0, 0.9), ()])
def test_table_refuses_voltages_that_do_not_rise(monkeypatch, tmp_path, voltages):
    standin(monkeypatch, [6e-6] * len(voltages))
    with pytest.raises(methods.NoFigure, match="do not rise"):
        table(tmp_path, voltages)


def test_table_takes_voltages_that_just_rise(monkeypatch, tmp_path):
    standin(monkeypatch, [6e-6] * 3)
    assert len(table(tmp_path, (0.0, 0.5, 0.5001))) == 3


@pytest.mark.parametrize("garble, words", [(("samples", 1), "not numbers"), (("log", 2), "d2a 0 times")])
def test_table_refuses_a_garbled_or_missing_output(monkeypatch, tmp_path, garble, words):
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], garble=garble)
    with pytest.raises(methods.Unreadable, match=words):
        table(tmp_path)


def test_startup_is_the_table_up_to_one_volt(monkeypatch, tmp_path):
    # hand: 5 uA of net charging current into 1 nF over 1.0 V takes 200 us
    currents = [5e-6 + voltage / 500e3 for voltage in charging.STARTUP_VOLTAGES]
    decks = []
    standin(monkeypatch, currents, decks=decks)
    us, top, whole = charging.startup(CASES / "table_standin.spice", "rectifier", HEADER, NETWORK, tmp_path)
    assert us == pytest.approx(200, rel=1e-9) and top is None and whole is None
    charging.current_table(CASES / "table_standin.spice", "rectifier", HEADER, NETWORK, tmp_path,
                           voltages=charging.STARTUP_VOLTAGES)
    assert decks[0] == decks[1]
    assert charging.STARTUP_VOLTAGES == charging.TABLE_VOLTAGES[:11] and charging.STARTUP_VOLTAGES[-1] == 1.0
    assert charging.TABLE_VOLTAGES[-1] == 2.0 and len(charging.TABLE_VOLTAGES) == 21


def test_table_of_a_linear_stand_in(tmp_path):
    """6 uA less V / 1 Mohm into OUT at each held voltage, from ngspice on the stand-in."""
    found = table(tmp_path)
    assert [row["current"] for row in found] == pytest.approx([6e-6, 5e-6, 4e-6], rel=1e-3)
    assert all(row["settled"] for row in found)
