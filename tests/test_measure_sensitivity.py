import math

import pytest

from measure import methods, sensitivity


def test_sensitivity_point_of_synthetic_steps(synthetic):
    steps = synthetic([0.70, 0.72, 0.74], [1e-6, 4e-6, 9e-6])
    amplitude, admittance, junction = sensitivity.sensitivity(steps)
    assert amplitude == pytest.approx(0.71)
    assert junction == pytest.approx(0.025e-6)
    assert admittance.real == pytest.approx(1e-4 * (1 + 10 * 2.5e-6 / 1e-4))


def test_sensitivity_refuses_a_drifting_crossing(synthetic):
    steps = synthetic([0.70, 0.72, 0.74], [1e-6, 4e-6, 9e-6])
    steps[1]["before"] = 1.5e-6
    with pytest.raises(methods.NoFigure, match="moved"):
        sensitivity.sensitivity(steps)


def test_sensitivity_at_other_targets(synthetic):
    steps = synthetic([0.70, 0.72, 0.74], [-1e-6, 3e-6, 9e-6])
    for step in steps:
        step["junction"] = None
    amplitude, _, junction = sensitivity.sensitivity(steps, 0.0)
    assert amplitude == pytest.approx(0.705)
    assert junction is None
    amplitude, _, _ = sensitivity.sensitivity(steps, 3.6e-6)
    assert amplitude == pytest.approx(0.72 + 0.02 * math.log(1.2) / math.log(3))


def test_located_starts_lower_when_the_lowest_level_already_gives_2_ua(monkeypatch, tmp_path):
    calls = []

    def staircase(netlist, cell, header, folder, levels, settle=None, window=None, **bench):
        calls.append(levels[0])
        # a rectifier that gives 2 uA at 0.3 V
        return [{"amplitude": level, "current": 2e-6 * (level / 0.3) ** 4, "before": 0.0} for level in levels]

    monkeypatch.setattr(sensitivity, "amplitude_staircase", staircase)
    sensitivity.located(tmp_path / "cell.spice", "rectifier", tmp_path / "header.spice", tmp_path)
    assert calls[:2] == [sensitivity.AMPLITUDE_LOW, sensitivity.AMPLITUDE_LOW / 2] and calls[2] < 0.3
    assert len(calls) == 3
