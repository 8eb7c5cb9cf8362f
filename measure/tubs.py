"""Deep n-well tubs read from a layout and added to the netlist that Magic extracts from it.

Magic's netlist holds only an overlap capacitance of p-well over deep n-well and no junction at
all. Each tub is added back between its p-well and its deep n-well in two parts, both from the
kit's pw2dn card. The forward current is the card with its capacitance set to zero and its
series resistance set to 900 ohm um2, because the card writes 900e-12 while its capacitances take
the area in um2. The capacitance is a capacitor that follows the card's area and sidewall law
with the tub's bias, held at its value at the card's forward limit above it, and Magic's overlap
is taken off Magic's own capacitors. The card's own capacitance stops an 868 MHz transient once a
tub is forward biased.

The vertical pnp of p-well, deep n-well and substrate sends most of a forward tub's current to
the substrate, so each tub draws a current equal to its junction current from its deep n-well
to ground, and the whole junction current is lost from the chain.

On an R and C netlist a net is split into pieces NET__*. The p-well side of a tub is shared
over the body pieces of the devices that lie in it. Its deep n-well side is the piece of the
tie net on a device inside the tub, or else the tie net's named piece, because signoff keeps only
device terminals, ports, named pieces and a few capacitance pieces. Magic's overlap is taken off
the capacitors that join the two nets, wherever signoff put them.
"""

import dataclasses
import pathlib
import re
import tempfile

import klayout.db as kdb

from gwarn import nets
from gwarn.tech import DBU, LAYERS
from measure import corners, runs

CARD = "sky130_fd_pr__model__parasitic__diode_pw2dn"
CARD_FILE = pathlib.Path("combined") / "continuous" / "models_diodes.spice"
MAGIC_FILE = pathlib.Path("magic") / "sky130A.tech"
CARD_RS = "{900*1e-12}"
MENDED_RS = "900"
SUBCIRCUIT = "gwarn_tub"
FORWARD_MODEL = "gwarn_tub_forward"
# ngspice takes the card's capacitance temperature terms about its tnom of 27 C, though the
# card's current follows its tref of 30 C; the law agrees with the card's own capacitance so
NOMINAL_TEMP = 27.0
# ngspice's defaults for the forward limits of the area and sidewall capacitance
DEFAULT_FC = "0.5"
DEFAULT_FCS = "0.5"
LAW_KEYS = ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp")
# a unit capacitor on a copy of the tub's voltage gives dv/dt as a current
UNIT_F = 1e-15

# conductors from the wells up to metal5, and the via that joins each pair
METALS = ("li", "met1", "met2", "met3", "met4", "met5")
CUTS = {("li", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2",
        ("met4", "met5"): "via4"}
LABELS = {"li": "li_label", "met1": "met1_label", "met2": "met2_label", "met3": "met3_label",
          "met4": "met4_label", "met5": "met5_label"}
NMOS = "NMOS"
PMOS = "PMOS"
MIM = "MIM"
# the MIM density that both sides of the match give their units, in F per um2
MIM_DENSITY = 2e-15


class TubError(ValueError):
    """A layout, netlist or card from which the tubs cannot be added."""


@dataclasses.dataclass(frozen=True)
class Tub:
    """One deep n-well: where it lies, its p-well's area and perimeter, and its two nets.

    pieces holds the (p-well, deep n-well) pieces over which the tub is shared on a split
    netlist, and is empty where the tub sits on the two nets themselves.
    """

    where: tuple
    area_um2: float
    perimeter_um: float
    pwell: str
    deep: str
    pieces: tuple = ()

    @property
    def name(self):
        return placed(self.where)

    @property
    def places(self):
        return self.pieces or ((self.pwell, self.deep),)


def placed(where):
    """A tub's name in messages, from where it lies in um."""
    return f"tub at ({where[0]:.3f}, {where[1]:.3f}) um"


# the kit's card

def card_text(kit=None):
    path = (kit or corners.kit()) / CARD_FILE
    try:
        return path.read_text()
    except OSError as error:
        raise TubError(f"cannot read the pw2dn card: {error}") from None


def card(text, name=CARD):
    """The model parameters of a junction card, pw2dn unless name gives another, name to value as
    written, from the models' text. The card must write its series resistance as pw2dn does."""
    start = re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE)
    if start is None:
        raise TubError(f"the kit's diode models hold no subcircuit {name}")
    end = re.search(rf"^\.ends\s+{name}\s*$", text[start.end():], re.MULTILINE)
    if end is None:
        raise TubError(f"the subcircuit {name} has no .ends")
    body = text[start.end():start.end() + end.start()]
    model = re.search(r"^\.model\s+(\S+)\s+d\b", body, re.MULTILINE)
    if model is None:
        raise TubError(f"the subcircuit {name} holds no diode model")
    parameters = {}
    for line in body[model.end():].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        found = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line)
        if found is None:
            break
        parameters[found.group(1).lower()] = found.group(2)
    short = name.rsplit("_", 1)[-1]
    if parameters.get("rs") != CARD_RS:
        raise TubError(f"the {short} card's series resistance is {parameters.get('rs')!r}, not {CARD_RS}, "
                       "so the mend of 900 ohm um2 no longer applies")
    missing = [key for key in LAW_KEYS if key not in parameters]
    if missing:
        raise TubError(f"the {short} card has no {', '.join(missing)}")
    return parameters


def forward_model(parameters, model=FORWARD_MODEL):
    """The card as a diode model with no capacitance and its series resistance in ohm um2."""
    mended = dict(parameters, cj="0", cjsw="0", rs=MENDED_RS)
    return "\n".join([f".model {model} d"] + [f"+ {key} = {value}" for key, value in mended.items()])


def law(parameters, voltage="v(pwell, deep)"):
    """ngspice expression of the card's capacitance in F on area and perim at the voltage, held
    above the forward limit of each of its two terms."""
    p = {key: parameters[key] for key in LAW_KEYS}
    fc, fcs = parameters.get("fc", DEFAULT_FC), parameters.get("fcs", DEFAULT_FCS)
    rise = f"(temper - {NOMINAL_TEMP:g})"
    pb, php = f"({p['pb']} - {p['tpb']} * {rise})", f"({p['php']} - {p['tphp']} * {rise})"
    bottom = (f"area * {unbraced(p['cj'])} * (1 + {p['cta']} * {rise})"
              f" * pow(1 - min({voltage}, {fc} * {pb}) / {pb}, -{p['mj']})")
    side = (f"perim * {unbraced(p['cjsw'])} * (1 + {p['ctp']} * {rise})"
            f" * pow(1 - min({voltage}, {fcs} * {php}) / {php}, -{p['mjsw']})")
    return f"({bottom} + {side})"


def unbraced(value):
    return f"({value[1:-1]})" if value.startswith("{") and value.endswith("}") else value


def subcircuit(parameters):
    """The tub from pwell to deep, on area in um2 and perim in um.

    The junction current passes through VJUNCTION, and as much again leaves deep for ground.
    """
    return junction(parameters, SUBCIRCUIT, FORWARD_MODEL, f"deep n-well tub from the kit's {CARD} card",
                    ("pwell", "deep"), substrate=True)


def junction(parameters, name, model, what, ports=("anode", "cathode"), substrate=False):
    """A junction of a card's parameters from ports[0] to ports[1], carried as a tub is.

    The mended card gives the current through VJUNCTION and a capacitor follows the card's law on
    area in um2 and perim in um. With substrate, as much current again leaves
    the second port for ground, as through a tub's vertical pnp.
    """
    anode, cathode = ports
    lines = [f"* {what}, added by measure.tubs",
             f".subckt {name} {anode} {cathode} area=1 perim=1",
             f"Djunction {anode} sense {model} area={{area}} pj={{perim}}",
             f"Vjunction sense {cathode} 0"]
    if substrate:
        lines += ["* the vertical pnp: the junction current leaves the deep n-well for the substrate",
                  f"Fsubstrate {cathode} 0 vjunction 1"]
    lines += [f"Ecopy copy 0 {anode} {cathode} 1",
              f"Cunit copy rate {UNIT_F:g}",
              "Vrate rate 0 0",
              f"Bcapacitance {anode} {cathode} i = i(vrate) / {UNIT_F:g} * "
              f"{law(parameters, f'v({anode}, {cathode})')}",
              forward_model(parameters, model),
              f".ends {name}",
              ""]
    return "\n".join(lines)


def zero_bias(corner, kit=None):
    """The tub's capacitance at 0 V in F per um2 of area and per um of perimeter at the corner,
    from a small-signal run of the tub subcircuit on 100 um2 alone and with 100 um of perimeter."""
    lines = ["* tub at zero bias", corners.header(corner), subcircuit(card(card_text(kit))),
             "Va a 0 dc 0 ac 1", f"Xa a 0 {SUBCIRCUIT} area=100 perim=0",
             "Vb b 0 dc 0 ac 1", f"Xb b 0 {SUBCIRCUIT} area=100 perim=100", ".control", "ac lin 1 1meg 1meg",
             "let ca = imag(-i(va)) / (2 * pi * 1e6)", "let cb = imag(-i(vb)) / (2 * pi * 1e6)",
             'echo "ca = $&ca"', 'echo "cb = $&cb"', ".endc", ".end", ""]
    return zero_bias_figures(runs.batch("\n".join(lines)))


def zero_bias_figures(printed):
    """Per um2 and per um from what the zero-bias run printed; a figure missing, repeated,
    garbled or not larger with the perimeter fails."""
    found = {}
    for key in ("ca", "cb"):
        match = re.findall(rf"^{key} = (\S+)$", printed, re.MULTILINE)
        if len(match) != 1:
            raise TubError(f"the zero-bias run printed {key} {len(match)} times, not once")
        try:
            found[key] = float(match[0])
        except ValueError:
            raise TubError(f"the zero-bias run printed {key} as {match[0]}") from None
    if not 0 < found["ca"] < found["cb"]:
        raise TubError(f"the zero-bias run gives {found['ca']:g} F on area alone and {found['cb']:g} F "
                       "with perimeter")
    return found["ca"] / 100, (found["cb"] - found["ca"]) / 100


def magic_overlap(kit=None):
    """Magic's capacitance of p-well over deep n-well in F per um2, from its nominal technology."""
    path = (kit or corners.kit()) / MAGIC_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise TubError(f"cannot read Magic's technology: {error}") from None
    found = re.search(r"^\s*defaultoverlap\s+pwell\s+well\s+dnwell\s+dwell\s+(\S+)\s*$", text, re.MULTILINE)
    if found is None:
        raise TubError(f"{path} gives no overlap of pwell over dnwell")
    try:
        return float(found.group(1)) * 1e-18
    except ValueError:
        raise TubError(f"{path} gives the overlap of pwell over dnwell as {found.group(1)}") from None


# the layout

def _layout(path):
    try:
        return nets.read(path)
    except nets.LayoutError as error:
        raise TubError(str(error)) from None


def _inside(polygon):
    """A point inside the polygon."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def extracted(path):
    """The layout's netlist with its MOS and MIM devices, and every tub with its two layout nets."""
    layout, top = _layout(path)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    drawn = {name: l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)
             for name in ("dnwell", "nwell", "diff", "tap", "poly", "licon", "capm", "via3", *METALS,
                          *CUTS.values())}
    nwell, dnwell = drawn["nwell"], drawn["dnwell"]
    extent = kdb.Region(top.bbox().enlarged(1000))
    derived = {
        "pwell": extent - nwell,
        "ndiff": (drawn["diff"] - nwell) - drawn["poly"],
        "pdiff": (drawn["diff"] & nwell) - drawn["poly"],
        "ngate": (drawn["diff"] - nwell) & drawn["poly"],
        "pgate": (drawn["diff"] & nwell) & drawn["poly"],
        "ptap": drawn["tap"] - nwell,
        "ntap": drawn["tap"] & nwell,
        "via3_capm": drawn["via3"] & drawn["capm"],
        "via3_met3": drawn["via3"] - drawn["capm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    layers = {**drawn, **derived}

    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(NMOS),
                        {"SD": layers["ndiff"], "G": layers["ngate"], "P": layers["poly"], "W": layers["pwell"]})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(PMOS),
                        {"SD": layers["pdiff"], "G": layers["pgate"], "P": layers["poly"], "W": nwell})
    l2n.extract_devices(kdb.DeviceExtractorCapacitor(MIM, MIM_DENSITY),
                        {"P1": layers["met3"], "P2": layers["capm"]})

    # every conductor, and what joins each pair
    for name in ("pwell", "nwell", "dnwell", "ndiff", "pdiff", "ptap", "ntap", "poly", "licon", "capm",
                 "via3_capm", "via3_met3", *METALS, *CUTS.values()):
        l2n.connect(layers[name])
    l2n.connect(dnwell, nwell)
    l2n.connect(nwell, layers["ntap"])
    l2n.connect(layers["pwell"], layers["ptap"])
    for name in ("ndiff", "pdiff", "ptap", "ntap", "poly", "li"):
        l2n.connect(layers["licon"], layers[name])
    for (lower, upper), cut in CUTS.items():
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["met3"], layers["via3_met3"])
    l2n.connect(layers["via3_met3"], layers["met4"])
    l2n.connect(layers["capm"], layers["via3_capm"])
    l2n.connect(layers["via3_capm"], layers["met4"])
    for metal, label in LABELS.items():
        texts = l2n.make_text_layer(layout.layer(*LAYERS[label]), label)
        l2n.connect(layers[metal], texts)
    l2n.extract_netlist()

    tubs = []
    for deep in dnwell.merged().each():
        pieces = (kdb.Region(deep) - nwell).merged()
        centre = deep.bbox().center()
        where = (centre.x * DBU, centre.y * DBU)
        named = placed(where)
        if pieces.is_empty():
            raise TubError(f"the {named} has no p-well inside its n-well ring")
        bodies = [l2n.probe_net(layers["pwell"], _inside(piece)) for piece in pieces.each()]
        if None in bodies:
            raise TubError(f"the {named} has a p-well on no net")
        count = len({net.cluster_id for net in bodies})
        if count != 1:
            raise TubError(f"the {named} holds p-wells on {count} nets, not one body")
        ring = l2n.probe_net(dnwell, _inside(deep))
        if ring is None:
            raise TubError(f"the {named} has no net on its deep n-well")
        tubs.append({"where": where, "shape": deep, "area_um2": pieces.area() * DBU ** 2,
                     "perimeter_um": pieces.perimeter() * DBU, "pwell": bodies[0], "deep": ring})
    return l2n, top.name, tubs


# the netlist that Magic extracted

class _Reader(kdb.NetlistSpiceReaderDelegate):
    """Reads the kit's MOS and MIM subcircuits as devices and drops Magic's wiring capacitors."""

    def wants_subcircuit(self, name):
        return name.lower().startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet", "sky130_fd_pr__cap_mim"))

    def element(self, circuit, element, name, model, value, pins, parameters):
        if element == "C":
            return True
        if element != "X":
            raise TubError(f"the extracted netlist holds a {element} element ({name}), which the tub "
                           "method cannot match")
        kind = model.lower()
        if "cap_mim" in kind:
            device = circuit.create_device(self._class(circuit, MIM, kdb.DeviceClassCapacitor), name)
            terminals = ("A", "B")
        else:
            polarity = NMOS if "nfet" in kind else PMOS
            device = circuit.create_device(self._class(circuit, polarity, kdb.DeviceClassMOS4Transistor), name)
            terminals = ("D", "G", "S", "B")
        if len(pins) != len(terminals):
            raise TubError(f"{name} has {len(pins)} nets, not {len(terminals)}")
        for terminal, net in zip(terminals, pins):
            device.connect_terminal(terminal, net)
        sizes = {key.lower(): value for key, value in parameters.items()}
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, TypeError, ValueError):
            raise TubError(f"{name} has no w and l") from None
        if terminals == ("A", "B"):
            device.set_parameter("A", width * length)
            device.set_parameter("C", width * length * MIM_DENSITY)
        else:
            device.set_parameter("W", width)
            device.set_parameter("L", length)
        return True

    @staticmethod
    def _class(circuit, name, kind):
        netlist = circuit.netlist()
        found = netlist.device_class_by_name(name)
        if found is None:
            found = kind()
            found.name = name
            netlist.add(found)
        return found


def base(node):
    """The net of a node: on an R and C netlist Magic names the pieces of a net NET__PIECE."""
    return node.split("__")[0]


# resistors that signoff adds: wiring between pieces of one net, ties of ports that are one net,
# labels that a short joined to another net, and DC paths to ground of floating metal and of a
# substrate without a tap
WIRING = re.compile(r"R(w|tie|label|float|substrate)\d*$", re.IGNORECASE)


def _body_lines(text, cell):
    """Index of the subcircuit's first and last line, refusing a netlist that lacks it."""
    lines = text.splitlines()
    end = next((k for k, line in enumerate(lines) if re.match(rf"\.ends\s+{re.escape(cell)}\s*$", line, re.I)), None)
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)),
                 None)
    if start is None or end is None or end < start:
        raise TubError(f"the extracted netlist has no whole subcircuit {cell}")
    return lines, start, end


def collapsed(text, cell):
    """The netlist with every piece on its net and signoff's wiring resistors left out, each
    device's nets as pieces by its name, the net of a piece, and every node as written.

    A resistor of signoff's that joins two different nets, other than a tie or a label, is refused
    with its name, and so is a resistor to ground that is not a DC path of floating metal or of
    the substrate.
    """
    lines, start, end = _body_lines(text, cell)
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    kept, pins, nodes = [], {}, set()
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or line.startswith(("*", "+")):
            kept.append(line)
            continue
        nodes.update(word for word in words[1:] if "=" not in word)
        if WIRING.match(words[0]) and len(words) == 4:
            kind = WIRING.match(words[0]).group(1).lower()
            a, b = base(words[1]), base(words[2])
            if kind in ("float", "substrate"):
                if b != "0":
                    raise TubError(f"the resistor {words[0]} joins {words[1]} to {words[2]}, not to ground")
            elif kind in ("tie", "label"):
                joined[root(b)] = root(a)
            elif a != b:
                raise TubError(f"the wiring resistor {words[0]} joins two nets, {words[1]} and {words[2]}")
            continue
        if words[0][0] in "Xx":
            model = next((k for k, word in enumerate(words) if k and word.lower().startswith("sky130_fd_pr__")), None)
            if model is not None:
                pins[words[0]] = words[1:model]
        kept.append(line)
    out = []
    for line in kept:
        words = line.split()
        if words and not line.startswith(("*", "+")) and words[0][0] in "XxCc":
            words = [words[0]] + [root(base(word)) if "=" not in word and not word.lower().startswith("sky130")
                                  and not re.fullmatch(r"[-+.\deE]+[fpnum]?", word) else word
                                  for word in words[1:]]
            line = " ".join(words)
        out.append(line)
    return "\n".join(lines[:start + 1] + out + lines[end:]) + "\n", pins, root, nodes


def _reference(text, cell):
    """The extracted netlist's cell as a KLayout netlist, its net names by upper case, each
    device's pins as pieces by its name, the net of a piece, and every node as written."""
    text, pins, root, nodes = collapsed(text, cell)
    netlist = kdb.Netlist()
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "extracted.spice"
        path.write_text(text)
        try:
            netlist.read(str(path), kdb.NetlistSpiceReader(_Reader()))
        except RuntimeError as error:
            raise TubError(f"cannot read the extracted netlist: {error}") from None
    circuit = netlist.circuit_by_name(cell.upper()) or netlist.circuit_by_name(cell)
    if circuit is None:
        raise TubError(f"the extracted netlist has no subcircuit {cell}")
    names = {}
    for line in text.splitlines():
        words = line.split()
        if words and not line.startswith(("*", "+", ".")):
            for word in words[1:]:
                if "=" not in word:
                    names.setdefault(word.upper(), word)
    return netlist, circuit, names, pins, root, nodes


def _device_name(device):
    """The element name of a device read from the netlist: KLayout drops the leading X."""
    return device.name if device.name[:1] in "Xx" else f"X{device.name}"


def read(gds, text, cell):
    """Every tub of the layout in gds with its p-well and deep n-well nets named as the extracted
    netlist text names them, matched through the devices of both, and on a split netlist the
    pieces that the tub is shared over."""
    l2n, top, found = extracted(gds)
    if not found:
        raise TubError(f"{gds} holds no deep n-well tub")
    reference, circuit, names, pins, root, nodes = _reference(text, cell)
    drawn = l2n.netlist()
    drawn.flatten()
    drawn.circuit_by_name(top).name = circuit.name
    # fingers stay apart, so each device of the layout pairs with one line of the netlist
    pairs = kdb.NetlistCrossReference()
    equal = kdb.NetlistComparer().compare(drawn, reference, pairs)
    matched, inside = {}, {}
    for circuits in pairs.each_circuit_pair():
        for nets in pairs.each_net_pair(circuits):
            if nets.first() is not None and nets.second() is not None:
                matched[nets.first().cluster_id] = nets.second().name
        for devices in pairs.each_device_pair(circuits):
            if devices.first() is not None and devices.second() is not None:
                where = devices.first().trans.disp
                inside[_device_name(devices.second())] = kdb.Point(round(where.x / DBU), round(where.y / DBU))
    split = any("__" in piece for terminals in pins.values() for piece in terminals)
    nets, unmatched = [], []
    for tub in found:
        named = {}
        for side, word in (("pwell", "p-well"), ("deep", "deep n-well")):
            # a net that joins no device, such as a tub tie brought out as a port, pairs by its label
            name = matched.get(tub[side].cluster_id) or tub[side].name
            if name and name.upper() in names:
                named[side] = names[name.upper()]
            else:
                unmatched.append(f"the {placed(tub['where'])} has no {word} net in the extracted netlist")
        nets.append(named)
    if unmatched:
        raise TubError("; ".join(unmatched))
    if not equal:
        raise TubError(f"the devices of {pathlib.Path(gds).name} do not match those of the extracted netlist, "
                       "so the tubs' nets cannot be trusted")
    tubs = [Tub(tub["where"], tub["area_um2"], tub["perimeter_um"], named["pwell"], named["deep"],
                pieces_of(tub, named, pins, root, inside, nodes) if split else ())
            for tub, named in zip(found, nets)]
    return sorted(tubs, key=lambda tub: (tub.where[1], tub.where[0]))


def pieces_of(tub, named, pins, root, inside, nodes):
    """The (p-well, deep n-well) pieces of a split netlist that a tub is shared over.

    The p-well side is every body piece of a MOS device inside the tub, and a body on another
    net is refused. The deep side is the first piece of the tie net on a device inside the tub,
    or else the tie net's named piece.
    """
    shape = tub["shape"]
    held = sorted(name for name, point in inside.items() if shape.inside(point))
    bodies, deep = set(), set()
    for name in held:
        terminals = pins[name]
        if len(terminals) == 4:
            if root(base(terminals[3])) != named["pwell"]:
                raise TubError(f"{name} lies in the {placed(tub['where'])}, but its body {terminals[3]} is on no "
                               f"piece of its p-well {named['pwell']}")
            bodies.add(terminals[3])
        deep.update(node for node in terminals if root(base(node)) == named["deep"])
    if not bodies:
        raise TubError(f"the {placed(tub['where'])} holds no device whose body is a piece of {named['pwell']}")
    if deep:
        tie = sorted(deep)[0]
    elif named["deep"] in nodes:
        tie = named["deep"]
    else:
        raise TubError(f"the {placed(tub['where'])} holds no piece of its tie {named['deep']}, and the netlist "
                       f"has no piece named {named['deep']}")
    return tuple((body, tie) for body in sorted(bodies))


def added(text, cell, tubs, parameters, overlap):
    """The netlist text with every tub added inside the subcircuit cell, the tub subcircuit before it.

    overlap is Magic's capacitance of p-well over deep n-well in F per um2. It is taken off
    Magic's capacitors between each tub's two nets in proportion to their values, and a pair of
    nets whose capacitors hold less than the overlap of its tubs is refused. A tub shared over
    several pieces takes an equal part of its area and perimeter on each.
    """
    lines, start, end = _body_lines(text, cell)
    ordered = sorted(tubs, key=lambda tub: (tub.where[1], tub.where[0]))
    owed = {}
    for tub in ordered:
        key = frozenset((tub.pwell.upper(), tub.deep.upper()))
        owed[key] = owed.get(key, 0.0) + tub.area_um2 * overlap
    body = lines[start + 1:end]
    held = {key: 0.0 for key in owed}
    for line in body:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            key = frozenset((base(words[1]).upper(), base(words[2]).upper()))
            if key in held:
                held[key] += _farads(words[3])
    for key, farads in owed.items():
        if held[key] < farads:
            pair = " and ".join(sorted(key))
            raise TubError(f"Magic's capacitors between {pair} hold {held[key] * 1e15:.3f} fF, less than the "
                           f"overlap of {farads * 1e15:.3f} fF of the tubs between them")
    kept = []
    for line in body:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc":
            key = frozenset((base(words[1]).upper(), base(words[2]).upper()))
            if key in owed:
                share = 1 - owed[key] / held[key]
                line = f"{words[0]} {words[1]} {words[2]} {_farads(words[3]) * share:.6e}"
        kept.append(line)
    instances = [f"* tubs added by measure.tubs, {len(tubs)} of them"]
    count = 0
    for tub in ordered:
        places = tub.places
        for pwell, deep in places:
            count += 1
            instances.append(f"Xtub{count} {pwell} {deep} {SUBCIRCUIT} "
                             f"area={tub.area_um2 / len(places):.6g} perim={tub.perimeter_um / len(places):.6g}")
    out = lines[:start] + [subcircuit(parameters)] + lines[start:start + 1] + kept + instances + lines[end:]
    return "\n".join(out) + "\n"


def _farads(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", word)
    if found is None:
        raise TubError(f"{word!r} is no capacitance")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[found.group(2)]
    return float(found.group(1)) * scale


def carried(gds, text, cell, kit=None):
    """The extracted netlist text with the tubs of the layout in gds, and the tubs."""
    parameters = card(card_text(kit))
    tubs = read(gds, text, cell)
    return added(text, cell, tubs, parameters, magic_overlap(kit)), tubs


def written(gds, netlist, cell, folder, kit=None):
    """Write the netlist with its tubs to folder/CELL.spice, and each tub to folder/tubs.txt; return the path."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise TubError(f"cannot read the extracted netlist: {error}") from None
    carrying, found = carried(gds, text, cell, kit)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(carrying)
    (folder / "tubs.txt").write_text("".join(
        f"{tub.name}: p-well {tub.pwell}, deep n-well {tub.deep}, {tub.area_um2:.4f} um2, "
        f"{tub.perimeter_um:.3f} um\n" for tub in found))
    return path
