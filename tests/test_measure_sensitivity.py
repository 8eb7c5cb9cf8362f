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


# the secant search, on a stand-in for the staircase whose current follows a law of the amplitude
def search(monkeypatch, tmp_path, law, guess, count=sensitivity.SEARCH_RUNS, stop_at=None):
    """Run the search on steps whose current is law(amplitude); return its steps and every run's levels."""
    runs_made = []

    def staircase(netlist, cell, header, folder, levels, settle=None, window=None, **bench):
        runs_made.append(levels)
        assert settle == sensitivity.NEAR_SETTLE
        found = [{"amplitude": level, "current": law(level), "before": law(level), "admittance": 1e-4 + 1.7e-3j,
                  "junction": None, "whole": None, "settled": True} for level in levels]
        return found[:1] if stop_at == len(runs_made) else found

    monkeypatch.setattr(sensitivity, "amplitude_staircase", staircase)
    steps = sensitivity.searched(tmp_path / "cell.spice", "rectifier", tmp_path / "header.spice", tmp_path, guess,
                                 count=count)
    return steps, runs_made


def power_law(crossing, exponent=25.0):
    return lambda level: 2e-6 * (level / crossing) ** exponent


def test_search_brackets_at_the_guess_in_one_run(monkeypatch, tmp_path):
    steps, made = search(monkeypatch, tmp_path, power_law(0.795), 0.7951)
    assert len(made) == 1
    low, high = made[0]
    assert 20 * math.log10(high / low) == pytest.approx(sensitivity.SEARCH_SPAN_DB)
    assert math.sqrt(low * high) == pytest.approx(0.7951)
    # the crossing is interpolated on the amplitude, not its log, which costs 2e-5 over 0.1 dB
    amplitude, _, _ = sensitivity.sensitivity(steps)
    assert amplitude == pytest.approx(0.795, rel=3e-5)


@pytest.mark.parametrize("guess", [0.70, 0.90])
def test_search_from_either_side_takes_the_secant(monkeypatch, tmp_path, guess):
    # on a power law the secant on log current against log amplitude lands on the crossing
    steps, made = search(monkeypatch, tmp_path, power_law(0.795), guess)
    assert len(made) == 2
    assert math.sqrt(made[1][0] * made[1][1]) == pytest.approx(0.795, rel=1e-9)
    assert sensitivity.sensitivity(steps)[0] == pytest.approx(0.795, rel=3e-5)


def test_search_gives_up_one_run_short(monkeypatch, tmp_path):
    steps, made = search(monkeypatch, tmp_path, power_law(0.795), 0.70, count=1)
    assert steps is None and len(made) == 1
    steps, made = search(monkeypatch, tmp_path, power_law(0.795), 0.70, count=2)
    assert steps is not None and len(made) == 2


def test_search_on_a_bent_law_takes_more_runs_and_stops_at_the_count(monkeypatch, tmp_path):
    # the exponent falls with the amplitude, so the secant from far below overshoots
    def law(level):
        return 2e-6 * math.exp(40 * math.log(level / 0.795) - 200 * math.log(level / 0.795) ** 2)
    steps, made = search(monkeypatch, tmp_path, law, 0.70)
    assert steps is not None and 2 < len(made) <= sensitivity.SEARCH_RUNS
    assert sensitivity.sensitivity(steps)[0] == pytest.approx(0.795, rel=1e-3)
    steps, made = search(monkeypatch, tmp_path, law, 0.70, count=len(made) - 1)
    assert steps is None


@pytest.mark.parametrize("law", [lambda level: -1e-9, lambda level: 0.0, lambda level: 1e-6,
                                 lambda level: 2e-6 * (0.795 / level) ** 25])
def test_search_gives_up_where_the_current_is_not_positive_or_does_not_rise(monkeypatch, tmp_path, law):
    steps, made = search(monkeypatch, tmp_path, law, 0.70)
    assert steps is None and len(made) == 1


def test_search_gives_up_on_a_run_that_stopped(monkeypatch, tmp_path):
    steps, made = search(monkeypatch, tmp_path, power_law(0.795), 0.70, stop_at=2)
    assert steps is None and len(made) == 2


@pytest.mark.parametrize("guess", [0.0, -0.8, math.nan, math.inf, "0.8", True, None])
def test_search_refuses_a_guess_that_is_no_amplitude(monkeypatch, tmp_path, guess):
    with pytest.raises(methods.NoFigure, match="no amplitude"):
        search(monkeypatch, tmp_path, power_law(0.795), guess)


def test_sensitivity_of_two_steps_refuses_a_drift_just_past_the_limit(synthetic):
    # the earlier window's currents scaled so that its crossing lies just inside and just past
    # methods.SETTLED_DB below the later one's
    steps = synthetic([0.79, 0.80], [1.9e-6, 2.1e-6])
    amplitude, _, _ = sensitivity.sensitivity(steps)
    share = math.log(2 / 1.9) / math.log(2.1 / 1.9)
    assert amplitude == pytest.approx(0.79 + 0.01 * share)
    for factor, refused in ((10 ** (-0.0499 / 20), False), (10 ** (-0.0501 / 20), True)):
        level = amplitude * factor
        before = 1.9e-6 * (2.1 / 1.9) ** ((level - 0.79) / 0.01)
        steps[0]["before"], steps[1]["before"] = 1.9e-6 * 2e-6 / before, 2.1e-6 * 2e-6 / before
        if refused:
            with pytest.raises(methods.NoFigure, match="moved"):
                sensitivity.sensitivity(steps)
        else:
            sensitivity.sensitivity(steps)
