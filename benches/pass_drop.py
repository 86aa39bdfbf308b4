"""Drops from the pass device's pins to its farthest finger, from the block bench's operating point.

    SIGNOFF_DIR=RUN python3 benches/pass_drop.py [RAWFILE]

The resistance extraction keeps one label a net, so the fingers cannot be probed by name. Every
piece of the vin net (vin__*) lies between the pin and the drains it feeds, so the lowest piece is
the drain of the farthest finger, and likewise the highest vout piece is the farthest source.
"""

import os
import sys

DEVICE = "xpass"


class RawError(Exception):
    pass


def read_raw(path):
    """{vector name: value} of the one point of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path} ({error.strerror})") from None
    try:
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        points = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Points:"))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{path} is no ASCII raw file") from None
    if points != 1:
        raise RawError(f"{path} holds {points} points, not one operating point")
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1:
        raise RawError(f"{path} holds {len(words) - 1} values for {count} vectors")
    try:
        numbers = [float(word) for word in words[1:]]
    except ValueError:
        raise RawError(f"{path} holds an unreadable value") from None
    return {name.lower(): number for name, number in zip(names, numbers)}


def voltage(vectors, node):
    for name in (node, f"v({node})"):
        if name in vectors:
            return vectors[name]
    raise RawError(f"no voltage of {node}")


def pieces(vectors, net):
    prefix = f"{DEVICE}.{net}__"
    found = [value for name, value in vectors.items() if name.removeprefix("v(").startswith(prefix)]
    if not found:
        raise RawError(f"no piece of {DEVICE}'s {net} net: is the device extracted with resistance?")
    return found


def drops(vectors):
    vin_drop = voltage(vectors, "vin") - min(pieces(vectors, "vin"))
    vout_drop = max(pieces(vectors, "vout")) - voltage(vectors, "vout")
    return abs(vin_drop) * 1e3, abs(vout_drop) * 1e3


def main(argv):
    if len(argv) > 1:
        print("usage: pass_drop.py [RAWFILE]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pass_op.raw")
    try:
        vin_drop, vout_drop = drops(read_raw(path))
    except RawError as error:
        print(f"pass_drop: {error}", file=sys.stderr)
        return 1
    print(f"vin_drop_mv = {vin_drop:.4f}")
    print(f"vout_drop_mv = {vout_drop:.4f}")
    print(f"pin_drop_mv = {max(vin_drop, vout_drop):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
