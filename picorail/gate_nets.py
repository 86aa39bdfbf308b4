"""Terminals on the push-pull's floating gate nets, read from the netlist that signoff simulates.

gp and gn swing beyond the rails on a load edge, so each may touch only MOS gates, resistor
bodies' ends and MIM plates. Every other terminal on them (a drain, source or bulk, a diode,
a resistor's substrate pin, a device of unknown kind) is counted and printed as NET_junctions.
"""

import argparse
import os
import sys

from picorail.spicerun import NetlistError, subcircuit

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
MIMS = ("cap_cmim", "cap_rfcmim")

# terminals that may meet a floating net, by position in the device's node list
ALLOWED = {**{model: {1} for model in MOS},
           **{model: {0, 1} for model in RESISTORS},
           **{model: {0, 1} for model in MIMS}}


def terminals(words):
    """(kind, nodes) of one element line."""
    letter = words[0][0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    if letter == "x":
        if len(plain) < 2:
            raise NetlistError(f"unreadable instance: {' '.join(words)}")
        return plain[-1].lower(), plain[:-1]
    if letter in "cr":
        return letter, plain[:2]
    if letter == "m":
        return plain[4].lower() if len(plain) > 4 else "m", plain[:4]
    if letter == "d":
        return "d", plain[:2]
    return letter, plain


def count_junctions(body, net):
    """Forbidden terminals on net, and the number of terminals found on it at all."""
    forbidden = []
    found = 0
    for words in body:
        kind, nodes = terminals(words)
        for position, node in enumerate(nodes):
            if node != net:
                continue
            found += 1
            # a wire's own capacitance to another net is no junction
            if kind == "c" or position in ALLOWED.get(kind, set()):
                continue
            forbidden.append(f"{words[0]} ({kind}) pin {position + 1}")
    return forbidden, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="pushpull")
    parser.add_argument("--net", action="append", default=None)
    args = parser.parse_args(argv)
    nets = args.net or ["gp", "gn"]
    try:
        if not args.netlist or not os.path.isfile(args.netlist):
            raise NetlistError(f"no netlist at {args.netlist!r}")
        with open(args.netlist) as handle:
            body = [line.split() for line in subcircuit(handle.read(), args.cell)]
        for net in nets:
            forbidden, found = count_junctions(body, net)
            if found == 0:
                raise NetlistError(f"net {net} is not in {args.cell}; it must be labelled")
            for item in forbidden:
                print(f"# {net}: {item}")
            print(f"{net}_junctions = {len(forbidden)}")
    except NetlistError as error:
        print(f"gate_nets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
