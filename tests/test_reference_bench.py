import os
import pathlib
import subprocess
import sys

import pytest

from measure import methods

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "standin_header.spice"
sys.path.insert(0, str(ROOT / "benches"))

import reference  # noqa: E402


def run(tmp_path, netlist, supply="1.0", header=HEADER):
    """Run the bench as signoff does; return (exit code, figures printed, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_HEADER=str(header), SIGNOFF_VDD=supply, SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reference.py")], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def ramp_rows(finals, times, starts, spans):
    """Rows of (time, OUT current, outputs...) for currents that ramp linearly to their finals."""
    rows = []
    for t in times:
        values = [final * min(1.0, max(0.0, (t - start) / span)) for final, start, span in zip(finals, starts, spans)]
        rows.append((t, *values))
    return rows


TIMES = [k * 0.5e-6 for k in range(601)]
FINALS = [15e-9, 20e-9, 10e-9, 10e-9, 10e-9, 10e-9]


# the stand-in's figures follow from its sources: IVALLEY's 10 nA comes out of OUT's 15 nA, the sinks
# add 50 nA, and a linear ramp from 2 us over 10 us passes 90 % at 11 us, over 20 us at 20 us
def test_standin_figures_match_the_hand_values(tmp_path):
    code, figures, error = run(tmp_path, CASES / "reference_standin.spice")
    assert code == 0, error
    assert figures["supply_na"] == pytest.approx(5.0, rel=1e-3)
    assert figures["total_na"] == pytest.approx(65.0, rel=1e-3)
    assert figures["bleed_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["comp_na"] == pytest.approx(10.0, rel=1e-3)
    assert figures["valley_na"] == pytest.approx(10.0, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(20.0, abs=0.05)


def test_slowest_output_sets_the_startup_in_either_order(tmp_path):
    code, figures, error = run(tmp_path, CASES / "reference_standin_slow_source.spice")
    assert code == 0, error
    assert figures["startup_us"] == pytest.approx(29.0, abs=0.05)
    sink_slow = reference.figures(ramp_rows(FINALS, TIMES, [2e-6] * 6, [10e-6, 20e-6, 10e-6, 10e-6, 10e-6, 10e-6]))
    source_slow = reference.figures(ramp_rows(FINALS, TIMES, [2e-6] * 6, [10e-6, 10e-6, 10e-6, 10e-6, 10e-6, 20e-6]))
    assert sink_slow["startup_us"] == pytest.approx(20.0, abs=0.01)
    assert source_slow["startup_us"] == pytest.approx(20.0, abs=0.01)


def test_reference_that_never_starts_gives_no_figure(tmp_path):
    code, figures, error = run(tmp_path, CASES / "reference_dead.spice")
    assert code == 1
    assert figures == {}
    assert "zero-current state" in error


def test_one_output_left_at_zero_gives_no_figure_in_either_place():
    valley = FINALS[:5] + [0.2e-9]
    with pytest.raises(methods.NoFigure, match="IVALLEY settles at 0.2 nA"):
        reference.figures(ramp_rows(valley, TIMES, [2e-6] * 6, [10e-6] * 6))
    bleed = FINALS[:1] + [0.2e-9] + FINALS[2:]
    with pytest.raises(methods.NoFigure, match="IBLEED settles at 0.2 nA"):
        reference.figures(ramp_rows(bleed, TIMES, [2e-6] * 6, [10e-6] * 6))


def test_weak_output_just_above_the_zero_current_floor_is_measured():
    finals = FINALS[:5] + [0.6e-9]
    found = reference.figures(ramp_rows(finals, TIMES, [2e-6] * 6, [10e-6] * 6))
    assert found["valley_na"] == pytest.approx(0.6, rel=1e-6)


def test_current_still_moving_gives_no_figure(tmp_path):
    code, _, error = run(tmp_path, CASES / "reference_drifting.spice")
    assert code == 1
    assert "between the last two windows" in error


def test_settling_just_inside_and_just_past_one_percent():
    times = [k * 1e-6 for k in range(61)]
    # a step of the last window against the one before, of 0.9 % and 1.1 % of the last
    inside = [10e-9 if t < 40.5e-6 else 10.09e-9 for t in times]
    outside = [10e-9 if t < 40.5e-6 else 10.112e-9 for t in times]
    assert reference.settled(times, inside) == pytest.approx(10.09e-9, rel=3e-3)
    with pytest.raises(methods.NoFigure):
        reference.settled(times, outside)


def test_rise_time_takes_the_last_dip_below_ninety_percent():
    times = [0, 1, 2, 3, 4, 5, 6]
    values = [0, 0.95, 0.89, 0.95, 1.2, 1.0, 1.0]
    assert reference.rise_time(times, values, 1.0) == 2
    assert reference.rise_time(times, [0, 0.91, 0.91, 1, 1, 1, 1], 1.0) == 0


def test_wrong_count_of_currents_is_refused():
    rows = [(t, 1e-9, 1e-9) for t in TIMES]
    with pytest.raises(methods.Unreadable, match="2 currents"):
        reference.figures(rows)


def test_missing_netlist_fails(tmp_path):
    code, figures, error = run(tmp_path, tmp_path / "none.spice")
    assert code == 1
    assert figures == {}
    assert "no file" in error


def test_garbled_netlist_fails(tmp_path):
    code, figures, _ = run(tmp_path, CASES / "truncated_cell.spice")
    assert code == 1
    assert figures == {}


def test_missing_supply_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(CASES / "reference_standin.spice"),
               SIGNOFF_HEADER=str(HEADER))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reference.py")], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_VDD not set" in done.stderr
