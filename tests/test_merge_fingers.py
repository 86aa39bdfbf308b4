import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = pathlib.Path(__file__).parent / "cases" / "merge_fingers.spice"


def run(capsys, path):
    status = merge_fingers.main([str(path)])
    return status, capsys.readouterr()


def devices(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("X") and "sg13_hv" in line:
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: float(text) for key, text in params.items()
                                            if key != "pre_layout"})
    return found


def test_fingers_of_one_device_merge_with_sums(capsys):
    status, output = run(capsys, CASE)
    assert status == 0
    found = devices(output.out)
    nodes, params = found["X0"]
    assert nodes == ["left", "inp", "tail", "vaux"]
    assert params["ng"] == 2
    assert params["w"] == pytest.approx(20e-6)
    assert params["l"] == pytest.approx(1e-6)
    # X1 is turned round, so its source area counts as drain area of the merged device
    assert params["ad"] == pytest.approx(1.9e-12 + 0.5e-12)
    assert params["as"] == pytest.approx(1.9e-12 + 3.4e-12)
    assert params["pd"] == pytest.approx(10.38e-6 + 3e-6)
    assert params["ps"] == pytest.approx(10.38e-6 + 20.68e-6)


def test_other_width_or_bulk_stays_apart(capsys):
    status, output = run(capsys, CASE)
    found = devices(output.out)
    assert sorted(found) == ["X0", "X2", "X3", "X5"]
    assert found["X3"][1]["w"] == pytest.approx(5e-6)
    assert found["X5"][0][3] == "gnd"


def test_shorted_dummy_dropped_and_wiring_kept(capsys):
    status, output = run(capsys, CASE)
    assert "X4 " not in output.out
    assert "Cw0 left right 4.3e-15" in output.out
    assert "X6 left right gnd rppd w=0.5u l=20u" in output.out
    assert output.out.splitlines()[0].startswith("* 6 extracted fingers merged into 4 devices, 1 shorted")


def test_shorted_resistors_dropped_and_counted(capsys):
    status, output = run(capsys, CASE)
    assert status == 0
    assert "X7 " not in output.out
    assert "X8 " not in output.out
    assert "X9 tail right gnd rhigh l=24.54u w=0.5u" in output.out
    assert ", 2 shorted dummy resistors dropped," in output.out.splitlines()[0]
    resistors = [line for line in output.out.splitlines()
                 if line.startswith("X") and line.split()[4] in ("rppd", "rhigh")]
    assert len(resistors) == 2


def test_device_order_does_not_matter(capsys, tmp_path):
    lines = CASE.read_text().splitlines()
    reordered = tmp_path / "reordered.spice"
    reordered.write_text("\n".join(lines[:2] + lines[2:8][::-1] + lines[8:]) + "\n")

    def summary(path):
        _, output = run(capsys, path)
        return sorted((tuple(sorted((nodes[0], nodes[2]))), nodes[1], nodes[3], round(params["w"] * 1e6, 3),
                       params["ng"], round((params["as"] + params["ad"]) * 1e12, 3))
                      for nodes, params in devices(output.out).values())

    first = summary(CASE)
    assert len(first) == 4
    assert summary(reordered) == first


def test_missing_file_fails(capsys, tmp_path):
    status, _ = run(capsys, tmp_path / "none.spice")
    assert status == 1


def test_garbled_number_fails(capsys, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("w=10u l=1u pre_layout=0\nX1", "w=10x l=1u pre_layout=0\nX1"))
    status, output = run(capsys, path)
    assert status == 1
    assert "unreadable number" in output.err


def test_missing_area_fails(capsys, tmp_path):
    path = tmp_path / "noarea.spice"
    path.write_text(CASE.read_text().replace("ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0\nX1",
                                             "w=10u l=1u pre_layout=0\nX1"))
    status, _ = run(capsys, path)
    assert status == 1


def test_no_device_fails(capsys, tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt pair a b\nCw0 a b 1f\n.ends pair\n")
    status, _ = run(capsys, path)
    assert status == 1


def test_passive_block_kept(capsys, tmp_path):
    path = tmp_path / "passive.spice"
    path.write_text(".subckt rc a gnd\nX0 a m gnd rppd w=1u l=19u\nX1 m gnd cap_cmim w=20u l=20u\n"
                    "X2 gnd gnd gnd rppd w=1u l=19u\nCw0 a gnd 2f\n.ends rc\n")
    status, output = run(capsys, path)
    assert status == 0
    assert "X0 a m gnd rppd" in output.out and "X1 m gnd cap_cmim" in output.out
    assert "X2 " not in output.out


def lumped(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("Cl"):
            words = line.split()
            found[words[1]] = (words[2], float(words[3]))
    return found


def test_lump_folds_couplings_to_both_ends(capsys):
    status = merge_fingers.main([str(CASE), "--lump-to", "gnd"])
    output = capsys.readouterr().out
    assert status == 0
    found = lumped(output)
    # Cw0 left-right 4.3 fF reaches both ends in full; Cw1 tail-gnd stays on tail alone
    assert found["left"] == ("gnd", pytest.approx(4.3e-15))
    assert found["right"] == ("gnd", pytest.approx(4.3e-15))
    assert found["tail"] == ("gnd", pytest.approx(1.2e-15))
    assert "gnd" not in found
    assert "Cw0" not in output and "Cw1" not in output
    assert output.splitlines()[-1] == ".ends pair"


def test_lump_sums_in_either_order(capsys, tmp_path):
    path = tmp_path / "two.spice"
    body = ["X0 a b gnd rppd w=1u l=1u", "Cw0 a b 2f", "Cw1 a gnd 1f", "Cw2 b a 0.5f"]
    for order in (body, body[::-1]):
        path.write_text(".subckt two a b gnd\n" + "\n".join(order) + "\n.ends two\n")
        assert merge_fingers.main([str(path), "--lump-to", "gnd"]) == 0
        found = lumped(capsys.readouterr().out)
        assert found["a"][1] == pytest.approx(3.5e-15)
        assert found["b"][1] == pytest.approx(2.5e-15)


def test_lump_to_unknown_net_fails(capsys):
    assert merge_fingers.main([str(CASE), "--lump-to", "vss"]) == 1


def test_lump_garbled_capacitor_fails(capsys, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt two a b gnd\nX0 a b gnd rppd w=1u l=1u\nCw0 a b 2ff\n.ends two\n")
    assert merge_fingers.main([str(path), "--lump-to", "gnd"]) == 1
