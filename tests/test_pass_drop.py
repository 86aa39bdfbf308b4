import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pass_drop", ROOT / "benches" / "pass_drop.py")
pass_drop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pass_drop)

RAW = pathlib.Path(__file__).parent / "cases" / "pass_op.raw"


def figures(text):
    return {name: float(number) for name, _, number in (line.partition(" = ") for line in text.splitlines())}


def test_lowest_vin_and_highest_vout_piece(capsys):
    assert pass_drop.main([str(RAW)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["vin_drop_mv"] == pytest.approx(3.0)
    assert found["vout_drop_mv"] == pytest.approx(3.1)
    assert found["pin_drop_mv"] == pytest.approx(3.1)


def test_short_values_fail(capsys, tmp_path):
    path = tmp_path / "short.raw"
    path.write_text(RAW.read_text().rsplit("\n", 2)[0] + "\n")
    assert pass_drop.main([str(path)]) == 1
    assert "values for 7 vectors" in capsys.readouterr().err


def test_schematic_run_without_pieces_fails(capsys, tmp_path):
    path = tmp_path / "schematic.raw"
    path.write_text(RAW.read_text().replace("xpass.vout__", "xpass.x0_"))
    assert pass_drop.main([str(path)]) == 1
    assert "no piece" in capsys.readouterr().err


def test_missing_file_fails(capsys, tmp_path):
    assert pass_drop.main([str(tmp_path / "none.raw")]) == 1
