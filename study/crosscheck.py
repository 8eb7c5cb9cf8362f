"""The method's available power against a full bench at one point, written to study/results/crosscheck.txt.

Run as ``python -m study.crosscheck [--stages 4] [--width W] [--length L] [--corner ss_cold] [--held]``.
The full bench drives the rectifier from the 50 ohm source through the network that the method
designed, with the output held at 1.0 V, and steps the available power about the method's figure.
With --held the network is the point's one network from sweep.csv, the method's figure is the
power worked back through it (pin_fixed_dbm), and the result goes to crosscheck_held.txt.
"""

import argparse
import sys

from measure import methods, runs, sensitivity
from measure.compare import LIMIT_DB
from study import netlists, point, sweep


def compare(corner, stages, width, length, held=False):
    folder = point.folder_of(corner, stages, width, length) / ("crosscheck_held" if held else "crosscheck")
    bench = point.setup(corner, stages, width, length, folder)
    junctions = netlists.junctions(stages)
    steps = sensitivity.located(*bench, folder / "amplitude", junctions=junctions)
    amplitude, admittance, _ = sensitivity.sensitivity(steps)
    if held:
        design = point.network_of(stages, width, length)
        method_dbm = methods.dbm(methods.required_power(design, admittance.real, admittance.imag, amplitude))
    else:
        design = methods.network(admittance.real, admittance.imag)
        method_dbm = methods.dbm(0.5 * amplitude ** 2 * admittance.real / design["efficiency"])
    full = sensitivity.bench_dbm(*bench, design, method_dbm, folder / "bench", junctions=junctions)
    return {"method_pin_dbm": method_dbm, "bench_pin_dbm": full,
            "difference_db": full - method_dbm, "inductor_nh": design["inductor_h"] * 1e9,
            "shunt_pf": (design["shunt_f"] + design["source_shunt_f"]) * 1e12, "form": design["form"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--stages", type=int, default=4)
    parser.add_argument("--width", type=float, default=20.0)
    parser.add_argument("--length", type=float, default=0.3)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--held", action="store_true", help="the point's one network from sweep.csv")
    args = parser.parse_args(argv)
    try:
        found = compare(args.corner, args.stages, args.width, args.length, args.held)
    except (methods.NoFigure, methods.Unreadable, runs.RunFailed) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    within = abs(found["difference_db"]) <= LIMIT_DB
    lines = [f"# written by python -m study.crosscheck --stages {args.stages} --width {args.width:g} "
             f"--length {args.length:g} --corner {args.corner}{' --held' if args.held else ''}"]
    lines += [f"{key} = {value:.3f}" if key.endswith("_db") or key.endswith("_dbm")
              else f"{key} = {point.show(value)}" for key, value in found.items()]
    lines.append(f"verdict = {'within' if within else 'outside'} {LIMIT_DB} dB")
    name = "crosscheck_held.txt" if args.held else "crosscheck.txt"
    (sweep.RESULTS / name).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
