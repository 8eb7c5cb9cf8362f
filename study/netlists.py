"""Schematic netlists of the study's N-stage rectifiers, typed from gwarn's geometry.

Run as ``python -m study.netlists`` to write study/netlists/*.spice and study/netlists/sizes.csv.
"""

import csv
import math
import pathlib
import re
import sys

from gwarn import dickson, mim, mos
from study import corners, junction

FOLDER = pathlib.Path(__file__).resolve().parent / "netlists"
STAGES = (2, 3, 4, 5, 6, 7)
WIDTHS = (5.0, 10.0, 20.0, 40.0, 80.0)
LENGTHS = (0.15, 0.3)
FINGER_WIDTH = 5.0
UNIT = 12.0
PUMP_RATIO = 10
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
SIZING_CORNERS = ("tt", "ss_cold", "ff_hot")
SIZING_BIASES = (-0.4, -0.2, 0.0, 0.2, 0.4)
AC_FREQUENCY = 1e6
DIFFUSION = 0.29
TITLE = "* written by study/netlists.py from gwarn's geometry; edit the script, not this file"


def name(stages, width, length):
    return f"rect_n{stages}_w{mos.number(width)}_l{mos.number(length)}"


def fingers(width):
    return max(1, round(width / FINGER_WIDTH))


def device(label, anode, cathode, width, length):
    """A diode-connected nfet with drain, gate and body on the anode.

    Diffusion areas and perimeters follow the kit's xschem symbol for nf fingers.
    """
    count = fingers(width)
    finger = width / count
    drains, sources = (count + 1) // 2, (count + 2) // 2
    sizes = {
        "ad": drains * finger * DIFFUSION, "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION), "ps": 2 * sources * (finger + DIFFUSION),
        "nrd": DIFFUSION / width, "nrs": DIFFUSION / width,
    }
    text = " ".join(f"{key}={value:.6g}" for key, value in sizes.items())
    return f"X{label} {anode} {anode} {cathode} {anode} {DEVICE} W={width:g} L={length:g} nf={count} {text}"


def magic_coefficients():
    """Metal3 to substrate area (aF/um2) and perimeter (aF/um) capacitance from Magic's tech file."""
    path = corners.kit() / "magic" / "sky130A.tech"
    text = path.read_text()
    found = {}
    for kind in ("areacap", "perimeter"):
        match = re.search(rf"^\s*default{kind}\s+allm3\s+metal3\s+([0-9.]+)\s*$", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"{path} has no default{kind} line for metal3")
        found[kind] = float(match.group(1))
    return found["areacap"], found["perimeter"]


def bottom_plate_ff(units):
    area, perimeter = mim.bottom_plate(UNIT, UNIT, *array_shape(units))
    per_area, per_edge = magic_coefficients()
    return (area * per_area + perimeter * per_edge) / 1000


def array_shape(units):
    """Rows and columns of an array of an even number of units, two rows high."""
    if units < 2 or units % 2:
        raise ValueError(f"an array of {units} units is not two rows of whole units")
    return 2, units // 2


def figures(output, names):
    found = {}
    for key in names:
        match = re.findall(rf"^{key} = (\S+)$", output, re.MULTILINE)
        if len(match) != 1:
            raise RuntimeError(f"the run printed {key} {len(match)} times, not once")
        found[key] = float(match[0])
    return found


def perimeter_ratios():
    """Zero-bias capacitance of a unit of junction perimeter over a unit of area, in um.

    ngspice 45 stops with a time step too small on the pw2dn card's sidewall charge once the
    junction is forward biased, so the study carries each perimeter as this much extra area.
    """
    omega = 2 * math.pi * AC_FREQUENCY
    lines = ["* junction perimeter against area", corners.header("tt")]
    probes = {}
    for model, key in ((PW2DN, "pw"), (PS2DN, "ps")):
        # a zero area voids the perimeter too, so the edge is the difference of two probes
        for part, (area, perimeter) in (("area", (1, 0)), ("both", (1, 1))):
            node = f"{key}{part}"
            lines += [f"V{node} {node} 0 dc 0 ac 1",
                      f"X{node} 0 {node} {model} area={area} perim={perimeter}"]
            probes[node] = f"imag(-i(v{node})) / {omega:.10g}"
    lines += [".control", "ac lin 1 1meg 1meg"]
    for node, expression in probes.items():
        lines += [f"let {node} = {expression}", f'echo "{node} = $&{node}"']
    lines += [".endc", ".end", ""]
    found = figures(corners.batch("\n".join(lines)), probes)
    ratios = {}
    for key in ("pw", "ps"):
        area, both = found[f"{key}area"], found[f"{key}both"]
        if not 0 < area < both:
            raise RuntimeError(f"the {key} junction gives {area:g} F per um2 and {both:g} F with 1 um of edge")
        ratios[key] = (both - area) / area
    return ratios


def node_capacitance(width, length, ratios):
    """Largest capacitance of a pump node without its capacitor, and least MIM unit, in fF.

    One stage's pump node is driven at each bias with IN and OUT at 0 V and the deep n-well at
    1.0 V, at every sizing corner.
    """
    omega = 2 * math.pi * AC_FREQUENCY
    well, _ = equivalent_areas(width, length, ratios)
    largest, unit = 0.0, math.inf
    for corner in SIZING_CORNERS:
        lines = ["* pump node capacitance", corners.header(corner),
                 device("A", "in", "p", width, length), device("B", "p", "out", width, length),
                 f"XJ p dn {PW2DN} area={well:.6g} perim=0",
                 "Vin in 0 0", "Vout out 0 0", "Vdn dn 0 1.0", "Vp p 0 dc 0 ac 1",
                 f"XU u 0 {MIM} W={UNIT:g} L={UNIT:g}", "Vu u 0 dc 0 ac 1", ".control"]
        for k, bias in enumerate(SIZING_BIASES):
            lines += [f"alter vp dc={bias}", "ac lin 1 1meg 1meg",
                      f"let node{k} = imag(-i(vp)) / {omega:.10g} * 1e15", f'echo "node{k} = $&node{k}"']
        lines += [f"let unit = imag(-i(vu)) / {omega:.10g} * 1e15", 'echo "unit = $&unit"',
                  ".endc", ".end", ""]
        keys = [f"node{k}" for k in range(len(SIZING_BIASES))] + ["unit"]
        found = figures(corners.batch("\n".join(lines)), keys)
        largest = max(largest, *(found[key] for key in keys[:-1]))
        unit = min(unit, found["unit"])
    return largest, unit


def equivalent_areas(width, length, ratios):
    """Areas in um2 that carry the p-well and deep n-well junctions of one diode, perimeter included."""
    count = fingers(width)
    area, perimeter = dickson.tub(width, length, count)
    deep_area, deep_perimeter = dickson.deep_nwell(width, length, count)
    return area + perimeter * ratios["pw"], deep_area + deep_perimeter * ratios["ps"]


def pump_units(node_ff, unit_ff):
    """Fewest units, in two rows, whose capacitance is PUMP_RATIO times the node's with the bottom plate."""
    units = 2
    while units * unit_ff < PUMP_RATIO * (node_ff + bottom_plate_ff(units)):
        units += 2
    return units


def typed(stages, width, length, units, ratios):
    """The rectifier's subcircuit with ports RF OUT GND.

    Each tub's junction sees its p-well against the deep n-well on OUT, and its current is drawn
    from the p-well to ground, so none of it counts as delivered. The tub subcircuit comes from
    study.junction at the corner of the run.
    """
    cell = name(stages, width, length)
    well, deep = equivalent_areas(width, length, ratios)
    bottom = bottom_plate_ff(units)
    lines = [TITLE,
             f"* {stages} stages of nfet_01v8_lvt W {width:g} um L {length:g} um in {fingers(width)} "
             f"fingers; pump and storage arrays of {units} units of {UNIT:g} um by {UNIT:g} um",
             f".subckt {cell} RF OUT GND"]
    anode = "GND"
    for k in range(1, stages + 1):
        pump, cathode = f"P{k}", "OUT" if k == stages else f"O{k}"
        lines.append(f"* stage {k}")
        for label, (a, c) in ((f"A{k}", (anode, pump)), (f"B{k}", (pump, cathode))):
            lines += [
                device(label, a, c, width, length),
                f"XJ{label} {a} OUT GND {junction.NAME} area={well:.6g}",
                f"XD{label} GND OUT {PS2DN} area={deep:.6g} perim=0",
            ]
        lines += [f"XCP{k}_{u} RF {pump} {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, units + 1)]
        lines.append(f"CBP{k} {pump} GND {bottom:.6g}f")
        lines += [f"XCS{k}_{u} {cathode} GND {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, units + 1)]
        anode = cathode
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def write(folder=FOLDER):
    folder.mkdir(parents=True, exist_ok=True)
    ratios = perimeter_ratios()
    rows = []
    for length in LENGTHS:
        for width in WIDTHS:
            node_ff, unit_ff = node_capacitance(width, length, ratios)
            units = pump_units(node_ff, unit_ff)
            bottom = bottom_plate_ff(units)
            rows.append({"width_um": width, "length_um": length, "fingers": fingers(width),
                         "node_ff": f"{node_ff:.2f}", "bottom_plate_ff": f"{bottom:.2f}",
                         "unit_ff": f"{unit_ff:.2f}", "units": units,
                         "pump_ratio": f"{units * unit_ff / (node_ff + bottom):.2f}"})
            for stages in STAGES:
                text = typed(stages, width, length, units, ratios)
                (folder / f"{name(stages, width, length)}.spice").write_text(text)
    with open(folder / "sizes.csv", "w", newline="") as handle:
        handle.write("# written by study/netlists.py; pump node capacitance over three corners\n")
        table = csv.DictWriter(handle, fieldnames=list(rows[0]))
        table.writeheader()
        table.writerows(rows)
    return rows


if __name__ == "__main__":
    for row in write():
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    sys.exit(0)
