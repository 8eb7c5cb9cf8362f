import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import resistance  # noqa: E402

PIECES = (ROOT / "tests" / "cases" / "resistance_pieces.spice").read_text()


def body(text):
    return [line for line in resistance.cell_lines(text) if line and not line.startswith("*")]


def test_each_resistor_in_the_first_group_that_claims_it():
    assert resistance.groups(PIECES) == {
        "Rw0": "gates", "Rw1": "diffusions", "Rw2": "rf", "Rw3": "rf", "Rw4": "out_gnd",
        "Rw5": "diffusions", "Rw6": "rf", "Rw7": "other", "Rw8": "diffusions", "Rw9": "out_gnd",
        "Rw10": "out_gnd"}


def test_the_auxiliary_diode_is_no_main_diode():
    # X2 has a terminal on px, so its gate resistor on OUT counts with OUT and not with the gates
    edited = PIECES.replace("X2 OUT__t1 OUT__t2 px__t1", "X2 OUT__t1 OUT__t2 o1__t9")
    assert resistance.groups(PIECES)["Rw4"] == "out_gnd"
    assert resistance.groups(edited)["Rw4"] == "gates"


def test_kept_group_stays_and_the_rest_merge_into_named_pieces():
    lines = body(resistance.kept(PIECES, {"gates"}))
    assert [line for line in lines if line.startswith("R")] == ["Rw0 p1 p1__t2 100"]
    assert "X1 p1 p1__t2 o1 p1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.3" in lines
    assert "X3 RF p1 sky130_fd_pr__cap_mim_m3_1 l=12 w=12" in lines
    assert "Cw0 p1 OUT 5e-15" in lines
    assert "Cw2 aux GND 2e-15" in lines
    # a capacitor whose two pieces merged holds nothing
    assert not any(line.startswith("Cw1") for line in lines)


def test_no_resistor_leaves_every_net_whole():
    lines = body(resistance.kept(PIECES, set()))
    assert not any(line.startswith("R") for line in lines)
    nodes = [word for line in lines for word in line.split()[1:] if "=" not in word and not word.startswith("sky130")]
    assert nodes and not any("__" in node for node in nodes)


def test_every_group_kept_is_the_netlist_itself():
    assert body(resistance.kept(PIECES, set(resistance.GROUPS))) == body(PIECES)


@pytest.mark.parametrize("text, words", [
    (PIECES.replace(".ends rectifier", ""), "no whole subcircuit"),
    (PIECES.replace("Rw8 p1__t3 p1__t1 20", "Rw8 p1__t3 p1__t1"), "not NAME A B VALUE"),
    ("\n".join(line for line in PIECES.splitlines() if not line.startswith("Rw")) + "\n", "no wiring resistor"),
    (PIECES.replace("X1 p1__t1 p1__t2 o1__t1 p1__t3", "X1 p1__t1 p1__t2 o1__t1"), "has 3 nets, not 4"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(resistance.Unreadable, match=words):
        resistance.kept(text, {"gates"})


def test_page_takes_each_loss_against_no_resistor():
    found = {case: {"pin_dbm": -14.0, "minutes": 1.0} for case in resistance.CASES}
    found["all"] = {"pin_dbm": -12.5, "minutes": 9.0}
    found["gates"] = {"error": "no crossing", "minutes": 2.0}
    text = resistance.page(found, {"all": 9}, "ss_cold", 4, 10.0)
    rows = text.split("   * - ")
    assert any(row.startswith("all\n") and "-12.50" in row and "     - 1.50\n" in row for row in rows)
    assert any(row.startswith("gates\n") and "no figure (no crossing)" in row for row in rows)


# the power in each resistor from a run's node voltages
DIVIDER = """* a divider standing in for the rectifier, a test input of tests/test_resistance.py
.subckt rectifier RF OUT GND
Rw0 RF n1 1000
Rw1 n1 GND 1000
Rw2 OUT GND 1000
.ends rectifier
"""


@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    (folder / "divider.spice").write_text(DIVIDER)
    (folder / "header.spice").write_text("* no models\n")
    deck = resistance.dissipation_deck(folder / "divider.spice", folder / "header.spice", 0.8)
    resistance.runs.run("\n".join(deck), folder / "run")
    return folder / "run" / "dissipation.raw"


def test_dissipation_against_a_hand_calculation(divider_run):
    found = resistance.dissipated(DIVIDER, resistance.read_raw(divider_run))
    # half the 0.8 V sine across each of the divider's halves, and about 1.0 V held on OUT
    assert found["Rw0"] == pytest.approx(0.4 ** 2 / 2 / 1000, rel=0.01)
    assert found["Rw1"] == pytest.approx(0.4 ** 2 / 2 / 1000, rel=0.01)
    assert found["Rw2"] == pytest.approx(1.0 / 1000, rel=0.01)


def test_dissipation_of_a_node_the_run_did_not_save_fails(divider_run):
    with pytest.raises(resistance.Unreadable, match="saved no voltage of n9"):
        resistance.dissipated(DIVIDER.replace("Rw1 n1 GND", "Rw1 n9 GND"), resistance.read_raw(divider_run))


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("Values:", "Numbers:"), "no ascii raw file"),
    (lambda text: text.rsplit("\n", 3)[0] + "\n", "numbers, not"),
    (lambda text: text[:text.index("Values:")] + "Values:\n" + text[text.index("Values:") + 8:].replace("e", "x", 1),
     "could not convert"),
])
def test_garbled_raw_fails(divider_run, tmp_path, edit, words):
    path = tmp_path / "garbled.raw"
    path.write_text(edit(divider_run.read_text()))
    with pytest.raises(resistance.Unreadable, match=words):
        resistance.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(resistance.Unreadable, match="cannot read"):
        resistance.read_raw(tmp_path / "missing.raw")
