"""The rectifier: the study's chosen Dickson chain, its output array, and the RF, OUT and GND buses.

Every size comes from study/results/chosen.toml and is stated nowhere else.
"""

import pathlib
import tomllib

from gwarn import dickson, draw, guard, mim, mos
from gwarn.tech import RuleError, rule, whole

CHOSEN = pathlib.Path(__file__).resolve().parent.parent / "study" / "results" / "chosen.toml"
STAGES_MIN = 2
STAGES_MAX = 7
CELL = "rectifier"

# key: type, for every key that the drawing reads; the auxiliary keys only with an auxiliary stage
KEYS = {"stages": int, "width_um": (int, float), "length_um": (int, float), "fingers": int,
        "device": str, "auxiliary_stage": bool, "pump_units": int, "storage_units": int,
        "output_units": int, "unit_um": (int, float), "array_rows": int}
AUXILIARY_KEYS = {"auxiliary_width_um": (int, float), "auxiliary_fingers": int,
                  "auxiliary_units": int}

# spacing in dbu
GAP = 4000
CLEARANCE = 1500
BUS_PITCH = 1500
GND_BUS = 2000
RF_WIDTH = 4000
RF_PAD = 2000
TAP_RISE = 1500
TAP_MARGIN = 100
HALF = dickson.ISLAND // 2


def read(path=CHOSEN):
    """The chosen design as a dict, refusing a missing, garbled or undrawable file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"no chosen design: {path} cannot be read ({error.strerror}); run make study") from None
    try:
        found = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path} is not TOML: {error}") from None
    keys = dict(KEYS, **(AUXILIARY_KEYS if found.get("auxiliary_stage") is True else {}))
    for key, kind in keys.items():
        if key not in found:
            raise RuleError(f"{path} has no {key}")
        value = found[key]
        if not isinstance(value, kind) or (kind is not bool and isinstance(value, bool)):
            raise RuleError(f"{path}: {key} = {value!r} is not a {_kind_name(kind)}")
    design = {key: found[key] for key in keys}
    check(design)
    return design


def _kind_name(kind):
    return {int: "whole number", str: "string", bool: "true or false"}.get(kind, "number")


def check(design):
    """Refuse a design that the drawing cannot take or the kit does not allow."""
    whole(design["stages"], "stage count", STAGES_MIN, STAGES_MAX)
    if design["device"] != dickson.DEVICE:
        raise RuleError(f"device {design['device']!r}: the Dickson stage draws only {dickson.DEVICE}")
    mos.check(design["device"], design["width_um"], design["length_um"], design["fingers"], True)
    for key in ("pump_units", "storage_units", "output_units"):
        array(design, key)
    if design["auxiliary_stage"]:
        mos.check(design["device"], design["auxiliary_width_um"], design["length_um"],
                  design["auxiliary_fingers"], True)
        array(design, "auxiliary_units")


def array(design, key):
    """Unit w, unit l, rows and columns of the array of design[key] units."""
    units, rows = design[key], design["array_rows"]
    whole(units, key.replace("_", " "), 1, mim.COUNT_MAX ** 2)
    whole(rows, "array rows", 1, mim.COUNT_MAX)
    if units % rows:
        raise RuleError(f"{key} {units} does not fill {rows} rows")
    shape = (float(design["unit_um"]), float(design["unit_um"]), rows, units // rows)
    mim.check(*shape, False)
    return shape


def stage_sizes(design):
    """The Dickson stage of the design, as draw_stage takes it: the stage that the rectifier repeats."""
    return {"w": float(design["width_um"]), "l": float(design["length_um"]),
            "fingers": design["fingers"], "pump": array(design, "pump_units"),
            "storage": array(design, "storage_units")}


def moved(box, at):
    return (box[0] + at[0], box[1] + at[1], box[2] + at[0], box[3] + at[1])


def centre(low, high):
    return draw.snap_down((low + high) // 2)


def rf_span(stage):
    """Left and right ends of the stage's RF bus, from the left edge of its cell."""
    (_, box), = stage.ports["RF"]
    left = stage.cell.bbox().left
    return box[0] - left, box[2] - left


def draw_rectifier(layout, design, cell_name=CELL):
    """Draw the rectifier of design (from read); return the canvas."""
    check(design)
    canvas = draw.Canvas(layout, cell_name)
    stage = stage_sizes(design)
    parts = dickson.draw_parts(layout, stage["w"], stage["l"], stage["fingers"], stage["pump"],
                               stage["storage"])
    stages = design["stages"]
    auxiliary = design["auxiliary_stage"]

    # one joined stage for the lower ones, and the top stage split where its second tub is on AUX
    lower = dickson.draw_stage(layout, **stage, cell_name=f"{cell_name}_stage", labels=False, parts=parts)
    top = lower
    if auxiliary:
        top = dickson.draw_stage(layout, **stage, cell_name=f"{cell_name}_stage_top", split=True,
                                 labels=False, parts=parts)
    column = [lower] * (stages - 1) + [top]
    if auxiliary:
        sizes = (float(design["auxiliary_width_um"]), stage["l"], design["auxiliary_fingers"],
                 array(design, "auxiliary_units"), array(design, "auxiliary_units"))
        column.append(dickson.draw_stage(layout, *sizes, cell_name=f"{cell_name}_stage_aux", labels=False,
                                         parts=dickson.draw_parts(layout, *sizes, prefix="aux_")))
    output, _ = mim.draw_array(layout, *array(design, "output_units"), cell_name=f"{cell_name}_output",
                               labels=False)

    # the column, left edges aligned, one gap apart. A stage whose pump array's upper bus ends
    # short of the others' moves right until the RF bus lands on it. A pump array narrower than
    # its diodes sits at the right of them, so wide main diodes can leave the auxiliary stage's
    # pump array wholly to the left of theirs.
    spans = [rf_span(part) for part in column]
    track = max(low for low, _ in spans)
    shifts = [0] + [max(0, track + RF_WIDTH - high) for _, high in spans]
    places = []
    y = 0
    for part, shift in zip([output] + column, shifts):
        box = part.cell.bbox()
        at = (shift - box.left, y - box.bottom)
        canvas.insert(part.cell, *at)
        places.append(at)
        y += box.height() + GAP
    output_at, stage_at = places[0], places[1:]

    def port(k, net):
        (_, box), = column[k].ports[net]
        return moved(box, stage_at[k])

    def route(k, net):
        return moved(column[k].routes[net], stage_at[k])

    right = max(at[0] + part.cell.bbox().right for part, at in zip([output] + column, places))
    aux_x = right + CLEARANCE
    out_x = aux_x + BUS_PITCH

    # first stage's input on its own ring
    x0, _, x1, y1 = port(0, "IN")
    gnd = port(0, "GND")
    canvas.box("met2", x0, gnd[1], x1, y1)
    dickson.via_row(canvas, x0, x1, gnd[1], gnd[3])

    # each stage's output up from its storage array's upper bus, across the gap, into the next input
    for k in range(len(column) - 1):
        bus = route(k, "STORAGE")
        x_from = bus[0] + HALF
        gap_y = centre(column[k].cell.bbox().top + stage_at[k][1],
                       column[k + 1].cell.bbox().bottom + stage_at[k + 1][1])
        canvas.box("met4", bus[0], bus[1], bus[0] + dickson.ISLAND, gap_y + HALF)
        dickson.via_stack(canvas, x_from, gap_y)
        into = port(k + 1, "IN")
        x_to = centre(into[0], into[2])
        canvas.box("met3", min(x_from, x_to) - HALF, gap_y - HALF, max(x_from, x_to) + HALF, gap_y + HALF)
        dickson.via_stack(canvas, x_to, gap_y, top="met3")
        canvas.box("met2", x_to - HALF, gap_y - HALF, x_to + HALF, into[3])

    # tubs: every first device's ring and every joined pair on OUT, the split second ring on AUX
    out_span = []
    aux_span = []
    for k in range(len(column)):
        is_aux = auxiliary and k == len(column) - 1
        split = auxiliary and k == stages - 1
        iso = port(k, "ISO")
        gap_left = iso[2] if split else iso[0]
        x = route(k, "P")[0] - rule("met2_space") - HALF - TAP_MARGIN
        if x - HALF < gap_left - guard.MET1_WIDTH:
            raise AssertionError(f"no room for the tub tap of stage {k + 1}")
        y = centre(iso[1], iso[3])
        if split:
            canvas.box("met1", gap_left - guard.MET1_WIDTH, iso[1], x + HALF, iso[3])
        tap_up(canvas, x, y)
        bus_x = aux_x if is_aux else out_x
        canvas.box("met3", x - HALF, y - HALF, bus_x + HALF, y + HALF)
        if is_aux:
            dickson.via_stack(canvas, bus_x, y, top="met3")
            aux_span.append(y)
        else:
            out_span.append(y)
        if split:
            second = port(k, "ISOB")
            x = second[2] + dickson.ISLAND
            y = y + TAP_RISE
            canvas.box("met1", second[2] - guard.MET1_WIDTH, y - HALF, x + HALF, y + HALF)
            tap_up(canvas, x, y)
            canvas.box("met3", x - HALF, y - HALF, aux_x + HALF, y + HALF)
            dickson.via_stack(canvas, aux_x, y, top="met3")
            aux_span.append(y)

    # the top stage's output onto OUT, and the auxiliary stage's onto AUX, at track level
    last = stages - 1
    x0, y0, x1, y1 = port(last, "OUT")
    y = centre(y0, y1)
    canvas.box("met2", x0, y0, out_x + HALF, y1)
    dickson.via_stack(canvas, out_x, y, top="met3")
    out_span.append(y)
    if auxiliary:
        x0, y0, x1, y1 = port(len(column) - 1, "OUT")
        canvas.box("met2", x0, y0, aux_x + HALF, y1)
        aux_span.append(centre(y0, y1))

    # output array's upper bus across to OUT
    top_bus = max((moved(box, output_at) for metal, box in output.ports["TOP"]), key=lambda box: box[1])
    y = centre(top_bus[1], top_bus[3])
    canvas.box("met4", top_bus[2] - dickson.ISLAND, top_bus[1], out_x + HALF, top_bus[3])
    dickson.via_stack(canvas, out_x, y)
    out_span.append(y)
    (_, plate), = output.ports["BOT"]
    plate = moved(plate, output_at)

    # the buses up the right-hand side
    canvas.box("met3", out_x - HALF, min(out_span) - HALF, out_x + HALF, max(out_span) + HALF)
    if auxiliary:
        canvas.box("met2", aux_x - HALF, min(aux_span) - HALF, aux_x + HALF, max(aux_span) + HALF)

    # rf on metal5 over the pump arrays, landing on a metal4 pad on each upper bus
    rf = [port(k, "RF") for k in range(len(column))]
    low, high = max(box[0] for box in rf), min(box[2] for box in rf)
    rf_x = centre(low, high) - RF_WIDTH // 2
    via = rule("via4_size")
    margin = max(rule("met4_via4_enclosure"), rule("met5_via4_enclosure"))
    for box in rf:
        canvas.box("met4", rf_x, box[1], rf_x + RF_WIDTH, box[1] + RF_PAD)
        vy = box[1] + (RF_PAD - via) // 2
        for vx in draw.cuts(rf_x, rf_x + RF_WIDTH, via, rule("via4_space"), margin):
            canvas.box("via4", vx, vy, vx + via, vy + via)

    # block ring on GND with the GND bus along its left side, every stage ring and the
    # bottom plate strapped to the bus
    everything = canvas.cell.bbox()
    inner = guard.grow((everything.left, everything.bottom, everything.right, everything.top), CLEARANCE)
    ring = guard.tap_ring(canvas, (inner[0] - GND_BUS, *inner[1:]), "p", "GND")
    inset = (guard.TAP_WIDTH - guard.MET1_WIDTH) // 2
    ring_left = ring[0] + inset
    canvas.box("met1", ring_left, ring[1] + inset, inner[0], ring[3] - inset)
    for k in range(len(column)):
        gnd = port(k, "GND")
        canvas.box("met1", ring_left, gnd[1], gnd[0] + guard.MET1_WIDTH, gnd[3])
    x = plate[0] - dickson.ISLAND
    y = centre(plate[1], plate[3])
    canvas.box("met3", x - HALF, plate[1], plate[0] + HALF, plate[3])
    tap_up(canvas, x, y)
    canvas.box("met1", ring_left, y - HALF, x + HALF, y + HALF)

    # the RF current returns through GND: stage rings joined on metal1 across every gap, and
    # the output array's bottom plate tied along its lower and upper edges to the rings there
    rings = [stage_ring(column[k], stage_at[k]) for k in range(len(column))]
    for lower, upper in zip(rings, rings[1:]):
        canvas.box("met1", ring_left, lower[3] - inset - guard.MET1_WIDTH, min(lower[2], upper[2]) - inset,
                   upper[1] + inset + guard.MET1_WIDTH)
    first = rings[0]
    # the first stage's input drops onto the same rail with vias of its own
    plate_strap(canvas, max(plate[0], port(0, "IN")[2]), min(first[2] - inset, plate[2]), plate[3],
                (first[1] + inset, first[1] + inset + guard.MET1_WIDTH))
    plate_strap(canvas, plate[0], plate[2], plate[1], (ring[1] + inset, ring[1] + inset + guard.MET1_WIDTH))

    # rf bus from the first pump pad to the ring's outer edge, and the ports
    canvas.box("met5", rf_x, rf[0][1], rf_x + RF_WIDTH, ring[3])
    canvas.pin("RF", rf_x, ring[3] - RF_PAD, rf_x + RF_WIDTH, ring[3], metal="met5")
    canvas.pin("OUT", out_x - HALF, min(out_span) - HALF, out_x + HALF, min(out_span) + HALF, metal="met3")
    return canvas


def stage_ring(stage, at):
    """Outer box of a stage's p-tap ring where the stage sits, from its GND port on the ring's lower side."""
    (_, box), = stage.ports["GND"]
    inset = (guard.TAP_WIDTH - guard.MET1_WIDTH) // 2
    top = stage.cell.bbox().top
    return moved((box[0] - inset, box[1] - inset, box[2] + inset, top), at)


def plate_strap(canvas, x0, x1, edge, rail):
    """A metal2 strip from a bottom plate's edge to a metal1 rail (y0, y1) of a ring, with a via2
    row inside the plate and a via1 row along the rail, between x0 and x1."""
    via2 = rule("via2_size")
    inside = rule("met3_via2_enclosure") + via2 + rule("met2_via2_enclosure_end")
    above = rail[0] > edge
    low, high = (edge - inside, rail[1]) if above else (rail[0], edge + inside)
    canvas.box("met2", x0, low, x1, high)
    row = edge - rule("met3_via2_enclosure") - via2 if above else edge + rule("met3_via2_enclosure")
    for x in draw.cuts(x0, x1, via2, rule("via2_space"), rule("met2_via2_enclosure_end")):
        canvas.box("via2", x, row, x + via2, row + via2)
    dickson.via_row(canvas, x0, x1, *rail)


def tap_up(canvas, x, y):
    """Via1 and via2 at (x, y), from metal1 up to a metal3 island."""
    dickson.via_stack(canvas, x, y, top="met3")
    size = rule("via_size") // 2
    canvas.box("met1", x - HALF, y - HALF, x + HALF, y + HALF)
    canvas.box("via", x - size, y - size, x + size, y + size)

