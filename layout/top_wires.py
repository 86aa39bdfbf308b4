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
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from merge_fingers import NetlistError, value  # noqa: E402
from picorail import spicerun  # noqa: E402

TOP = "picorail"


def cell(text, name):
    """(ports, body statements) of one subcircuit, read by the regulator's own netlist reader."""
    try:
        return spicerun.subcircuit_ports(text, name), spicerun.subcircuit(text, name)
    except spicerun.NetlistError as error:
        raise NetlistError(str(error)) from error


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
    placed = []
    for line in cell(circuit_text, TOP)[1]:
        words = line.split()
        if words[0][0].upper() == "X":
            placed.append((words[-1], words[1:-1]))
    if not placed:
        raise NetlistError(f"{TOP} places no block")
    return placed


def wires(macro_text, circuit_text, block_texts, nets):
    """{net: (macro fF, blocks fF, wire fF)} for each net asked for."""
    macro_total = net_capacitance(cell(macro_text, TOP)[1])
    blocks_total = defaultdict(float)
    for name, top_nets in block_ports(circuit_text):
        if name not in block_texts:
            if set(top_nets) & set(nets):
                raise NetlistError(f"{name} touches {', '.join(sorted(set(top_nets) & set(nets)))} but has no netlist")
            continue
        ports, body = cell(block_texts[name], name)
        if len(ports) != len(top_nets):
            raise NetlistError(f"{name} has {len(ports)} ports but is placed with {len(top_nets)}")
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
        for name, _ in block_ports(circuit_text):
            path = os.path.join(folder, f"{name}.spice")
            if os.path.exists(path):
                with open(path) as handle:
                    block_texts[name] = handle.read()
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
