import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def extraction():
    spec = importlib.util.spec_from_file_location("extraction", ROOT / "benches" / "extraction.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pieces_of_a_net_add_up_in_either_order(extraction):
    found = extraction.capacitances((CASES / "extracted_pieces.spice").read_text())
    # 10 fF as GND RF and 6.4 fF as RF__t1 GND, the pair named in either order
    assert extraction.between(found, "RF", "GND") == pytest.approx(16.4)
    assert extraction.between(found, "GND", "RF") == pytest.approx(16.4)
    assert extraction.between(found, "p1", "RF") == pytest.approx(113.54)
    assert extraction.between(found, "p1", "GND") == pytest.approx(32.5068)
    # a capacitor between two pieces of one net is no wiring capacitance between nets
    assert ("p1", "p1") not in found
    assert extraction.between(found, "OUT", "GND") == 0.0


def test_sizes_count_elements_and_nodes(extraction):
    counted = extraction.sizes((CASES / "extracted_pieces.spice").read_text())
    assert counted == {"lines": 8, "devices": 2, "resistors": 1, "capacitors": 5, "nodes": 7}


@pytest.mark.parametrize("text, words", [
    (".subckt other A\nC1 A 0 1f\n.ends\n", ["0 subcircuits rectifier"]),
    (".subckt rectifier A B\nC1 A B 1f\n", ["no .ends"]),
    (".subckt rectifier A B\nC1 A B 1x\n.ends\n", ["'1x' is not a number"]),
    (".subckt rectifier A B\nC1 A B\n.ends\n", ["NAME A B VALUE"]),
    (".subckt rectifier A B\nC1 A B -1f\n.ends\n", ["a capacitor of"]),
    (".subckt rectifier A B\nC1 A B\n+ 1f\n.ends\n", ["second line"]),
    (".subckt rectifier A B\nR1 A B 1\n.ends\n", ["no wiring capacitance"]),
    ("", ["0 subcircuits"]),
])
def test_garbled_netlist_fails(extraction, text, words):
    with pytest.raises(extraction.Unreadable) as error:
        extraction.capacitances(text)
    for word in words:
        assert word in str(error.value)


def test_unknown_element_fails_the_count(extraction):
    with pytest.raises(extraction.Unreadable, match="not X, R or C"):
        extraction.sizes(".subckt rectifier A B\nL1 A B 1n\n.ends\n")


def test_study_values_of_the_chosen_design(extraction):
    design = {"stages": 2, "width_um": 40, "length_um": 0.3, "auxiliary_stage": True}
    name, nodes = extraction.study_values(design)
    assert name == "rect_aux_n2_w40_l0p3"
    assert sorted(nodes) == ["p1", "p2", "px"]
    assert nodes["p1"]["plate_ff"] == pytest.approx(22.9516)
    assert nodes["p2"] == {"plate_ff": pytest.approx(22.9516), "tub_um2": pytest.approx(60.2154),
                           "tub_um": pytest.approx(31.05), "deep": "aux"}
    assert nodes["px"]["deep"] == "aux" and nodes["p1"]["deep"] == "out"


def test_page_sets_each_figure_in_its_column(extraction):
    found = {("GND", "RF"): 16.4, ("RF", "p1"): 113.5, ("GND", "p1"): 32.5, ("OUT", "p1"): 11.9,
             ("o1", "p1"): 9.5, ("RF", "o1"): 0.9}
    study = ("rect_x", {"p1": {"plate_ff": 22.95, "tub_um2": 100.0, "tub_um": 30.0, "deep": "out"}})
    sizes = {"lines": 1, "devices": 2, "resistors": 3, "capacitors": 4, "nodes": 5}
    text = extraction.page(found, sizes, sizes, [(1.0, 10), (2.0, 20)], study,
                           {"rf_amplitude_v": 0.98}, (1e-16, 2e-16))
    rows = text.split("   * - ")
    rf = next(row for row in rows if row.startswith("RF\n"))
    p1 = next(row for row in rows if row.startswith("p1\n")).split("\n\n")[0]
    assert rf.split("\n     - ")[1:6] == ["16.4", "0.0", "0.0", "pump nodes: 113.5", "0.9"]
    # 100 um2 at 0.1 fF/um2 and 30 um at 0.2 fF/um are 16 fF of tub; area and perimeter swapped give 23 fF
    assert p1.split("\n     - ")[1:8] == ["32.5", "11.9", "0.0", "113.5", "9.5", "22.9", "16.0 (to OUT)"]
