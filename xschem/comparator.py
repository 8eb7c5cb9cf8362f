"""Type out xschem/comparator.sch, the wake-up comparator's schematic, from the device table below.

python3 xschem/comparator.py [OUT]   (default: xschem/comparator.sch beside this script)

The table is written apart from gwarn/comparator.py, so that the two views meet only in LVS.
Each finger is its own device, as Magic extracts it. Nets are joined by name with lab_pin symbols.
"""

import itertools
import pathlib
import sys

from rectifier import HEADER
from reference import device

HERE = pathlib.Path(__file__).resolve().parent
PORTS = [("ipin", "OUT"), ("iopin", "GND"), ("ipin", "ENV"), ("ipin", "REF"), ("opin", "DATA"),
         ("ipin", "ICOMP")]

# model, finger W, L, body, then prefix, fingers, drain, gate, source of each device
GROUPS = [
    # bias mirror from the reference's sink: diode and tail, then the second-stage load
    ("pfet_01v8_lvt", 0.5, 3, "OUT", [("MD", 2, "ICOMP", "ICOMP", "OUT"), ("MT", 12, "T", "ICOMP", "OUT")]),
    ("pfet_01v8_lvt", 1.5, 3, "OUT", [("M6", 2, "O1", "ICOMP", "OUT")]),
    # input pair, its n-well on OUT
    ("pfet_01v8_lvt", 4, 3, "OUT", [("M1", 4, "A", "ENV", "T"), ("M2", 4, "B", "REF", "T")]),
    # mirror load and the hysteresis units, whose sources the switches ground
    ("nfet_01v8", 3, 1, "GND", [("M3", 4, "A", "A", "GND"), ("M4", 4, "B", "A", "GND"),
                                ("M3X", 2, "A", "A", "A3"), ("M4X", 2, "B", "A", "B4")]),
    # switches of the hysteresis units, DATA high and DATA low
    ("nfet_01v8", 0.5, 1, "GND", [("S3", 2, "A3", "DATA", "GND"), ("S4", 2, "B4", "O1", "GND")]),
    # second stage and the output inverter
    ("nfet_01v8_lvt", 0.5, 1, "GND", [("M5", 2, "O1", "B", "GND")]),
    ("nfet_01v8_lvt", 0.5, 1, "GND", [("MIN", 2, "DATA", "O1", "GND")]),
    ("pfet_01v8", 0.5, 1, "OUT", [("MIP", 2, "DATA", "O1", "OUT")]),
]
PITCH = 200


def schematic():
    names = itertools.count(1)
    lines = [HEADER.rstrip("\n"),
             "T {Typed by xschem/comparator.py: edit the script, not this file.} 0 -1400 0 0 0.3 0.3 {}"]
    lines += [f"C {{devices/{kind}.sym}} 0 {-1300 + 30 * k} 0 {0 if kind != 'iopin' else 1} "
              f"{{name=p{k + 1} lab={net}}}" for k, (kind, net) in enumerate(PORTS)]
    for row, (model, width, length, body, devices) in enumerate(GROUPS):
        x = PITCH
        for prefix, fingers, drain, gate, source in devices:
            for k in range(fingers):
                name = f"{prefix}{k + 1}" if fingers > 1 else prefix
                entry = (name, model, width, length, 1, drain, gate, source, body)
                lines += device(names, x, -1100 + 200 * row, entry, model[0])
                x += PITCH
    return "\n".join(lines) + "\n"


def main(argv):
    target = pathlib.Path(argv[0]) if argv else HERE / "comparator.sch"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(schematic())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
