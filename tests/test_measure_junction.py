import math

import pytest

from measure import junction


def output(current=lambda v: 3e-23 * (math.exp(v / 0.0217) - 1), capacitance=lambda v: 4e-16 + 1e-16 * v):
    lines = []
    for bias in junction.BIASES:
        lines.append(f"bias {bias:.4f} current {current(bias):.6e}")
        lines.append(f"bias {bias:.4f} capacitance {capacitance(bias):.6e}")
    return "\n".join(lines) + "\n"


def test_rows_in_order_and_their_zero_bias():
    rows = junction.parse(output())
    assert [row[0] for row in rows] == junction.BIASES
    assert rows[-1][1] == pytest.approx(3e-23 * (math.exp(1.2 / 0.0217) - 1), rel=1e-6)
    assert junction.zero_bias(rows) == pytest.approx(4e-16)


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
