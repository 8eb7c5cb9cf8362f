"""The own guard-ring rule over built GDS: python -m gwarn.rings GDS [GDS ...]."""

import pathlib
import sys

import klayout.db as kdb

from gwarn import draw, nets
from gwarn.tech import DBU

LAYER_NAMES = ["diff", "tap", "poly", "nsdm", "psdm", "nwell", "dnwell", "licon", "li", "mcon", "met1"]

# longest stretch of ring, in dbu, that may lie between two neighbouring cuts; a ring is
# judged by growing its cuts half that far along it and finding nothing of its tap left over
CONTACT_SPAN = 1000


class Ring:
    """One merged tap polygon, with its kind and its faults as a ring."""

    def __init__(self, polygon, kind, contacts):
        self.region = kdb.Region(polygon)
        self.kind = kind
        self.faults = []
        if self.region.holes().is_empty():
            self.faults.append(f"{kind} {span(self.region)} is not a closed ring")
        for cut, cuts in contacts.items():
            bare = self.region - (cuts & self.region).sized(CONTACT_SPAN // 2)
            if not bare.is_empty():
                first = min(bare.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
                self.faults.append(
                    f"{kind} ring {span(self.region)} has no {cut} within {CONTACT_SPAN * DBU / 2:g} um "
                    f"along {counted(bare.count(), 'stretch', 'stretches')}, the first at {point(first.bbox().center())}")


def point(at):
    return f"({at.x * DBU:.3f}, {at.y * DBU:.3f}) um"


def span(region):
    box = region.bbox()
    return f"from {point(box.p1)} to {point(box.p2)}"


def judge(path):
    """Return (gate count, ring count, faults) for the layout at path.

    Every tap must be a closed ring of its well's kind, contacted along its whole length.
    Every MOS gate must lie in the hole of such a ring on its own body: a p-tap ring in the
    substrate for an nfet there, a p-tap ring on its deep n-well and an n-tap ring in n-well on
    that deep n-well for an isolated nfet, and an n-tap ring in its n-well for a pfet.
    """
    _, top = nets.read(path)
    shapes = {name: draw.merged(top, name) for name in LAYER_NAMES}
    nwell = shapes["nwell"]
    ptap = (shapes["tap"] & shapes["psdm"]) - nwell
    ntap = shapes["tap"] & shapes["nsdm"] & nwell
    faults = []

    # every tap a closed, contacted ring
    for polygon in (shapes["tap"] - ptap - ntap).each():
        faults.append(f"tap {span(kdb.Region(polygon))} is neither p-tap outside n-well nor n-tap in n-well")
    contacts = {"licon under local interconnect": shapes["licon"] & shapes["li"],
                "mcon between local interconnect and metal1": shapes["mcon"] & shapes["li"] & shapes["met1"]}
    rings = [Ring(polygon, "p-tap", contacts) for polygon in ptap.each()]
    rings += [Ring(polygon, "n-tap", contacts) for polygon in ntap.each()]
    good = {"p-tap": kdb.Region(), "n-tap": kdb.Region()}
    for ring in rings:
        faults += ring.faults
        if not ring.faults:
            good[ring.kind] += ring.region

    # every gate in the rings of its body
    gates = shapes["poly"] & shapes["diff"]
    for polygon in gates.each():
        gate = kdb.Region(polygon)
        faults += [f"{device} at {point(polygon.bbox().center())}: {missing}"
                   for device, missing in guard_faults(gate, shapes, good)]
    return gates.count(), len(rings), faults


def guard_faults(gate, shapes, good):
    """Yield (device, fault) for one gate; rings of good are closed and contacted.

    The implant over the whole gate names the device, and its well must match it.
    """
    nwell, dnwell = shapes["nwell"], shapes["dnwell"]
    is_n = not gate.inside(shapes["nsdm"]).is_empty()
    is_p = not gate.inside(shapes["psdm"]).is_empty()
    if is_n == is_p:
        yield "gate", "lies wholly under neither n nor p implant"
        return
    in_well, out_well = not gate.inside(nwell).is_empty(), not gate.outside(nwell).is_empty()
    if in_well == out_well:
        yield "pfet" if is_p else "nfet", "crosses the n-well edge"
        return
    if is_p:
        if out_well:
            yield "pfet", "lies outside n-well"
            return
        well = nwell.interacting(gate)
        if gate.inside(good["n-tap"].inside(well).holes()).is_empty():
            yield "pfet", "no closed, contacted n-tap ring in its n-well around it"
        return
    if in_well:
        yield "nfet", "lies in n-well"
        return
    in_tub, out_tub = not gate.inside(dnwell).is_empty(), not gate.outside(dnwell).is_empty()
    if in_tub == out_tub:
        yield "nfet", "crosses the deep n-well edge"
        return
    if out_tub:
        if gate.inside(good["p-tap"].outside(dnwell).holes()).is_empty():
            yield "nfet", "no closed, contacted p-tap ring in the substrate around it"
        return
    tub = dnwell.interacting(gate)
    if gate.inside(good["p-tap"].inside(tub).holes()).is_empty():
        yield "nfet over deep n-well", "no closed, contacted p-tap ring on its deep n-well around it"
    if gate.inside(good["n-tap"].interacting(tub).holes()).is_empty():
        yield "nfet over deep n-well", "no closed, contacted n-tap ring in n-well on its deep n-well around it"


def verdict(path):
    """Return (passed, lines) for one layout."""
    name = pathlib.Path(path).stem
    try:
        gates, rings, faults = judge(path)
    except nets.LayoutError as error:
        return False, [f"{name}: FAIL, {error}"]
    if faults:
        return False, [f"{name}: FAIL, {counted(len(faults), 'fault')}"] + [f"  {fault}" for fault in faults]
    guarded = f"{counted(gates, 'gate')} guarded" if gates else "no MOS gate"
    closed = f"{counted(rings, 'ring')} closed and contacted" if rings else "no tap"
    return True, [f"{name}: pass, {guarded}, {closed}"]


def counted(number, noun, plural=None):
    return f"{number} {noun if number == 1 else plural or noun + 's'}"


def main(argv):
    if not argv:
        print("usage: python -m gwarn.rings GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = 0
    for path in argv:
        passed, lines = verdict(path)
        print("\n".join(lines))
        failed += not passed
    print(f"guard rings: {len(argv) - failed} of {len(argv)} layouts pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
