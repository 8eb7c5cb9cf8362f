"""Type out xschem/reference.sch, the current reference's schematic, from the device table below.

python3 xschem/reference.py [OUT]   (default: xschem/reference.sch beside this script)

The table is written apart from gwarn/reference.py, so that the two views meet only in LVS.
Nets are joined by name with lab_pin symbols.
"""

import itertools
import pathlib
import sys

from rectifier import HEADER, label, number

HERE = pathlib.Path(__file__).resolve().parent
PORTS = [("ipin", "OUT"), ("iopin", "GND"), ("opin", "IBLEED"), ("opin", "IPEAK"), ("opin", "ICLAMP"),
         ("opin", "IVALLEY"), ("opin", "ICOMP")]

# mirror banks, each finger its own device as Magic extracts it: ngspice picks a kit bin by the
# whole W, so a many-finger device would take another bin than its fingers do (the bin for W 4 um
# at L 2 um to 4 um even fails BSIM4's check at 27 C)
# model, finger W, L, body, then prefix, fingers, drain, gate, source of each device
BANKS = [
    ("pfet_01v8_lvt", 2, 20, "OUT", [("MP1", 2, "PB", "PB", "OUT"), ("MP2", 2, "G", "PB", "OUT"),
                                     ("MP3", 2, "Y", "PB", "OUT")]),
    ("pfet_01v8_lvt", 0.5, 6, "OUT", [("MP4", 2, "PS", "PS", "OUT"), ("MP5", 4, "IVALLEY", "PS", "OUT")]),
    ("nfet_01v8_lvt", 3, 6, "GND", [("MN1", 2, "G", "G", "GND"), ("MN3", 2, "PS", "G", "GND"),
                                    ("MN5", 8, "IBLEED", "G", "GND"), ("MN6", 4, "IPEAK", "G", "GND"),
                                    ("MN7", 4, "ICLAMP", "G", "GND"), ("MN8", 2, "ICOMP", "G", "GND")]),
    ("nfet_01v8_lvt", 6, 6, "GND", [("MN2", 8, "PB", "G", "X")]),
]

# name, model, W, L, fingers, drain, gate, source, body
SINGLES = [
    ("MC", "pfet_01v8", 4, 4, 1, "OUT", "ST", "OUT", "OUT"),
    ("MK", "nfet_01v8", 0.42, 4, 1, "PB", "ST", "GND", "GND"),
    ("MS", "nfet_01v8_lvt", 0.42, 16, 1, "ST", "G", "GND", "GND"),
]
# self-cascode: MA stack saturated from Y to X, MB stack conducting from X to GND
STACKS = [("MA", "Y", "X"), ("MB", "X", "GND")]
STACK_DEVICE = ("nfet_01v8_lvt", 0.42, 20)
STACK_SERIES = 4
PITCH = 200


def device(names, x, y, entry, polarity):
    """One MOS device at (x, y) with a label on every pin."""
    name, model, w, l, fingers, drain, gate, source, body = entry
    lines = [f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={number(w)}\nL={number(l)}\n"
             f"nf={fingers}\nmult=1\nmodel={model}\nspiceprefix=X\n}}"]
    top, bottom = (drain, source) if polarity == "n" else (source, drain)
    lines += [label(names, x + 20, y - 30, top, 0), label(names, x - 20, y, gate, 1),
              label(names, x + 20, y, body, 0), label(names, x + 20, y + 30, bottom, 0)]
    return lines


def opening(script, ports):
    """The header, the note that script typed the file, and a pin for each port."""
    lines = [HEADER.rstrip("\n"),
             f"T {{Typed by xschem/{script}: edit the script, not this file.}} 0 -1400 0 0 0.3 0.3 {{}}"]
    lines += [f"C {{devices/{kind}.sym}} 0 {-1300 + 30 * k} 0 {0 if kind != 'iopin' else 1} "
              f"{{name=p{k + 1} lab={net}}}" for k, (kind, net) in enumerate(ports)]
    return lines


def banks(names, groups):
    """A row of devices for each group of (model, finger W, L, body, devices), a device per finger."""
    lines = []
    for row, (model, width, length, body, devices) in enumerate(groups):
        x = PITCH
        for prefix, fingers, drain, gate, source in devices:
            for k in range(fingers):
                entry = (f"{prefix}{k + 1}", model, width, length, 1, drain, gate, source, body)
                lines += device(names, x, -1100 + 200 * row, entry, model[0])
                x += PITCH
    return lines


def schematic():
    names = itertools.count(1)
    lines = opening("reference.py", PORTS) + banks(names, BANKS)
    for k, entry in enumerate(SINGLES):
        lines += device(names, PITCH * (k + 1), -300, entry, entry[1][0])
    model, w, l = STACK_DEVICE
    for row, (prefix, top, bottom) in enumerate(STACKS):
        nodes = [top] + [f"{top}{k}" for k in range(1, STACK_SERIES)] + [bottom]
        for k in range(STACK_SERIES):
            entry = (f"{prefix}{k + 1}", model, w, l, 1, nodes[k], "Y", nodes[k + 1], "GND")
            lines += device(names, PITCH * (k + 1), -100 + 150 * row, entry, "n")
    return "\n".join(lines) + "\n"


def write(argv, name, text):
    """Write text to the path in argv, or to name beside this script."""
    target = pathlib.Path(argv[0]) if argv else HERE / name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


def main(argv):
    return write(argv, "reference.sch", schematic())


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
