"""Wire capacitance between blocks, from the top cell's extraction less the blocks' own.

    python3 layout/top_wires.py build/layout/picorail.spice circuits/picorail.spice build/layout gate fb

The macro's flat netlist holds every wiring capacitor, the blocks' and the top cell's. Each net
named is charged with every capacitor that touches it there, a coupling in full, less the same
sum on the block ports that circuits/picorail.spice joins to it, taken from each block's own
extracted netlist. What is left is the wiring that the top cell adds, which the whole-regulator
benches load as an estimate on the nets of XDUT.
"""

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import NetlistError, value  # noqa: E402

TOP = "picorail"


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, body statements)} of every subcircuit in a netlist."""
    found = {}
    current = None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            if current in found:
                raise NetlistError(f"subcircuit {current} is defined twice")
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no subcircuit open")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def net_capacitance(body):
    """Farads on each net from the capacitors of a body, a coupling counted at both ends."""
    total = defaultdict(float)
    for line in body:
        words = line.split()
        if words[0][0].upper() != "C":
            continue
        if len(words) < 4:
            raise NetlistError(f"{words[0]} has no value")
        farads = value(words[3])
        if farads < 0:
            raise NetlistError(f"{words[0]} is negative")
        for net in {words[1], words[2]}:
            total[net] += farads
    return total


def block_ports(circuit_text):
    """[(cell, {port: top net})] for each block the macro's subcircuit places."""
    cells = subcircuits(circuit_text)
    if TOP not in cells:
        raise NetlistError(f"no subcircuit {TOP} in the circuit")
    placed = []
    for line in cells[TOP][1]:
        words = line.split()
        if words[0][0].upper() == "X":
            placed.append((words[-1], words[1:-1]))
    if not placed:
        raise NetlistError(f"{TOP} places no block")
    return placed


def wires(macro_text, circuit_text, block_texts, nets):
    """{net: (macro fF, blocks fF, wire fF)} for each net asked for."""
    macro = subcircuits(macro_text)
    if TOP not in macro:
        raise NetlistError(f"the macro's netlist has no subcircuit {TOP}")
    macro_total = net_capacitance(macro[TOP][1])
    blocks_total = defaultdict(float)
    for cell, top_nets in block_ports(circuit_text):
        if cell not in block_texts:
            if set(top_nets) & set(nets):
                raise NetlistError(f"{cell} touches {', '.join(sorted(set(top_nets) & set(nets)))} but has no netlist")
            continue
        block = subcircuits(block_texts[cell]).get(cell)
        if block is None:
            raise NetlistError(f"the netlist of {cell} has no subcircuit {cell}")
        ports, body = block
        if len(ports) != len(top_nets):
            raise NetlistError(f"{cell} has {len(ports)} ports but is placed with {len(top_nets)}")
        own = net_capacitance(body)
        for port, net in zip(ports, top_nets):
            blocks_total[net] += own.get(port, 0.0)
    found = {}
    for net in nets:
        if net not in macro_total:
            raise NetlistError(f"no capacitor touches {net} in the macro's netlist")
        found[net] = (macro_total[net] * 1e15, blocks_total[net] * 1e15,
                      (macro_total[net] - blocks_total[net]) * 1e15)
    return found


def main(argv):
    if len(argv) < 4:
        print("usage: top_wires.py MACRO.spice CIRCUIT.spice BLOCK_FOLDER NET...", file=sys.stderr)
        return 2
    macro_path, circuit_path, folder, nets = argv[0], argv[1], argv[2], argv[3:]
    try:
        with open(circuit_path) as handle:
            circuit_text = handle.read()
        block_texts = {}
        for cell, _ in block_ports(circuit_text):
            path = os.path.join(folder, f"{cell}.spice")
            if os.path.exists(path):
                with open(path) as handle:
                    block_texts[cell] = handle.read()
        with open(macro_path) as handle:
            found = wires(handle.read(), circuit_text, block_texts, nets)
    except (OSError, NetlistError) as error:
        print(f"top_wires: {error}", file=sys.stderr)
        return 1
    print(f"* from {macro_path} less the blocks in {folder}, by layout/top_wires.py")
    print("* net        macro_fF   blocks_fF   wire_fF")
    for net, (macro, blocks, wire) in found.items():
        print(f"* {net:10s} {macro:9.2f} {blocks:11.2f} {wire:9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
