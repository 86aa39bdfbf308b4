import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuits" / "picorail.spice"
INCLUDERS = sorted(ROOT.glob("benches/*.sp")) + [ROOT / "picorail" / "trimbench.py", ROOT / "picorail" / "modelbench.py"]


def lines_of(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def macro_and_outside(text):
    inside, outside, depth = [], [], 0
    for line in lines_of(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth:
            inside.append(words)
        else:
            outside.append(words)
    return inside, outside


def test_macro_subcircuit_has_no_ideal_element():
    inside, _ = macro_and_outside(CIRCUIT.read_text())
    assert inside, "no subcircuit read"
    assert [words[0] for words in inside if words[0][0].upper() not in "X"] == []


def test_estimates_load_only_nets_of_the_macro():
    inside, outside = macro_and_outside(CIRCUIT.read_text())
    nets = {net.lower() for words in inside for net in words[1:] if "=" not in net}
    estimates = [words for words in outside if words[0][0].upper() == "C"]
    assert len(estimates) >= 8
    for name, node, ground, _ in estimates:
        assert node.lower().startswith("xdut."), name
        assert node.lower()[5:] in nets, name
        assert ground == "0", name


def test_every_deck_that_reads_the_circuit_places_xdut():
    readers = [path for path in INCLUDERS if "picorail.spice" in path.read_text()]
    assert len(readers) >= 10
    for path in readers:
        text = path.read_text()
        for include in re.findall(r"^\.include (benches/\S+\.inc)$", text, re.MULTILINE):
            text += (ROOT / include).read_text()
        places = re.findall(r"^\s*\"?(X\w+) vin vaux 0 vout", text, re.MULTILINE | re.IGNORECASE)
        assert [name.lower() for name in places] == ["xdut"], path.name
