"""Schematic netlists of the study's N-stage rectifiers, typed from gwarn's geometry.

Run as ``python -m study.netlists`` to write study/netlists/*.spice and study/netlists/sizes.csv.
"""

import csv
import functools
import math
import pathlib
import re
import sys

from gwarn import dickson, draw, mim, mos
from measure import corners, runs, tubs

FOLDER = pathlib.Path(__file__).resolve().parent / "netlists"
STAGES = (2, 3, 4, 5, 6, 7)
WIDTHS = (5.0, 10.0, 20.0, 40.0, 80.0)
LENGTHS = (0.15, 0.3)
FINGER_WIDTH = 5.0
UNIT = 12.0
ROWS = 2
PUMP_RATIO = 10
DEVICE = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
PFET_LENGTH = 0.35
# the kit's n-well to substrate junction, converted from its nwdiode model
PD2NW = "sky130_fd_pr__model__parasitic__diode_pd2nw"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
# the threshold-compensated stage: each gate a fraction of a stage above its anode, from a
# divider of two equal xhigh_po resistors across the chain's nodes, held by a MIM bypass
FRACTION = 0.5
DIVIDER_UM = 5400.0
# kinds of diode: isolated nfet with body at the anode, nfet with body on the substrate,
# pfet with its n-well at the cathode, and the isolated nfet with its gate biased
# and the isolated nfet whose top stage's second deep n-well sits on an auxiliary stage above OUT
KINDS = ("isolated", "substrate", "pfet", "compensated", "auxiliary")
PREFIX = {"isolated": "rect", "substrate": "rect_sub", "pfet": "rect_pfet", "compensated": "rect_comp",
          "auxiliary": "rect_aux"}
AUX_WIDTH = 5.0
AUX_UNITS = 2
MIM = "sky130_fd_pr__cap_mim_m3_1"
PW2DN = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PS2DN = "sky130_fd_pr__model__parasitic__diode_ps2dn"
# the deep n-well's junction to the substrate and a pfet's n-well junction to the substrate, each
# carried by the tubs' method of measure.tubs from its card, as the tub itself is
DEEP = "study_deep"
WELL = "study_well"
SIZING_CORNERS = ("tt", "ss_cold", "ff_hot")
SIZING_BIASES = (-0.4, -0.2, 0.0, 0.2, 0.4)
AC_FREQUENCY = 1e6
DIFFUSION = 0.29
TITLE = "* written by study/netlists.py from gwarn's geometry; edit the script, not this file"


def name(stages, width, length, kind="isolated"):
    if kind not in PREFIX:
        raise ValueError(f"no kind of diode {kind!r}; the study has {', '.join(KINDS)}")
    return f"{PREFIX[kind]}_n{stages}_w{mos.number(width)}_l{mos.number(length)}"


def netlist_path(stages, width, length, kind="isolated"):
    path = FOLDER / f"{name(stages, width, length, kind)}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path.name}; run python -m study.netlists")
    return path


def fingers(width):
    return max(1, round(width / FINGER_WIDTH))


def device(label, anode, cathode, width, length, kind="isolated", gate=None, body=None):
    """A diode-connected device between anode and cathode.

    An nfet has drain, gate and body on the anode unless gate or body names another node. A
    pfet has its source on the anode and drain, gate and n-well on the cathode. Diffusion
    areas and perimeters follow the kit's xschem symbol for nf fingers.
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
    if kind == "pfet":
        ports, model = f"{cathode} {cathode} {anode} {cathode}", PFET
    else:
        ports, model = f"{anode} {gate or anode} {cathode} {body or anode}", DEVICE
    return f"X{label} {ports} {model} W={width:g} L={length:g} nf={count} {text}"


def probes(stages, kind="isolated", top=True):
    """ngspice currents whose sum is the junction current from the chain to ground, of the top stage or of all."""
    # a tub's current runs from its p-well to its deep n-well and leaves for ground; a pfet's
    # n-well junction runs from the substrate into the well, so its loss is the current's negative
    sense = {"isolated": "i(v.xrect.xj{}.vjunction)", "compensated": "i(v.xrect.xj{}.vjunction)",
             "auxiliary": "i(v.xrect.xj{}.vjunction)",
             "substrate": "i(v.xrect.vb{})", "pfet": "-i(v.xrect.xw{}.vjunction)"}[kind]
    first = stages if top else 1
    found = [sense.format(f"{part}{k}") for k in range(first, stages + 1) for part in ("a", "b")]
    if kind == "auxiliary":
        found += [sense.format(f"{part}x") for part in ("a", "b")]
    return found


def junctions(stages, kind="isolated"):
    """The junction current to ground as the benches measure it, of the top stage and of all stages."""
    return " + ".join(probes(stages, kind)), " + ".join(probes(stages, kind, top=False))


def junction_subcircuits(kit=None):
    """The tub, the deep n-well's junction and the pfet's n-well junction from the kit's cards.

    Each is the benches' tub method of measure.tubs: the card with its series resistance mended to
    900 ohm um2 and no capacitance for the current, and a capacitor that follows the card's area and
    sidewall law with bias. A study netlist has no Magic overlap to leave out.
    """
    text = tubs.card_text(kit)
    return "\n".join([
        tubs.subcircuit(tubs.card(text)),
        tubs.junction(tubs.card(text, PS2DN), DEEP, f"{DEEP}_forward",
                      f"deep n-well to substrate from the kit's {PS2DN} card"),
        tubs.junction(tubs.card(text, PD2NW), WELL, f"{WELL}_forward",
                      f"n-well to substrate from the kit's {PD2NW} card"),
    ])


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
    """Rows and columns of an array of an even number of units, ROWS high."""
    if units < ROWS or units % ROWS:
        raise ValueError(f"an array of {units} units is not {ROWS} rows of whole units")
    return ROWS, units // ROWS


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
    for model, key in ((PW2DN, "pw"), (PS2DN, "ps"), (PD2NW, "nw")):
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
    found = figures(runs.batch("\n".join(lines)), probes)
    ratios = {}
    for key in ("pw", "ps", "nw"):
        area, both = found[f"{key}area"], found[f"{key}both"]
        if not 0 < area < both:
            raise RuntimeError(f"the {key} junction gives {area:g} F per um2 and {both:g} F with 1 um of edge")
        ratios[key] = (both - area) / area
    return ratios


def node_capacitance(width, length, ratios, kind="isolated"):
    """Largest capacitance of a pump node without its capacitor, and least MIM unit, in fF.

    One stage's pump node is driven at each bias with IN and OUT at 0 V and the deep n-well at
    1.0 V, at every sizing corner. A compensated stage's pump node is taken as the isolated
    stage's.
    """
    omega = 2 * math.pi * AC_FREQUENCY
    largest, unit = 0.0, math.inf
    if kind in ("isolated", "compensated"):
        well, _ = equivalent_areas(width, length, ratios)
        parts = [device("A", "in", "p", width, length), device("B", "p", "out", width, length),
                 f"XJ p dn {PW2DN} area={well:.6g} perim=0"]
    elif kind == "substrate":
        parts = [device("A", "in", "p", width, length, body="0"),
                 device("B", "p", "out", width, length, body="0")]
    elif kind == "pfet":
        parts = [device("A", "in", "p", width, length, kind), device("B", "p", "out", width, length, kind),
                 f"XW 0 p {PD2NW} area={nwell_area(width, length, ratios):.6g} perim=0"]
    else:
        raise ValueError(f"no kind of diode {kind!r}")
    for corner in SIZING_CORNERS:
        lines = ["* pump node capacitance", corners.header(corner), *parts,
                 "Vin in 0 0", "Vout out 0 0", "Vdn dn 0 1.0", "Vp p 0 dc 0 ac 1",
                 f"XU u 0 {MIM} W={UNIT:g} L={UNIT:g}", "Vu u 0 dc 0 ac 1", ".control"]
        for k, bias in enumerate(SIZING_BIASES):
            lines += [f"alter vp dc={bias}", "ac lin 1 1meg 1meg",
                      f"let node{k} = imag(-i(vp)) / {omega:.10g} * 1e15", f'echo "node{k} = $&node{k}"']
        lines += [f"let unit = imag(-i(vu)) / {omega:.10g} * 1e15", 'echo "unit = $&unit"',
                  ".endc", ".end", ""]
        keys = [f"node{k}" for k in range(len(SIZING_BIASES))] + ["unit"]
        found = figures(runs.batch("\n".join(lines)), keys)
        largest = max(largest, *(found[key] for key in keys[:-1]))
        unit = min(unit, found["unit"])
    return largest, unit


def nwell(width, length):
    """Area in um2 and perimeter in um of the n-well of one pfet diode in its ring."""
    layout = draw.new_layout()
    canvas, _ = mos.draw_device(layout, PFET.removeprefix("sky130_fd_pr__"), width, length, fingers(width),
                                labels=False)
    return draw.area_perimeter(draw.merged(canvas.cell, "nwell"), layout.dbu)


def nwell_area(width, length, ratios):
    """Area in um2 that carries the n-well junction of one pfet diode in its ring, perimeter
    included, for the sizing of the pump node."""
    area, perimeter = nwell(width, length)
    return area + perimeter * ratios["nw"]


def equivalent_areas(width, length, ratios):
    """Areas in um2 that carry the p-well and deep n-well junctions of one diode, perimeter
    included, for the sizing of the pump node."""
    count = fingers(width)
    area, perimeter = dickson.tub(width, length, count)
    deep_area, deep_perimeter = dickson.deep_nwell(width, length, count)
    return area + perimeter * ratios["pw"], deep_area + deep_perimeter * ratios["ps"]


@functools.lru_cache(maxsize=None)
def wells(width, length):
    """Area and perimeter of the p-well of one diode's tub and of its deep n-well, in um2 and um,
    each measured once on the drawn diode."""
    count = fingers(width)
    return dickson.tub(width, length, count), dickson.deep_nwell(width, length, count)


def tub_lines(label, anode, tie, width, length):
    """One diode's tub from its p-well on the anode to its deep n-well on tie, and that deep
    n-well's junction to the substrate on GND, both by the tubs' method."""
    (area, perimeter), (deep_area, deep_perimeter) = wells(width, length)
    return [f"XJ{label} {anode} {tie} {tubs.SUBCIRCUIT} area={area:.6g} perim={perimeter:.6g}",
            f"XD{label} GND {tie} {DEEP} area={deep_area:.6g} perim={deep_perimeter:.6g}"]


def pump_units(node_ff, unit_ff):
    """Fewest units, in two rows, whose capacitance is PUMP_RATIO times the node's with the bottom plate."""
    units = 2
    while units * unit_ff < PUMP_RATIO * (node_ff + bottom_plate_ff(units)):
        units += 2
    return units


def typed(stages, width, length, units, kind="isolated", extra_pump_ff=0.0, output_units=0):
    """The rectifier's subcircuit with ports RF OUT GND.

    Each tub's junction sees its p-well against the deep n-well on OUT, and as much current as
    it passes leaves the deep n-well for ground, so none of it counts as delivered. The tub, the
    deep n-well's junction and the pfet's well are the subcircuits of junction_subcircuits,
    which the run's header holds. The other kinds of diode: an nfet whose body is the substrate,
    through a sense source to ground; a pfet whose n-well junction to the substrate is the
    study's well subcircuit; and the compensated stage of FRACTION. For the
    layout budget, extra_pump_ff adds that capacitance from every pump node to ground, and
    output_units adds an output array of that many units on OUT; either names the cell apart.
    """
    cell = name(stages, width, length, kind)
    if extra_pump_ff:
        cell += f"_px{mos.number(extra_pump_ff)}"
    if output_units:
        cell += f"_co{output_units}"
    bottom = bottom_plate_ff(units)
    what = {"isolated": "nfet_01v8_lvt", "substrate": "nfet_01v8_lvt with its body on the substrate",
            "pfet": "pfet_01v8_lvt with its n-well at the cathode",
            "compensated": f"nfet_01v8_lvt, each gate {FRACTION:g} of a stage above its anode",
            "auxiliary": "nfet_01v8_lvt, the top stage's second deep n-well on an auxiliary stage"}[kind]
    lines = [TITLE,
             f"* {stages} stages of {what} W {width:g} um L {length:g} um in {fingers(width)} "
             f"fingers; pump and storage arrays of {units} units of {UNIT:g} um by {UNIT:g} um",
             f".subckt {cell} RF OUT GND"]
    if kind == "pfet":
        well_area, well_perimeter = nwell(width, length)
    anode = "GND"
    for k in range(1, stages + 1):
        pump, cathode = f"P{k}", "OUT" if k == stages else f"O{k}"
        lines.append(f"* stage {k}")
        for label, (a, c) in ((f"A{k}", (anode, pump)), (f"B{k}", (pump, cathode))):
            if kind in ("isolated", "auxiliary"):
                lines.append(device(label, a, c, width, length))
            elif kind == "substrate":
                lines += [device(label, a, c, width, length, body=f"S{label}"), f"VB{label} S{label} GND 0"]
            elif kind == "pfet":
                lines += [device(label, a, c, width, length, kind),
                          f"XW{label} GND {c} {WELL} area={well_area:.6g} perim={well_perimeter:.6g}"]
            else:
                lines += compensated(label, a, c, width, length, units, k, stages)
            if kind in ("isolated", "compensated", "auxiliary"):
                tie = "AUX" if kind == "auxiliary" and label == f"B{stages}" else "OUT"
                lines += tub_lines(label, a, tie, width, length)
        lines += [f"XCP{k}_{u} RF {pump} {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, units + 1)]
        lines.append(f"CBP{k} {pump} GND {bottom:.6g}f")
        if extra_pump_ff:
            lines.append(f"CXP{k} {pump} GND {extra_pump_ff:.6g}f")
        lines += [f"XCS{k}_{u} {cathode} GND {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, units + 1)]
        anode = cathode
    if kind == "auxiliary":
        lines += auxiliary(length)
    if output_units:
        lines.append("* output array")
        lines += [f"XCO_{u} OUT GND {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, output_units + 1)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def auxiliary(length):
    """A small stage from OUT to AUX, pumped from RF, whose deep n-wells sit on AUX."""
    bottom = bottom_plate_ff(AUX_UNITS)
    lines = [f"* auxiliary stage: nfet_01v8_lvt W {AUX_WIDTH:g} um, {AUX_UNITS} units each array"]
    for label, (a, c) in (("AX", ("OUT", "PX")), ("BX", ("PX", "AUX"))):
        lines += [device(label, a, c, AUX_WIDTH, length), *tub_lines(label, a, "AUX", AUX_WIDTH, length)]
    lines += [f"XCPX_{u} RF PX {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, AUX_UNITS + 1)]
    lines.append(f"CBPX PX GND {bottom:.6g}f")
    lines += [f"XCSX_{u} AUX GND {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, AUX_UNITS + 1)]
    return lines


def compensated(label, anode, cathode, width, length, units, stage, stages):
    """A device whose gate sits FRACTION of a stage above its anode.

    The first device of a stage takes its bias between its anode and the stage's output, both
    DC nodes. The second takes it between its pump node and the next stage's, which swing
    together, so its gate follows its anode. A bypass array of the pump array's size holds each
    gate to its anode, its bottom plate on the gate. The top stage's second device has no node
    above it and stays diode-connected.
    """
    if label.startswith("B") and stage == stages:
        return [device(label, anode, cathode, width, length)]
    upper = f"O{stage}" if stage < stages else "OUT"
    if label.startswith("B"):
        upper = f"P{stage + 1}"
    gate = f"G{label}"
    lower_um = DIVIDER_UM * FRACTION
    lines = [device(label, anode, cathode, width, length, gate=gate),
             f"XR{label}a {anode} {gate} GND {RESISTOR} l={lower_um:.6g}",
             f"XR{label}b {gate} {upper} GND {RESISTOR} l={DIVIDER_UM - lower_um:.6g}"]
    lines += [f"XCG{label}_{u} {anode} {gate} {MIM} W={UNIT:g} L={UNIT:g}" for u in range(1, units + 1)]
    lines.append(f"CBG{label} {gate} GND {bottom_plate_ff(units):.6g}f")
    return lines


# the other kinds of diode run at the lengths and sizes that their table needs
VARIANT_STAGES = (2, 3, 4, 5)
VARIANT_WIDTHS = (10.0, 20.0, 40.0, 80.0)
VARIANT_LENGTH = {"substrate": 0.3, "pfet": PFET_LENGTH, "compensated": 0.3}
COMPENSATED_POINTS = ((2, 40.0), (3, 20.0))
AUXILIARY_POINTS = ((2, 40.0, 0.3),)


def sizes_path(kind="isolated", folder=FOLDER):
    return folder / ("sizes.csv" if kind in ("isolated", "auxiliary") else f"sizes_{kind}.csv")


def sizing(width, length, kind="isolated", folder=FOLDER):
    """The row of a kind's sizes table at one width and length: pump units and unit capacitance."""
    path = sizes_path(kind, folder)
    with open(path) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if float(row["width_um"]) == width and float(row["length_um"]) == length:
                return {"units": int(row["units"]), "unit_ff": float(row["unit_ff"])}
    raise KeyError(f"{path.name} has no W {width:g} L {length:g}")


def variant_points(kind):
    if kind == "isolated":
        return [(stages, width, length) for length in LENGTHS for width in WIDTHS for stages in STAGES]
    if kind == "compensated":
        return [(stages, width, VARIANT_LENGTH[kind]) for stages, width in COMPENSATED_POINTS]
    if kind == "auxiliary":
        return list(AUXILIARY_POINTS)
    return [(stages, width, VARIANT_LENGTH[kind]) for width in VARIANT_WIDTHS for stages in VARIANT_STAGES]


def write(folder=FOLDER, kinds=KINDS):
    folder.mkdir(parents=True, exist_ok=True)
    ratios = perimeter_ratios()
    rows = []
    for kind in kinds:
        if kind == "auxiliary":
            # the auxiliary stage changes no pump node, so the isolated sizing stands
            for stages, width, length in variant_points(kind):
                units = sizing(width, length, kind, folder)["units"]
                text = typed(stages, width, length, units, kind)
                (folder / f"{name(stages, width, length, kind)}.spice").write_text(text)
            continue
        sizes = {}
        for stages, width, length in variant_points(kind):
            if (width, length) not in sizes:
                node_ff, unit_ff = node_capacitance(width, length, ratios, kind)
                units = pump_units(node_ff, unit_ff)
                bottom = bottom_plate_ff(units)
                sizes[(width, length)] = {
                    "width_um": width, "length_um": length, "fingers": fingers(width),
                    "node_ff": f"{node_ff:.2f}", "bottom_plate_ff": f"{bottom:.2f}",
                    "unit_ff": f"{unit_ff:.2f}", "units": units,
                    "pump_ratio": f"{units * unit_ff / (node_ff + bottom):.2f}"}
            text = typed(stages, width, length, sizes[(width, length)]["units"], kind)
            (folder / f"{name(stages, width, length, kind)}.spice").write_text(text)
        with open(sizes_path(kind, folder), "w", newline="") as handle:
            what = "" if kind == "isolated" else f" of the {kind} diode"
            handle.write(f"# written by study/netlists.py; pump node capacitance{what} over three corners\n")
            table = csv.DictWriter(handle, fieldnames=list(next(iter(sizes.values()))))
            table.writeheader()
            table.writerows(sizes.values())
        rows += [dict(row, kind=kind) for row in sizes.values()]
    return rows


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--kinds", nargs="+", choices=KINDS, default=list(KINDS))
    args = parser.parse_args(argv)
    for row in write(kinds=args.kinds):
        print(" ".join(f"{key}={value}" for key, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
