import math

import pytest

from measure import methods
from study import chosen, variants


def row(corner, stages, pin, start, width=40, length=0.3):
    return {"corner": corner, "stages": str(stages), "width_um": str(width), "length_um": str(length),
            "pin_fixed_dbm": pin, "startup_fixed_us": start}


def three(stages, pins, starts, **size):
    return [row(corner, stages, pin, start, **size) for corner, pin, start in zip(chosen.CORNERS, pins, starts)]


@pytest.mark.parametrize("order", [1, -1])
def test_choice_by_worst_corner_startup_in_either_order(order):
    rows = three(2, ["-14", "-15", "-15"], ["90", "70", "60"]) + three(3, ["-15", "-15", "-15"], ["120", "80", "70"])
    assert chosen.choose(rows[::order]) == (2, 40.0, 0.3)


def test_choice_counts_a_row_just_past_either_limit_as_missed():
    fast = three(2, ["-11.99", "-15", "-15"], ["60", "60", "60"])
    slow = three(3, ["-12.0", "-15", "-15"], ["200.0", "80", "70"])
    assert chosen.choose(fast + slow) == (3, 40.0, 0.3)
    late = three(4, ["-13", "-15", "-15"], ["200.01", "80", "70"])
    assert chosen.choose(fast + late) in ((2, 40.0, 0.3), (4, 40.0, 0.3))
    assert chosen.choose(fast + late + slow) == (3, 40.0, 0.3)


def test_choice_skips_a_point_without_every_corner():
    rows = three(2, ["-15"] * 3, ["60"] * 3)[:2] + three(3, ["-14"] * 3, ["150"] * 3)
    assert chosen.choose(rows) == (3, 40.0, 0.3)
    with pytest.raises(methods.NoFigure):
        chosen.choose(three(2, ["-15"] * 3, ["60"] * 3)[1:])


def test_choice_refuses_a_garbled_figure():
    with pytest.raises(methods.Unreadable):
        chosen.choose(three(2, ["-15", "-1S", "-15"], ["60"] * 3))


def test_output_units_from_the_feedthrough_hand_figure():
    # hand: 2 A Cf / (Cf + C) = 25 mV with A 1.0 V, Cf 50 fF gives C = 50 (80 - 1) = 3950 fF
    assert chosen.output_units(50.0, 1.0, 3950.0 - 0.1, 258.68) == 2
    assert chosen.output_units(50.0, 1.0, 3950.0, 258.68) == 0
    assert chosen.output_units(50.0, 1.0, 3950.0 - 3 * 258.68, 258.68) == 4


def test_load_efficiency_hand_figure():
    # hand: 1.6 V into 500 kohm is 5.12 uW; -12 dBm is 63.096 uW, so 8.115 %
    assert chosen.load_efficiency_pct(1.6) == pytest.approx(8.1146, abs=1e-3)
    for bad in (None, 0.0, -1.6):
        with pytest.raises(methods.NoFigure):
            chosen.load_efficiency_pct(bad)


def test_best_variant_in_either_order():
    rows = [{"kind": "pfet", "corner": "ss_cold", "pin_dbm": -15.0, "stages": 2},
            {"kind": "pfet", "corner": "ss_cold", "pin_dbm": -16.0, "stages": 3},
            {"kind": "pfet", "corner": "ff_hot", "pin_dbm": -19.0, "stages": 4},
            {"kind": "substrate", "corner": "ss_cold", "pin_dbm": -17.0, "stages": 5}]
    assert variants.best(rows, "pfet")["stages"] == 3
    assert variants.best(rows[::-1], "pfet")["stages"] == 3
    with pytest.raises(methods.NoFigure):
        variants.best(rows, "compensated")


def test_budget_takes_the_chosen_point_and_refuses_a_missing_or_garbled_file(tmp_path):
    from study import budget

    path = tmp_path / "chosen.toml"
    path.write_text('stages = 3\nwidth_um = 20\nlength_um = 0.3\nauxiliary_stage = false\n')
    assert budget.chosen_point(path) == (3, 20.0, 0.3, "isolated")
    path.write_text('stages = 2\nwidth_um = 40\nlength_um = 0.3\nauxiliary_stage = true\n')
    assert budget.chosen_point(path) == (2, 40.0, 0.3, "auxiliary")
    for text in ('stages = 2\nwidth_um = 40\n', 'stages = 2\nwidth_um = "forty"\nlength_um = 0.3\n'
                 'auxiliary_stage = true\n', 'stages = = 2\n'):
        path.write_text(text)
        with pytest.raises(SystemExit):
            budget.chosen_point(path)
    with pytest.raises(SystemExit):
        budget.chosen_point(tmp_path / "absent.toml")


def test_chosen_page_refuses_a_design_without_every_corner(tmp_path):
    from study import report

    path = tmp_path / "chosen.toml"
    path.write_text("stages = 2\n[corner.ss_cold]\npin_dbm = -14.0\n[corner.tt]\npin_dbm = -14.5\n")
    with pytest.raises(SystemExit, match="ff_hot"):
        report.chosen_page(path, tmp_path / "chosen.rst")
    assert not (tmp_path / "chosen.rst").exists()
