import pytest

from measure import methods
from study import point, sweep


def row(corner, stages, width, length, pin, **extra):
    found = {"corner": corner, "stages": str(stages), "width_um": str(width), "length_um": str(length),
             "pin_dbm": pin}
    found.update(extra)
    return found


def ranked(pins):
    return [row("ss_cold", 2 + k, 10, 0.3, pin) for k, pin in enumerate(pins)]


# leading points: no fewer than six, and every point within 1.5 dB of the best
def test_leading_takes_every_point_within_the_margin():
    rows = ranked(["-15.00", "-14.00", "-13.51", "-13.49", "-14.9", "-14.8", "-14.7", "-14.6"])
    chosen = sweep.leading(rows)
    assert (5, 10.0, 0.3) not in chosen and (4, 10.0, 0.3) in chosen
    assert len(chosen) == 7


@pytest.mark.parametrize("order", [1, -1])
def test_leading_finds_the_best_in_either_order(order):
    pins = ["-16.0"] + ["-13.0"] * 7
    chosen = sweep.leading(ranked(pins[::order]))
    best = (2, 10.0, 0.3) if order == 1 else (9, 10.0, 0.3)
    assert chosen[0] == best and len(chosen) == 6


def test_leading_skips_other_corners_and_rows_without_a_figure():
    rows = ranked(["-15", "-15", "-15", "-15", "-15", "-15"])
    rows += [row("tt", 7, 5, 0.15, "-20"), row("ss_cold", 7, 80, 0.15, "")]
    chosen = sweep.leading(rows)
    assert (7, 5.0, 0.15) not in chosen and (7, 80.0, 0.15) not in chosen and len(chosen) == 6


def test_leading_needs_six_rows_with_a_figure():
    with pytest.raises(methods.NoFigure, match="fewer than 6"):
        sweep.leading(ranked(["-15"] * 5 + [""]))


def test_leading_refuses_a_garbled_figure():
    with pytest.raises(methods.Unreadable, match="garbled"):
        sweep.leading(ranked(["-15"] * 6 + ["-1O.5"]))


# the one network read back from the ss_cold rows
def written(tmp_path, rows, headers=("# written by a test\n",)):
    path = tmp_path / "sweep.csv"
    sweep.write(rows, path, list(headers))
    return path


def test_network_read_back_as_written(tmp_path):
    path = written(tmp_path, [row("ss_cold", 3, 20, 0.3, -15.7, network_form="pi", network_inductor_nh=88.8312,
                                  network_shunt_pf=0.412345)])
    design = point.network_of(3, 20.0, 0.3, path)
    assert design["form"] == "pi" and design["shunt_f"] == 0
    assert design["inductor_h"] == pytest.approx(88.8312e-9) and design["source_shunt_f"] == pytest.approx(0.412345e-12)


@pytest.mark.parametrize("extra, error", [({}, methods.NoFigure),
                                          ({"network_form": "L", "network_inductor_nh": "9l.2",
                                            "network_shunt_pf": "0.2"}, methods.Unreadable)])
def test_network_missing_or_garbled_fails(tmp_path, extra, error):
    path = written(tmp_path, [row("ss_cold", 3, 20, 0.3, -15.7, **extra)])
    with pytest.raises(error):
        point.network_of(3, 20.0, 0.3, path)


def test_network_of_a_point_not_swept_fails(tmp_path):
    path = written(tmp_path, [row("tt", 3, 20, 0.3, -15.7, network_form="L", network_inductor_nh=90.0,
                                  network_shunt_pf=0.2)])
    with pytest.raises(methods.NoFigure, match="no ss_cold row"):
        point.network_of(3, 20.0, 0.3, path)


def test_merge_replaces_only_its_corner(tmp_path):
    path = written(tmp_path, [row("ss_cold", 2, 40, 0.3, -15.75), row("tt", 2, 40, 0.3, -17.0)],
                   ["# written by python -m study.sweep --corner ss_cold --jobs 8: 1 point\n",
                    "# written by python -m study.sweep --corner tt --leading --jobs 8: 1 point\n"])
    sweep.merge([row("tt", 2, 40, 0.3, -17.5)], "# written by python -m study.sweep --corner tt --leading "
                "--jobs 2: again\n", "tt", path)
    rows = point.read(path)
    assert [(r["corner"], r["pin_dbm"]) for r in rows] == [("ss_cold", "-15.75"), ("tt", "-17.5")]
    headers = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert len(headers) == 2 and "again" in headers[1] and "--corner ss_cold" in headers[0]
