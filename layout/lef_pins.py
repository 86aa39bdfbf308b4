"""The macro's LEF pins against its subcircuit's ports.

    python3 layout/lef_pins.py build/layout/picorail.lef circuits/picorail.spice

Every port of the picorail subcircuit must be one PIN of the LEF macro and no other pin may be
there; vin, vout and vaux must be USE POWER, gnd USE GROUND and the rest USE SIGNAL. Prints one
line a pin and exits 1 on the first difference, or on a LEF that it cannot read.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from picorail.spicerun import NetlistError, subcircuit_ports  # noqa: E402

MACRO = "picorail"
USE = {"vin": "POWER", "vout": "POWER", "vaux": "POWER", "gnd": "GROUND"}


class LefError(Exception):
    pass


def lef_pins(text, macro):
    """{pin: USE} of one macro, in the order written."""
    body = re.search(rf"^\s*MACRO\s+{macro}\s*$(.*?)^\s*END\s+{macro}\s*$", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise LefError(f"no MACRO {macro} ... END {macro}")
    pins = {}
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+(\S+)\s*$", body.group(1), re.MULTILINE | re.DOTALL):
        name, block, end = match.groups()
        if end != name:
            raise LefError(f"PIN {name} ends as {end}")
        use = re.search(r"^\s*USE\s+(\w+)\s*;", block, re.MULTILINE)
        if not use:
            raise LefError(f"PIN {name} has no USE")
        if not re.search(r"^\s*LAYER\s+\S+\s*;", block, re.MULTILINE):
            raise LefError(f"PIN {name} has no shape")
        if name in pins:
            raise LefError(f"PIN {name} is written twice")
        pins[name] = use.group(1)
    if not pins:
        raise LefError(f"MACRO {macro} has no PIN")
    return pins


def compare(pins, ports):
    """Differences between the LEF's pins and the subcircuit's ports, as lines."""
    faults = []
    for port in ports:
        want = USE.get(port, "SIGNAL")
        if port not in pins:
            faults.append(f"{port}: not a pin of the LEF")
        elif pins[port] != want:
            faults.append(f"{port}: USE {pins[port]}, should be {want}")
    for pin in pins:
        if pin not in ports:
            faults.append(f"{pin}: not a port of the subcircuit")
    return faults


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as lef, open(argv[1]) as circuit:
            pins = lef_pins(lef.read(), MACRO)
            ports = subcircuit_ports(circuit.read(), MACRO)
    except (OSError, LefError, NetlistError) as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1
    for name, use in pins.items():
        print(f"{name} {use}")
    faults = compare(pins, ports)
    for fault in faults:
        print(f"lef_pins: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
