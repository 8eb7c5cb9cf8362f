"""The boost network centred on the extracted rectifier, written to benches/network.toml.

Run as ``python -m measure.centre`` (make network). It extracts the rectifier with signoff, wiring
as R and C unless told, and adds the tubs of its layout (measure.tubs), holds its output at 1.0 V
at ss_cold and steps the pin amplitude, and matches the network where -12 dBm through it gives
the amplitude of that step, the start-up operating point. Every rectifier bench reads the one network from the file.
Given several netlists, it centres on each and matches the network to the mean of their start-up
admittances.
"""

import argparse
import math
import pathlib
import subprocess
import sys
import time
import tomllib

from measure import charging, corners, methods, runs, sensitivity, tubs

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETWORK = ROOT / "benches" / "network.toml"
CONFIG = "signoff/rectifier.toml"
CELL = "rectifier"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
FOLDER = ROOT / "build" / "centre"
CORNER = "ss_cold"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
CHOSEN = ROOT / "study" / "results" / "chosen.toml"
COMMAND = "python -m measure.centre (make network)"


def read(path=NETWORK):
    """The one network of the file, as methods.held gives it.

    A file that is missing, garbled or lacks a valid network raises Unreadable.
    """
    found = _loaded(path)
    try:
        form, inductor, capacitor = found["form"], found["inductor_nh"], found["capacitor_pf"]
    except KeyError as error:
        raise methods.Unreadable(f"{path} has no {error.args[0]}") from None
    if not isinstance(form, str) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                        or not math.isfinite(value) for value in (inductor, capacitor)):
        raise methods.Unreadable(f"{path} holds a network of the wrong types")
    try:
        return methods.held(form, inductor * 1e-9, capacitor * 1e-12)
    except methods.NoFigure as error:
        raise methods.Unreadable(f"{path}: {error}") from None


def _loaded(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise methods.Unreadable(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise methods.Unreadable(f"{path} is not TOML: {error}") from None


def guess(path=NETWORK):
    """The centring's sensitivity amplitude in V, which the sens bench searches from, or None where
    the file holds no centring.

    A file that is missing or garbled, or a centring whose amplitude is missing or not a positive
    number, raises Unreadable.
    """
    found = _loaded(path)
    if "centring" not in found:
        return None
    amplitude = found["centring"].get("sensitivity_amplitude_v") if isinstance(found["centring"], dict) else None
    if isinstance(amplitude, bool) or not isinstance(amplitude, (int, float)) or not math.isfinite(amplitude) \
            or amplitude <= 0:
        raise methods.Unreadable(f"{path} holds no positive sensitivity_amplitude_v in its centring")
    return float(amplitude)


def extract(wiring="c"):
    """Run signoff extract on the rectifier with its wiring as C only ("c") or R and C ("rc"), and
    return the netlist's path; the R and C netlist goes to a folder of its own."""
    into = EXTRACTED if wiring == "c" else ROOT / "build" / f"extracted-{wiring}" / f"{CELL}.spice"
    done = subprocess.run(["signoff", "extract", CONFIG, "-D", f"wiring={wiring}", CELL, "--to",
                           str(into.parent.relative_to(ROOT)), "--out", str((FOLDER / "extract").relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode or not into.is_file():
        raise methods.Unreadable(f"signoff extract exited with {done.returncode}: {done.stdout[-400:]}")
    return into


def centre(netlist, folder=FOLDER, corner=CORNER):
    """The start-up operating point of the netlist at the corner and the network matched there."""
    folder = pathlib.Path(folder)
    steps = sensitivity.located(netlist, CELL, corners.header_file(corner, folder), folder)
    sensitivity_amplitude, _, _ = sensitivity.sensitivity(steps)
    amplitude, admittance = charging.startup_point(steps)
    design = methods.network(admittance.real, admittance.imag)
    omega = 2 * math.pi * methods.FREQUENCY
    return {"design": design, "amplitude": amplitude, "admittance": admittance,
            "sensitivity_amplitude": sensitivity_amplitude, "cin_ff": admittance.imag / omega * 1e15}


def mean(points):
    """One centring from several: the network matched to the mean start-up admittance, with the
    mean amplitudes and input capacitance."""
    if not points:
        raise methods.NoFigure("no centring to take the mean of")
    count = len(points)
    admittance = complex(sum(found["admittance"].real for found in points) / count,
                         sum(found["admittance"].imag for found in points) / count)
    omega = 2 * math.pi * methods.FREQUENCY
    return {"design": methods.network(admittance.real, admittance.imag),
            "amplitude": sum(found["amplitude"] for found in points) / count, "admittance": admittance,
            "sensitivity_amplitude": sum(found["sensitivity_amplitude"] for found in points) / count,
            "cin_ff": admittance.imag / omega * 1e15}


def written(found, schematic, netlists, minutes, command=COMMAND):
    design = found["design"]
    g, b = found["admittance"].real, found["admittance"].imag
    capacitor = design["shunt_f"] + design["source_shunt_f"]
    lines = [f"# written by {command} from {' and '.join(netlists)} at {CORNER} in {minutes:.1f} min,",
             "# one ngspice thread; edit the script, not this file",
             f'form = "{design["form"]}"',
             f"inductor_nh = {design['inductor_h'] * 1e9:.5f}",
             f"capacitor_pf = {capacitor * 1e12:.6f}",
             "",
             "# the start-up operating point: output held at 1.0 V, -12 dBm through the matched network"
             + (", the mean over the netlists" if len(netlists) > 1 else ""),
             "[centring]",
             f'corner = "{CORNER}"',
             f"amplitude_v = {found['amplitude']:.5f}",
             f"conductance_us = {g * 1e6:.4f}",
             f"susceptance_us = {b * 1e6:.3f}",
             f"rp_kohm = {1 / g / 1e3:.4f}",
             f"cin_ff = {found['cin_ff']:.3f}",
             f"sensitivity_amplitude_v = {found['sensitivity_amplitude']:.5f}",
             "",
             "# the study's network of the chosen design, centred on its schematic netlist (chosen.toml)",
             "[schematic]",
             f'form = "{schematic["network_form"]}"',
             f"inductor_nh = {schematic['inductor_nh']:.5f}",
             f"capacitor_pf = {schematic['shunt_pf']:.6f}",
             ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=pathlib.Path, action="append",
                        help="an extracted netlist in place of signoff extract's; given again, the mean")
    parser.add_argument("--out", type=pathlib.Path, default=NETWORK)
    parser.add_argument("--magic", action="store_true", help="Magic's netlist alone, with no tub added")
    parser.add_argument("--wiring", choices=("rc", "c"), default="rc",
                        help="the extraction's wiring, R and C unless told")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        with open(CHOSEN, "rb") as handle:
            schematic = tomllib.load(handle)
        netlists = [path.resolve() for path in args.netlist] if args.netlist else [extract(args.wiring)]
        shown = [str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path) for path in netlists]
        if not args.magic:
            netlists = [tubs.written(LAYOUT, netlist, CELL, FOLDER / f"tubs{k}") for k, netlist in enumerate(netlists)]
            shown = [f"{path} with the tubs of {LAYOUT.relative_to(ROOT)}" for path in shown]
        points = [centre(netlist, FOLDER / str(k)) if len(netlists) > 1 else centre(netlist)
                  for k, netlist in enumerate(netlists)]
        found = mean(points)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed, tubs.TubError, OSError, KeyError,
            tomllib.TOMLDecodeError, subprocess.TimeoutExpired) as error:
        print(f"centre: {error}", file=sys.stderr)
        return 1
    command = COMMAND
    if args.netlist or args.magic or args.wiring != "rc" or args.out.resolve() != NETWORK:
        command = "python -m measure.centre " + " ".join(sys.argv[1:] if argv is None else argv)
    text = written(found, schematic, shown, (time.monotonic() - began) / 60, command)
    args.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
