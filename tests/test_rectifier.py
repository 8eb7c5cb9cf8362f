import importlib.util
import pathlib
import tomllib

import klayout.db as kdb
import pytest

from gwarn import draw, rectifier, rings, views
from gwarn.tech import RuleError

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def schematic_script():
    spec = importlib.util.spec_from_file_location("rectifier_sch", ROOT / "xschem" / "rectifier.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def written(tmp_path, text):
    path = tmp_path / "chosen.toml"
    path.write_text(text)
    return path


def changed(**values):
    """chosen.toml's text with values put in place of its own."""
    lines = []
    for line in rectifier.CHOSEN.read_text().splitlines():
        key = line.split("=")[0].strip()
        if key in values:
            value = values.pop(key)
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert not values, f"chosen.toml has no {sorted(values)}"
    return "\n".join(lines) + "\n"


# bad input: a clear error, and no view written
@pytest.mark.parametrize("text, words", [
    (None, ["cannot be read", "make study"]),
    ((CASES / "chosen_garbled.toml").read_text(), ["not TOML"]),
    (changed(stages=1), ["stage count 1", "2 to 7"]),
    (changed(stages=8), ["stage count 8", "2 to 7"]),
    (changed(stages='"2"'), ["stages", "whole number"]),
    (changed(stages="2.0"), ["stages", "whole number"]),
    (changed(stages=None), ["has no stages"]),
    (changed(width_um="3.32"), ["0.415", "minimum 0.42"]),
    (changed(width_um="0.415", fingers="1"), ["0.415", "minimum 0.42"]),
    (changed(auxiliary_width_um="0.415"), ["0.415", "minimum 0.42"]),
    (changed(auxiliary_units=None), ["has no auxiliary_units"]),
    (changed(device='"nokit"'), ["nokit"]),
    (changed(pump_units="7"), ["pump_units 7", "2 rows"]),
    (changed(output_units="0"), ["output units 0"]),
    (changed(auxiliary_stage='"yes"'), ["auxiliary_stage", "true or false"]),
])
def test_bad_design_is_refused(tmp_path, text, words):
    path = tmp_path / "chosen.toml" if text is None else written(tmp_path, text)
    with pytest.raises(RuleError) as error:
        views.write(tmp_path / "build", path)
    for word in words:
        assert word in str(error.value)
    assert not (tmp_path / "build").exists()


def test_views_say_why_and_write_nothing(tmp_path, capsys):
    assert views.main([str(tmp_path / "build"), str(written(tmp_path, changed(stages=8)))]) == 1
    assert "stage count 8" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# just inside each limit
@pytest.mark.parametrize("values", [
    {"stages": "2"}, {"stages": "7"}, {"width_um": "3.36"}, {"width_um": "0.42", "fingers": "1"},
    {"auxiliary_width_um": "0.42"},
])
def test_design_inside_the_limits_is_read(tmp_path, values):
    design = rectifier.read(written(tmp_path, changed(**values)))
    for key, value in values.items():
        assert design[key] == tomllib.loads(f"x = {value}")["x"]


def test_without_auxiliary_stage_needs_no_auxiliary_keys(tmp_path):
    text = changed(auxiliary_stage="false", auxiliary_width_um=None, auxiliary_fingers=None,
                   auxiliary_units=None)
    design = rectifier.read(written(tmp_path, text))
    assert "auxiliary_units" not in design
    canvas = rectifier.draw_rectifier(draw.new_layout(), design)
    assert canvas.pins == ["GND", "RF", "OUT"]


def labels(cell, layout):
    found = []
    for name in ("met1_label", "met2_label", "met3_label", "met4_label", "met5_label"):
        for shape in cell.shapes(draw.layer(layout, name)).each():
            found.append((name, shape.text_string))
    return found


# pump and storage arrays of one column each, narrower than the wide main diodes
NARROW_ARRAYS = {"stages": "7", "width_um": "74.08", "fingers": "16", "length_um": "0.17",
                 "auxiliary_width_um": "5", "auxiliary_fingers": "1", "pump_units": "2",
                 "storage_units": "2", "auxiliary_units": "2", "output_units": "4", "unit_um": "4",
                 "array_rows": "2"}


@pytest.mark.parametrize("values", [{"stages": "2"}, {"stages": "7"}, NARROW_ARRAYS],
                         ids=["2 stages", "7 stages", "narrow arrays"])
def test_rectifier_labels_only_its_ports(tmp_path, values):
    layout = draw.new_layout()
    design = rectifier.read(written(tmp_path, changed(**values)))
    stages = design["stages"]
    canvas = rectifier.draw_rectifier(layout, design)
    assert sorted(labels(canvas.cell, layout)) == [("met1_label", "GND"), ("met3_label", "OUT"),
                                                   ("met5_label", "RF")]
    for index in canvas.cell.each_child_cell():
        assert labels(layout.cell(index), layout) == []
    stage_cells = [layout.cell(index).name for index in canvas.cell.each_child_cell()]
    assert len([inst for inst in canvas.cell.each_inst()
                if inst.cell.name.startswith("rectifier_stage")]) == stages + 1
    assert "rectifier_stage_top" in stage_cells and "rectifier_stage_aux" in stage_cells


def test_rf_bus_lands_on_narrow_pump_arrays(tmp_path):
    layout = draw.new_layout()
    design = rectifier.read(written(tmp_path, changed(**NARROW_ARRAYS)))
    canvas = rectifier.draw_rectifier(layout, design)
    assert draw.merged(canvas.cell, "met5").count() == 1

    # one row of via4 cuts over each stage's own metal4, the auxiliary stage's too
    row = 2
    cuts = draw.merged(canvas.cell, "via4")
    assert cuts.count() == row * (design["stages"] + 1)
    met4 = draw.layer(layout, "met4")
    for inst in canvas.cell.each_inst():
        if inst.cell.name.startswith("rectifier_stage"):
            own = kdb.Region(inst.cell.begin_shapes_rec(met4)).transformed(inst.cplx_trans)
            assert cuts.overlapping(own).count() == row, inst.cell.name

    path = tmp_path / "rectifier.gds"
    layout.write(str(path))
    passed, lines = rings.verdict(path)
    assert passed, lines


# the schematic script
def test_schematic_follows_the_chosen_design(tmp_path, monkeypatch):
    script = schematic_script()
    monkeypatch.setattr(script, "CHOSEN", written(tmp_path, changed(stages=3, output_units=10)))
    assert script.main([str(tmp_path / "rectifier.sch")]) == 0
    text = (tmp_path / "rectifier.sch").read_text()
    assert text.count("{sky130_fd_pr/nfet_01v8_lvt.sym}") == 2 * 3 + 2
    assert "name=CO\nW=12\nL=12\nMF=10\n" in text
    assert "name=B3\nW=40\nL=0.3\nnf=8\n" in text
    assert "lab=AUX" in text


def test_schematic_script_fails_on_a_missing_design(tmp_path, monkeypatch, capsys):
    script = schematic_script()
    monkeypatch.setattr(script, "CHOSEN", tmp_path / "chosen.toml")
    assert script.main([str(tmp_path / "rectifier.sch")]) == 1
    assert "no schematic" in capsys.readouterr().err
    assert not (tmp_path / "rectifier.sch").exists()

