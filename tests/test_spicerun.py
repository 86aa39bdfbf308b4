import pytest

from picorail import spicerun

DECK = """* top
.subckt cell a b
+ c params: w=1
R1 a b 1k
.ends cell
.subckt other x y
.ends other
"""


def test_ports_in_order_across_a_continuation():
    assert spicerun.subcircuit_ports(DECK, "cell") == ["a", "b", "c"]
    assert spicerun.subcircuit_ports(DECK, "other") == ["x", "y"]
    assert spicerun.subcircuit_ports(DECK.replace("+ c params: w=1", "+ c w=1"), "cell") == ["a", "b", "c"]


@pytest.mark.parametrize("deck, name, message", [
    (DECK.replace(".subckt other x y", ".subckt other"), "other", "has no ports"),
    (DECK.replace("b\n+ c", "b\n+ a"), "cell", "lists a twice"),
    (DECK.replace(".ends other\n", ""), "other", "no .ends"),
    (DECK + DECK, "cell", "defined twice"),
    ("* nothing\n", "cell", "not defined"),
])
def test_unreadable_ports_fail(deck, name, message):
    with pytest.raises(spicerun.NetlistError, match=message):
        spicerun.subcircuit_ports(deck, name)
