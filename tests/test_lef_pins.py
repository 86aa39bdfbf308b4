"""The LEF's pins against the picorail subcircuit, on a small LEF written for the test."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lef_pins", ROOT / "layout" / "lef_pins.py")
lef_pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lef_pins)

CASE = ROOT / "tests" / "cases" / "views" / "picorail_pins.lef"
CIRCUIT = ROOT / "circuits" / "picorail.spice"


def check(tmp_path, text):
    path = tmp_path / "picorail.lef"
    path.write_text(text)
    return lef_pins.main([str(path), str(CIRCUIT)])


def test_the_case_matches_the_subcircuit(tmp_path, capsys):
    assert check(tmp_path, CASE.read_text()) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "vin POWER" and "gnd GROUND" in lines and "trim_load SIGNAL" in lines
    assert len(lines) == 15


def test_a_supply_written_as_a_signal_fails(tmp_path, capsys):
    text = CASE.read_text().replace("  PIN vout\n    DIRECTION INOUT ;\n    USE POWER ;",
                                    "  PIN vout\n    DIRECTION INOUT ;\n    USE SIGNAL ;")
    assert check(tmp_path, text) == 1
    assert "vout: USE SIGNAL, should be POWER" in capsys.readouterr().err


def test_ground_and_power_swapped_fail_both_ways():
    pins = lef_pins.lef_pins(CASE.read_text(), "picorail")
    ports = list(pins)
    assert lef_pins.compare({**pins, "gnd": "POWER"}, ports) == ["gnd: USE POWER, should be GROUND"]
    assert lef_pins.compare({**pins, "vaux": "GROUND"}, ports) == ["vaux: USE GROUND, should be POWER"]


def test_a_missing_and_an_extra_pin_fail(tmp_path, capsys):
    text = CASE.read_text().replace("PIN trim_rst_n", "PIN trim_rstn").replace("END trim_rst_n", "END trim_rstn")
    assert check(tmp_path, text) == 1
    err = capsys.readouterr().err
    assert "trim_rst_n: not a pin of the LEF" in err and "trim_rstn: not a port of the subcircuit" in err


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("MACRO picorail", "MACRO nomacro"),
    lambda text: text.replace("    USE SIGNAL ;\n", "", 1),
    lambda text: text.replace("END vsense", "END vref"),
    lambda text: "",
])
def test_a_garbled_lef_fails(tmp_path, capsys, garble):
    assert check(tmp_path, garble(CASE.read_text())) == 1
    assert capsys.readouterr().err.startswith("lef_pins: ")


def test_a_missing_lef_fails(tmp_path, capsys):
    assert lef_pins.main([str(tmp_path / "none.lef"), str(CIRCUIT)]) == 1
    assert "lef_pins:" in capsys.readouterr().err
