import math
import multiprocessing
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
def standin(monkeypatch, currents, stop=None, garble=None, decks=None, means=None, fails=False):
    """Replace the run by one that writes each step's samples and its log and prints its currents.

    stop is the share of the last step's end at which the transient stops, garble names a step
    whose samples hold a word or a current that is not printed, means maps nets to their mean at
    each step, and a run that fails writes its log and raises as ngspice's exit would.
    """
    def run(deck, folder):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if decks is not None:
            decks.append(deck)
        if fails:
            (folder / "deck.log").write_text("Error: no such model\n")
            raise runs.RunFailed(f"ngspice exited with 1 in {folder}, see deck.log")
        times = [k * runs.PERIOD / 64 for k in range(2 * 64 + 1)]
        lines = []
        for k, current in enumerate(currents):
            rows = [f"{t:.9e} {0.8 * math.sin(OMEGA * t):.9e} {0.8e-4 * math.sin(OMEGA * t):.9e}" for t in times]
            if garble == ("samples", k):
                rows[5] = rows[5].replace("e", "x", 1)
            (folder / f"step{k}.dat").write_text("\n".join(rows) + "\n")
            if garble != ("log", k):
                lines += [f"d{k}a = {current:.6e}", f"d{k}b = {current:.6e}"]
            lines += [f"{runs.mean_name(net, k)} = {values[k]:.6e}" for net, values in (means or {}).items()]
        end = runs.schedule(len(currents), charging.TABLE_SETTLE)[-1][2] * runs.PERIOD
        if stop is not None:
            lines.append(f"Error: Timestep too small; time = {end * stop:.9e}, timestep = 1e-20: trouble")
        (folder / "deck.log").write_text("\n".join(lines) + "\n")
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


# the settled output and the start-up from one table from 0 V to 2 V
def rows(currents, voltages=charging.TABLE_VOLTAGES, junctions=None):
    """Table rows of the given currents, with o1 at half the output and the junction currents given."""
    return [{"voltage": voltage, "current": current, "before": current, "settled": True,
             "junction": None if junctions is None else junctions[k], "whole": None if junctions is None else
             2 * junctions[k], "means": {"xrect.o1": voltage / 2}}
            for k, (voltage, current) in enumerate(zip(voltages, currents))]


def test_settled_output_where_the_current_meets_the_load():
    # 5 uA less V / 1 Mohm against V / 500 kohm: 5 uA = 3 V / 1 Mohm at 5 / 3 V
    table = rows([5e-6 - voltage / 1e6 for voltage in charging.TABLE_VOLTAGES])
    point = charging.settled_output(table, ("xrect.o1",))
    assert point["out"] == pytest.approx(5 / 3)
    assert point["xrect.o1"] == pytest.approx(5 / 6)
    assert charging.settled_output(table) == {"out": pytest.approx(5 / 3)}


def test_settled_output_at_the_table_ends():
    # the net current reaches zero exactly at the highest row, and just past it stays above zero
    exact = rows([voltage / 500e3 + 1e-6 * (2.0 - voltage) for voltage in charging.TABLE_VOLTAGES])
    assert charging.settled_output(exact)["out"] == pytest.approx(2.0)
    above = rows([voltage / 500e3 + 1e-6 * (2.001 - voltage) for voltage in charging.TABLE_VOLTAGES])
    with pytest.raises(methods.NoFigure, match="settles above the table"):
        charging.settled_output(above)
    # a net current of zero at 0 V never charges the output, and one just above it does
    with pytest.raises(methods.NoFigure, match="net charging current is 0 A at 0 V"):
        charging.settled_output(rows([0.0] + [1e-6] * 20))
    assert charging.settled_output(rows([1e-15] + [0.0] * 20))["out"] == pytest.approx(1e-15 / (1e-15 + 0.2e-6) * 0.1)


@pytest.mark.parametrize("voltages", [(0.0,), (0.0, 0.5, 0.5), (0.0, 1.0, 0.9)])
def test_settled_output_refuses_a_table_that_does_not_rise(voltages):
    with pytest.raises(methods.NoFigure, match="do not rise"):
        charging.settled_output(rows([5e-6] * len(voltages), voltages))


def test_settled_output_refuses_a_net_the_table_did_not_measure():
    with pytest.raises(methods.NoFigure, match="no mean of xrect.aux"):
        charging.settled_output(rows([5e-6 - voltage / 1e6 for voltage in charging.TABLE_VOLTAGES]), ("xrect.aux",))


def test_startup_of_a_whole_table_takes_the_rows_up_to_one_volt():
    # 5 uA of net charging current over 0 V to 1.0 V takes 200 us; the rows above change nothing
    low = [5e-6 + voltage / 500e3 for voltage in charging.STARTUP_VOLTAGES]
    for high in ([1e-6] * 10, [-1e-6] * 10):
        us, top, whole = charging.startup_of(rows(low + high))
        assert us == pytest.approx(200, rel=1e-9) and top is None and whole is None


@pytest.mark.parametrize("peak_at", [0, 10])
def test_startup_of_takes_the_greatest_junction_current_up_to_one_volt(peak_at):
    # 0.3 uA at one end of the rows up to 1.0 V, less elsewhere, and more above 1.0 V, which does not count
    junctions = [0.1e-6] * 11 + [0.9e-6] * 10
    junctions[peak_at] = 0.3e-6
    table = rows([5e-6 + voltage / 500e3 for voltage in charging.TABLE_VOLTAGES], junctions=junctions)
    _, top, whole = charging.startup_of(table, junction=True)
    assert top == pytest.approx(15.0) and whole == pytest.approx(30.0)


@pytest.mark.parametrize("share, refused", [(0.0499, False), (0.0501, True)])
def test_startup_of_refuses_a_time_that_moved_just_past_the_limit(share, refused):
    # the earlier window's net current larger by share makes its time shorter by that share of it
    table = rows([5e-6 + voltage / 500e3 for voltage in charging.TABLE_VOLTAGES])
    for row in table:
        row["before"] = 5e-6 * (1 + share) + row["voltage"] / 500e3
    if refused:
        with pytest.raises(methods.NoFigure, match="moved from 190.5 us to 200.0 us"):
            charging.startup_of(table)
    else:
        assert charging.startup_of(table)[0] == pytest.approx(200)


# the table shared between benches
def shared(tmp_path, netlist, header=HEADER, nets=()):
    return charging.shared_table(tmp_path / "tables", netlist, "rectifier", header, NETWORK,
                                 voltages=(0.0, 1.0, 2.0), nets=nets)


def copy(tmp_path, name, text):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_shared_table_runs_once_for_copies_that_differ_in_path_and_comments(monkeypatch, tmp_path):
    decks = []
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], decks=decks, means={"xrect.o1": [0.0, 0.5, 1.0]})
    text = (CASES / "table_standin.spice").read_text()
    first = shared(tmp_path, copy(tmp_path, "startup/cells.spice", "* The cells of bench startup\n" + text),
                   nets=("xrect.o1",))
    second = shared(tmp_path, copy(tmp_path, "ripple/cells.spice", "* The cells of bench ripple\n" + text),
                    nets=("xrect.o1",))
    assert len(decks) == 1
    assert [row["current"] for row in second] == pytest.approx([6e-6, 5e-6, 4e-6])
    assert [row["means"] for row in first] == [row["means"] for row in second]
    assert len(list((tmp_path / "tables").iterdir())) == 1


@pytest.mark.parametrize("change", ["device", "header", "nets"])
def test_shared_table_runs_again_for_another_netlist_header_or_nets(monkeypatch, tmp_path, change):
    decks = []
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], decks=decks, means={"xrect.o1": [0.0, 0.5, 1.0]})
    text = (CASES / "table_standin.spice").read_text()
    shared(tmp_path, copy(tmp_path, "one/cells.spice", text))
    other, header, nets = text, HEADER, ()
    if change == "device":
        other = text.replace("Rout OUT GND 1meg", "Rout OUT GND 1.001meg")
    elif change == "header":
        header = copy(tmp_path, "other_header.spice", HEADER.read_text().replace(".temp 27", ".temp 28"))
    else:
        nets = ("xrect.o1",)
    shared(tmp_path, copy(tmp_path, "two/cells.spice", other), header, nets)
    assert len(decks) == 2
    assert len(list((tmp_path / "tables").iterdir())) == 2


def test_shared_table_runs_again_after_a_failed_run(monkeypatch, tmp_path):
    netlist = CASES / "table_standin.spice"
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], fails=True)
    with pytest.raises(runs.RunFailed):
        shared(tmp_path, netlist)
    decks = []
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], decks=decks)
    assert len(shared(tmp_path, netlist)) == 3 and len(decks) == 1


def test_shared_table_that_stopped_is_refused_each_time(monkeypatch, tmp_path):
    decks = []
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], stop=0.9999, decks=decks)
    for _ in range(2):
        with pytest.raises(methods.NoFigure, match="stopped after 2 of 3"):
            shared(tmp_path, CASES / "table_standin.spice")
    assert len(decks) == 1


@pytest.mark.parametrize("damage", ["no log", "garbled samples", "missing current"])
def test_shared_table_refuses_a_damaged_run(monkeypatch, tmp_path, damage):
    standin(monkeypatch, [6e-6, 5e-6, 4e-6])
    shared(tmp_path, CASES / "table_standin.spice")
    folder, = (tmp_path / "tables").iterdir()
    if damage == "no log":
        (folder / "deck.log").unlink()
    elif damage == "garbled samples":
        (folder / "step1.dat").write_text("1e-9 0.8 x\n")
    else:
        (folder / "deck.log").write_text((folder / "deck.log").read_text().replace("d2b", "dxb"))
    decks = []
    standin(monkeypatch, [6e-6, 5e-6, 4e-6], decks=decks)
    with pytest.raises((OSError, methods.Unreadable)):
        shared(tmp_path, CASES / "table_standin.spice")
    assert not decks


def test_shared_table_run_once_by_two_benches_at_the_same_time(tmp_path):
    """Two processes ask for the table of the linear stand-in at once; ngspice runs once."""
    context = multiprocessing.get_context("fork")
    ready = context.Barrier(2)
    processes = [context.Process(target=shared_at_once, args=(tmp_path, ready, k)) for k in range(2)]
    for process in processes:
        process.start()
    for process in processes:
        process.join(120)
    assert [process.exitcode for process in processes] == [0, 0]
    assert len((tmp_path / "ran").read_text().splitlines()) == 1
    for k in range(2):
        currents = [float(word) for word in (tmp_path / f"table{k}").read_text().split()]
        assert currents == pytest.approx([6e-6, 5e-6, 4e-6], rel=1e-3)


def shared_at_once(tmp_path, ready, k):
    real = runs.run

    def counted(deck, folder):
        with open(tmp_path / "ran", "a") as handle:
            handle.write(f"{k}\n")
        return real(deck, folder)

    runs.run = counted
    ready.wait()
    found = shared(tmp_path, CASES / "table_standin.spice")
    (tmp_path / f"table{k}").write_text(" ".join(f"{row['current']:.9e}" for row in found))
