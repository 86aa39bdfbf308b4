"""Merge the parallel fingers of Magic's extracted netlist into multi-finger devices.

    python3 layout/merge_fingers.py build/extracted/ea.spice > build/layout/ea.spice

Magic writes every finger as its own transistor, so a drawn block has about ten times the
instances of its schematic and each whole-regulator run evaluates the kit's PSP model that
much more often. Fingers of one model, gate, bulk, length and finger width between the same
two nets become one device with w and the junction areas summed and ng the finger count, the
form the schematic uses. The kit's mismatch scales with the total area, so the merged device
draws the same spread. A dummy with all four terminals on one net carries nothing and is
dropped, and so is a resistor with both ends on one net (the dummy units around a resistor
array, whose ends are tied to gnd). Every other line, the wiring capacitance among them, is kept
as it is.

    python3 layout/merge_fingers.py build/extracted/divider.spice --lump-to gnd

With --lump-to, every wiring capacitor is folded into one capacitor from each of its nets to the
net named, a coupling counted in full at both ends. A resistor string's couplings run between
nodes that move together, and as couplings they made the whole regulator's runs 1.7 times slower
for a few fF. Folded, each node sees the load it would see if its neighbours stood still, and the
total is at least Magic's.
"""

import argparse

import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd", "rhigh", "rsil")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
TURNED = {"w": "w", "as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parse_device(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or nodes[4] not in MOS:
        return None
    for key in ("w", "l", "as", "ad", "ps", "pd"):
        if key not in params:
            raise NetlistError(f"{words[0]} has no {key}")
    if params.get("ng", "1") not in ("1", "1.0") or params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{words[0]} is already merged")
    drain, gate, source, bulk, model = nodes
    return {"name": words[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "params": params}


def shorted_resistor(line):
    """True for a kit resistor whose two ends are on one net."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 4 or nodes[3] not in RESISTORS:
        return False
    return nodes[0] == nodes[1]


def merge(lines):
    """Merged lines, and the counts of transistors read, written and dropped as shorted, and of
    shorted resistors dropped."""
    out = []
    groups = {}
    read = dropped = resistors = 0
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        if shorted_resistor(line):
            resistors += 1
            continue
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        read += 1
        if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
            dropped += 1
            continue
        params = device["params"]
        others = tuple(sorted((key, text) for key, text in params.items()
                              if key not in SUMMED + ("l",)))
        key = (device["model"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])),
               value(params["l"]), value(params["w"]), others)
        group = groups.get(key)
        if group is None:
            group = {"first": device, "count": 0, "sum": dict.fromkeys(SUMMED, 0.0)}
            groups[key] = group
            out.append(group)
        # a finger turned round adds its source area to the merged device's drain
        turned = device["drain"] != group["first"]["drain"]
        for name in SUMMED:
            group["sum"][TURNED[name] if turned else name] += value(params[name])
        group["count"] += 1
    text = []
    for item in out:
        if isinstance(item, dict):
            first = item["first"]
            total = item["sum"]
            extra = " ".join(f"{key}={text}" for key, text in sorted(first["params"].items())
                             if key not in SUMMED + ("l",))
            text.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} "
                        f"{first['bulk']} {first['model']} w={total['w']:.6g} "
                        f"l={value(first['params']['l']):.6g} ng={item['count']} "
                        f"as={total['as']:.6g} ad={total['ad']:.6g} "
                        f"ps={total['ps']:.6g} pd={total['pd']:.6g}" + (f" {extra}" if extra else ""))
        else:
            text.append(item)
    return text, read, len(groups), dropped, resistors


def lump(lines, reference):
    """Lines with every capacitor folded into one a net to reference, and the count folded."""
    ports = next((line.split()[2:] for line in lines if line.lower().startswith(".subckt")), [])
    if reference not in ports:
        raise NetlistError(f"{reference} is not a port of the subcircuit")
    totals = {}
    out = []
    folded = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            out.append(line)
            continue
        if len(words) != 4:
            raise NetlistError(f"unreadable capacitor: {line}")
        farads = value(words[3])
        for net in words[1:3]:
            if net != reference:
                totals[net] = totals.get(net, 0.0) + farads
        folded += 1
    end = next((index for index, line in enumerate(out) if line.lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError("no .ends")
    lumped = [f"Cl{index} {net} {reference} {farads:.6g}" for index, (net, farads) in enumerate(totals.items())]
    return out[:end] + lumped + out[end:], folded


def main(argv):
    parser = argparse.ArgumentParser(prog="merge_fingers.py")
    parser.add_argument("extracted")
    parser.add_argument("--lump-to", metavar="NET", help="fold every wiring capacitor to this net")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            lines = handle.read().splitlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("no subcircuit")
        if not any(line.startswith(("X", "x")) for line in lines):
            raise NetlistError("no device")
        merged, read, written, dropped, resistors = merge(lines)
        folded = 0
        if args.lump_to:
            merged, folded = lump(merged, args.lump_to)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"* {read} extracted fingers merged into {written} devices, {dropped} shorted dummies "
          f"dropped, {resistors} shorted dummy resistors dropped, by layout/merge_fingers.py")
    if args.lump_to:
        print(f"* {folded} wiring capacitors folded to {args.lump_to}")
    print("\n".join(merged))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
