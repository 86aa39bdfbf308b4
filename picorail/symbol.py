import re
from dataclasses import dataclass

PIN_LAYER = 5
DIRECTIONS = ("in", "out", "inout")

# fields after the tag: b is a {} string, i an integer, n a number, p a point list
RECORDS = {
    "v": "b", "G": "b", "K": "b", "V": "b", "S": "b", "E": "b", "F": "b",
    "L": "innnnb", "B": "innnnb", "A": "innnnnb", "P": "iipb", "T": "bnniinnb",
}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
WORD = re.compile(r"\S+")
SPACE = re.compile(r"\s*")
ATTRIBUTE = re.compile(r'\s*([A-Za-z_]\w*)=("(?:[^"\\]|\\.)*"|[^\s"]+)\s*', re.DOTALL)


class SymbolError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    x: float
    y: float


@dataclass
class Symbol:
    attributes: dict
    pins: list


# RECORDS
def line_of(text, position):
    return text.count("\n", 0, position) + 1


def braced(text, position):
    """The text between the {} at position, escapes kept, and the position after it."""
    if position >= len(text) or text[position] != "{":
        raise SymbolError(f"line {line_of(text, position)}: expected {{")
    depth, index = 1, position + 1
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if not depth:
                return text[position + 1:index], index + 1
        index += 1
    raise SymbolError(f"line {line_of(text, position)}: {{ is never closed")


def word(text, position):
    match = WORD.match(text, position)
    if not match:
        raise SymbolError(f"line {line_of(text, position)}: record ends early")
    return match.group(), match.end()


def number(text, position, integer=False):
    value, end = word(text, position)
    if not NUMBER.match(value) or (integer and not value.lstrip("-+").isdigit()):
        raise SymbolError(f"line {line_of(text, position)}: {value!r} is not a number")
    return (int(value) if integer else float(value)), end


def skip_space(text, position):
    return SPACE.match(text, position).end()


def records(text):
    """(tag, fields) of every record in an xschem symbol, in file order."""
    found = []
    position = skip_space(text, 0)
    while position < len(text):
        tag = text[position]
        if tag not in RECORDS or (position + 1 < len(text) and not text[position + 1].isspace()):
            raise SymbolError(f"line {line_of(text, position)}: not an xschem symbol record")
        position = skip_space(text, position + 1)
        fields = []
        for kind in RECORDS[tag]:
            if kind == "b":
                value, position = braced(text, position)
            elif kind == "p":
                value = []
                for _ in range(2 * fields[-1]):
                    coordinate, position = number(text, position)
                    value.append(coordinate)
                    position = skip_space(text, position)
            else:
                value, position = number(text, position, integer=kind == "i")
            fields.append(value)
            position = skip_space(text, position)
        found.append((tag, fields))
    return found


def attributes(properties):
    """name=value pairs of a property string, quotes removed."""
    values = {}
    position = 0
    while properties[position:].strip():
        match = ATTRIBUTE.match(properties, position)
        if not match:
            raise SymbolError(f"unreadable attributes: {properties[position:].strip()[:40]}")
        name, value = match.groups()
        if name in values:
            raise SymbolError(f"attribute {name} is given twice")
        if value.startswith('"'):
            value = re.sub(r'\\(.)', r"\1", value[1:-1])
        values[name] = value
        position = match.end()
    return values


# PINS
def read_symbol(text):
    """The global attributes and the pins of a symbol, pins in netlist order."""
    found = records(text)
    if not found or found[0][0] != "v" or not found[0][1][0].startswith("xschem version="):
        raise SymbolError("no xschem version line")
    global_records = [fields[0] for tag, fields in found if tag == "K"]
    if len(global_records) != 1:
        raise SymbolError(f"{len(global_records)} K records, expected one")

    numbered = []
    for tag, fields in found:
        if tag != "B" or fields[0] != PIN_LAYER:
            continue
        values = attributes(fields[5])
        for key in ("name", "dir", "sim_pinnumber"):
            if key not in values:
                raise SymbolError(f"pin at {fields[1]} {fields[2]} has no {key}")
        if values["dir"] not in DIRECTIONS:
            raise SymbolError(f"pin {values['name']} has direction {values['dir']}")
        if not values["sim_pinnumber"].isdigit():
            raise SymbolError(f"pin {values['name']} has sim_pinnumber {values['sim_pinnumber']}")
        pin = Pin(values["name"], values["dir"], (fields[1] + fields[3]) / 2, (fields[2] + fields[4]) / 2)
        numbered.append((int(values["sim_pinnumber"]), pin))
    if not numbered:
        raise SymbolError("the symbol has no pins")

    # xschem orders @pinlist by sim_pinnumber, so the numbers must run from 1 without a gap
    numbers = sorted(entry[0] for entry in numbered)
    if numbers != list(range(1, len(numbered) + 1)):
        raise SymbolError(f"sim_pinnumber runs {numbers}, expected 1 to {len(numbered)}")
    pins = [entry[1] for entry in sorted(numbered, key=lambda entry: entry[0])]
    names = [pin.name for pin in pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SymbolError(f"pins {', '.join(repeated)} appear twice")
    return Symbol(attributes(global_records[0]), pins)
