"""MOS devices with fingers, contacts up to metal1 and their guard ring."""

from gwarn import draw, guard, netlist
from gwarn.tech import FINGERS_MAX, L_MAX, MODEL_PREFIX, W_MAX, RuleError, dbu, device, rule

SD_WIDTH = rule("licon_size") + 2 * max(rule("licon_gate_space"), rule("licon_diff_enclosure_end"))
BAR_GAP = 200
BAR_HEIGHT = 330
GATE_PAD = 330
GATE_PAD_GAP = 200
BUS_HEIGHT = 290


def check(name, w, l, fingers, isolated=False):
    """Refuse a device the kit does not allow; return (w per finger, l) in dbu."""
    spec = device(name)
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise RuleError(f"fingers {fingers!r} must be a whole number")
    if fingers < 1:
        raise RuleError(f"fingers {fingers} is below the minimum 1")
    if fingers > FINGERS_MAX:
        raise RuleError(f"fingers {fingers} is above the maximum {FINGERS_MAX}")
    w_total = dbu(w, "W")
    l_units = dbu(l, "L")
    if w_total % fingers:
        raise RuleError(f"W {w} um does not split into {fingers} fingers of whole database units")
    w_finger = w_total // fingers
    dbu(w_finger / 1000, "W per finger")
    if w_finger < round(spec["w_min"] * 1000):
        raise RuleError(
            f"W per finger {w_finger / 1000} um is below the {name} minimum {spec['w_min']} um")
    if w_finger > round(W_MAX * 1000):
        raise RuleError(f"W per finger {w_finger / 1000} um is above the maximum {W_MAX} um")
    if l_units < round(spec["l_min"] * 1000):
        raise RuleError(f"L {l} um is below the {name} minimum {spec['l_min']} um")
    if l_units > round(L_MAX * 1000):
        raise RuleError(f"L {l} um is above the maximum {L_MAX} um")
    if isolated and spec["polarity"] != "n":
        raise RuleError(f"{name} cannot be isolated by deep n-well; only an nfet can")
    return w_finger, l_units


def draw_device(layout, name, w, l, fingers=1, cell_name=None, isolated=False, labels=True, substrate=True,
                diode=False):
    """Draw a MOS device in its guard ring; return (canvas, reference netlist).

    An isolated device's cell carries a substrate tie outside its n-well ring as the port SUB,
    unless substrate is false because a larger cell ties the substrate around it. A diode has its
    gate contacted above every finger to the drain bus, so that gate and drain are one net.
    """
    w_finger, length = check(name, w, l, fingers, isolated)
    spec = device(name)
    cell_name = cell_name or default_name(name, w, l, fingers, isolated)
    canvas = draw.Canvas(layout, cell_name, labels)

    core = _fingers(canvas, spec, w_finger, length, fingers, diode)
    tied = isolated and substrate
    if isolated:
        outer = guard.dnwell_guard(canvas, core)
        if tied:
            guard.substrate_tie(canvas, outer)
    else:
        guard.body_guard(canvas, core, spec["polarity"])

    model = MODEL_PREFIX + name
    devices = [(f"M{k + 1}", ("D", "G", "S", "B"), model, {"w": w_finger / 1000, "l": length / 1000})
               for k in range(fingers)]
    ports = ["D", "G", "S", "B"] + (["ISO"] if isolated else []) + (["SUB"] if tied else [])
    return canvas, netlist.reference(cell_name, ports, devices)


def default_name(name, w, l, fingers, isolated=False):
    tag = "_iso" if isolated else ""
    return f"{name}{tag}_w{number(w)}_l{number(l)}_f{fingers}"


def number(value):
    return f"{value:g}".replace(".", "p")


class Strip:
    """Contact column of one source or drain region, from diffusion up to metal1."""

    def __init__(self, w_finger):
        licon = rule("licon_size")
        self.diff_cuts = draw.cuts(0, w_finger, licon, rule("licon_space"),
                                   rule("licon_diff_enclosure"))
        li_end = rule("li_licon_enclosure_end")
        self.li_low = min(0, self.diff_cuts[0] - li_end)
        self.li_high = max(w_finger, self.diff_cuts[-1] + licon + li_end)
        mcon = rule("mcon_size")
        self.mcon_rows = draw.cuts(self.li_low, self.li_high, mcon, rule("mcon_space"), 0)
        m1_end = rule("met1_mcon_enclosure_end")
        self.low = self.mcon_rows[0] - m1_end
        self.high = self.mcon_rows[-1] + mcon + m1_end

    def contacts(self, canvas, x, y=0):
        """Licon, local interconnect and mcon of a column whose left edge is x, on a diffusion
        whose lower edge is y."""
        licon = rule("licon_size")
        mcon = rule("mcon_size")
        for cut in self.diff_cuts:
            canvas.box("licon", x, y + cut, x + licon, y + cut + licon)
        canvas.box("li", x, y + self.li_low, x + licon, y + self.li_high)
        for cut in self.mcon_rows:
            canvas.box("mcon", x, y + cut, x + mcon, y + cut + mcon)


def diffusion(canvas, spec, width, w_finger):
    """Diffusion of width by w_finger at the origin, its implant and, for an lvt device, its marker."""
    implant = rule("implant_enclosure")
    canvas.box("diff", 0, 0, width, w_finger)
    canvas.box("nsdm" if spec["polarity"] == "n" else "psdm", -implant, -implant,
               width + implant, w_finger + implant)
    if spec["lvt"]:
        lvtn = rule("lvtn_gate_enclosure")
        canvas.box("lvtn", -lvtn, -rule("poly_endcap") - lvtn, width + lvtn, w_finger + lvtn)


def gate_contact(canvas, x, y):
    """Poly contact up to metal1 in a GATE_PAD by BAR_HEIGHT pad at (x, y); the poly is the caller's."""
    licon = rule("licon_size")
    mcon = rule("mcon_size")
    cut_x = x + rule("licon_poly_enclosure_end")
    cut_y = y + (BAR_HEIGHT - licon) // 2
    canvas.box("licon", cut_x, cut_y, cut_x + licon, cut_y + licon)
    npc = rule("npc_licon_enclosure")
    canvas.box("npc", cut_x - npc, cut_y - npc, cut_x + licon + npc, cut_y + licon + npc)
    canvas.box("li", x, y, x + GATE_PAD, y + BAR_HEIGHT)
    canvas.box("mcon", cut_x, cut_y, cut_x + mcon, cut_y + mcon)
    canvas.box("met1", x, y, x + GATE_PAD, y + BAR_HEIGHT)


def _fingers(canvas, spec, w_finger, length, fingers, diode=False):
    """Diffusion, gates, contacts and buses; return the box the guard ring must clear.

    With diode, the poly bar is contacted above every finger under the drain bus, which runs
    over all of them.
    """
    licon = rule("licon_size")
    mcon = rule("mcon_size")
    pitch = length + SD_WIDTH
    width = fingers * length + (fingers + 1) * SD_WIDTH
    diffusion(canvas, spec, width, w_finger)

    # gates and poly bar, contacted at its left end; a diode's bar sits under its drain bus
    strip = Strip(w_finger)
    bar_low = w_finger + BAR_GAP
    if diode:
        bar_low = max(bar_low, strip.high + rule("met1_space"))
    bar_high = bar_low + BAR_HEIGHT
    pad_left = -GATE_PAD_GAP - GATE_PAD
    for k in range(fingers):
        x = SD_WIDTH + k * pitch
        canvas.box("poly", x, -rule("poly_endcap"), x + length, bar_low)
    last_gate = SD_WIDTH + (fingers - 1) * pitch + length
    bar_right = last_gate
    if diode:
        # a contact centred on a finger shorter than itself needs the bar beyond the last gate
        bar_right = max(last_gate, last_gate - length // 2 + licon // 2 + rule("licon_poly_enclosure"))
    canvas.box("poly", pad_left, bar_low, bar_right, bar_high)
    gate_contact(canvas, pad_left, bar_low)
    canvas.pin("G", pad_left, bar_low, pad_left + GATE_PAD, bar_high)

    # source and drain strips
    m1_side = rule("met1_mcon_enclosure")
    strip_low, strip_high = strip.low, strip.high

    source_high = strip_low - rule("met1_space")
    source_low = source_high - BUS_HEIGHT
    drain_low = strip_high + rule("met1_space")
    drain_low = max(drain_low, bar_low)
    drain_high = drain_low + BUS_HEIGHT

    offset = (SD_WIDTH - licon) // 2
    for j in range(fingers + 1):
        x = j * pitch + offset
        strip.contacts(canvas, x)
        if j % 2 == 0:
            canvas.box("met1", x - m1_side, source_low, x + mcon + m1_side, strip_high)
        else:
            canvas.box("met1", x - m1_side, strip_low, x + mcon + m1_side, drain_high)

    # buses
    first = offset - m1_side
    last_source = (fingers // 2) * 2 * pitch + offset + mcon + m1_side
    canvas.box("met1", first, source_low, last_source, source_high)
    canvas.pin("S", first, source_low, last_source, source_high)
    first_drain = pitch + offset - m1_side
    last_drain = ((fingers - 1) // 2 * 2 + 1) * pitch + offset + mcon + m1_side
    if diode:
        # each finger's gate reaches the anode at its own top end, not through the bar
        m1_end = rule("met1_mcon_enclosure_end")
        cut_y = bar_low + (BAR_HEIGHT - licon) // 2
        npc = rule("npc_licon_enclosure")
        centres = [SD_WIDTH + k * pitch + length // 2 for k in range(fingers)]
        for centre in centres:
            cut_x = centre - licon // 2
            canvas.box("licon", cut_x, cut_y, cut_x + licon, cut_y + licon)
            canvas.box("li", cut_x, bar_low, cut_x + licon, bar_high)
            canvas.box("mcon", cut_x, cut_y, cut_x + mcon, cut_y + mcon)
        canvas.box("npc", centres[0] - licon // 2 - npc, cut_y - npc, centres[-1] + licon // 2 + npc,
                   cut_y + licon + npc)
        first_drain = min(first_drain, centres[0] - mcon // 2 - m1_end)
        last_drain = max(last_drain, centres[-1] + mcon // 2 + m1_end)
    canvas.box("met1", first_drain, drain_low, last_drain, drain_high)
    canvas.pin("D", first_drain, drain_low, last_drain, drain_high)

    return (pad_left, min(source_low, -rule("poly_endcap")), width, max(drain_high, bar_high))
