import importlib.util
import os
import pathlib
import subprocess
import sys

import klayout.db as kdb
import pytest

from test_benches import CASES, ROOT, run_bench

GARBLED = CASES / "garbled_stream.bin"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump_node = load("pump_node")


def box_gds(folder, cell, width_um, height_um):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, round(width_um * 1000), round(height_um * 1000)))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))


def run_density(run, gds_folder):
    """Run the density post script on a run folder; return (exit code, figures printed)."""
    environment = dict(os.environ, SIGNOFF_DIR=str(run))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "density.py"), str(gds_folder)],
                            capture_output=True, text=True, env=environment, timeout=60)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def moscap_run(tmp_path, cell):
    """The moscap bench on a stand-in cell, laid out as a 10 by 20 um box."""
    figures, output = run_bench(tmp_path, "moscap.spice", cell, output=True, kit=False)
    (tmp_path / "run.log").write_text(output)
    (tmp_path / "cells.spice").write_text((CASES / cell).read_text())
    box_gds(tmp_path / "gds", "moscap_nfet_01v8_w10_l10_r2_c2", 10, 20)
    return figures


# a density just past the limit on either side
@pytest.mark.parametrize("cell, capacitance, density", [
    ("moscap_density_low.spice", 798.0, 3.99),
    ("moscap_density_high.spice", 802.0, 4.01),
])
def test_moscap_density(tmp_path, cell, capacitance, density):
    figures = moscap_run(tmp_path, cell)
    assert figures["cap_ff"] == pytest.approx(capacitance, rel=1e-6)
    code, printed = run_density(tmp_path, tmp_path / "gds")
    assert code == 0
    assert printed["density_ff_um2"] == pytest.approx(density, rel=1e-6)


# a run or layout that gives no density fails
@pytest.mark.parametrize("damage", ["garbled figure", "two figures", "no figure", "no layout",
                                    "garbled layout", "two cells", "no cells"])
def test_density_refuses(tmp_path, damage):
    moscap_run(tmp_path, "moscap_density_high.spice")
    log = tmp_path / "run.log"
    gds = tmp_path / "gds" / "moscap_nfet_01v8_w10_l10_r2_c2.gds"
    if damage == "garbled figure":
        log.write_text(log.read_text().replace("cap_ff = 8", "cap_ff = 8.0.", 1))
    elif damage == "two figures":
        log.write_text(log.read_text() + "cap_ff = 700\n")
    elif damage == "no figure":
        log.write_text("\n".join(line for line in log.read_text().splitlines() if "cap_ff" not in line))
    elif damage == "no layout":
        gds.unlink()
    elif damage == "garbled layout":
        gds.write_bytes(GARBLED.read_bytes())
    elif damage == "two cells":
        (tmp_path / "cells.spice").write_text((CASES / "moscap_density_high.spice").read_text() * 2)
    elif damage == "no cells":
        (tmp_path / "cells.spice").unlink()
    code, printed = run_density(tmp_path, tmp_path / "gds")
    assert code != 0
    assert printed == {}


def test_density_needs_its_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "density.py")], capture_output=True,
                            text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "density_ff_um2" not in result.stdout


# a bottom-plate share just past the limit on either side, and the plates told apart
@pytest.mark.parametrize("cell, share", [
    ("mim_bottom_high.spice", 5.05),
    ("mim_bottom_low.spice", 4.95),
    ("mim_top_parasitic.spice", 0.0),
])
def test_mim_bottom_share(tmp_path, cell, share):
    figures = run_bench(tmp_path, "mim.spice", cell, kit=False)
    assert figures["bottom_pct"] == pytest.approx(share, abs=1e-6)
    assert figures["cap_ff"] == pytest.approx(1000.0, rel=1e-6)


@pytest.mark.parametrize("bench, figure", [("mim.spice", "bottom_pct"), ("moscap.spice", "cap_ff")])
def test_missing_cell_prints_no_figure(tmp_path, bench, figure):
    assert figure not in run_bench(tmp_path, bench, kit=False)


# pump node
def pump_run(tmp_path, cell, tub=None):
    """The pump node deck on a stand-in stage; kit models only where the tub junction needs them."""
    header = ".temp 27\n"
    if tub is not None:
        if not MODELS.is_file():
            raise FileNotFoundError(MODELS)
        header = f".lib {MODELS} tt\n" + header
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(pump_node.expose((CASES / cell).read_text()))
    (tmp_path / "deck.spice").write_text(
        pump_node.deck(tmp_path / "header.spice", tmp_path / "cells.spice", tub))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return pump_node.figures(result.stdout)


@pytest.mark.parametrize("cell, node, ratio", [
    ("stage_ratio_low.spice", 101.0, 1000 / 101),
    ("stage_ratio_high.spice", 99.0, 1000 / 99),
])
def test_pump_ratio(tmp_path, cell, node, ratio):
    figures = pump_run(tmp_path, cell)
    assert figures["pump_ff"] == pytest.approx(1000.0, rel=1e-6)
    assert figures["node_ff"] == pytest.approx(node, rel=1e-6)
    assert figures["pump_ratio"] == pytest.approx(ratio, rel=1e-6)


def test_tub_junction_against_its_formula(tmp_path):
    # the pw2dn card at tt: area and sidewall terms at 0.6 V reverse, the least over the biases
    area, perimeter = 43.65, 26.89
    reverse = 1.0 - max(pump_node.BIASES)
    expected = (0.3824 * area / (1 + reverse / 0.58758) ** 0.33982
                + 0.3743 * perimeter / (1 + reverse / 0.5348) ** 0.23357)
    figures = pump_run(tmp_path, "stage_tub_only.spice", (area, perimeter))
    assert figures["node_ff"] == pytest.approx(expected, rel=0.02)


def printed(rows):
    return "\n".join(f"bias {bias:g} pump_ff {pump} total_ff {total}" for bias, pump, total in rows)


# the largest parasitic is kept, whichever bias gives it
@pytest.mark.parametrize("order", [1, -1])
def test_largest_node_kept(order):
    rows = [(bias, 1000.0, 1050.0 + 10 * k) for k, bias in enumerate(pump_node.BIASES)][::order]
    figures = pump_node.figures(printed(rows))
    assert figures["node_ff"] == pytest.approx(90.0)
    assert figures["pump_ratio"] == pytest.approx(1000.0 / 90.0)


@pytest.mark.parametrize("damage", ["missing bias", "garbled", "not a number", "negative node", "empty"])
def test_figures_refuse(damage):
    rows = [(bias, 1000.0, 1100.0) for bias in pump_node.BIASES]
    text = printed(rows)
    if damage == "missing bias":
        text = printed(rows[1:])
    elif damage == "garbled":
        text = text.replace("pump_ff 1000.0", "pump_ff 1.0.0", 1)
    elif damage == "not a number":
        text = text.replace("total_ff 1100.0", "total_ff nan", 1)
    elif damage == "negative node":
        text = text.replace("total_ff 1100.0", "total_ff 900.0", 1)
    elif damage == "empty":
        text = ""
    with pytest.raises(pump_node.Unreadable):
        pump_node.figures(text)


@pytest.mark.parametrize("netlist, words", [
    (".subckt dickson_stage IN RF OUT ISO GND\nCP RF x 1p\n.ends\n", "no net p"),
    (".subckt dickson_stage IN RF OUT ISO GND\nCP RF p 1p\n", "no .ends"),
    (".subckt dickson_stage IN RF OUT ISO GND\nCP RF p 1p\n.ends\n" * 2, "2 subcircuits"),
    (".subckt other A\nCP A p 1p\n.ends\n", "0 subcircuits"),
    (".subckt dickson_stage IN RF OUT ISO GND p\nCP RF p 1p\n.ends\n", "already a port"),
])
def test_expose_refuses(netlist, words):
    with pytest.raises(pump_node.Unreadable, match=words):
        pump_node.expose(netlist)


def test_expose_adds_the_node():
    netlist = ".subckt dickson_stage IN RF OUT ISO GND\nCP RF P 1p\n.ends\n"
    assert pump_node.expose(netlist).splitlines()[0] == ".subckt dickson_stage IN RF OUT ISO GND p"


def test_pump_node_needs_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "pump_node.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert "pump_ratio" not in result.stdout
