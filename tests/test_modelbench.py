import re
from pathlib import Path

import numpy as np
import pytest

from picorail import modelbench, spicerun
from picorail.spicerun import SimulationError

REPOSITORY = Path(__file__).resolve().parents[1]


def write_table(path, heading, rows):
    path.write_text(" ".join(heading) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


# TABLES
def test_complex_table_is_read_by_name(tmp_path):
    path = write_table(tmp_path / "ac.dat", ["frequency", "i(vp_a)", "i(vp_a)", "i(vp_b)", "i(vp_b)"],
                       [[10, 1, 2, 3, 4], [100, 5, 6, 7, 8]])
    frequency, (a, b) = modelbench.read_table(path, ["i(vp_a)", "i(vp_b)"])
    assert frequency == pytest.approx([10, 100])
    assert a == pytest.approx([1 + 2j, 5 + 6j])
    assert b == pytest.approx([3 + 4j, 7 + 8j])


def test_real_table_is_read(tmp_path):
    path = write_table(tmp_path / "noise.dat", ["frequency", "onoise_spectrum"], [[10, 1e-8], [20, 2e-8]])
    _, (spectrum,) = modelbench.read_table(path, ["onoise_spectrum"])
    assert not np.iscomplexobj(spectrum)
    assert spectrum == pytest.approx([1e-8, 2e-8])


def test_missing_table_fails(tmp_path):
    with pytest.raises(modelbench.BenchError, match="cannot read"):
        modelbench.read_table(tmp_path / "absent.dat", ["v(vout)"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("frequency v(vout) v(vout)\n10 1 0\n100 nan 0\n1000 1 0\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_table(path, ["v(vout)"])
    path.write_text("frequency v(vout) v(vout)\n10 1 0\n100 x 0\n1000 1 0\n")
    with pytest.raises(modelbench.BenchError, match="not a number"):
        modelbench.read_table(path, ["v(vout)"])


def test_table_of_other_vectors_fails(tmp_path):
    path = write_table(tmp_path / "other.dat", ["frequency", "v(gate)", "v(gate)"], [[10, 1, 0], [100, 1, 0]])
    with pytest.raises(modelbench.BenchError, match="expected"):
        modelbench.read_table(path, ["v(vout)"])


def test_table_with_a_column_short_fails(tmp_path):
    path = write_table(tmp_path / "short.dat", ["frequency", "i(vp_a)", "i(vp_a)", "i(vp_b)"],
                       [[10, 1, 2, 3], [100, 5, 6, 7]])
    with pytest.raises(modelbench.BenchError, match="columns"):
        modelbench.read_table(path, ["i(vp_a)", "i(vp_b)"])


def test_table_whose_frequency_falls_fails(tmp_path):
    path = write_table(tmp_path / "fall.dat", ["frequency", "onoise_spectrum"], [[100, 1], [10, 1], [1000, 1]])
    with pytest.raises(modelbench.BenchError, match="does not rise"):
        modelbench.read_table(path, ["onoise_spectrum"])


# TAP RATIOS
def ratio_log(values):
    return "\n".join(f"ratio{code} = {value:.9e}" for code, value in enumerate(values)) + "\n"


def test_ratios_are_read_in_code_order():
    values = (396 - np.arange(32)) / 456
    assert modelbench.read_ratios(ratio_log(values)) == pytest.approx(values)


def test_a_missing_or_impossible_ratio_fails():
    values = list((396 - np.arange(32)) / 456)
    with pytest.raises(SimulationError, match="ratio31"):
        modelbench.read_ratios(ratio_log(values[:31]))
    values[5] = 1.5
    with pytest.raises(modelbench.BenchError, match="outside"):
        modelbench.read_ratios(ratio_log(values))


# NETLISTS
def test_divider_form_of_the_committed_string():
    resistance, area, taps = modelbench.divider_form((REPOSITORY / "circuits" / "divider.spice").read_text())
    assert resistance.size == 456
    assert resistance == pytest.approx(np.full(456, 0.5))
    assert area == pytest.approx(np.full(456, 0.5e-12))
    assert list(taps) == [396 - code for code in range(32)]


def test_divider_form_sees_a_narrow_unit():
    text = (REPOSITORY / "circuits" / "divider.spice").read_text()
    text = text.replace("XR384 tap11 tap12 gnd rppd w=1u", "XR384 tap11 tap12 gnd rppd w=0.5u")
    resistance, _, _ = modelbench.divider_form(text)
    assert resistance[384] == pytest.approx(1.0)
    assert resistance[383] == pytest.approx(0.5)


def test_divider_form_of_an_extracted_string():
    # Magic writes a resistor's ends in either order, the keeper in segments and nets named by place
    lines = []
    for line in (REPOSITORY / "circuits" / "divider.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XR") and words[0] != "XRK" and int(words[0][2:]) % 3 == 0:
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        if words and words[0] == "XRK":
            line = ("XK0 tap16 k1 gnd rhigh w=0.5u l=123u b=0\nXK1 k2 k1 gnd rhigh w=0.5u l=123u b=0\n"
                    "XK2 k2 fb gnd rhigh w=0.5u l=122u b=0")
        lines.append(line)
    resistance, area, taps = modelbench.divider_form("\n".join(lines))
    assert resistance.size == 456
    assert list(taps) == [396 - code for code in range(32)]
    narrow = "\n".join(lines).replace("tap12 tap11 gnd rppd w=1u", "tap12 tap11 gnd rppd w=0.5u")
    assert narrow != "\n".join(lines)
    resistance, _, _ = modelbench.divider_form(narrow)
    assert resistance[384] == pytest.approx(1.0)
    assert resistance[383] == pytest.approx(0.5)


def test_divider_form_of_a_branched_string_fails():
    text = (REPOSITORY / "circuits" / "divider.spice").read_text()
    text = text.replace("XR200 s201 s200 gnd rppd w=1u l=0.5u b=0",
                        "XR200 s201 s200 gnd rppd w=1u l=0.5u b=0\nXR999 s201 s150 gnd rppd w=1u l=0.5u b=0")
    with pytest.raises(modelbench.BenchError, match="branches or stops"):
        modelbench.divider_form(text)


def test_divider_form_of_a_broken_string_fails():
    text = (REPOSITORY / "circuits" / "divider.spice").read_text()
    with pytest.raises(modelbench.BenchError, match="branches or stops"):
        modelbench.divider_form(text.replace("XR200 s201 s200", "XR200 s201 s999"))


def test_ea_devices_by_their_gate_net():
    devices = modelbench.ea_devices((REPOSITORY / "circuits" / "ea.spice").read_text())
    roles = {name: (role, width, length) for name, _, role, width, length in devices}
    assert roles["xm1"] == ("input", pytest.approx(100e-6), pytest.approx(1e-6))
    assert roles["xm2"][0] == "input"
    assert roles["xm3"] == ("sink", pytest.approx(30e-6), pytest.approx(4e-6))
    assert roles["xm7"][0] == "load" and roles["xm8"][0] == "load"
    # cascodes and the tail carry no offset of their own
    assert not {"xmt", "xm5", "xm6", "xm9", "xm10"} & set(roles)


def test_regulator_parts_and_a_foreign_element():
    text = (REPOSITORY / "circuits" / "picorail.spice").read_text()
    instances, wires = modelbench.regulator_parts(text)
    assert instances["ea"].nets == ("vaux", "gnd", "vref", "fb", "gate", "ibi", "pb", "ncas", "pcas")
    gate_value = re.search(r"^Cwgate xdut\.gate 0 (\S+)$", text, re.MULTILINE).group(1)
    assert ["Cwgate", "gate", "gnd", gate_value] in wires
    assert {wire[0] for wire in wires} >= {"Cwgate", "Cwfb"}
    with pytest.raises(modelbench.BenchError, match="does not place"):
        modelbench.regulator_parts(text.replace(".ends picorail", "Rstray fb gnd 1meg\n.ends picorail"))
    with pytest.raises(modelbench.BenchError, match="wire estimate not read"):
        modelbench.regulator_parts(re.sub(r"^Cwfb xdut\.fb ", "Cwfb fb ", text, flags=re.MULTILINE))


def test_every_wire_estimate_has_a_block():
    _, wires = modelbench.regulator_parts((REPOSITORY / "circuits" / "picorail.spice").read_text())
    nets = {net for block in modelbench.BLOCKS for net in block.wires}
    assert all({first, second} & (nets | set(modelbench.MODE_NETS)) for _, first, second, _ in wires)
    # the mode nets are the only ones left out, and each carries an estimate
    assert {first for _, first, _, _ in wires} >= set(modelbench.MODE_NETS)
    assert not set(modelbench.MODE_NETS) & nets


def test_kit_mismatch_coefficients():
    pmos = modelbench.kit_mismatch("sg13_hv_pmos")
    assert pmos.vth_vm == pytest.approx(4.5e-9)
    assert pmos.length_m == pytest.approx(3e-9)
    nmos = modelbench.kit_mismatch("sg13_hv_nmos")
    assert nmos.vth_vm == pytest.approx(7e-9)
    assert modelbench.kit_resistor_sigma("rppd") == pytest.approx(0.015)


def test_numbers_with_spice_suffixes():
    assert modelbench.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert modelbench.spice_number("2meg") == pytest.approx(2e6)
    assert modelbench.spice_number("1e-06") == pytest.approx(1e-6)
    with pytest.raises(modelbench.BenchError):
        modelbench.spice_number("w")


def test_subcircuit_reader_joins_lines_and_drops_comments():
    text = ("* top\n.subckt cell a b\nXM1 a b 0 0 sg13_hv_nmos ; gate on b\n+ w=1u l=1u $ fingers\n"
            "* inside\nR1 a b 1k\n.ends cell\n")
    assert spicerun.subcircuit(text, "cell") == ["XM1 a b 0 0 sg13_hv_nmos w=1u l=1u", "R1 a b 1k"]
    with pytest.raises(spicerun.NetlistError, match="not defined"):
        spicerun.subcircuit(text, "other")
    with pytest.raises(spicerun.NetlistError, match="no .ends"):
        spicerun.subcircuit(text.replace(".ends cell\n", ""), "cell")
    with pytest.raises(spicerun.NetlistError, match="defined twice"):
        spicerun.subcircuit(text + text, "cell")
    with pytest.raises(spicerun.NetlistError, match="continuation"):
        spicerun.logical_lines("+ w=1u\n")


def test_core_source_names_the_netlist():
    blocks = ("bias", "ea", "svsa", "pushpull", "pass", "comp", "clamp", "divider")
    drawn = "\n".join(f"* {cell}, extracted by Magic\n.subckt {cell} a\n.ends {cell}" for cell in blocks)
    assert modelbench.core_source(drawn) == "extracted"
    assert modelbench.core_source(drawn.replace("* divider, extracted by Magic\n", "")) == "partly extracted"
    assert modelbench.core_source(".subckt ea a\n.ends ea") == "schematic"
