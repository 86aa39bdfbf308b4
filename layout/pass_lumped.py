"""Lumped pin-to-finger resistors of the pass device, added to its merged netlist.

    python3 layout/pass_lumped.py RC.spice MERGED.spice > build/layout/pass.spice

RC.spice is the resistance extraction, whose nets are split into pieces named NET__*. The drain
and source networks are solved at 20 mA shared equally by the fingers, with the pin as the
reference. Each side gets the resistance that gives the mean finger drop at 20 mA: the fingers
are in parallel, so the mean drop is what shifts the merged device's current, and it dissipates
the same power. The drop at the farthest finger is written beside it. MERGED.spice is
merge_fingers.py's output on the capacitance extraction, of the pass device alone or of the whole
macro; the drain and source terminals of the devices between vin and vout move to new nodes behind
the two resistors.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import MOS, NetlistError, value  # noqa: E402

CURRENT = 20e-3
DRAIN_PIN = "vin"
SOURCE_PIN = "vout"


def net_of(node):
    return node.split("__", 1)[0]


def read_network(lines):
    """Wire resistors and finger terminals of an extracted netlist."""
    resistors = []
    terminals = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise NetlistError(f"{words[0]} has no value")
            ohms = value(words[3])
            if ohms <= 0:
                raise NetlistError(f"{words[0]} is {words[3]} ohm")
            resistors.append((words[1], words[2], ohms))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) == 5 and nodes[4] in MOS:
                terminals.append((words[0], nodes[0], nodes[2]))
    if not terminals:
        raise NetlistError("no finger")
    if not resistors:
        raise NetlistError("no wire resistor: is this a resistance extraction?")
    return resistors, terminals


def finger_drops(resistors, nodes, pin, current):
    """Drop from the pin to each finger node when every node takes an equal share of current."""
    inside = {pin} | set(nodes)
    wires = []
    for a, b, ohms in resistors:
        ends = (net_of(a) == pin) + (net_of(b) == pin)
        if ends == 1:
            raise NetlistError(f"a resistor joins {a} and {b}, two nets")
        if ends == 2:
            inside |= {a, b}
            wires.append((a, b, ohms))
    index = {node: n for n, node in enumerate(sorted(inside - {pin}))}
    conductance = np.zeros((len(index), len(index)))
    for a, b, ohms in wires:
        for one, other in ((a, b), (b, a)):
            if one in index:
                conductance[index[one], index[one]] += 1 / ohms
                if other in index:
                    conductance[index[one], index[other]] -= 1 / ohms
    injected = np.zeros(len(index))
    for node in nodes:
        if node != pin:
            injected[index[node]] += current / len(nodes)
    try:
        voltages = np.linalg.solve(conductance, injected)
    except np.linalg.LinAlgError:
        raise NetlistError(f"some piece of {pin} has no path to the pin") from None
    drops = np.array([0.0 if node == pin else voltages[index[node]] for node in nodes])
    if not np.all(np.isfinite(drops)) or drops.max() > 1e3:
        raise NetlistError(f"some piece of {pin} has no path to the pin")
    return drops


def lumped(lines, current=CURRENT):
    """{pin: (mean ohms, farthest ohms)} for the drain and source pins."""
    resistors, terminals = read_network(lines)
    sides = {DRAIN_PIN: [], SOURCE_PIN: []}
    for name, drain, source in terminals:
        for node in (drain, source):
            if net_of(node) in sides:
                sides[net_of(node)].append(node)
        if {net_of(drain), net_of(source)} != set(sides):
            raise NetlistError(f"{name} is not between {DRAIN_PIN} and {SOURCE_PIN}")
    found = {}
    for pin, nodes in sides.items():
        drops = finger_drops(resistors, nodes, pin, current)
        found[pin] = (drops.mean() / current, drops.max() / current)
    return found


def with_resistors(merged, ohms):
    """The merged netlist with each pin's resistor between the pin and the devices."""
    out = []
    moved = 0
    behind = {DRAIN_PIN: "vin_fingers", SOURCE_PIN: "vout_fingers"}
    for line in merged:
        words = line.split()
        # in the whole macro other devices touch vin or vout too; only the pass device moves
        if line.startswith(("X", "x")) and len(words) > 5 and words[5] in MOS and {words[1], words[3]} == set(behind):
            words[1:5] = [behind.get(node, node) for node in words[1:5]]
            line = " ".join(words)
            moved += 1
        elif line.lower().startswith(".ends"):
            for pin, node in behind.items():
                mean, far = ohms[pin]
                out.append(f"* {pin}: farthest finger {far * 1e3:.4g} mohm, {far * CURRENT * 1e3:.4g} mV at 20 mA")
                out.append(f"Rlump_{pin} {pin} {node} {mean:.6g}")
        out.append(line)
    if moved == 0:
        raise NetlistError("no merged device")
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: pass_lumped.py RC.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        texts = []
        for path in argv:
            with open(path) as handle:
                texts.append(handle.read().splitlines())
        if any(line.startswith("+") for text in texts for line in text):
            raise NetlistError("continuation lines are not expected in these netlists")
        ohms = lumped(texts[0])
        final = with_resistors(texts[1], ohms)
    except (OSError, NetlistError) as error:
        print(f"pass_lumped: {error}", file=sys.stderr)
        return 1
    print(f"* lumped pin-to-finger resistors from {argv[0]} by layout/pass_lumped.py")
    print("\n".join(final))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
