import cmath
import math
import pathlib

import pytest

from measure import methods

CASES = pathlib.Path(__file__).parent / "cases"
F = methods.FREQUENCY
T = 1 / F


def sampled(function, cycles=10, per_cycle=64, start=3.7e-9):
    times = [start + k * T / per_cycle for k in range(cycles * per_cycle + 1)]
    return times, [function(t) for t in times]


def write_samples(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


# whole-cycle mean and fundamental
def test_average_of_offset_sinusoid():
    times, values = sampled(lambda t: 2e-6 + 80e-6 * math.sin(2 * math.pi * F * t + 0.3))
    assert methods.average(times, values) == pytest.approx(2e-6, abs=1e-12)


def test_average_over_part_cycle_fails():
    times, values = sampled(lambda t: 1.0, cycles=1, per_cycle=32)
    with pytest.raises(methods.Unreadable, match="cycles"):
        methods.average(times[:-2], values[:-2])


def test_fundamental_of_known_sinusoid():
    times, values = sampled(lambda t: 0.2 + 0.7 * math.cos(2 * math.pi * F * t + 0.5)
                            + 0.1 * math.cos(4 * math.pi * F * t))
    phasor = methods.fundamental(times, values)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-4)
    assert cmath.phase(phasor) == pytest.approx(0.5, abs=1e-4)


def known_load(sign=1.0):
    """A pin of 0.7 V driving 10 kohm in parallel with 0.4 pF."""
    omega = 2 * math.pi * F
    g, c = 1e-4, 0.4e-12
    times, voltage = sampled(lambda t: 0.7 * math.sin(omega * t))
    _, current = sampled(lambda t: sign * 0.7 * (g * math.sin(omega * t) + omega * c * math.cos(omega * t)))
    return times, voltage, current, complex(g, omega * c)


def test_admittance_of_known_load():
    times, voltage, current, expected = known_load()
    found = methods.admittance(times, voltage, current)
    assert found.real == pytest.approx(expected.real, rel=1e-3)
    assert found.imag == pytest.approx(expected.imag, rel=1e-3)


def test_reversed_current_is_refused():
    times, voltage, current, _ = known_load(sign=-1.0)
    with pytest.raises(methods.NoFigure, match="absorbs -"):
        methods.admittance(times, voltage, current)


# sensitivity bracket
LEVELS = [0.60, 0.62, 0.64, 0.66, 0.68]


def test_bracket_interpolates_on_log_current():
    index, level, share = methods.crossing(LEVELS, [0.1e-6, 0.5e-6, 1e-6, 4e-6, 9e-6])
    assert index == 2
    assert share == pytest.approx(0.5)
    assert level == pytest.approx(0.65)


def test_bracket_through_zero_interpolates_on_current():
    _, level, _ = methods.crossing(LEVELS[:2], [-1e-6, 3e-6])
    assert level == pytest.approx(0.615)


def test_bracket_missed_by_one_step_above():
    with pytest.raises(methods.NoFigure, match="highest level gives 1.99e-06"):
        methods.crossing(LEVELS, [0.1e-6, 0.5e-6, 1e-6, 1.5e-6, 1.99e-6])


def test_bracket_missed_by_one_step_below():
    with pytest.raises(methods.NoFigure, match="lowest level already"):
        methods.crossing(LEVELS, [2.0e-6, 3e-6, 4e-6, 5e-6, 6e-6])


def test_bracket_just_inside_either_end():
    assert methods.crossing(LEVELS, [0.1e-6, 0.5e-6, 1e-6, 1.5e-6, 2.0e-6])[0] == 3
    assert methods.crossing(LEVELS, [1.99e-6, 3e-6, 4e-6, 5e-6, 6e-6])[0] == 0


def test_falling_levels_are_refused():
    with pytest.raises(methods.NoFigure, match="do not rise"):
        methods.crossing(LEVELS[::-1], [0.1e-6, 0.5e-6, 1e-6, 4e-6, 9e-6])


def test_settling_in_both_orders():
    assert methods.settled(2.0e-6, 2.09e-6) and methods.settled(2.09e-6, 2.0e-6)
    assert not methods.settled(2.0e-6, 2.11e-6) and not methods.settled(2.11e-6, 2.0e-6)
    assert methods.settled(40e-6, 41.9e-6) and not methods.settled(40e-6, 42.2e-6)


# boost network
def test_network_for_20_kohm_against_hand_formula():
    g, q = 1 / 20e3, 20.0
    omega = 2 * math.pi * F
    # hand: 50 B^2 - B / Q + 50 G^2 - G = 0, X = B / (G^2 + B^2), R = X / Q
    b = (1 / q + math.sqrt(1 / q ** 2 + 200 * (g - 50 * g * g))) / 100
    x = b / (g * g + b * b)
    design = methods.network(g, 0.0, q=q)
    assert design["form"] == "L"
    assert design["inductor_h"] == pytest.approx(x / omega, rel=1e-9)
    assert design["inductor_h"] * 1e9 == pytest.approx(113.2, abs=0.1)
    assert design["shunt_f"] * 1e12 == pytest.approx(b / omega * 1e12, rel=1e-9)
    assert design["efficiency"] == pytest.approx(1 - x / q / 50, rel=1e-9)
    assert design["efficiency"] == pytest.approx(0.3821, abs=1e-4)
    assert methods.input_impedance(design, g, 0.0) == pytest.approx(complex(50, 0), abs=1e-6)


def test_pi_form_when_load_capacitance_is_too_large():
    omega = 2 * math.pi * F
    g, b = 1e-4, omega * 0.6e-12
    design = methods.network(g, b)
    assert design["form"] == "pi"
    assert design["shunt_f"] == 0 and design["source_shunt_f"] > 0
    assert methods.input_impedance(design, g, b) == pytest.approx(complex(50, 0), abs=1e-6)
    load = 1 / complex(g, b)
    assert design["efficiency"] == pytest.approx(load.real / (load.real + design["resistance_ohm"]))


def test_network_switches_form_at_the_shunt_value():
    g = 1e-4
    total = methods.network(g, 0.0)["shunt_f"] * 2 * math.pi * F
    assert methods.network(g, total * 0.999)["form"] == "L"
    assert methods.network(g, total * 1.001)["form"] == "pi"


def test_network_refuses_a_load_that_absorbs_nothing():
    with pytest.raises(methods.NoFigure, match="conductance"):
        methods.network(-1e-4, 1e-3)


# one network held over corners
@pytest.mark.parametrize("b_ff", [0.0, 600.0])
def test_matched_network_needs_absorbed_over_efficiency(b_ff):
    g, b = 1e-4, 2 * math.pi * F * b_ff * 1e-15
    design = methods.network(g, b)
    amplitude = 0.8
    absorbed = 0.5 * amplitude ** 2 * g
    assert methods.required_power(design, g, b, amplitude) == pytest.approx(absorbed / design["efficiency"],
                                                                            rel=1e-9)


def test_series_inductor_into_a_resistor_against_hand_figure():
    # hand: Vs = V (1 + G (50 + R + jX)); X = 2 pi 868 MHz 100 nH = 545.38 ohm, R = X / 20 = 27.27 ohm
    design = methods.held("L", 100e-9, 0.0)
    assert design["resistance_ohm"] == pytest.approx(27.269, abs=1e-3)
    vs = complex(1 + 77.269e-3, 545.38e-3)
    assert methods.required_power(design, 1e-3, 0.0, 1.0) == pytest.approx(abs(vs) ** 2 / 400, rel=1e-4)


@pytest.mark.parametrize("shift", [0.8, 1.25])
def test_detuned_network_needs_more_power_either_way(shift):
    omega = 2 * math.pi * F
    g, b = 1e-4, omega * 200e-15
    design = methods.network(g, b)
    tuned = methods.required_power(design, g, b, 0.8)
    held = methods.held(design["form"], design["inductor_h"], design["shunt_f"] + design["source_shunt_f"])
    assert methods.required_power(held, g, b, 0.8) == pytest.approx(tuned, rel=1e-9)
    assert methods.required_power(held, g, b * shift, 0.8) > tuned * 1.01


def test_held_pi_network_puts_its_capacitor_at_the_source():
    omega = 2 * math.pi * F
    g, b = 1e-4, omega * 0.6e-12
    design = methods.network(g, b)
    held = methods.held("pi", design["inductor_h"], design["source_shunt_f"])
    assert held["shunt_f"] == 0 and held["source_shunt_f"] == design["source_shunt_f"]
    assert methods.input_impedance(held, g, b) == pytest.approx(complex(50, 0), abs=1e-6)


@pytest.mark.parametrize("form, inductor, capacitor", [("T", 1e-7, 1e-12), ("L", 0.0, 1e-12),
                                                       ("pi", 1e-7, -1e-15)])
def test_held_network_refuses_what_is_no_network(form, inductor, capacitor):
    with pytest.raises(methods.NoFigure):
        methods.held(form, inductor, capacitor)


def test_required_power_refuses_a_load_that_absorbs_nothing():
    with pytest.raises(methods.NoFigure, match="conductance"):
        methods.required_power(methods.held("L", 1e-7, 0.0), 0.0, 1e-4, 0.8)


def test_available_power_level():
    assert methods.dbm(1e-3) == pytest.approx(0.0)
    assert methods.source_amplitude(-12) == pytest.approx(math.sqrt(400 * 10 ** -4.2))
    with pytest.raises(methods.NoFigure):
        methods.dbm(0.0)


# start-up (design review finding 2)
VOLTAGES = [k / 10 for k in range(11)]


def test_startup_with_constant_net_current_is_hand_time():
    currents = [5e-6 + v / 500e3 for v in VOLTAGES]
    assert methods.startup_time(VOLTAGES, currents) == pytest.approx(200e-6, rel=1e-12)


def test_startup_just_positive_at_last_step():
    currents = [6e-6 - 2e-6 * v + v / 500e3 for v in VOLTAGES]
    currents[-1] = 1.0 / 500e3 + 0.1e-6
    nets = [6e-6 - 2e-6 * v for v in VOLTAGES[:-1]] + [0.1e-6]
    hand = sum((1e-9 / nets[k - 1] + 1e-9 / nets[k]) / 2 * 0.1 for k in range(1, 11))
    assert methods.startup_time(VOLTAGES, currents) == pytest.approx(hand, rel=1e-12)
    assert hand == pytest.approx(690.3e-6, rel=1e-3)


def test_startup_negative_at_last_step_gives_no_figure():
    currents = [6e-6 - 2e-6 * v + v / 500e3 for v in VOLTAGES]
    currents[-1] = 1.9e-6
    with pytest.raises(methods.NoFigure, match="at 1 V"):
        methods.startup_time(VOLTAGES, currents)


def test_startup_zero_net_current_gives_no_figure():
    currents = [5e-6 + v / 500e3 for v in VOLTAGES]
    currents[4] = 0.4 / 500e3
    with pytest.raises(methods.NoFigure, match="at 0.4 V"):
        methods.startup_time(VOLTAGES, currents)


def test_startup_needs_six_steps_from_zero_to_one_volt():
    with pytest.raises(methods.NoFigure, match="fewer than 6"):
        methods.startup_time([0, 0.25, 0.5, 0.75, 1.0], [5e-6] * 5)
    with pytest.raises(methods.NoFigure, match="do not rise"):
        methods.startup_time(VOLTAGES[1:] + [1.1], [9e-6] * 11)


# ngspice samples
def test_samples_read(tmp_path):
    path = write_samples(tmp_path / "good.dat", [(k * 1e-12, 0.1 * k, -0.2 * k) for k in range(5)])
    rows = methods.read_samples(path, 2)
    assert len(rows) == 5 and rows[-1] == pytest.approx((4e-12, 0.4, -0.8))


@pytest.mark.parametrize("case, words", [
    ("samples_truncated.dat", "holds 2 words, not 3"),
    ("samples_garbled.dat", "not numbers"),
    ("samples_time_repeats.dat", "time does not rise"),
    ("samples_nan.dat", "not finite"),
])
def test_bad_samples_fail(case, words):
    with pytest.raises(methods.Unreadable, match=words):
        methods.read_samples(CASES / case, 2)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(methods.Unreadable, match="cannot read"):
        methods.read_samples(tmp_path / "absent.dat", 2)


def test_drift_of_the_crossing_in_both_orders():
    early = [0.1e-6, 0.5e-6, 1e-6, 4e-6, 9e-6]
    late = [0.1e-6, 0.5e-6, 1e-6, 3e-6, 9e-6]
    assert methods.drift_db(LEVELS, early, late) == pytest.approx(methods.drift_db(LEVELS, late, early))
    assert methods.drift_db(LEVELS, early, late) == pytest.approx(
        20 * math.log10((0.64 + 0.02 * math.log(2) / math.log(3)) / 0.65), rel=1e-9)
    assert methods.drift_db(LEVELS, early, early) == 0


def test_window_mean_interpolates_both_ends_of_the_window():
    # v = t sampled at whole seconds; its mean from 1.5 s to 3.25 s is (1.5 + 3.25) / 2
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert methods.window_mean(times, times, 1.5, 3.25) == pytest.approx(2.375, rel=1e-12)
    # a step between samples counts only its part inside the window
    steps = [0.0, 0.0, 1.0, 1.0, 1.0]
    assert methods.window_mean(times, steps, 0.5, 1.5) == pytest.approx(0.125, rel=1e-12)
