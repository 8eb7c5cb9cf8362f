"""Type out xschem/rectifier.sch, the rectifier's schematic, from study/results/chosen.toml.

python3 xschem/rectifier.py [OUT]   (default: xschem/rectifier.sch beside this script)

It reads chosen.toml on its own, apart from the layout's reader, so that the two views of the
rectifier meet only in LVS. Nets are joined by name with lab_pin symbols.
"""

import itertools
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
CHOSEN = HERE.parent / "study" / "results" / "chosen.toml"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PITCH = 400


def number(value):
    return f"{value:g}"


def nfet(names, name, x, y, width, length, fingers, anode, cathode):
    """A diode-connected device at (x, y): drain, gate and body on the anode, source on the cathode."""
    lines = [f"C {{sky130_fd_pr/nfet_01v8_lvt.sym}} {x} {y} 0 0 {{name={name}\nW={number(width)}\n"
             f"L={number(length)}\nnf={fingers}\nmult=1\nmodel=nfet_01v8_lvt\nspiceprefix=X\n}}"]
    for pin, (dx, dy), side in (("D", (20, -30), 0), ("G", (-20, 0), 1), ("B", (20, 0), 0),
                                ("S", (20, 30), 0)):
        lines.append(label(names, x + dx, y + dy, cathode if pin == "S" else anode, side))
    return lines


def mim(names, name, x, y, unit, count, top, bottom):
    """count cap_mim_m3_1 units of unit by unit um at (x, y), top plate first."""
    lines = [f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name}\nW={number(unit)}\n"
             f"L={number(unit)}\nMF={count}\nmodel=cap_mim_m3_1\nspiceprefix=X\n}}"]
    lines.append(label(names, x, y - 30, top, 0))
    lines.append(label(names, x, y + 30, bottom, 0))
    return lines


def label(names, x, y, net, side):
    """A lab_pin on (x, y), its text to the right (side 0) or to the left (side 1)."""
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {side} {{name=l{next(names)} lab={net}}}"


def schematic(design):
    """The text of rectifier.sch for the chosen design."""
    names = itertools.count(1)
    stages = design["stages"]
    width, length, fingers = design["width_um"], design["length_um"], design["fingers"]
    unit = design["unit_um"]
    lines = [HEADER.rstrip("\n"),
             f"T {{Typed by xschem/rectifier.py from study/results/chosen.toml: edit the script, not this file.\n"
             f"{stages} stages of nfet_01v8_lvt W {number(width)} um L {number(length)} um in {fingers} fingers."
             f"}} 0 -700 0 0 0.3 0.3 {{}}",
             "C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=RF}",
             "C {devices/opin.sym} 0 -570 0 0 {name=p2 lab=OUT}",
             "C {devices/iopin.sym} 0 -540 0 1 {name=p3 lab=GND}"]
    previous = "GND"
    for k in range(1, stages + 1):
        x = PITCH * k
        cathode = "OUT" if k == stages else f"O{k}"
        lines += nfet(names, f"A{k}", x, -400, width, length, fingers, previous, f"P{k}")
        lines += nfet(names, f"B{k}", x, -200, width, length, fingers, f"P{k}", cathode)
        lines += mim(names, f"CP{k}", x + 150, -400, unit, design["pump_units"], "RF", f"P{k}")
        lines += mim(names, f"CS{k}", x + 150, -200, unit, design["storage_units"], cathode, "GND")
        previous = cathode
    x = PITCH * (stages + 1)
    if design["auxiliary_stage"]:
        aux_width, aux_fingers = design["auxiliary_width_um"], design["auxiliary_fingers"]
        lines.append(f"T {{auxiliary stage: the deep n-wells of B{stages}, AX and BX are on AUX.\n"
                     f"No device terminal is drawn on a deep n-well, because Magic extracts none there.}} "
                     f"{x} -520 0 0 0.2 0.2 {{}}")
        lines += nfet(names, "AX", x, -400, aux_width, length, aux_fingers, "OUT", "PX")
        lines += nfet(names, "BX", x, -200, aux_width, length, aux_fingers, "PX", "AUX")
        lines += mim(names, "CPX", x + 150, -400, unit, design["auxiliary_units"], "RF", "PX")
        lines += mim(names, "CSX", x + 150, -200, unit, design["auxiliary_units"], "AUX", "GND")
        x += PITCH
    lines += mim(names, "CO", x, -200, unit, design["output_units"], "OUT", "GND")
    return "\n".join(lines) + "\n"


def main(argv):
    target = pathlib.Path(argv[0]) if argv else HERE / "rectifier.sch"
    try:
        design = tomllib.loads(CHOSEN.read_text())
        text = schematic(design)
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        print(f"xschem/rectifier.py: no schematic from {CHOSEN}: {error!r}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
