import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pass_lumped", ROOT / "layout" / "pass_lumped.py")
pass_lumped = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pass_lumped)

CASES = pathlib.Path(__file__).parent / "cases"
RC = CASES / "pass_lumped_rc.spice"
MERGED = CASES / "pass_lumped_merged.spice"


def run(capsys, rc, merged=MERGED):
    status = pass_lumped.main([str(rc), str(merged)])
    return status, capsys.readouterr()


def test_chain_of_two_fingers_gives_mean_and_farthest():
    # 10 mA a finger: the drain chain of 1 ohm steps drops 20 and 30 mV, the source chain of
    # 0.5 ohm steps 10 and 15 mV; X1 is turned round
    found = pass_lumped.lumped(RC.read_text().splitlines())
    assert found["vin"] == pytest.approx((1.25, 1.5))
    assert found["vout"] == pytest.approx((0.625, 0.75))


def test_resistors_sit_between_pins_and_merged_device(capsys):
    status, output = run(capsys, RC)
    assert status == 0
    lines = output.out.splitlines()
    assert "X0 vin_fingers gate vout_fingers gnd sg13_hv_nmos" in output.out
    assert "Rlump_vin vin vin_fingers 1.25" in lines
    assert "Rlump_vout vout vout_fingers 0.625" in lines
    assert "Cw1 gnd vin 2e-15" in lines
    assert lines[-1] == ".ends pass"


def test_only_devices_between_vin_and_vout_move(capsys, tmp_path):
    path = tmp_path / "macro.spice"
    path.write_text(MERGED.read_text().replace(".ends pass", "X1 rep rep vout gnd sg13_hv_nmos w=1e-05 l=4.5e-07\n"
                                               "X2 knee rep vin gnd sg13_hv_nmos w=1e-04 l=4.5e-07\n.ends pass"))
    status, output = run(capsys, RC, path)
    assert status == 0
    lines = output.out.splitlines()
    assert "X0 vin_fingers gate vout_fingers gnd sg13_hv_nmos" in output.out
    assert "X1 rep rep vout gnd sg13_hv_nmos w=1e-05 l=4.5e-07" in lines
    assert "X2 knee rep vin gnd sg13_hv_nmos w=1e-04 l=4.5e-07" in lines


def test_no_device_between_vin_and_vout_fails(capsys, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(MERGED.read_text().replace("X0 vin gate vout", "X0 vin gate knee"))
    status, output = run(capsys, RC, path)
    assert status == 1
    assert "no merged device" in output.err


def test_garbled_resistor_fails(capsys, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(RC.read_text().replace("Rw1 vin__n1 vin__n2 1\n", "Rw1 vin__n1 vin__n2 1x\n"))
    status, output = run(capsys, path)
    assert status == 1
    assert "unreadable number" in output.err


def test_finger_without_path_to_pin_fails(capsys, tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(RC.read_text().replace("Rw1 vin__n1 vin__n2 1\n", ""))
    status, output = run(capsys, path)
    assert status == 1
    assert "no path to the pin" in output.err


def test_capacitance_extraction_fails(capsys):
    status, output = run(capsys, MERGED)
    assert status == 1
    assert "no wire resistor" in output.err


def test_missing_file_fails(capsys, tmp_path):
    status, _ = run(capsys, tmp_path / "none.spice")
    assert status == 1
