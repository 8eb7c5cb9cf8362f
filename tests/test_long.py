import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import long  # noqa: E402
from measure import methods  # noqa: E402


def test_level_for_interpolates_on_log_voltage_in_either_order():
    # ln(1 / 0.9) / ln(1.1 / 0.9) of the way from -15 to -14 dBm
    expected = -15 + math.log(1 / 0.9) / math.log(1.1 / 0.9)
    levels, means = [-15.0, -14.0, -13.5], [0.9, 1.1, 1.3]
    assert long.level_for(levels, means) == pytest.approx(expected)
    assert long.level_for(levels[::-1], means[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("means", [[1.01, 1.1, 1.2], [0.8, 0.9, 0.99]])
def test_level_for_refuses_an_unbracketed_output(means):
    with pytest.raises(methods.NoFigure, match="not bracketed"):
        long.level_for([-15.0, -14.5, -14.0], means)


def test_missing_netlist_fails_with_no_page(tmp_path):
    out = tmp_path / "long.rst"
    assert long.main(["--netlist", str(tmp_path / "none.spice"), "--corners", "tt", "--parts", "magic",
                      "--runs", str(tmp_path / "runs"), str(out)]) == 1
    assert not out.exists()


def test_page_of_a_run_with_misses():
    """Every table of the page from a run in which some jobs gave no figure."""
    found = {"minutes": 1.0}
    for corner in ("tt", "ss_cold"):
        found[f"sens_{corner}"] = {"pin_dbm": -14.2, "eff_pct": 5.3, "minutes": 3.0}
        found[f"sens_long_{corner}"] = {"pin_dbm": -14.1, "minutes": 9.0}
        found[f"startup_{corner}"] = {"method_us": 97.0, "transient_us": 95.0, "minutes": 30.0}
        found[f"ripple_{corner}"] = {"ripple_mv": 21.0, "vout_max_v": 1.66, "minutes": 6.0}
        found[f"ripple_long_{corner}"] = {"error": "ngspice stopped", "minutes": 2.0}
        for part in ("sens", "startup", "ripple"):
            found[f"magic_{part}_{corner}"] = dict(found[f"{part}_{corner}"])
    found["magic_startup_tt"] = {"error": "the net charging current is -1e-07 A at 0.4 V", "minutes": 1.0}
    found["budget_+0"] = {"added_ff": 0, "pin_dbm": -14.0, "minutes": 4.0}
    found["budget_+10"] = {"added_ff": 10, "pin_dbm": -13.8, "minutes": 4.0}
    tub = long.tubs.Tub((6.885, 39.927), 60.2154, 31.05, "GND", "OUT")
    text = long.page(found, [tub], ["tt", "ss_cold"], 4, 60.0)
    assert "no figure (ngspice stopped)" in text and "no comparison" in text
    assert "   * - +10\n     - -13.800\n     - +0.200" in text
    assert "   * - -30\n     - no figure (not run)" in text
    assert "+0.200 dB against the sens short form's -14.200 dBm, within the 0.5 dB" in text
    assert "     - 7.23" in text
    assert "no figure (the net charging current" in text
