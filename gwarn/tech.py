"""sky130 layer numbers and the rule values that the gwarn generators use."""

DBU = 0.001
GRID = 5

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
}

# rule values in um, each named after the rule it serves
RULES = {
    "poly_endcap": 0.13,
    "licon_size": 0.17,
    "licon_space": 0.17,
    "licon_diff_enclosure": 0.04,
    "licon_diff_enclosure_end": 0.06,
    "licon_gate_space": 0.055,
    "licon_poly_enclosure": 0.05,
    "licon_poly_enclosure_end": 0.08,
    "licon_tap_enclosure": 0.12,
    "npc_licon_enclosure": 0.1,
    "li_licon_enclosure_end": 0.08,
    "li_space": 0.17,
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "met1_mcon_enclosure": 0.03,
    "met1_mcon_enclosure_end": 0.06,
    "met1_space": 0.14,
    "via_size": 0.15,
    "via_space": 0.17,
    "met1_via_enclosure": 0.055,
    "met1_via_enclosure_end": 0.085,
    "met2_via_enclosure_end": 0.085,
    "met2_space": 0.14,
    "poly_space": 0.21,
    "implant_enclosure": 0.125,
    "nwell_diff_enclosure": 0.18,
    "dnwell_nwell_outside": 0.4,
    "dnwell_nwell_inside": 1.03,
    "lvtn_gate_enclosure": 0.18,
    "via2_size": 0.2,
    "via2_space": 0.2,
    "met2_via2_enclosure_end": 0.085,
    "met3_via2_enclosure": 0.065,
    "via3_size": 0.2,
    "via3_space": 0.2,
    "met4_wide_space": 0.4,
    "via4_size": 0.8,
    "via4_space": 0.8,
    "met4_via4_enclosure": 0.19,
    "met5_via4_enclosure": 0.31,
    "met5_width": 1.6,
    "capm_width": 1.0,
    "capm_space": 0.84,
    "capm_via3_enclosure": 0.14,
    "bottom_plate_space": 1.2,
}

# model limits per finger, in um, from the kit's bins in models_fet.spice
DEVICES = {
    "nfet_01v8": {"polarity": "n", "lvt": False, "w_min": 0.42, "l_min": 0.15},
    "nfet_01v8_lvt": {"polarity": "n", "lvt": True, "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8": {"polarity": "p", "lvt": False, "w_min": 0.42, "l_min": 0.15},
    "pfet_01v8_lvt": {"polarity": "p", "lvt": True, "w_min": 0.42, "l_min": 0.35},
}
W_MAX = 100.0
L_MAX = 20.0
FINGERS_MAX = 64

MODEL_PREFIX = "sky130_fd_pr__"


class RuleError(ValueError):
    """A parameter that the kit's rules or models do not allow."""


def dbu(value_um, what="coordinate"):
    """Convert um to database units, refusing a value off the 5 nm grid."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > 1e-9 or units % GRID:
        raise RuleError(f"{what} {value_um} um is off the {GRID * DBU * 1000:.0f} nm grid")
    return units


def rule(name):
    """A rule value in database units."""
    return round(RULES[name] / DBU)


def whole(value, what, low, high):
    """Refuse a count that is not a whole number from low to high."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise RuleError(f"{what} {value!r} must be a whole number")
    if not low <= value <= high:
        raise RuleError(f"{what} {value} is outside {low} to {high}")


def device(name):
    if name not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise RuleError(f"unknown device {name!r}; the kit offers {known}")
    return DEVICES[name]
