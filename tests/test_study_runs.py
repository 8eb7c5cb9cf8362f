import math

import pytest

from study import methods, point, runs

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


def synthetic(levels, currents, conductance=1e-4, capacitance=0.4e-12):
    omega = 2 * math.pi * methods.FREQUENCY
    return [{"amplitude": a, "current": i, "before": i, "junction": 0.01 * i,
             "admittance": complex(conductance * (1 + 10 * max(i, 0) / 1e-4), omega * capacitance),
             "settled": True} for a, i in zip(levels, currents)]


def test_sensitivity_point_of_synthetic_steps():
    steps = synthetic([0.70, 0.72, 0.74], [1e-6, 4e-6, 9e-6])
    amplitude, admittance, junction = point.sensitivity(steps)
    assert amplitude == pytest.approx(0.71)
    assert junction == pytest.approx(0.025e-6)
    assert admittance.real == pytest.approx(1e-4 * (1 + 10 * 2.5e-6 / 1e-4))


def test_sensitivity_refuses_a_drifting_crossing():
    steps = synthetic([0.70, 0.72, 0.74], [1e-6, 4e-6, 9e-6])
    steps[1]["before"] = 1.5e-6
    with pytest.raises(methods.NoFigure, match="moved"):
        point.sensitivity(steps)


def test_startup_point_where_matched_power_meets_the_amplitude():
    levels = [0.6 + 0.02 * k for k in range(20)]
    steps = synthetic(levels, [1e-6 * 3 ** k for k in range(20)])
    amplitude, admittance = point.startup_point(steps)
    design = methods.network(admittance.real, admittance.imag)
    reached = math.sqrt(2 * design["efficiency"] * methods.watts(-12) / admittance.real)
    assert reached == pytest.approx(amplitude, rel=0.02)


def test_startup_point_out_of_reach():
    steps = synthetic([0.6, 0.62, 0.64], [1e-6, 2e-6, 3e-6], conductance=1e-2)
    with pytest.raises(methods.NoFigure, match="meets no stepped amplitude"):
        point.startup_point(steps)


def test_sensitivity_at_other_targets():
    steps = synthetic([0.70, 0.72, 0.74], [-1e-6, 3e-6, 9e-6])
    for step in steps:
        step["junction"] = None
    amplitude, _, junction = point.sensitivity(steps, 0.0)
    assert amplitude == pytest.approx(0.705)
    assert junction is None
    amplitude, _, _ = point.sensitivity(steps, 3.6e-6)
    assert amplitude == pytest.approx(0.72 + 0.02 * math.log(1.2) / math.log(3))


def test_extracted_run_measures_no_junction(tmp_path):
    steps = runs.schedule(2)
    plain = "\n".join(runs.control(steps, None, "-i(brf)", None))
    assert "junction" not in plain and "whole" not in plain and "meas tran d1b" in plain
    assert "let junction" in "\n".join(runs.control(steps, 2, "-i(brf)", "isolated"))
    header = tmp_path / "header.spice"
    lines = runs.head("title", None, None, None, None, tmp_path, kind=None, header=header,
                      netlist=(tmp_path / "cell.spice", "rectifier"))
    assert lines[1] == f".include {header.resolve()}"
    assert "Xrect rf out 0 rectifier" in lines
    assert not (tmp_path / "tub.spice").exists()
