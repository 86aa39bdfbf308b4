import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from picorail import spicerun
from picorail.symbol import SymbolError, read_symbol

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = ROOT / "circuits" / "picorail.spice"
BLACKBOX = ROOT / "views" / "picorail.sv"
SYMBOL = ROOT / "views" / "picorail.sym"
PLACED = ROOT / "tests" / "cases" / "views" / "picorail_placed.sch"

# direction in the blackbox, side of the symbol
PINS = {
    "vin": ("inout", "top"),
    "vaux": ("inout", "top"),
    "gnd": ("inout", "bottom"),
    "vout": ("inout", "right"),
    "vsense": ("inout", "right"),
    "vref": ("inout", "left"),
    "ibias": ("inout", "left"),
    "trim_code4": ("input", "left"),
    "trim_code3": ("input", "left"),
    "trim_code2": ("input", "left"),
    "trim_code1": ("input", "left"),
    "trim_code0": ("input", "left"),
    "trim_load": ("input", "left"),
    "trim_rst_n": ("input", "left"),
    "en": ("input", "left"),
}
SYMBOL_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}


class ViewError(RuntimeError):
    pass


def subcircuit_ports():
    return spicerun.subcircuit_ports(SUBCIRCUIT.read_text(), "picorail")


def edited(folder, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1, f"{old!r} is not found once in {source.name}"
    path = folder / source.name
    path.write_text(text.replace(old, new))
    return path


def swapped(folder, source, first, second):
    text = source.read_text()
    assert text.count(first) == 1 and text.count(second) == 1
    path = folder / source.name
    path.write_text(text.replace(first, "\0").replace(second, first).replace("\0", second))
    return path


def test_subcircuit_ports_known():
    assert subcircuit_ports() == list(PINS)


# BLACKBOX
def yosys_ports(source, workdir, yosys="yosys"):
    """(name, direction) of the ports of module picorail as Yosys reads them, in port order."""
    executable = shutil.which(yosys)
    if executable is None:
        raise ViewError(f"{yosys} is not installed")
    output = workdir / "picorail.json"
    result = subprocess.run(
        [executable, "-q", "-p", f"read_slang {source} --top picorail; write_json {output}"],
        cwd=workdir, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not output.exists():
        raise ViewError(f"yosys failed on {source.name}: {(result.stdout + result.stderr)[-600:]}")

    module = json.loads(output.read_text()).get("modules", {}).get("picorail")
    if module is None:
        raise ViewError(f"yosys found no module picorail in {source.name}")
    if module.get("attributes", {}).get("blackbox") != "1":
        raise ViewError("module picorail is not a blackbox")
    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ViewError(f"port {name} is {len(port['bits'])} bits wide, the subcircuit's pins are single nets")
        ports.append((name, port["direction"]))
    return ports


def blackbox_problems(ports):
    """Differences between the blackbox's ports and the subcircuit's, in words."""
    expected = [(name, PINS[name][0]) for name in subcircuit_ports()]
    found = dict(ports)
    wanted = dict(expected)
    problems = [f"lacks {name}" for name in wanted if name not in found]
    problems += [f"extra {name}" for name in found if name not in wanted]
    problems += [f"{name} is {found[name]}, expected {direction}"
                 for name, direction in expected if name in found and found[name] != direction]
    if not problems and ports != expected:
        problems.append("ports out of the subcircuit's order")
    return problems


def test_blackbox_pins(tmp_path):
    assert blackbox_problems(yosys_ports(BLACKBOX, tmp_path)) == []


def test_blackbox_begins_with_one_sentence():
    first, second = BLACKBOX.read_text().splitlines()[:2]
    assert first.startswith("// ") and first.endswith(".")
    assert not second.startswith("//")


@pytest.mark.parametrize("old, new, problem", [
    ("  input  logic trim_load,   // high: follows trim_code; the code at its fall is kept\n", "", "lacks trim_load"),
    ("  inout  wire  vin,", "  inout  wire  vin,\n  inout  wire  vbat,", "extra vbat"),
    ("trim_rst_n,\n", "trim_rstn,\n", "lacks trim_rst_n"),
    ("inout  wire  vref,", "input  logic vref,", "vref is input, expected inout"),
    ("input  logic trim_load,", "output logic trim_load,", "trim_load is output, expected input"),
], ids=["missing", "extra", "renamed", "analog as input", "trim as output"])
def test_edited_blackbox_fails(tmp_path, old, new, problem):
    copy = edited(tmp_path, BLACKBOX, old, new)
    assert problem in blackbox_problems(yosys_ports(copy, tmp_path))


def test_reordered_blackbox_fails(tmp_path):
    copy = swapped(tmp_path, BLACKBOX, "inout  wire  vaux,", "inout  wire  gnd,")
    assert blackbox_problems(yosys_ports(copy, tmp_path)) == ["ports out of the subcircuit's order"]


def test_blackbox_as_a_bus_fails(tmp_path):
    scalars = "".join(f"  input  logic trim_code{bit},\n" for bit in range(4, -1, -1))
    copy = edited(tmp_path, BLACKBOX, scalars, "  input  logic [4:0] trim_code,\n")
    with pytest.raises(ViewError, match="trim_code is 5 bits wide"):
        yosys_ports(copy, tmp_path)


def test_blackbox_without_yosys_fails(tmp_path):
    with pytest.raises(ViewError, match="not installed"):
        yosys_ports(BLACKBOX, tmp_path, yosys=str(tmp_path / "yosys"))


def test_garbled_blackbox_fails(tmp_path):
    copy = edited(tmp_path, BLACKBOX, "endmodule", "endmodul")
    with pytest.raises(ViewError, match="yosys failed"):
        yosys_ports(copy, tmp_path)


# SYMBOL
def side(pin, pins):
    xs = [other.x for other in pins]
    ys = [other.y for other in pins]
    sides = [name for name, at in (("left", pin.x == min(xs)), ("right", pin.x == max(xs)),
                                   ("top", pin.y == min(ys)), ("bottom", pin.y == max(ys))) if at]
    return sides[0] if len(sides) == 1 else "inside"


def test_symbol_pins():
    symbol = read_symbol(SYMBOL.read_text())
    assert [pin.name for pin in symbol.pins] == subcircuit_ports()
    assert [pin.direction for pin in symbol.pins] == [SYMBOL_DIRECTIONS[PINS[pin.name][0]] for pin in symbol.pins]
    assert {pin.name: side(pin, symbol.pins) for pin in symbol.pins} == {name: pin[1] for name, pin in PINS.items()}


def test_symbol_is_a_subcircuit_with_no_definition_of_its_own():
    attributes = read_symbol(SYMBOL.read_text()).attributes
    assert attributes["type"] == "subcircuit"
    assert attributes["format"] == "@name @pinlist @symname"
    assert attributes["spice_primitive"] == "true"


def test_symbol_agrees_with_blackbox(tmp_path):
    directions = {name: SYMBOL_DIRECTIONS[direction] for name, direction in yosys_ports(BLACKBOX, tmp_path)}
    assert {pin.name: pin.direction for pin in read_symbol(SYMBOL.read_text()).pins} == directions


def test_symbol_with_two_pins_swapped_fails(tmp_path):
    for first, second in (("name=vin ", "name=vaux "), ("sim_pinnumber=1}", "sim_pinnumber=2}")):
        copy = swapped(tmp_path, SYMBOL, first, second)
        names = [pin.name for pin in read_symbol(copy.read_text()).pins]
        assert names[:2] == ["vaux", "vin"]
        assert names != subcircuit_ports()


def test_symbol_with_a_pin_missing_fails():
    lines = [line for line in SYMBOL.read_text().splitlines() if "name=vsense" not in line]
    with pytest.raises(SymbolError, match="sim_pinnumber runs"):
        read_symbol("\n".join(lines))


@pytest.mark.parametrize("old, new, message", [
    ("B 5 157.5 17.5 162.5 22.5", "B 5 157.5 17,5 162.5 22.5", "not a number"),
    ("T {vsense} 125 14", "vsense 125 14", "not an xschem symbol record"),
    ("{name=vsense dir=inout sim_pinnumber=5}", "{name=vsense dir=inout sim_pinnumber=5", "never closed"),
    ("name=vsense dir=inout", "name=vsense dir=analog", "direction analog"),
])
def test_garbled_symbol_fails(old, new, message):
    text = SYMBOL.read_text()
    assert text.count(old) == 1
    with pytest.raises(SymbolError, match=message):
        read_symbol(text.replace(old, new))


# XSCHEM NETLIST
def xschem_instance(schematic, library, workdir):
    """Nets and cell of instance x1 in the SPICE netlist xschem writes in batch mode."""
    executable = shutil.which("xschem")
    if executable is None:
        raise ViewError("xschem is not installed")
    home = workdir / "home"
    home.mkdir(exist_ok=True)
    output = workdir / "netlist"

    # An empty HOME and no rc file, so no user or kit setting reaches the netlist
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(home)}
    command = [executable, "-n", "-s", "-q", "-x", "-r", "--no_rcload",
               "--tcl", f"append XSCHEM_LIBRARY_PATH {{:{library}}}",
               "-o", str(output), "-N", "placed.spice", str(schematic)]
    result = subprocess.run(command, cwd=workdir, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=300)
    messages = result.stdout + result.stderr
    if result.returncode != 0 or not (output / "placed.spice").exists():
        raise ViewError(f"xschem failed ({result.returncode}): {messages[-600:]}")

    # a symbol missing from the library leaves exit status 0 and a comment in place of the instance
    netlist = (output / "placed.spice").read_text()
    if "Symbol not found" in messages or "IS MISSING" in netlist:
        raise ViewError(f"xschem failed to find a symbol: {messages[-600:]}")
    instances = [line.split() for line in spicerun.logical_lines(netlist) if line.lower().startswith("x1 ")]
    if len(instances) != 1:
        raise ViewError(f"{len(instances)} lines for x1 in the netlist")
    return instances[0][1:-1], instances[0][-1]


def test_xschem_netlists_the_subcircuit_order(tmp_path):
    nets, cell = xschem_instance(PLACED, SYMBOL.parent, tmp_path)
    assert cell == "picorail"
    assert nets == subcircuit_ports()


def test_xschem_netlists_a_swapped_symbol_swapped(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    swapped(library, SYMBOL, "sim_pinnumber=4}", "sim_pinnumber=5}")
    nets, _ = xschem_instance(PLACED, library, tmp_path)
    assert nets[3:5] == ["vsense", "vout"]
    assert nets != subcircuit_ports()


def test_xschem_without_the_symbol_fails(tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    with pytest.raises(ViewError, match="xschem failed"):
        xschem_instance(PLACED, library, tmp_path)
