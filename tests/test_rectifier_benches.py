import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from gwarn import rectifier, views
from measure import centre, corners, methods

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETWORK = CASES / "network_standin.toml"
HEADER = CASES / "standin_header.spice"
OMEGA = 2 * math.pi * 868e6

# the stand-ins' RF load: 10 kohm and 260 fF
ADMITTANCE = complex(1e-4, OMEGA * 260e-15)


def run(tmp_path, bench, netlist, network=NETWORK, header=HEADER, environment=None, layout=None):
    """Run the bench command as signoff does; return (exit code, figures printed, stderr)."""
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_HEADER=str(header), SIGNOFF_CORNER="tt")
    env.update(environment or {})
    # the stand-ins are ideal elements with no layout, so no tub is added to them
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "rectifier.py"), bench, "--network", str(network),
                           "--tables", str(tmp_path / "tables"),
                           *(["--magic"] if layout is None else ["--layout", str(layout)])],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def hand_pin_dbm(k):
    """Available power for the stand-in's 2 uA: the amplitude from K A^2 / 2 = 2 uA, worked back
    through the network's 94.13 nH (Q 20) and 96.6 fF to a 50 ohm source's open-circuit voltage."""
    amplitude = math.sqrt(4e-6 / k)
    series = complex(50 + OMEGA * 94.13e-9 / 20, OMEGA * 94.13e-9)
    load = ADMITTANCE + complex(0, OMEGA * 96.6e-15)
    open_circuit = amplitude * abs(1 + series * load)
    return 10 * math.log10(open_circuit ** 2 / (8 * 50) / 1e-3)


def hand_startup_us(current, capacitance=1e-9, resistance=500e3):
    """The quasi-static sum of C dV / (I - V / R) over 0.1 V steps, and the exact integral."""
    voltages = [k / 10 for k in range(11)]
    net = [current - v / resistance for v in voltages]
    stepped = sum((capacitance / net[k - 1] + capacitance / net[k]) / 2 * 0.1 for k in range(1, 11))
    exact = -capacitance * resistance * math.log(1 - 1.0 / (current * resistance))
    return stepped * 1e6, exact * 1e6


def hand_ripple(carrier, capacitance=2e-12, resistance=500e3, current=3.2e-6):
    """Peak to peak and peak of 3.2 uA plus a carrier current into 500 kohm and the stand-in's capacitor."""
    swing = carrier / abs(complex(1 / resistance, OMEGA * capacitance))
    return 2 * swing * 1e3, current * resistance + swing


# 2 uA at -12.05 and -11.95 dBm; the bench reads the crossing about 0.02 dB high, from the
# transient's own error at 100 steps a period
@pytest.mark.parametrize("case, k, meets", [("sens_inside.spice", 6.3305e-06, True),
                                            ("sens_outside.spice", 6.1864e-06, False)])
def test_sens(tmp_path, case, k, meets):
    code, figures, _ = run(tmp_path, "sens", CASES / case)
    assert code == 0
    assert figures["pin_dbm"] == pytest.approx(hand_pin_dbm(k), abs=0.03)
    assert (figures["pin_dbm"] <= -12) == meets
    assert figures["eff_pct"] == pytest.approx(100 * 2e-6 / (1e-3 * 10 ** (figures["pin_dbm"] / 10)), rel=1e-5)


# 198 and 202 us by the quasi-static sum, within 0.3 % of the exact integral
@pytest.mark.parametrize("case, current, meets", [("startup_inside.spice", 6.1177e-06, True),
                                                  ("startup_outside.spice", 6.0190e-06, False)])
def test_startup(tmp_path, case, current, meets):
    code, figures, _ = run(tmp_path, "startup", CASES / case)
    stepped, exact = hand_startup_us(current)
    assert code == 0
    assert figures["startup_us"] == pytest.approx(stepped, rel=1e-4)
    assert figures["startup_us"] == pytest.approx(exact, rel=3e-3)
    assert (figures["startup_us"] <= 200) == meets


def test_startup_never_arrives(tmp_path):
    code, figures, error = run(tmp_path, "startup", CASES / "startup_negative.spice")
    assert code == 1 and not figures
    assert "net charging current" in error


# 49.5 and 50.5 mV of ripple on 1.6 V
@pytest.mark.parametrize("case, carrier, meets", [("ripple_inside.spice", 270.0e-6, True),
                                                  ("ripple_outside.spice", 275.4e-6, False)])
def test_ripple(tmp_path, case, carrier, meets):
    code, figures, _ = run(tmp_path, "ripple", CASES / case)
    ripple, peak = hand_ripple(carrier)
    assert code == 0
    assert figures["ripple_mv"] == pytest.approx(ripple, rel=5e-3)
    assert figures["vout_max_v"] == pytest.approx(peak, abs=1e-3)
    assert figures["vout_mean_v"] == pytest.approx(1.6, abs=1e-3)
    assert (figures["ripple_mv"] <= 50) == meets


def test_ripple_not_settled(tmp_path):
    code, figures, error = run(tmp_path, "ripple", CASES / "ripple_unsettled.spice")
    assert code == 1 and not figures
    assert "moved" in error


def test_startup_and_ripple_share_one_table(tmp_path):
    # 3.2 uA into the held output at every voltage settles 500 kohm at 1.6 V
    assert run(tmp_path, "startup", CASES / "ripple_inside.spice")[0] == 0
    assert run(tmp_path, "ripple", CASES / "ripple_inside.spice")[0] == 0
    assert len(list((tmp_path / "tables").iterdir())) == 1
    assert not (tmp_path / "ripple" / "table").exists() and not (tmp_path / "startup" / "table").exists()
    deck = (tmp_path / "ripple" / "run0" / "deck.spice").read_text()
    start, = re.findall(r"^\.ic v\(out\)=(\S+)$", deck, re.MULTILINE)
    assert float(start) == pytest.approx(1.6, abs=1e-3)
    assert ".ic v(xrect.o1)=" in deck and ".ic v(xrect.aux)=" in deck
    assert not (tmp_path / "ripple" / "run1").exists()


def centred(tmp_path, amplitude):
    path = tmp_path / "network_centred.toml"
    path.write_text(NETWORK.read_text() + f"\n[centring]\nsensitivity_amplitude_v = {amplitude}\n")
    return path


@pytest.mark.parametrize("guess, count", [(0.795, 1), (0.70, 2)])
def test_sens_searches_from_the_centring(tmp_path, guess, count):
    # the stand-in's current is K A^2 / 2, so the secant lands on 2 uA at A = 0.7949 V from the guess
    code, figures, _ = run(tmp_path, "sens", CASES / "sens_inside.spice", network=centred(tmp_path, guess))
    assert code == 0
    assert figures["pin_dbm"] == pytest.approx(hand_pin_dbm(6.3305e-06), abs=0.03)
    assert sorted(path.name for path in (tmp_path / "sens").iterdir()) == [f"search{k}" for k in range(count)]


@pytest.mark.parametrize("amplitude", ['"0.8"', "-0.8", "nan"])
def test_sens_refuses_a_centring_that_is_no_amplitude(tmp_path, amplitude):
    code, figures, error = run(tmp_path, "sens", CASES / "sens_inside.spice", network=centred(tmp_path, amplitude))
    assert code == 1 and not figures
    assert "sensitivity_amplitude_v" in error


def load_bench():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import rectifier as bench
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return bench


@pytest.mark.parametrize("guess, searched, located", [(0.8, True, False), (0.8, None, True), (None, False, True)])
def test_sens_falls_back_to_the_coarse_search(tmp_path, monkeypatch, synthetic, guess, searched, located):
    bench = load_bench()
    steps = synthetic([0.79, 0.80], [1.9e-6, 2.1e-6])
    for step in steps:
        step["junction"] = None
    calls = []

    def search(*arguments, **options):
        calls.append("searched")
        return steps if searched else None

    def locate(*arguments, **options):
        calls.append("located")
        return steps

    monkeypatch.setattr(bench.sensitivity, "searched", search)
    monkeypatch.setattr(bench.sensitivity, "located", locate)
    found = bench.sens((tmp_path / "cell.spice", "rectifier", HEADER), centre.read(NETWORK), tmp_path, guess=guess)
    assert calls == [name for name, made in (("searched", searched is not False), ("located", located)) if made]
    assert math.isfinite(found["pin_dbm"])


# every bench fails, printing nothing, without its netlist, header, network or simulator
@pytest.mark.parametrize("bench", ["sens", "ripple", "startup"])
@pytest.mark.parametrize("damage", ["no netlist", "garbled netlist", "failing run", "no header",
                                    "no network", "garbled network", "no ngspice", "no environment"])
def test_bench_refuses(tmp_path, bench, damage):
    netlist, network, header, environment = CASES / f"{bench}_inside.spice", NETWORK, HEADER, {}
    if damage == "no netlist":
        netlist = tmp_path / "missing.spice"
    elif damage == "garbled netlist":
        netlist = CASES / "garbled_stream.bin"
    elif damage == "failing run":
        netlist = CASES / "failing_model.spice"
    elif damage == "no header":
        header = tmp_path / "missing_header.spice"
    elif damage == "no network":
        network = tmp_path / "missing.toml"
    elif damage == "garbled network":
        network = CASES / "chosen_garbled.toml"
    elif damage == "no ngspice":
        python = pathlib.Path(sys.executable).parent
        environment = {"PATH": str(python)}
        assert shutil.which("ngspice", path=environment["PATH"]) is None
    elif damage == "no environment":
        environment = {"SIGNOFF_NETLIST": ""}
    code, figures, error = run(tmp_path, bench, netlist, network, header, environment)
    assert code == 1
    assert not figures
    assert error.strip()


# the tubs: a layout that is not the netlist's, a missing layout and a kit card without its
# series-resistance line each stop the bench before it simulates
@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    views.save(folder, *views.block(rectifier.read()))
    return folder / "gds" / "rectifier.gds"


def test_tubs_carried_into_the_run(tmp_path, block_gds):
    # the stand-in header holds no kit model, so the run stops after the tubs are written
    code, _, error = run(tmp_path, "sens", CASES / "rectifier_extracted.spice", layout=block_gds)
    assert code == 1 and "ngspice" in error
    text = (tmp_path / "sens" / "tubs" / "rectifier.spice").read_text()
    assert len(re.findall(r"^Xtub\d+ ", text, re.MULTILINE)) == 6
    assert "Xtub4 p2 aux gwarn_tub" in text


def test_tub_of_another_netlist_named(tmp_path, block_gds):
    other = tmp_path / "other.spice"
    text = (CASES / "dickson_stage_extracted.spice").read_text()
    other.write_text(text.replace("dickson_stage", "rectifier"))
    code, figures, error = run(tmp_path, "sens", other, layout=block_gds)
    assert code == 1 and not figures
    assert "the tub at (" in error


def test_missing_layout(tmp_path):
    code, figures, error = run(tmp_path, "sens", CASES / "rectifier_extracted.spice", layout=tmp_path / "none.gds")
    assert code == 1 and not figures
    assert "no GDS" in error


def test_card_without_its_series_resistance(tmp_path, block_gds):
    kit = tmp_path / "kit" / "sky130A" / "libs.tech"
    real = corners.kit()
    card = kit / "combined" / "continuous" / "models_diodes.spice"
    card.parent.mkdir(parents=True)
    text = (real / "combined" / "continuous" / "models_diodes.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c")
    card.write_text(text[:start] + text[start:].replace("+ rs = {900*1e-12}\n", "", 1))
    (kit / "magic").mkdir()
    shutil.copy(real / "magic" / "sky130A.tech", kit / "magic" / "sky130A.tech")
    code, figures, error = run(tmp_path, "sens", CASES / "rectifier_extracted.spice", layout=block_gds,
                               environment={"PDK_ROOT": str(tmp_path / "kit")})
    assert code == 1 and not figures
    assert "series resistance" in error


# the network file: a wrong form, a missing key, a word for a number and a negative value
@pytest.mark.parametrize("text, word", [
    ('form = "T"\ninductor_nh = 94.13\ncapacitor_pf = 0.0966\n', "form"),
    ('form = "L"\ninductor_nh = 94.13\n', "capacitor_pf"),
    ('form = "L"\ninductor_nh = "94.13"\ncapacitor_pf = 0.0966\n', "types"),
    ('form = "L"\ninductor_nh = -94.13\ncapacitor_pf = 0.0966\n', "network"),
    ('form = "L"\ninductor_nh = 94.13\ncapacitor_pf = true\n', "types"),
])
def test_network_refused(tmp_path, text, word):
    path = tmp_path / "network.toml"
    path.write_text(text)
    with pytest.raises(methods.Unreadable, match=word):
        centre.read(path)


def test_network_read():
    design = centre.read(NETWORK)
    assert design["inductor_h"] == pytest.approx(94.13e-9)
    assert design["shunt_f"] == pytest.approx(96.6e-15)
    assert design["source_shunt_f"] == 0
    assert design["resistance_ohm"] == pytest.approx(OMEGA * 94.13e-9 / 20)


def test_guess_read():
    assert centre.guess(NETWORK) is None
    assert 0.5 < centre.guess() < 1.1


@pytest.mark.parametrize("text", ["[centring]\ncorner = \"ss_cold\"\n", "centring = 0.8\n",
                                  "[centring]\nsensitivity_amplitude_v = 0.0\n",
                                  "[centring]\nsensitivity_amplitude_v = true\n",
                                  "[centring]\nsensitivity_amplitude_v = inf\n", "[centring\n"])
def test_guess_refused(tmp_path, text):
    path = tmp_path / "network.toml"
    path.write_text(NETWORK.read_text() + text)
    with pytest.raises(methods.Unreadable):
        centre.guess(path)
    with pytest.raises(methods.Unreadable, match="cannot read"):
        centre.guess(tmp_path / "none.toml")


def test_guess_just_above_zero(tmp_path):
    path = tmp_path / "network.toml"
    path.write_text(NETWORK.read_text() + "[centring]\nsensitivity_amplitude_v = 1e-9\n")
    assert centre.guess(path) == pytest.approx(1e-9)


def test_committed_network():
    """The committed network is the L form that the study's methods give, and every bench reads it."""
    design = centre.read()
    assert design["form"] in ("L", "pi")
    assert 10e-9 < design["inductor_h"] < 1e-6


# centring on several netlists: the network of the mean admittance
def centring(capacitance_ff, conductance=ADMITTANCE.real, amplitude=0.8):
    return {"admittance": complex(conductance, OMEGA * capacitance_ff * 1e-15), "amplitude": amplitude,
            "sensitivity_amplitude": amplitude - 0.05}


def test_mean_of_one_centring_is_its_own_network():
    alone = centring(260)
    found = centre.mean([alone])
    assert found["design"] == methods.network(alone["admittance"].real, alone["admittance"].imag)
    assert found["cin_ff"] == pytest.approx(260)


def test_mean_centring_in_either_order():
    """260 fF and 314 fF at 100 uS and 90 uS: the mean input is 287 fF and 95 uS, and the L form's
    shunt capacitor shrinks by the 27 fF that the mean adds, less the change with conductance."""
    first, second = centring(260, 100e-6, 0.84), centring(314, 90e-6, 0.80)
    one, other = centre.mean([first, second]), centre.mean([second, first])
    assert one["design"] == pytest.approx(other["design"])
    assert one["cin_ff"] == pytest.approx(287)
    assert one["admittance"].real == pytest.approx(95e-6)
    assert one["amplitude"] == pytest.approx(0.82)
    low = methods.network(100e-6, OMEGA * 260e-15)
    high = methods.network(90e-6, OMEGA * 314e-15)
    assert high["shunt_f"] < one["design"]["shunt_f"] < low["shunt_f"]


def test_mean_of_no_centring_refused():
    with pytest.raises(methods.NoFigure, match="no centring"):
        centre.mean([])


def test_written_network_reads_back(tmp_path):
    found = centre.mean([centring(260), centring(314)])
    schematic = {"network_form": "L", "inductor_nh": 94.169, "shunt_pf": 0.101122}
    text = centre.written(found, schematic, ["a.spice", "b.spice"], 3.0, "python -m study.centre --netlist a")
    assert "from a.spice and b.spice" in text and "the mean over the netlists" in text
    path = tmp_path / "network.toml"
    path.write_text(text)
    design = centre.read(path)
    assert design["inductor_h"] == pytest.approx(found["design"]["inductor_h"], rel=1e-6)
    assert design["shunt_f"] == pytest.approx(found["design"]["shunt_f"], rel=1e-5)


def test_hand_pin_matches_the_matched_network():
    """The hand formula against a match worked out afresh: a network matched to the stand-in
    needs the absorbed power over the inductor's efficiency."""
    amplitude = 0.8
    matched = methods.network(ADMITTANCE.real, ADMITTANCE.imag)
    series = complex(50 + matched["resistance_ohm"], OMEGA * matched["inductor_h"])
    load = ADMITTANCE + complex(0, OMEGA * matched["shunt_f"])
    available = (amplitude * abs(1 + series * load)) ** 2 / 400
    absorbed = amplitude ** 2 * ADMITTANCE.real / 2
    assert available == pytest.approx(absorbed / matched["efficiency"], rel=1e-9)


def load_checks():
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        import checks
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return checks


def test_feedthrough_charge_of_a_linear_stand_in(tmp_path, monkeypatch):
    checks = load_checks()
    monkeypatch.setattr(checks, "FOLDER", tmp_path)
    found = checks.capacitances(CASES / "feedthrough_standin.spice", "tt", 1.6, -1.4, 0.4)
    assert found["feedthrough_ff"] == pytest.approx(30, rel=1e-3)
    assert found["feedthrough_low_ff"] == pytest.approx(30, rel=1e-3)
    assert found["whole_ff"] == pytest.approx(5030, rel=1e-3)
    assert found["charge_fc"] == pytest.approx(30 * 1.8, rel=1e-3)


def test_feedthrough_refuses_a_swing_upside_down(tmp_path, monkeypatch):
    checks = load_checks()
    monkeypatch.setattr(checks, "FOLDER", tmp_path)
    with pytest.raises(methods.NoFigure, match="swings"):
        checks.capacitances(CASES / "feedthrough_standin.spice", "tt", 1.6, 0.4, -1.4)
