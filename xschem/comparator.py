"""Type out xschem/comparator.sch, the wake-up comparator's schematic, from the device table below.

python3 xschem/comparator.py [OUT]   (default: xschem/comparator.sch beside this script)

The table is written apart from gwarn/comparator.py, so that the two views meet only in LVS.
Each finger is its own device, as Magic extracts it. Nets are joined by name with lab_pin symbols.
"""

import itertools
import sys

from reference import banks, opening, write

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


def schematic():
    names = itertools.count(1)
    return "\n".join(opening("comparator.py", PORTS) + banks(names, GROUPS)) + "\n"


def main(argv):
    return write(argv, "comparator.sch", schematic())


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
