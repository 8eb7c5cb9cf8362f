import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import long  # noqa: E402
from measure import methods  # noqa: E402
from study import junction  # noqa: E402

STANDIN = (ROOT / "tests" / "cases" / "extracted_standin.spice").read_text()
DESIGN = {"stages": 2, "width_um": 40.0, "auxiliary_stage": True, "auxiliary_width_um": 5.0}
RATIOS = {"pw": 0.1, "ps": 0.1, "nw": 0.1}


def rows(saturation=1e-14, slope=0.026, capacitance=1e-15):
    return [(bias, saturation * (math.exp(bias / slope) - 1), capacitance) for bias in junction.BIASES]


@pytest.mark.parametrize("figure, short, long_form, word", [
    ("pin_dbm", -14.0, -13.49, "beyond"),
    ("pin_dbm", -14.0, -13.51, "within"),
    ("pin_dbm", -13.49, -14.0, "safe"),
    ("startup_us", 94.9, 100.0, "beyond"),
    ("startup_us", 95.1, 100.0, "within"),
    ("startup_us", 100.0, 94.9, "safe"),
    ("ripple_mv", 8.9, 10.0, "beyond"),
    ("ripple_mv", 9.1, 10.0, "within"),
    ("ripple_mv", 10.0, 8.9, "safe"),
    ("vout_max_v", 1.789, 1.8, "beyond"),
    ("vout_max_v", 1.791, 1.8, "within"),
    ("vout_max_v", 1.8, 1.789, "safe"),
])
def test_verdict_just_past_each_tolerance(figure, short, long_form, word):
    assert word in long.verdict(figure, short, long_form)[1]


def test_difference_in_percent_of_the_long_form():
    assert long.difference("startup_us", 92.12, 89.79) == pytest.approx(2.595, abs=1e-3)
    assert long.difference("ripple_mv", 15.0, 20.0) == pytest.approx(-25.0)


@pytest.mark.parametrize("figure, long_form", [("area_um2", 1.0), ("startup_us", 0.0), ("ripple_mv", -1.0)])
def test_difference_refuses_what_it_cannot_judge(figure, long_form):
    with pytest.raises(methods.NoFigure):
        long.difference(figure, 1.0, long_form)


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


def test_tubs_follow_the_layout_ties():
    assert long.tubs(DESIGN) == [("A1", "GND", "OUT", 40.0), ("B1", "p1", "OUT", 40.0), ("A2", "o1", "OUT", 40.0),
                                 ("B2", "p2", "aux", 40.0), ("AX", "OUT", "aux", 5.0), ("BX", "px", "aux", 5.0)]
    plain = long.tubs({"stages": 3, "width_um": 20.0})
    assert [tub[:3] for tub in plain[-2:]] == [("A3", "o2", "OUT"), ("B3", "p3", "OUT")]


def added(text):
    return {match[0]: (match[1], match[2], float(match[3]), float(match[4])) for match in
            re.findall(r"^XJ(\w+) (\S+) (\S+) GND added_tub area=(\S+) cap=(\S+)$", text, re.MULTILINE)}


def test_with_junctions_adds_only_the_missing_capacitance():
    text, table = long.with_junctions(STANDIN, DESIGN, 0.3, rows(), RATIOS)
    tubs = added(text)
    assert sorted(tubs) == ["A1", "A2", "AX", "B1", "B2", "BX"]
    area = tubs["B1"][2]
    # the study's 1 fF per um2 on the tub, less Magic's 12 fF from p1 to OUT
    assert tubs["B1"][3] == pytest.approx((area - 12) * 1e-15, rel=1e-5)
    assert tubs["A2"][3] == pytest.approx((area - 5) * 1e-15, rel=1e-5)
    # a pair that holds GND gets the whole tub; Magic's 1 pF from p2 to aux leaves nothing to add
    assert tubs["A1"][3] == pytest.approx(area * 1e-15, rel=1e-5)
    assert tubs["B2"][3] == 0
    assert tubs["B2"][:2] == ("p2", "aux") and tubs["AX"][:2] == ("OUT", "aux")
    assert len(re.findall(r"^XD\w+ GND (OUT|aux) sky130_fd_pr__model__parasitic__diode_ps2dn ", text,
                          re.MULTILINE)) == 6
    assert text.index(".subckt added_tub") < text.index(".subckt rectifier") < text.index("XJA1") < \
        text.index(".ends rectifier")
    assert [row[0] for row in table] == ["A1", "B1", "A2", "B2", "AX", "BX"]


@pytest.mark.parametrize("text, words", [
    (STANDIN.replace("aux", "aug"), "no net aux"),
    (STANDIN.replace(".ends rectifier", ""), "no .ends"),
    (STANDIN.replace("Cw1 OUT p1 1.2e-14", "Cw1 OUT p1 1.2x"), "not a number"),
])
def test_with_junctions_refuses_a_netlist_it_cannot_place_tubs_in(text, words):
    with pytest.raises(ValueError, match=words):
        long.with_junctions(text, DESIGN, 0.3, rows(), RATIOS)


def test_added_tub_against_the_fitted_law(tmp_path):
    # 0.5 V forward draws area I0 (exp(V / a) - 1) to ground, and 1 MHz sees cap, whatever the area
    text = junction.added_subcircuit(rows())
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([
        "* added tub", text, "Vp p 0 dc 0.5 ac 1", "Xt p 0 0 added_tub area=100 cap=20f", ".control", "op",
        'echo "forward = $&i(v.xt.vsense)"', "alter vp dc=-1", "ac lin 1 1meg 1meg",
        f"let capacitance = imag(-i(vp)) / {2 * math.pi * 1e6:.10g}", 'echo "capacitance = $&capacitance"',
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^(forward|capacitance) = (\S+)$", done.stdout, re.MULTILINE))
    assert float(found["forward"]) == pytest.approx(100 * 1e-14 * (math.exp(0.5 / 0.026) - 1), rel=2e-2)
    assert float(found["capacitance"]) == pytest.approx(20e-15, rel=1e-3)


def test_missing_netlist_fails_with_no_page(tmp_path):
    out = tmp_path / "long.rst"
    assert long.main(["--netlist", str(tmp_path / "none.spice"), "--corners", "tt", "--parts", "junction",
                      "--runs", str(tmp_path / "runs"), str(out)]) == 1
    assert not out.exists()
