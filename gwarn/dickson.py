"""One Dickson stage: two isolated diode-connected nfet_01v8_lvt devices and two MIM arrays."""

from gwarn import draw, guard, mim, mos
from gwarn.tech import rule

DEVICE = "nfet_01v8_lvt"
EXIT_WIDTH = 600
EXIT_MIN = rule("via_size") + 2 * rule("met2_via_enclosure_end")
TRACK_HEIGHT = 600
TRACK_GAP = 600
DNWELL_SPACE = 6300
CAP_GAP = 1000
RING_CLEARANCE = 1000
ISLAND = 600
PUMP_WIDTH = 1800


def draw_diode(layout, w, l, fingers, prefix=""):
    """An isolated device with drain, gate and body tied as the anode.

    Returns the canvas, with the anode A and cathode C each brought out on a metal2 column to
    the bottom edge of the cell, as {net: (x0, x1)}, and the tub's n-tap ring as ISO.
    """
    name = f"{prefix}diode_{mos.default_name(DEVICE, w, l, fingers, True)}"
    # the stage's own ring on GND ties the substrate around both diodes
    canvas, _ = mos.draw_device(layout, DEVICE, w, l, fingers, cell_name=name, isolated=True,
                                labels=False, substrate=False, diode=True)
    (_, gate), = canvas.ports["G"]
    (_, drain), = canvas.ports["D"]
    (_, source), = canvas.ports["S"]
    (_, body), = canvas.ports["B"]
    bottom = canvas.cell.bbox().bottom

    # drain and gate strapped up into the body ring, each from its own lower edge
    core_top = max(gate[3], drain[3])
    ring_metal = core_top + guard.CLEARANCE + (guard.TAP_WIDTH + guard.MET1_WIDTH) // 2
    for x0, y0, x1, _ in (gate, drain):
        canvas.box("met1", x0, y0, x1, ring_metal)

    # anode from the body ring's lower side and cathode from the source bus, each as wide
    # as the room between them allows, the source bus lengthened to land its vias
    inner = body[0] + guard.MET1_WIDTH
    width = min(EXIT_WIDTH, draw.snap_down((source[2] - inner - rule("met2_space")) // 2))
    if width < EXIT_MIN or source[2] - width < gate[0]:
        raise AssertionError(f"no room for the exits of {name}")
    exits = {"A": (inner, inner + width), "C": (source[2] - width, source[2])}
    canvas.box("met1", source[2] - width, source[1], source[2], source[3])
    for net, rail in (("A", body), ("C", source)):
        x0, x1 = exits[net]
        via_row(canvas, x0, x1, rail[1], rail[3])
        canvas.box("met2", x0, bottom, x1, rail[3])
    return canvas, exits


def via_row(canvas, x0, x1, y0, y1):
    """Via1 cuts along a metal1 rail between y0 and y1, under metal2 of the same span."""
    via = rule("via_size")
    y = y0 + draw.snap_down((y1 - y0 - via) // 2)
    for x in draw.cuts(x0, x1, via, rule("via_space"), rule("met2_via_enclosure_end")):
        canvas.box("via", x, y, x + via, y + via)


def via2_block(canvas, x0, y0, x1, y1):
    """Metal2 and metal3 over the box, joined by as many via2 cuts as it holds."""
    canvas.box("met2", x0, y0, x1, y1)
    canvas.box("met3", x0, y0, x1, y1)
    size, margin = rule("via2_size"), rule("met2_via2_enclosure_end")
    for x in draw.cuts(x0, x1, size, rule("via2_space"), margin):
        for y in draw.cuts(y0, y1, size, rule("via2_space"), margin):
            canvas.box("via2", x, y, x + size, y + size)


def via_stack(canvas, x, y, top="met4"):
    """Via2 and via3 centred at (x, y) on a metal3 island, from metal2 up to top."""
    half = ISLAND // 2
    canvas.box("met2", x - half, y - half, x + half, y + half)
    canvas.box("met3", x - half, y - half, x + half, y + half)
    size = rule("via2_size") // 2
    canvas.box("via2", x - size, y - size, x + size, y + size)
    if top == "met4":
        size = rule("via3_size") // 2
        canvas.box("via3", x - size, y - size, x + size, y + size)
        canvas.box("met4", x - half, y - half, x + half, y + half)


def draw_parts(layout, w, l, fingers, pump, storage, prefix=""):
    """The diode, its exits, and the pump and storage arrays of a stage, for draw_stage.

    prefix starts every cell name, so that stages of other sizes can share one layout.
    """
    diode, exits = draw_diode(layout, w, l, fingers, prefix)
    pump_array, _ = mim.draw_array(layout, *pump, cell_name=f"{prefix}pump_{mim.default_name(*pump)}",
                                   labels=False)
    storage_array, _ = mim.draw_array(layout, *storage,
                                      cell_name=f"{prefix}storage_{mim.default_name(*storage)}",
                                      labels=False)
    return diode, exits, pump_array, storage_array


def draw_stage(layout, w, l, fingers, pump, storage, cell_name="dickson_stage", split=False,
               labels=True, parts=None):
    """Draw the stage in a p-tap ring on GND; return the canvas.

    pump and storage give the unit w, unit l, rows and columns of each cap_mim_m3_1 array. The
    pump array's top plate is RF and its bottom plate the pump node, so the bottom plate's
    substrate capacitance loads the pump node and not the RF pin. Ports: IN RF OUT ISO GND.
    With split, the two tubs are not joined: ISO is the first device's and ISOB the second's.
    parts, from draw_parts, lets two stages of one layout share their cells. The canvas's
    routes hold inner wiring for a larger cell: the pump node's metal2 column between the tubs
    ("P"), which a tap there must clear, and the storage array's upper bus ("STORAGE").
    """
    canvas = draw.Canvas(layout, cell_name, labels)
    diode, exits, pump_array, storage_array = parts or draw_parts(layout, w, l, fingers, pump, storage)

    # diodes side by side, their deep n-wells one rule apart
    box = diode.cell.bbox()
    (_, iso), = diode.ports["ISO"]
    dnwell_edge = guard.NWELL_RING_WIDTH - guard.DNWELL_INSIDE
    step = box.width() + DNWELL_SPACE - 2 * dnwell_edge
    places = {"D1": (-box.left, -box.bottom), "D2": (-box.left + step, -box.bottom)}
    for dx, dy in places.values():
        canvas.insert(diode.cell, dx, dy)
    diode_top = box.height()

    def exit_x(device, net):
        x0, x1 = exits[net]
        return x0 + places[device][0], x1 + places[device][0]

    # tub rings joined on metal1 along their lower sides, or each its own port
    iso_low, iso_high = iso[1] + places["D1"][1], iso[3] + places["D1"][1]
    iso_left = iso[2] + places["D1"][0] - guard.MET1_WIDTH
    iso_right = iso[0] + places["D2"][0] + guard.MET1_WIDTH
    if split:
        for net, device in (("ISO", "D1"), ("ISOB", "D2")):
            dx, dy = places[device]
            canvas.pin(net, iso[0] + dx, iso[1] + dy, iso[2] + dx, iso[3] + dy)
    else:
        canvas.box("met1", iso_left, iso_low, iso_right, iso_high)
        canvas.pin("ISO", iso_left + guard.MET1_WIDTH, iso_low, iso_right - guard.MET1_WIDTH, iso_high)

    # capacitor arrays above, bottom plates one rule apart and an island between them, the
    # pump array ending no further left than the diodes so that the island clears them
    pump_box = pump_array.cell.bbox()
    storage_box = storage_array.cell.bbox()
    cap_y = diode_top + CAP_GAP
    gap = 2 * rule("bottom_plate_space") + ISLAND
    pump_left = max(0, step + box.width() - pump_box.width())
    pump_right = pump_left + pump_box.width()
    pump_at = (pump_left - pump_box.left, cap_y - pump_box.bottom)
    storage_at = (pump_right + gap - storage_box.left, cap_y - storage_box.bottom)
    canvas.insert(pump_array.cell, *pump_at)
    canvas.insert(storage_array.cell, *storage_at)

    def placed(array, net, at, pick):
        """The port box of net on metal3 or metal4 that pick chooses, moved to where array sits."""
        boxes = [tuple(v + at[i % 2] for i, v in enumerate(box))
                 for metal, box in array.ports[net] if metal in ("met3", "met4")]
        return pick(boxes, key=lambda box: box[1])

    # track below the diodes: IN to the left, P between them, OUT to the right
    track_high = -TRACK_GAP
    track_low = track_high - TRACK_HEIGHT
    island_x = pump_right + gap // 2
    left_edge = min(0, exit_x("D1", "A")[0] - 2 * EXIT_WIDTH)
    segments = {
        "IN": (left_edge, exit_x("D1", "A")[1]),
        "P": (exit_x("D1", "C")[0], exit_x("D2", "A")[1]),
        "OUT": (exit_x("D2", "C")[0], island_x + ISLAND // 2),
    }
    for net, (x0, x1) in segments.items():
        canvas.box("met2", x0, track_low, x1, track_high)
    for device, net in (("D1", "A"), ("D1", "C"), ("D2", "A"), ("D2", "C")):
        x0, x1 = exit_x(device, net)
        canvas.box("met2", x0, track_low, x1, 0)
    canvas.pin("IN", left_edge, track_low, left_edge + EXIT_WIDTH, track_high, metal="met2")

    # pump node up between the tubs, across above the diodes where the pump array is
    # narrower, and up to its bottom-plate bus. It carries the whole pump current, so it is
    # wide and lands through a block of via2 cuts.
    bottom_bus = placed(pump_array, "BOT", pump_at, min)
    half = PUMP_WIDTH // 2
    p_x = draw.snap_down((exit_x("D1", "C")[1] + exit_x("D2", "A")[0]) // 2)
    via_x = min(max(p_x, bottom_bus[0] + half + ISLAND), bottom_bus[2] - half - ISLAND)
    jog_y = diode_top + CAP_GAP // 2
    canvas.box("met2", p_x - half, track_low, p_x + half, jog_y + half)
    canvas.box("met2", min(p_x, via_x) - half, jog_y - half, max(p_x, via_x) + half, jog_y + half)
    canvas.box("met2", via_x - half, jog_y - half, via_x + half, bottom_bus[1])
    via2_block(canvas, via_x - half, bottom_bus[1], via_x + half, bottom_bus[3])
    canvas.routes = {"P": (p_x - half, track_low, p_x + half, jog_y + half)}

    # output up between the arrays, and across on metal4 to the storage array's lower bus
    storage_bus = placed(storage_array, "TOP", storage_at, min)
    out_y = draw.snap_down((storage_bus[1] + storage_bus[3]) // 2)
    canvas.box("met2", island_x - ISLAND // 2, track_low, island_x + ISLAND // 2, out_y)
    via_stack(canvas, island_x, out_y)
    canvas.box("met4", island_x - ISLAND // 2, storage_bus[1], storage_bus[0] + ISLAND, storage_bus[3])
    canvas.routes["STORAGE"] = placed(storage_array, "TOP", storage_at, max)
    canvas.pin("OUT", island_x - ISLAND // 2, track_low, island_x + ISLAND // 2, track_high,
               metal="met2")

    # rf on the pump array's upper bus
    rf = placed(pump_array, "TOP", pump_at, max)
    canvas.pin("RF", *rf, metal="met4")

    # substrate ring on GND, and the storage array's bottom plate down to it
    everything = canvas.cell.bbox()
    core = (everything.left, everything.bottom, everything.right, everything.top)
    ring = guard.tap_ring(canvas, guard.grow(core, RING_CLEARANCE), "p", "GND")
    ground = placed(storage_array, "BOT", storage_at, min)
    ring_metal = ring[2] - guard.TAP_WIDTH // 2
    ground_y = draw.snap_down((ground[1] + ground[3]) // 2)
    canvas.box("met3", ground[2] - ISLAND, ground[1], ring_metal + ISLAND // 2, ground[3])
    via_stack(canvas, ring_metal, ground_y, top="met3")
    via = rule("via_size") // 2
    canvas.box("via", ring_metal - via, ground_y - via, ring_metal + via, ground_y + via)
    return canvas


def tub(w, l, fingers):
    """Area in um2 and perimeter in um of the p-well that isolates one diode of the stage.

    The p-well is the deep n-well less the n-well ring, measured on the drawn device.
    """
    layout = draw.new_layout()
    canvas, _ = draw_diode(layout, w, l, fingers)
    well = draw.merged(canvas.cell, "dnwell") - draw.merged(canvas.cell, "nwell")
    return draw.area_perimeter(well, layout.dbu)


def deep_nwell(w, l, fingers):
    """Area in um2 and perimeter in um of the deep n-well under one diode of the stage."""
    layout = draw.new_layout()
    canvas, _ = draw_diode(layout, w, l, fingers)
    return draw.area_perimeter(draw.merged(canvas.cell, "dnwell"), layout.dbu)
