"""Print pump_ff, node_ff and pump_ratio of the Dickson stage at one corner.

A command bench of signoff, run from the project root with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

from gwarn import dickson, rectifier
from gwarn.tech import RuleError

CELL = "dickson_stage"
NODE = "p"
BIASES = (-0.4, -0.2, 0.0, 0.2, 0.4)
FREQUENCY = 1e6
LINE = re.compile(r"^bias (\S+) pump_ff (\S+) total_ff (\S+)$", re.MULTILINE)


class Unreadable(ValueError):
    """A netlist or a run that gives no figure."""


def expose(netlist, cell=CELL, node=NODE):
    """The netlist with node added to the ports of cell."""
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{cell}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise Unreadable(f"the netlist holds {len(starts)} subcircuits {cell}, not one")
    start = starts[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise Unreadable(f"the subcircuit {cell} has no .ends")
    if lines[start + 1:start + 2] and lines[start + 1].startswith("+"):
        raise Unreadable(f"the port list of {cell} runs onto a second line")
    body = " ".join(lines[start + 1:end]).lower().split()
    if node not in body:
        raise Unreadable(f"the subcircuit {cell} has no net {node}")
    if node in lines[start].lower().split()[2:]:
        raise Unreadable(f"{node} is already a port of {cell}")
    lines[start] = f"{lines[start]} {node}"
    return "\n".join(lines) + "\n"


def deck(header, netlist, tub):
    """An ngspice deck that prints the pump and total capacitance of the node at each bias.

    The node is driven with every port held, ISO at the 1.0 V output and the rest at 0 V, and
    its bias runs from D1 conducting to D2 conducting. tub is (area in um2, perimeter in um)
    of the p-well on the node, or None for no junction.
    """
    omega = 2 * math.pi * FREQUENCY
    lines = [
        "* pump_node: parasitic capacitance of the Dickson stage's pump node",
        f".include {header}",
        f".include {netlist}",
        f"Xstage in rf out iso 0 {NODE} {CELL}",
        "Vin in 0 0",
        "Vout out 0 0",
        "Viso iso 0 1.0",
        "Vrf rf 0 0",
        f"Vnode {NODE} 0 dc 0 ac 1",
    ]
    # magic draws no pw2dn junction, so the kit's diode stands in for the tub
    if tub is not None:
        area, perimeter = tub
        lines.append(f"Xtub {NODE} iso sky130_fd_pr__model__parasitic__diode_pw2dn "
                     f"area={area:.6g} perim={perimeter:.6g}")
    lines += [".control"]
    for bias in BIASES:
        lines += [
            f"alter vnode dc={bias}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let pump_ff = imag(i(vrf)) / {omega:.10g} * 1e15",
            f"let total_ff = imag(-i(vnode)) / {omega:.10g} * 1e15",
            f'echo "bias {bias:g} pump_ff $&pump_ff total_ff $&total_ff"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figures(output):
    """Pump capacitance, the largest parasitic over the biases and their ratio, from a run.

    The pump capacitance is the current into RF, and the parasitic the rest of the node's.
    """
    found = {}
    for bias, pump, total in LINE.findall(output):
        try:
            found[float(bias)] = (float(pump), float(total))
        except ValueError:
            raise Unreadable(f"the run printed bias {bias} as {pump}, {total}") from None
    missing = [bias for bias in BIASES if bias not in found]
    if missing or len(found) != len(BIASES):
        raise Unreadable(f"the run printed no figures at bias {missing or sorted(found)}")
    pumps = [pump for pump, _ in found.values()]
    nodes = [total - pump for pump, total in found.values()]
    if not all(math.isfinite(value) for value in pumps + nodes):
        raise Unreadable("the run printed a figure that is not a number")
    if min(pumps) <= 0 or min(nodes) <= 0:
        raise Unreadable("the run gives a capacitance that is not positive")
    pump = min(pumps)
    node = max(nodes)
    return {"pump_ff": pump, "node_ff": node, "pump_ratio": pump / node}


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER")
               if not os.environ.get(name)]
    if missing:
        print(f"pump_node: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    try:
        stage = rectifier.stage_sizes(rectifier.read())
        (folder / "pump_node.cells.spice").write_text(expose(netlist.read_text()))
        tub = dickson.tub(stage["w"], stage["l"], stage["fingers"])
        (folder / "pump_node.spice").write_text(
            deck(header, folder / "pump_node.cells.spice", tub))
        run = subprocess.run(["ngspice", "-b", "pump_node.spice"], cwd=folder, capture_output=True,
                             text=True, timeout=600)
        (folder / "pump_node.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            raise Unreadable(f"ngspice exited with {run.returncode}")
        values = figures(run.stdout)
    except (Unreadable, RuleError, OSError, subprocess.TimeoutExpired) as error:
        print(f"pump_node: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
