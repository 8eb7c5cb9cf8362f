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

import comparator  # noqa: E402


def netlist(tmp_path, case):
    """The stand-in reference and the comparator case in one file, as signoff writes both cells."""
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "comparator_reference.spice").read_text() + (CASES / case).read_text())
    return path


def run(tmp_path, kind, cells, supply="1.0"):
    """Run the bench as signoff does; return (exit code, figures printed, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(cells),
               SIGNOFF_HEADER=str(HEADER), SIGNOFF_VDD=supply, SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "comparator.py"), kind], cwd=ROOT,
                          capture_output=True, text=True, env=env, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# the stand-ins' trip points sit 4.9 mV and 5.1 mV about REF, either side of the offset row's 5 mV,
# and the bench must tell them apart
@pytest.mark.parametrize("case, centre", [("comparator_offset_inside.spice", 4.9),
                                          ("comparator_offset_outside.spice", 5.1)])
def test_offset_just_inside_and_just_outside_five_millivolts(tmp_path, case, centre):
    code, figures, error = run(tmp_path, "offset", netlist(tmp_path, case))
    assert code == 0, error
    assert figures["offset_mv"] == pytest.approx(centre, abs=0.02)
    assert figures["hysteresis_mv"] == pytest.approx(40.0, abs=0.04)


# trip points of 30 mV and -10 mV, then 10 mV and -30 mV: a swapped edge would give the wrong sign
@pytest.mark.parametrize("case, rise, fall", [("comparator_rise_wide.spice", 30.0, -10.0),
                                              ("comparator_fall_wide.spice", 10.0, -30.0)])
def test_unequal_trip_points_in_both_orders(tmp_path, case, rise, fall):
    code, figures, error = run(tmp_path, "offset", netlist(tmp_path, case), supply="1.8")
    assert code == 0, error
    assert figures["trip_rise_mv"] == pytest.approx(rise, abs=0.02)
    assert figures["trip_fall_mv"] == pytest.approx(fall, abs=0.02)
    assert figures["offset_mv"] == pytest.approx((rise + fall) / 2, abs=0.02)


def test_comparator_that_never_switches_gives_no_figure(tmp_path):
    for kind in ("offset", "figures"):
        code, figures, error = run(tmp_path, kind, netlist(tmp_path, "comparator_never.spice"))
        assert code == 1
        assert figures == {}
        assert "DATA did not rise" in error


def test_comparator_of_the_wrong_sense_gives_no_figure(tmp_path):
    code, figures, error = run(tmp_path, "offset", netlist(tmp_path, "comparator_inverted.spice"))
    assert code == 1
    assert figures == {}
    assert "DATA is high with ENV below REF" in error


# hand values: ENV's 1 us edge passes the trip points 0.0623 us and 0.0378 us after its middle, and
# DATA's time constant of 1 us adds ln 2 us; the supply adds ICOMP's 10 nA to the stand-in's own;
# REF gives 20 fF times DATA's fall of 1 V
@pytest.mark.parametrize("case, low, high", [("comparator_delayed.spice", 30.0, 40.0),
                                             ("comparator_delayed_low_high.spice", 40.0, 30.0)])
def test_delays_and_the_larger_supply_current_in_both_orders(tmp_path, case, low, high):
    code, figures, error = run(tmp_path, "figures", netlist(tmp_path, case))
    assert code == 0, error
    assert figures["delay_rise_us"] == pytest.approx(0.0623 + 0.6931, abs=0.005)
    assert figures["delay_fall_us"] == pytest.approx(0.0378 + 0.6931, abs=0.005)
    assert figures["supply_low_na"] == pytest.approx(low, rel=1e-3)
    assert figures["supply_high_na"] == pytest.approx(high, rel=1e-3)
    assert figures["supply_na"] == pytest.approx(40.0, rel=1e-3)
    assert figures["env_fall_ff"] == pytest.approx(50.0, rel=1e-2)
    assert figures["ref_charge_fc"] == pytest.approx(20.0, rel=1e-2)


def test_missing_netlist_fails(tmp_path):
    code, figures, error = run(tmp_path, "offset", tmp_path / "none.spice")
    assert code == 1
    assert figures == {}
    assert "no file" in error


def test_garbled_netlist_fails(tmp_path):
    code, figures, _ = run(tmp_path, "figures", CASES / "truncated_cell.spice")
    assert code == 1
    assert figures == {}


def test_unknown_kind_is_refused(tmp_path):
    code, _, error = run(tmp_path, "delay", netlist(tmp_path, "comparator_delayed.spice"))
    assert code == 1
    assert "give one of offset, figures" in error


def ramp_rows(rise_mv, fall_mv, supply=1.0, step_us=0.5, chatter_at=None):
    """Rows of (time, ENV, DATA) over the bench's ramp for a comparator with the given trip points."""
    start, top, end = comparator.ramp_times()
    low, high = comparator.REF - comparator.SPAN, comparator.REF + comparator.SPAN
    rows, state = [], 0.0
    count = int(end / step_us) + 1
    for k in range(count):
        t = k * step_us
        if t <= start:
            env = low
        elif t <= top:
            env = low + (high - low) * (t - start) / (top - start)
        else:
            env = high - (high - low) * (t - top) / (end - top)
        difference = (env - comparator.REF) * 1e3
        if state == 0.0 and difference > rise_mv and t > start:
            state = supply
        elif state == supply and difference < fall_mv and t > top:
            state = 0.0
        data = state
        if chatter_at is not None and abs(t - chatter_at) < 0.6:
            data = supply - state
        rows.append((t * 1e-6, env, data))
    return rows


def test_trip_points_at_the_edge_of_the_ramp():
    inside = comparator.offset_figures(ramp_rows(59.0, -59.0), 1.0)
    assert inside["trip_rise_mv"] == pytest.approx(59.0, abs=0.1)
    assert inside["trip_fall_mv"] == pytest.approx(-59.0, abs=0.1)
    with pytest.raises(methods.NoFigure, match="DATA did not rise"):
        comparator.offset_figures(ramp_rows(61.0, -20.0), 1.0)
    with pytest.raises(methods.NoFigure, match="DATA did not fall"):
        comparator.offset_figures(ramp_rows(20.0, -61.0), 1.0)


def test_chatter_on_a_ramp_gives_no_figure():
    start, top, _ = comparator.ramp_times()
    with pytest.raises(methods.NoFigure, match="should rise once"):
        comparator.offset_figures(ramp_rows(20.0, -20.0, chatter_at=(start + top) / 2 + 250.0), 1.0)


def test_garbled_or_short_samples_are_refused():
    rows = ramp_rows(20.0, -20.0)
    with pytest.raises(methods.Unreadable, match="not \\(time, ENV, DATA\\)"):
        comparator.offset_figures([row[:2] for row in rows], 1.0)
    with pytest.raises(methods.Unreadable, match="before the ramp"):
        comparator.offset_figures(rows[: len(rows) // 2], 1.0)
    with pytest.raises(methods.Unreadable, match="not \\(time, ENV, DATA, supply current"):
        comparator.step_figures(rows, 1.0)


def test_largest_charge_keeps_the_excursion_and_its_sign():
    times = [k * 0.01e-6 for k in range(1001)]
    # 2 nA out for 3 us, then 1 nA back for 7 us: the excursion is 6 fC, the net 1 fC back
    out_and_back = [-2e-9 if t < 3e-6 else 1e-9 for t in times]
    assert comparator.largest_charge(times, out_and_back, 0, 10e-6) * 1e15 == pytest.approx(-6.0, abs=0.02)
    back_and_out = [2e-9 if t < 3e-6 else -1e-9 for t in times]
    assert comparator.largest_charge(times, back_and_out, 0, 10e-6) * 1e15 == pytest.approx(6.0, abs=0.02)
    assert comparator.largest_charge(times, out_and_back, 20e-6, 30e-6) == 0.0
