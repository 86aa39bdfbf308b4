import pytest

from picorail.symbol import SymbolError, read_symbol

# pins out of their number order, a quoted value over two lines and braces inside a text
SYMBOL = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1
m=1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
P 4 3 -20 20 0 30 20 20 {fill=true}
A 4 0 0 5 0 360 {}
B 5 17.5 -2.5 22.5 2.5 {name=c dir=out sim_pinnumber=3}
B 5 -22.5 -12.5 -17.5 -7.5 {name=a dir=in sim_pinnumber=1}
B 4 -5 -5 5 5 {}
B 5 -22.5 7.5 -17.5 12.5 {name=b dir=inout sim_pinnumber=2}
T {@name \\{x {y}} 25 -20 0 0 0.2 0.2 {}
"""


def test_pins_in_number_order():
    symbol = read_symbol(SYMBOL)
    assert [(pin.name, pin.direction, pin.x, pin.y) for pin in symbol.pins] == [
        ("a", "in", -20, -10), ("b", "inout", -20, 10), ("c", "out", 20, 0)]
    assert symbol.attributes == {"type": "subcircuit", "format": "@name @pinlist @symname",
                                 "template": "name=x1\nm=1"}


@pytest.mark.parametrize("old, new, message", [
    ("v {xschem version=3.4.7 file_version=1.2}\n", "", "no xschem version"),
    ("K {type", "K {} K {type", "2 K records"),
    (" sim_pinnumber=3}", "}", "no sim_pinnumber"),
    ("sim_pinnumber=3", "sim_pinnumber=1", "sim_pinnumber runs"),
    ("sim_pinnumber=3", "sim_pinnumber=three", "has sim_pinnumber three"),
    ("name=c", "name=a", "pins a appear twice"),
    ("dir=out", "dir=out dir=in", "given twice"),
    ("dir=out", "dir=out junk", "unreadable attributes"),
    ("B 4 -5", "B four -5", "not a number"),
    ("P 4 3 -20 20 0 30 20 20", "P 4 3 -20 20 0 30 20", "not a number"),
    ("E {}", "E {", "never closed"),
    ("L 4", "Q 4", "not an xschem symbol record"),
])
def test_garbled_symbol_fails(old, new, message):
    assert old in SYMBOL
    with pytest.raises(SymbolError, match=message):
        read_symbol(SYMBOL.replace(old, new, 1))


def test_symbol_without_pins_fails():
    text = "".join(line for line in SYMBOL.splitlines(keepends=True) if not line.startswith("B 5"))
    with pytest.raises(SymbolError, match="no pins"):
        read_symbol(text)
