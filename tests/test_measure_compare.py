import pytest

from measure import compare, methods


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
    assert word in compare.verdict(figure, short, long_form)[1]


def test_difference_in_percent_of_the_long_form():
    assert compare.difference("startup_us", 92.12, 89.79) == pytest.approx(2.595, abs=1e-3)
    assert compare.difference("ripple_mv", 15.0, 20.0) == pytest.approx(-25.0)


@pytest.mark.parametrize("figure, long_form", [("area_um2", 1.0), ("startup_us", 0.0), ("ripple_mv", -1.0)])
def test_difference_refuses_what_it_cannot_judge(figure, long_form):
    with pytest.raises(methods.NoFigure):
        compare.difference(figure, 1.0, long_form)


