import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(tmp_path, bench, cell=None, output=False, kit=True):
    """Run a bench deck at tt on a stand-in cell; return the figures it printed, and its output.

    A stand-in of ideal elements needs no kit models, and kit=False saves their loading.
    """
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    lines = [title, ".param vdd=1.2"]
    if kit:
        models = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
        if not models.is_file():
            raise FileNotFoundError(models)
        lines.insert(1, f".lib {models} tt")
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
    return (figures, result.stdout) if output else figures


# a planted error just past each row's limit, on either side, and a known input gm over id
@pytest.mark.parametrize("bench, cell, figure, expected, tolerance", [
    ("pair.spice", "pair_offset_on_b.spice", "offset_mv", 2.1, 0.02),
    ("pair.spice", "pair_offset_on_a.spice", "offset_mv", -2.1, 0.02),
    ("mirror.spice", "mirror_ratio_high.spice", "ratio_err_pct", 2.1, 0.001),
    ("mirror.spice", "mirror_ratio_low.spice", "ratio_err_pct", -2.1, 0.001),
    ("mirror.spice", "mirror_resistive_input.spice", "gm_id", 10.0, 0.001),
])
def test_bench_reports_planted_figure(tmp_path, bench, cell, figure, expected, tolerance):
    figures = run_bench(tmp_path, bench, cell)
    assert figures[figure] == pytest.approx(expected, abs=tolerance)


@pytest.mark.parametrize("bench, figure", [
    ("pair.spice", "offset_mv"),
    ("mirror.spice", "ratio_err_pct"),
])
def test_missing_cell_prints_no_figure(tmp_path, bench, figure):
    assert figure not in run_bench(tmp_path, bench)


def test_truncated_cell_prints_no_figure(tmp_path):
    assert "offset_mv" not in run_bench(tmp_path, "pair.spice", "truncated_cell.spice")
