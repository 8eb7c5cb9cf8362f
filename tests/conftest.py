import pytest

from gwarn import views
from gwarn.tech import RuleError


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
