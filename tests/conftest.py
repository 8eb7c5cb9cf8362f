import math

import pytest

from gwarn import views
from gwarn.tech import RuleError
from measure import methods


@pytest.fixture
def refused(tmp_path):
    """Draw a cell that must be refused, with every word named and no file written."""
    def check(generator, entry, words):
        with pytest.raises(RuleError) as error:
            views.save(tmp_path, *generator(*entry))
        for word in words:
            assert word in str(error.value)
        assert not any(tmp_path.iterdir())
    return check


@pytest.fixture
def synthetic():
    """Steps of an amplitude staircase from levels and currents, the conductance rising with the current."""
    def steps(levels, currents, conductance=1e-4, capacitance=0.4e-12):
        omega = 2 * math.pi * methods.FREQUENCY
        return [{"amplitude": a, "current": i, "before": i, "junction": 0.01 * i,
                 "admittance": complex(conductance * (1 + 10 * max(i, 0) / 1e-4), omega * capacitance),
                 "settled": True} for a, i in zip(levels, currents)]
    return steps
