import pathlib

import pytest

from picorail import gate_nets

CASES = pathlib.Path(__file__).parent / "cases" / "gate_nets"


def run(capsys, *args):
    status = gate_nets.main(list(args))
    return status, capsys.readouterr()


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if not line.startswith("#"))


def test_clean_gate_nets(capsys):
    status, output = run(capsys, "--netlist", str(CASES / "clean.spice"))
    assert status == 0
    assert figures(output.out) == {"gp_junctions": "0", "gn_junctions": "0"}


def test_junctions_counted_in_the_cell_asked_for(capsys):
    status, output = run(capsys, "--netlist", str(CASES / "junctions.spice"))
    assert status == 0
    assert figures(output.out) == {"gp_junctions": "1", "gn_junctions": "2"}
    assert "# gn: XR9 (rppd) pin 3" in output.out
    assert "# gp: D1 (d) pin 2" in output.out


def test_other_cell_alone(capsys):
    status, output = run(capsys, "--netlist", str(CASES / "junctions.spice"),
                         "--cell", "other", "--net", "gn")
    assert status == 0
    assert figures(output.out) == {"gn_junctions": "1"}


def test_unlabelled_net_fails(capsys):
    status, output = run(capsys, "--netlist", str(CASES / "clean.spice"), "--net", "gx")
    assert status == 1
    assert "not in pushpull" in output.err


def test_missing_cell_fails(capsys):
    status, output = run(capsys, "--netlist", str(CASES / "clean.spice"), "--cell", "svsa")
    assert status == 1


def test_missing_netlist_fails(capsys, tmp_path):
    status, _ = run(capsys, "--netlist", str(tmp_path / "none.spice"))
    assert status == 1


def test_unterminated_cell_fails(capsys, tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text((CASES / "clean.spice").read_text().replace(".ends pushpull\n", ""))
    status, _ = run(capsys, "--netlist", str(path))
    assert status == 1


def test_garbled_instance_fails(capsys, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt pushpull gp\nX1 gp\n.ends\n")
    status, _ = run(capsys, "--netlist", str(path))
    assert status == 1
