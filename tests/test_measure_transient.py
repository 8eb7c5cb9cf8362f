import pathlib
import re

import pytest

from measure import methods, runs, transient

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = CASES / "standin_header.spice"
NETWORK = methods.held("L", 94.13e-9, 96.6e-15)
START = {"out": 1.64, "xrect.o1": 0.82, "xrect.aux": 2.47}


def test_ripple_deck_starts_its_nets_without_uic():
    lines = transient.ripple_deck(CASES / "ripple_inside.spice", "rectifier", HEADER, NETWORK, 5.0, start=START)
    assert [line for line in lines if line.startswith(".ic")] == [
        ".ic v(out)=1.64", ".ic v(xrect.o1)=0.82", ".ic v(xrect.aux)=2.47"]
    tran = next(line for line in lines if line.startswith("tran "))
    assert "uic" not in tran and tran.split()[-1] == f"{runs.MAX_STEP:.9e}"
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    assert saved == ["v(out)", "v(rf)", "v(xrect.o1)", "v(xrect.aux)"]
    assert "meas tran auxend avg v(xrect.aux) from=4.769585253e-06 to=5.000000000e-06" in lines
    plain = transient.ripple_deck(CASES / "ripple_inside.spice", "rectifier", HEADER, NETWORK, 5.0)
    assert not any(line.startswith(".ic") or "end avg" in line for line in plain)


def standin(monkeypatch, drifts, stop=None, missing=None):
    """Replace the run by one whose output moves drifts[k] mV over the last 2 us of run k, and
    whose nets end 1 mV above where they started; return the decks it was given."""
    decks = []

    def run(deck, folder):
        decks.append(deck)
        drift = drifts[len(decks) - 1]
        started = {net: float(value) for net, value in re.findall(r"^\.ic v\((\S+)\)=(\S+)$", deck, re.MULTILINE)}
        late = started.get("out", 1.6) + 1e-3
        found = {"top": late + 0.0105, "bottom": late - 0.0105, "late": late, "early": late - drift * 1e-3,
                 "rftop": 0.9, "rfbottom": -0.9, "peak": late + 0.011}
        found.update({transient.end_name(net): value + 1e-3 for net, value in started.items()})
        found.pop(missing, None)
        return stop, "".join(f"{key} = {value:.9e}\n" for key, value in found.items())

    monkeypatch.setattr(runs, "run", run)
    return decks


def continued(tmp_path, count=3, start=START):
    return transient.continued_run(CASES / "ripple_inside.spice", "rectifier", HEADER, NETWORK, tmp_path, 5.0, start,
                                   count=count)


def test_continued_run_that_settles_at_once(monkeypatch, tmp_path):
    decks = standin(monkeypatch, [1.99])
    found = continued(tmp_path)
    assert found["runs"] == 1 and len(decks) == 1
    assert found["drift_mv"] == pytest.approx(1.99)
    assert (found["top"] - found["bottom"]) * 1e3 == pytest.approx(21.0)


def test_continued_run_goes_on_from_where_the_last_ended(monkeypatch, tmp_path):
    decks = standin(monkeypatch, [2.01, 1.99])
    found = continued(tmp_path)
    assert found["runs"] == 2
    assert ".ic v(out)=1.641" in decks[1] and ".ic v(xrect.o1)=0.821" in decks[1] and ".ic v(xrect.aux)=2.471" in decks[1]
    assert found["late"] == pytest.approx(1.642)


def test_continued_run_refused_when_the_last_run_still_drifts(monkeypatch, tmp_path):
    decks = standin(monkeypatch, [5.0, 3.0, 2.01])
    with pytest.raises(methods.NoFigure, match="moved 2.01 mV over the last 2 us of the last of 3 runs"):
        continued(tmp_path)
    assert len(decks) == 3
    standin(monkeypatch, [5.0, 3.0, 1.99])
    assert continued(tmp_path)["runs"] == 3


@pytest.mark.parametrize("count, start", [(0, START), (3, {})])
def test_continued_run_needs_a_start_and_a_run(monkeypatch, tmp_path, count, start):
    decks = standin(monkeypatch, [1.0])
    with pytest.raises(methods.NoFigure, match="needs a voltage to start at and a run"):
        continued(tmp_path, count, start)
    assert not decks


def test_continued_run_refuses_a_run_that_stopped_or_printed_no_end(monkeypatch, tmp_path):
    standin(monkeypatch, [1.0], stop=1e-6)
    with pytest.raises(runs.RunFailed, match="stopped"):
        continued(tmp_path)
    standin(monkeypatch, [1.0], missing="auxend")
    with pytest.raises(methods.Unreadable, match="auxend 0 times"):
        continued(tmp_path)


def test_settled_run_refuses_a_drift_just_past_the_limit(monkeypatch, tmp_path):
    for drift, refused in ((1.99, False), (2.01, True)):
        standin(monkeypatch, [drift])
        if refused:
            with pytest.raises(methods.NoFigure, match="moved 2.01 mV"):
                transient.settled_run(CASES / "ripple_inside.spice", "rectifier", HEADER, NETWORK, tmp_path, 5.0)
        else:
            transient.settled_run(CASES / "ripple_inside.spice", "rectifier", HEADER, NETWORK, tmp_path, 5.0)

