"""MOS-capacitor arrays: gate as one plate, source, drain and body tied as the other."""

from gwarn import draw, guard, mos, netlist
from gwarn.mos import BAR_GAP, BAR_HEIGHT, SD_WIDTH
from gwarn.tech import MODEL_PREFIX, device, rule, whole

COUNT_MAX = 16
ROW_SPACE = 270


def check(name, w, l, rows, columns):
    """Refuse an array the kit or the pattern does not allow; return the unit (w, l) in dbu."""
    whole(rows, "rows", 1, COUNT_MAX)
    whole(columns, "columns", 1, COUNT_MAX)
    return mos.check(name, w, l, 1)


def draw_array(layout, name, w, l, rows, columns, cell_name=None, labels=True):
    """Draw the array in its guard ring; return (canvas, reference netlist).

    Each unit is one gate of w by l. The gates of a column run as one poly strip across every
    row to a contacted poly bar above the top row, and every source and drain column runs down
    on metal1 into the guard ring, which is the body. Ports: G B.
    """
    width_unit, length = check(name, w, l, rows, columns)
    spec = device(name)
    cell_name = cell_name or default_name(name, w, l, rows, columns)
    canvas = draw.Canvas(layout, cell_name, labels)

    licon = rule("licon_size")
    mcon = rule("mcon_size")
    m1_side = rule("met1_mcon_enclosure")
    pitch = length + SD_WIDTH
    width = columns * length + (columns + 1) * SD_WIDTH
    row_pitch = width_unit + ROW_SPACE
    diff_top = rows * row_pitch - ROW_SPACE
    implant = rule("implant_enclosure")
    endcap = rule("poly_endcap")

    # diffusion rows and implant
    for i in range(rows):
        canvas.box("diff", 0, i * row_pitch, width, i * row_pitch + width_unit)
    canvas.box("nsdm" if spec["polarity"] == "n" else "psdm", -implant, -implant,
               width + implant, diff_top + implant)

    # gate strips and the contacted bar above the top row, clear of the top contacts
    strip = mos.Strip(width_unit)
    top_row = (rows - 1) * row_pitch
    bar_low = max(diff_top + BAR_GAP, top_row + strip.li_high + rule("li_space"),
                  top_row + strip.high + rule("met1_space"))
    bar_high = bar_low + BAR_HEIGHT
    for k in range(columns):
        x = SD_WIDTH + k * pitch
        canvas.box("poly", x, -endcap, x + length, bar_low)
    first_gate = SD_WIDTH
    last_gate = max(SD_WIDTH + (columns - 1) * pitch + length, first_gate + mos.GATE_PAD)
    canvas.box("poly", first_gate, bar_low, last_gate, bar_high)
    cut_y = bar_low + (BAR_HEIGHT - licon) // 2
    cut_xs = draw.cuts(first_gate, last_gate, licon, rule("licon_space"),
                       rule("licon_poly_enclosure_end"))
    for x in cut_xs:
        canvas.box("licon", x, cut_y, x + licon, cut_y + licon)
    npc = rule("npc_licon_enclosure")
    canvas.box("npc", cut_xs[0] - npc, cut_y - npc, cut_xs[-1] + licon + npc, cut_y + licon + npc)
    canvas.box("li", first_gate, bar_low, last_gate, bar_high)
    for x in draw.cuts(first_gate, last_gate, mcon, rule("mcon_space"),
                       rule("met1_mcon_enclosure_end")):
        canvas.box("mcon", x, cut_y, x + mcon, cut_y + mcon)
    canvas.box("met1", first_gate, bar_low, last_gate, bar_high)
    canvas.pin("G", first_gate, bar_low, last_gate, bar_high)

    if spec["lvt"]:
        lvtn = rule("lvtn_gate_enclosure")
        canvas.box("lvtn", -lvtn, -endcap - lvtn, width + lvtn, diff_top + lvtn)

    # guard ring, the body plate
    core = (0, -endcap, max(width, last_gate), bar_high)
    guard.body_guard(canvas, core, spec["polarity"])
    (_, ring_metal), = canvas.ports["B"]

    # source and drain columns, down into the ring's metal1
    offset = (SD_WIDTH - licon) // 2
    top_strip = top_row + strip.high
    for j in range(columns + 1):
        x = j * pitch + offset
        for i in range(rows):
            strip.contacts(canvas, x, i * row_pitch)
        canvas.box("met1", x - m1_side, ring_metal[1], x + mcon + m1_side, top_strip)

    ports = ["G", "B"]
    model = MODEL_PREFIX + name
    devices = [(f"M{i * columns + k + 1}", ("B", "G", "B", "B"), model,
                {"w": width_unit / 1000, "l": length / 1000})
               for i in range(rows) for k in range(columns)]
    return canvas, netlist.reference(cell_name, ports, devices)


def default_name(name, w, l, rows, columns):
    return f"moscap_{name}_w{mos.number(w)}_l{mos.number(l)}_r{rows}_c{columns}"
