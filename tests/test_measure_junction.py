import math
import re
import subprocess

import pytest

from measure import junction


def output(current=lambda v: 3e-23 * (math.exp(v / 0.0217) - 1), capacitance=lambda v: 4e-16 + 1e-16 * v):
    lines = []
    for bias in junction.BIASES:
        lines.append(f"bias {bias:.4f} current {current(bias):.6e}")
        lines.append(f"bias {bias:.4f} capacitance {capacitance(bias):.6e}")
    return "\n".join(lines) + "\n"


def test_fit_recovers_a_shockley_law():
    rows = junction.parse(output())
    saturation, slope = junction.fit(rows)
    assert saturation == pytest.approx(3e-23, rel=1e-3)
    assert slope == pytest.approx(0.0217, rel=1e-4)
    assert junction.zero_bias(rows) == pytest.approx(4e-16)


def test_fit_ignores_the_floor_below_its_range():
    # the card's floor of 2^-23 A in forward bias lies far below FIT_LOW
    rows = junction.parse(output(current=lambda v: 2 ** -23 if 0.6 < v < 0.8 else 3e-23 * math.exp(v / 0.0217)))
    assert junction.fit(rows)[1] == pytest.approx(0.0217, rel=1e-4)


def test_fit_refuses_a_bent_characteristic():
    bent = lambda v: 3e-23 * math.exp(v / 0.0217) * (1.25 if v > 0.95 else 1.0)
    with pytest.raises(RuntimeError, match="off its exponential fit"):
        junction.fit(junction.parse(output(current=bent)))


def test_fit_needs_three_points():
    with pytest.raises(RuntimeError, match="biases give a current"):
        junction.fit(junction.parse(output(current=lambda v: 1e-12)))


def test_subcircuit_carries_the_fit():
    text = junction.subcircuit(junction.parse(output()))
    assert ".subckt study_tub pwell deep ground area=1" in text
    saturation = float(re.search(r"Bjunction pwell sense i = area \* (\S+) ", text).group(1))
    assert saturation == pytest.approx(3e-23, rel=1e-3)
    assert "Cjunction pwell deep {area * 4.000000e-16}" in text


@pytest.mark.parametrize("text, words", [
    (output().replace("bias 0.0000 capacitance", "bias 0.0000 capacitanze"), "no current or capacitance at 0.00 V"),
    (output().replace("current 0.000000e+00", "current 0.0O0000e+00", 1), "printed"),
    (output() + "bias 0.5000 current 1e-20\n", "twice"),
    ("\n".join(output().splitlines()[:40]), "no current or capacitance"),
    (output(capacitance=lambda v: -1e-16 if v > 1 else 4e-16), "gives"),
])
def test_bad_junction_output_fails(text, words):
    with pytest.raises(RuntimeError, match=words):
        junction.parse(text)


def test_well_current_to_ground_against_the_fitted_law(tmp_path):
    # a reverse-biased well loses I0 to ground; a forward-biased one draws I0 (exp(-V / a) - 1) from it
    text = junction.well_subcircuit(junction.parse(output()))
    deck = tmp_path / "deck.spice"
    deck.write_text("\n".join([
        "* well subcircuit", text, "Vw w 0 1.0", "Xw w 0 study_well area=100", ".control",
        "op", 'echo "reverse = $&i(v.xw.vsense)"', "alter vw dc=-0.4", "op",
        'echo "forward = $&i(v.xw.vsense)"', ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = dict(re.findall(r"^(reverse|forward) = (\S+)$", done.stdout, re.MULTILINE))
    assert float(found["reverse"]) == pytest.approx(100 * 3e-23, rel=2e-3)
    assert float(found["forward"]) == pytest.approx(-100 * 3e-23 * (math.exp(0.4 / 0.0217) - 1), rel=2e-2)
