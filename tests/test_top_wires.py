import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("top_wires", ROOT / "layout" / "top_wires.py")
top_wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(top_wires)

CASES = pathlib.Path(__file__).parent / "cases" / "top_wires"


def texts():
    return ((CASES / "macro.spice").read_text(), (CASES / "circuit.spice").read_text(),
            {"amp": (CASES / "amp.spice").read_text(), "load": (CASES / "load.spice").read_text()})


def test_wire_is_the_macro_less_both_blocks():
    macro, circuit, blocks = texts()
    found = top_wires.wires(macro, circuit, blocks, ["gate"])
    assert found["gate"] == pytest.approx((15.0, 14.0, 1.0))


def test_block_port_mapped_by_position():
    macro, circuit, blocks = texts()
    swapped = circuit.replace("Xa vin gnd gate amp", "Xa gate gnd vin amp")
    found = top_wires.wires(macro, swapped, blocks, ["gate"])
    assert found["gate"] == pytest.approx((15.0, 11.0, 4.0))


def test_block_without_netlist_on_a_net_asked_for_fails():
    macro, circuit, blocks = texts()
    with pytest.raises(top_wires.NetlistError, match="reg touches vin but has no netlist"):
        top_wires.wires(macro, circuit, blocks, ["vin"])


@pytest.mark.parametrize("edit, message", [
    (("C0 gate gnd 13.5f", "C0 gate gnd 13.5x"), "unreadable number"),
    (("C0 gate gnd 13.5f", "C0 gate gnd"), "has no value"),
    ((".ends picorail", ""), "has no .ends"),
    (("gate", "gate_wire"), "no capacitor touches gate"),
])
def test_garbled_macro_fails(edit, message):
    macro, circuit, blocks = texts()
    with pytest.raises(top_wires.NetlistError, match=message):
        top_wires.wires(macro.replace(*edit), circuit, blocks, ["gate"])


def test_command_line(capsys, tmp_path):
    for name in ("amp", "load"):
        (tmp_path / f"{name}.spice").write_text((CASES / f"{name}.spice").read_text())
    assert top_wires.main([str(CASES / "macro.spice"), str(CASES / "circuit.spice"), str(tmp_path), "gate"]) == 0
    assert "* gate           15.00       14.00      1.00" in capsys.readouterr().out
    assert top_wires.main([str(tmp_path / "none.spice"), str(CASES / "circuit.spice"), str(tmp_path), "gate"]) == 1
