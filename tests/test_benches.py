import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(tmp_path, bench, cell=None):
    """Run a bench deck at tt on a stand-in cell; return the figures it printed."""
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        raise FileNotFoundError(models)
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    lines = [title, f".lib {models} tt", ".param vdd=1.2"]
    if cell is not None:
        lines.append(f".include {CASES / cell}")
    (tmp_path / "deck.spice").write_text("\n".join(lines) + "\n" + body)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# a planted offset just past the row's 2 mV, on each side in turn
@pytest.mark.parametrize("cell, expected", [
    ("pair_offset_on_b.spice", 2.1),
    ("pair_offset_on_a.spice", -2.1),
])
def test_pair_reports_planted_offset(tmp_path, cell, expected):
    figures = run_bench(tmp_path, "pair.spice", cell)
    assert figures["offset_mv"] == pytest.approx(expected, abs=0.02)


# a ratio just past the row's 2 % either way
@pytest.mark.parametrize("cell, expected", [
    ("mirror_ratio_high.spice", 2.1),
    ("mirror_ratio_low.spice", -2.1),
])
def test_mirror_reports_planted_ratio(tmp_path, cell, expected):
    figures = run_bench(tmp_path, "mirror.spice", cell)
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=0.001)


@pytest.mark.parametrize("bench, figure", [
    ("pair.spice", "offset_mv"),
    ("mirror.spice", "ratio_err_pct"),
])
def test_missing_cell_prints_no_figure(tmp_path, bench, figure):
    assert figure not in run_bench(tmp_path, bench)


def test_truncated_cell_prints_no_figure(tmp_path):
    assert "offset_mv" not in run_bench(tmp_path, "pair.spice", "truncated_cell.spice")
