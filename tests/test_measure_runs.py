import math

import pytest

from measure import corners, methods, runs
from study import netlists

LOG = """Note: deck
d0a                 =  1.900000e-06 from=  1.0e-07 to=  1.2e-07
d0b                 =  2.000000e-06 from=  1.2e-07 to=  1.4e-07
j0                  =  -3.000000e-09 from=  1.2e-07 to=  1.4e-07
"""


def test_measure_read():
    assert runs.measured(LOG, "d0b") == pytest.approx(2e-6)
    assert runs.measured(LOG, "j0") == pytest.approx(-3e-9)


@pytest.mark.parametrize("log, words", [
    (LOG.replace("d0b                 =  2.000000e-06", "d0b                 =  failed"), "d0b = failed"),
    ("\n".join(LOG.splitlines()[:2]), "d0b 0 times"),
    (LOG + LOG, "d0b 2 times"),
])
def test_bad_measure_fails(log, words):
    with pytest.raises(methods.Unreadable, match=words):
        runs.measured(log, "d0b")


def test_steps_before_a_stop():
    steps = runs.schedule(4)
    assert runs.complete(steps, None) == 4
    assert runs.complete(steps, steps[1][2] * runs.PERIOD * 1.0001) == 2
    assert runs.complete(steps, steps[1][2] * runs.PERIOD * 0.9999) == 1


def test_schedule_gives_each_step_its_settling():
    steps = runs.schedule(3, [0, 300, 100], 10)
    assert steps == [(0, runs.FIRST_SETTLE, runs.FIRST_SETTLE + 20),
                     (runs.FIRST_SETTLE + 20, runs.FIRST_SETTLE + 320, runs.FIRST_SETTLE + 340),
                     (runs.FIRST_SETTLE + 340, runs.FIRST_SETTLE + 440, runs.FIRST_SETTLE + 460)]


def test_extracted_run_measures_no_junction(tmp_path):
    steps = runs.schedule(2)
    plain = "\n".join(runs.control(steps, "-i(brf)"))
    assert "junction" not in plain and "whole" not in plain and "meas tran d1b" in plain
    assert "let junction" in "\n".join(runs.control(steps, "-i(brf)", netlists.junctions(2, "isolated")))
    header = tmp_path / "header.spice"
    lines = runs.head("title", tmp_path / "cell.spice", "rectifier", header)
    assert lines[1] == f".include {header.resolve()}"
    assert "Xrect rf out 0 rectifier" in lines
    assert not (tmp_path / "tub.spice").exists()


def test_header_file_holds_the_corner_and_the_lines_after_it(tmp_path):
    path = corners.header_file("ss_cold", tmp_path / "run", "* after the models\n")
    text = path.read_text()
    assert path == tmp_path / "run" / "header.spice"
    assert text.startswith("* ss_cold\n")
    assert ".temp -40\n" in text
    assert text.endswith(".temp -40\n* after the models\n")


def test_header_file_of_an_unknown_corner_writes_nothing(tmp_path):
    with pytest.raises(KeyError, match="no corner unknown"):
        corners.header_file("unknown", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_signoff_inputs_refuse_a_missing_setting_file_or_supply(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
                "SIGNOFF_HEADER": str(netlist), "SIGNOFF_VDD": "1.8"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert runs.signoff_inputs("bench") == (tmp_path / "bench", netlist, netlist, 1.8)
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(ValueError):
        runs.signoff_inputs("bench")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(methods.Unreadable, match="no file"):
        runs.signoff_inputs("bench")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(methods.Unreadable, match="SIGNOFF_DIR not set"):
        runs.signoff_inputs("bench")


def test_command_prints_figures_or_why_there_are_none(capsys):
    assert runs.command("bench", lambda: {"delay_us": 1.25}) == 0
    assert capsys.readouterr().out == "delay_us = 1.25\n"

    def refused():
        raise methods.NoFigure("DATA did not rise")
    assert runs.command("bench", refused) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and printed.err == "bench: DATA did not rise\n"


def test_control_measures_each_net_at_each_step():
    lines = runs.control(runs.schedule(3), "-i(brf)", nets=("xrect.o1", "xrect.aux"))
    measures = [line for line in lines if "avg v(xrect." in line]
    assert len(measures) == 6
    assert any(line.startswith("meas tran o1mean2 avg v(xrect.o1) ") for line in measures)
    assert not any("mean" in line for line in runs.control(runs.schedule(3), "-i(brf)"))


def write_step(folder, k):
    times = [n * runs.PERIOD / 64 for n in range(2 * 64 + 1)]
    (folder / f"step{k}.dat").write_text("".join(f"{t:.9e} {0.8 * math.sin(2 * math.pi * methods.FREQUENCY * t):.9e} 1e-5\n"
                                                 for t in times))


def test_step_reads_each_net_mean(tmp_path):
    write_step(tmp_path, 0)
    log = LOG + "o1mean0 = 5.000000e-01\naux1mean0 = 1.5e+00\n"
    found = runs.step(tmp_path, log, 0, junction=False, nets=("xrect.o1", "xrect.aux1"))
    assert found["means"] == {"xrect.o1": pytest.approx(0.5), "xrect.aux1": pytest.approx(1.5)}
    assert runs.step(tmp_path, log, 0, junction=False)["means"] == {}


@pytest.mark.parametrize("tail, words", [("", "o1mean0 0 times"), ("o1mean0 = failed\n", "o1mean0 = failed")])
def test_step_refuses_a_missing_or_failed_net_mean(tmp_path, tail, words):
    write_step(tmp_path, 0)
    with pytest.raises(methods.Unreadable, match=words):
        runs.step(tmp_path, LOG + tail, 0, junction=False, nets=("xrect.o1",))


def test_stop_read_from_the_log(tmp_path):
    assert runs.stop_of("no stop here", tmp_path) is None
    once = "Error: Timestep too small; time = 1.25e-06, timestep = 1e-20: trouble\n"
    assert runs.stop_of(once, tmp_path) == pytest.approx(1.25e-6)
    with pytest.raises(runs.RunFailed, match="stopped 2 times"):
        runs.stop_of(once + once, tmp_path)
