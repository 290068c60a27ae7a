# ------------------------------------------------------------------
# sourceres.py  source resistance of the stage's devices, RC netlist
# ------------------------------------------------------------------
"""1 A goes into one device's source terminals, shared equally, and out at
the block's vss pin, through the resistors of the vss pieces alone. A
device's own resistance is then the mean voltage at its source terminals,
the common one the mean voltage at the other device's.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from darsize import rcview
from darsize.rcview import RcViewError, net_of

# the stage's devices by the net of their gates, in the flat RC netlist
DEVICES = {"main": "xstage_gm", "aux": "xstage_ga"}
RETURN  = "vss"


class SourceResError(RcViewError):
    pass


def network(text, devices=DEVICES, net=RETURN):
    """The resistors between pieces of net, and each device's source
    terminals on it: the drain or source pins (not the body) of every
    transistor whose gate lies on the device's gate net."""
    lines, ports, start, end = rcview.subcircuit(text)
    if net not in ports:
        raise SourceResError(f"{net} is not a port of the subcircuit")
    resistors, terminals = [], {name: [] for name in devices}
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise SourceResError(f"a resistor needs two nodes and a value: {line}")
            ends = fields[1:3]
            if net_of(ends[0]) == net and net_of(ends[1]) == net and ends[0] != ends[1]:
                resistors.append((ends[0], ends[1], rcview.positive(fields[3], line)))
        elif kind == "X":
            model = rcview.terminals(fields, line)
            if model != 5 or "fet" not in fields[model]:
                continue
            drain, gate, source = fields[1:4]
            for name, gate_net in devices.items():
                if net_of(gate) == gate_net:
                    terminals[name] += [n for n in (drain, source) if net_of(n) == net]
    for name, nodes in terminals.items():
        if not nodes:
            raise SourceResError(f"no {name} device with its gate on {devices[name]} "
                                 f"and a terminal on {net}")
    return resistors, terminals


def voltages(resistors, pin, injected):
    """Node voltages of a resistor network with pin held at 0 V and the
    currents injected (node: A) flowing into it."""
    nodes = sorted({n for a, b, _ in resistors for n in (a, b)} - {pin})
    if pin not in {n for a, b, _ in resistors for n in (a, b)}:
        raise SourceResError(f"no resistor reaches the pin {pin}")
    index = {node: k for k, node in enumerate(nodes)}
    for node in injected:
        if node != pin and node not in index:
            raise SourceResError(f"{node} is on no resistor of the network")

    # every node must reach the pin, or the matrix is singular
    reached, frontier = {pin}, [pin]
    links = {}
    for a, b, _ in resistors:
        links.setdefault(a, []).append(b)
        links.setdefault(b, []).append(a)
    while frontier:
        node = frontier.pop()
        for other in links[node]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if len(reached) != len(nodes) + 1:
        lost = sorted(set(nodes) - reached)
        raise SourceResError(f"{len(lost)} nodes reach the pin {pin} through no resistor, "
                             f"such as {lost[0]}")

    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in resistors:
        g = 1.0 / ohms
        for x, y in ((a, b), (b, a)):
            if x != pin:
                conductance[index[x], index[x]] += g
                if y != pin:
                    conductance[index[x], index[y]] -= g
    current = np.zeros(len(nodes))
    for node, amps in injected.items():
        if node != pin:
            current[index[node]] += amps
    solved = dict(zip(nodes, np.linalg.solve(conductance, current)))
    solved[pin] = 0.0
    return solved


def resistances(text, devices=DEVICES, net=RETURN):
    """Each device's own source resistance, and the common one between the
    first two devices, in ohm."""
    resistors, terminals = network(text, devices, net)
    names = list(devices)
    found = {}
    for name in names:
        nodes = terminals[name]
        injected = {}
        for node in nodes:
            injected[node] = injected.get(node, 0.0) + 1.0 / len(nodes)
        volts = voltages(resistors, net, injected)
        found[name] = float(np.mean([volts[n] for n in nodes]))
        if name == names[0] and len(names) > 1:
            found["common"] = float(np.mean([volts[n] for n in terminals[names[1]]]))
    return found


# ------------------------------------------------------------------
# command
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m darsize.sourceres")
    parser.add_argument("netlist", help="the RC netlist of ds_preamp (signoff extract "
                                        "-D extraction=rc)")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        found = resistances(text)
        _, terminals = network(text)
    except (RcViewError, OSError) as error:
        print(f"darsize sourceres: {error}", file=sys.stderr)
        return 1
    for name in DEVICES:
        print(f"{name}_own_ohm = {found[name]:.4f}")
    print(f"common_ohm = {found['common']:.4f}")
    print("* 1 A into a device's source terminals, shared equally, out at the vss pin; "
          + ", ".join(f"{name} {len(terminals[name])} terminals" for name in DEVICES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
