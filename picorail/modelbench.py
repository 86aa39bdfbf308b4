import json
import logging
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from picorail import model, trim, trimbench
from picorail.spicerun import KIT, NetlistError, logical_lines, parse_results, run_ngspice, subcircuit

log = logging.getLogger("picorail.modelbench")

REPOSITORY = Path(__file__).resolve().parents[1]
CIRCUIT = REPOSITORY / "circuits" / "picorail.spice"

# CONDITIONS
NOISE_LOAD = 20e-3
LIGHT_LOAD = trimbench.LIGHT_LOAD
VREF = trimbench.VREF
IBIAS = 2e-6
# the bias line behind the enable block's switch, which the blocks held alone are fed on
BIAS_NET = "ibi"
AC_SWEEP = "dec 20 0.01 1meg"  # its points include every point of the noise sweep
NOISE_SWEEP = "dec 20 10 1meg"
DRAWS = 10000
SEED = 1

# regulator nodes solved by the model, and those held by the bench
UNKNOWN = ("fb", "gate", "vout")
KNOWN = ("vref", "vin", "vaux")
CODE_BITS = [f"q{bit}" for bit in range(5)] + [f"qb{bit}" for bit in range(5)]
# mode nets, static while the regulator runs, so no block of the model carries their wires
MODE_NETS = ("on", "off", "rst", "por_n")


class BenchError(RuntimeError):
    pass


# BLOCKS
@dataclass(frozen=True)
class Port:
    net: str  # net of the regulator's subcircuit
    node: str  # node of the model; the sense line is VOUT itself


@dataclass(frozen=True)
class BlockDeck:
    name: str
    cells: tuple  # subcircuits placed as in the regulator
    ports: tuple
    noisy: str  # net whose held current is the block's noise
    wires: tuple = ()  # nets whose wire estimates ride with this block
    bias: bool = False  # the bias current source feeds this block's copy of the bias cell
    load: bool = False  # the bench's load capacitance sits on this block's VOUT


BLOCKS = (
    BlockDeck("ea", ("bias", "ea"),
              (Port("vref", "vref"), Port("fb", "fb"), Port("gate", "gate"), Port("vaux", "vaux")),
              "gate", wires=("ibi",), bias=True),
    BlockDeck("divider", ("divider",), (Port("vsense", "vout"), Port("fb", "fb")), "fb", wires=("fb",)),
    BlockDeck("comp", ("comp",), (Port("gate", "gate"),), "gate", wires=("gate",)),
    BlockDeck("clamp", ("bias", "clamp"),
              (Port("gate", "gate"), Port("vout", "vout"), Port("vin", "vin"), Port("vaux", "vaux")),
              "gate", bias=True),
    BlockDeck("spike", ("bias", "svsa", "pushpull"),
              (Port("vsense", "vout"), Port("gate", "gate"), Port("vaux", "vaux")),
              "gate", wires=("sv", "svf", "ibn_sv", "ibn_pp", "ibn_sf", "ibn_pk"), bias=True),
    BlockDeck("pass", ("pass",), (Port("gate", "gate"), Port("vout", "vout"), Port("vin", "vin")),
              "vout", load=True),
)


# CIRCUIT READING
@dataclass(frozen=True)
class Instance:
    line: str
    nets: tuple
    cell: str


def regulator_parts(text):
    """Instances of the regulator's subcircuit by cell, and the wire estimates on its nets.

    The estimates stand outside the subcircuit on the nets of XDUT and come back as wires
    between a net of the subcircuit and gnd.
    """
    body = subcircuit(text, "picorail")
    instances = {}
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            raise BenchError(f"the regulator holds an element the model does not place: {line}")
        cell = tokens[-1].lower()
        if cell in instances:
            raise BenchError(f"cell {cell} is placed twice in the regulator")
        instances[cell] = Instance(line, tuple(tokens[1:-1]), cell)

    wires, depth = [], 0
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not depth and keyword[0] == "c":
            if len(tokens) != 4 or not tokens[1].lower().startswith("xdut.") or tokens[2] != "0":
                raise BenchError(f"wire estimate not read: {line}")
            wires.append([tokens[0], tokens[1][len("xdut."):], "gnd", tokens[3]])
    return instances, wires


def ground(line):
    return " ".join("0" if token == "gnd" else token for token in line.split())


# DECKS
def deck_head(title, header, netlist):
    return [f"* picorail model: {title}", f".include {header}", f".include {netlist}", ""]


def bench_sources(load):
    lines = [
        "* SUPPLIES, REFERENCE AND BIAS",
        "Vin vin_src 0 dc {vdd} ac 0",
        "Rin vin_src vin 0.1",
        "Vaux vaux_src 0 dc {vaux} ac 0",
        "Raux vaux_src vaux 1",
        f"Vref vref_src 0 dc {VREF} ac 0",
        "Rref vref_src vref 1k noisy=0",
        f"Ibias vaux ibias {IBIAS}",
        "Rbias vaux ibias 1g noisy=0",
        "Ren vaux en 10k",
        "",
        "* TRIM PINS",
        "* reset held low, so the register sits at code 16",
    ]
    for pin in ("trim_rst_n", "trim_load", "trim_code4", "trim_code3", "trim_code2", "trim_code1", "trim_code0"):
        lines.append(f"R{pin} {pin} 0 1k")
    lines += ["", "* LOAD"]
    lines += [f"XCload{index} vout 0 {trimbench.LOAD_CAP}" for index in range(trimbench.LOAD_CAPS)]
    lines += [f"Iload vout 0 {load:g}", "Rsense vout vsense 0.1", ""]
    return lines


OP_NETS = ("vout", "vsense", "vin", "vaux", "vref", "xdut.gate", "xdut.fb") + tuple(f"xdut.{bit}" for bit in CODE_BITS)


def op_name(net):
    return "op_" + net.replace("xdut.", "")


def regulator_deck(header, netlist, circuit, load, noise):
    """The whole regulator's operating point; with noise, also its transfers and .noise at this load
    and the operating point at 0.1 mA."""
    lines = deck_head("whole regulator, transistors", header, netlist)
    lines += [f".include {circuit}", ""] + bench_sources(load)
    lines += [
        "XDUT vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0",
        "+ trim_load trim_rst_n en picorail",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for net in OP_NETS:
        lines += [f"let {op_name(net)} = v({net})", f"print {op_name(net)}"]
    if not noise:
        lines += [".endc", ".end", ""]
        return "\n".join(lines)
    lines += [
        "alter Vref acmag=1",
        f"ac {AC_SWEEP}",
        "wrdata regulator_vref.dat v(vout)",
        "alter Vref acmag=0",
        "alter Vin acmag=1",
        f"ac {AC_SWEEP}",
        "wrdata regulator_vin.dat v(vout)",
        "alter Vin acmag=0",
        f"noise v(vout) Vref {NOISE_SWEEP}",
        "print onoise_total",
        "setplot previous",
        "wrdata regulator_noise.dat onoise_spectrum",
        f"alter Iload dc={LIGHT_LOAD:g}",
        "op",
        "let light_vout = v(vout)",
        "let light_fb = v(xdut.fb)",
        "let light_vref = v(vref)",
        "print light_vout",
        "print light_fb",
        "print light_vref",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def code_levels(code, high):
    levels = {}
    for bit in range(5):
        value = code >> bit & 1
        levels[f"q{bit}"] = high * value
        levels[f"qb{bit}"] = high * (1 - value)
    return levels


def divider_deck(header, netlist, instances, vsense):
    """Tap ratio fb / vsense at every code, fb loaded by nothing but its own wiring."""
    lines = deck_head("divider at every code", header, netlist)
    lines.append(ground(instances["divider"].line))
    lines.append(f"Vsense vsense 0 dc {vsense:.9g}")
    for net in CODE_BITS:
        lines.append(f"V{net} {net} 0 dc 0")
    lines += ["", ".control", "set num_threads=1", "set numdgt=12"]
    for code in range(trim.CODES):
        for net, level in code_levels(code, vsense).items():
            lines.append(f"alter V{net} dc={level:.9g}")
        lines.append("op")
        lines.append(f"let ratio{code} = v(fb) / v(vsense)")
        lines.append(f"print ratio{code}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def block_deck(block, header, netlist, instances, wires, levels, ea_devices=()):
    lines = deck_head(f"{block.name} block", header, netlist)
    for cell in block.cells:
        lines.append(ground(instances[cell].line))
    nets = {net for cell in block.cells for net in instances[cell].nets}
    for name, first, second, value in wires:
        if {first, second} & set(block.wires):
            lines.append(ground(f"{name} {first} {second} {value}"))
    if block.load:
        lines += [f"XCload{index} vout 0 {trimbench.LOAD_CAP}" for index in range(trimbench.LOAD_CAPS)]

    # held nets: ports carry the AC drive, the rest of the block's outer nets sit at their DC level
    lines += ["", "* PORTS AND HELD NETS"]
    port_nets = [port.net for port in block.ports]
    for port in block.ports:
        lines.append(f"Vp_{port.net} {port.net} 0 dc {levels[port.net]:.9g} ac 0")
    held = sorted(net for net in nets if net in levels and net not in port_nets and net != "gnd")
    for net in held:
        lines.append(f"Vh_{net} {net} 0 dc {levels[net]:.9g}")
    if block.bias:
        lines += [f"Ibias vaux {BIAS_NET} {IBIAS}", f"Rbias vaux {BIAS_NET} 1g noisy=0"]
    lines.append(f"Hnoise noise_out 0 Vp_{block.noisy} 1")

    currents = " ".join(f"i(Vp_{net})" for net in port_nets)
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", "op"]
    for device, model_name in ea_devices:
        for quantity in ("gm", "ids"):
            lines.append(f"let {device}_{quantity} = @n.xea.{device}.n{model_name}[{quantity}]")
            lines.append(f"print {device}_{quantity}")
    for net in port_nets:
        lines += [f"alter Vp_{net} acmag=1", f"ac {AC_SWEEP}", f"wrdata {block.name}_{net}.dat {currents}",
                  f"alter Vp_{net} acmag=0"]
    lines += [f"noise v(noise_out) Vp_{port_nets[0]} {NOISE_SWEEP}", "setplot previous",
              f"wrdata {block.name}_noise.dat onoise_spectrum", ".endc", ".end", ""]
    return "\n".join(lines)


# RESULT READING
def read_table(path, names):
    """A wrdata table written with one scale column and vector names; complex vectors take two columns."""
    path = Path(path)
    try:
        rows = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(rows) < 3:
        raise BenchError(f"{path} holds no data")
    heading = rows[0].split()
    if heading[1:] and [name.lower() for name in heading[1:len(names) + 1]] != [n.lower() for n in names] \
            and [name.lower() for name in heading[1::2]] != [n.lower() for n in names]:
        raise BenchError(f"{path} holds {' '.join(heading[1:])}, expected {' '.join(names)}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a value that is not a number") from None
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled")
    width = data.shape[1] - 1
    if width == 2 * len(names):
        values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]
    elif width == len(names):
        values = [data[:, 1 + k] for k in range(len(names))]
    else:
        raise BenchError(f"{path} has {width + 1} columns for {len(names)} vectors")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: the frequency does not rise")
    return frequency, values


def read_block(block, folder):
    port_nets = [port.net for port in block.ports]
    names = [f"i(vp_{net})" for net in port_nets]
    frequency, admittance = None, []
    for net in port_nets:
        points, columns = read_table(folder / f"{block.name}_{net}.dat", names)
        if frequency is None:
            frequency = points
        elif len(points) != len(frequency) or not np.allclose(points, frequency):
            raise BenchError(f"{block.name}: the sweeps of its ports differ")
        admittance.append(np.stack(columns, axis=1))
    # admittance[q][f, p]: current out of port p with port q driven
    matrix = np.stack(admittance, axis=2)
    noise_frequency, (spectrum,) = read_table(folder / f"{block.name}_noise.dat", ["onoise_spectrum"])
    if np.iscomplexobj(spectrum):
        raise BenchError(f"{block.name}: the noise spectrum is complex")
    noisy = [port.node for port in block.ports if port.net == block.noisy][0]
    # ngspice gives densities in V/sqrt(Hz) across the 1-ohm sense; squared they are A^2/Hz
    return model.Block(block.name, [port.node for port in block.ports], matrix, {noisy: spectrum ** 2}), \
        frequency, noise_frequency


def read_ratios(text):
    values = parse_results(text, [f"ratio{code}" for code in range(trim.CODES)])
    ratios = np.array([values[f"ratio{code}"] for code in range(trim.CODES)])
    if np.any(ratios <= 0) or np.any(ratios >= 1):
        raise BenchError(f"a tap ratio is outside 0 to 1: {ratios.min():.6g} to {ratios.max():.6g}")
    return ratios


# DEVICES FOR THE OFFSET
EA_ROLES = {"inp": "input", "inn": "input", "nb": "sink", "mir": "load"}
PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s]+)")


def ea_devices(netlist_text):
    """EA transistors whose mismatch moves its offset, by the net on their gate: the input pair,
    the folding sinks and the mirror loads. Cascodes and the tail are left out, because a cascode's
    error reaches the output divided by its own gain and the tail's is common to both sides."""
    body = subcircuit(netlist_text, "ea")
    devices = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x" or len(tokens) < 6:
            continue
        cell = tokens[5].lower()
        if not cell.startswith("sg13_"):
            continue
        gate = tokens[2]
        if gate not in EA_ROLES:
            continue
        values = dict((key.lower(), value) for key, value in PARAMETER.findall(" ".join(tokens[6:])))
        try:
            width = spice_number(values["w"])
            length = spice_number(values["l"])
        except KeyError:
            raise BenchError(f"EA device without w or l: {line}") from None
        devices.append((tokens[0].lower(), cell, EA_ROLES[gate], width, length))
    roles = [device[2] for device in devices]
    if roles.count("input") < 2:
        raise BenchError("the EA's input pair was not found")
    return devices


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def kit_library(name):
    """Path and text of one of the kit's ngspice model libraries."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / name
    try:
        return path, path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the kit's library {name}: {error}") from None


def kit_mismatch(kind):
    """The kit's MOS mismatch coefficients of one device type, read from its ngspice library."""
    voltage = "hv" if "_hv_" in kind else "lv"
    channel = "pmos" if kind.endswith("pmos") else "nmos"
    path, text = kit_library(f"sg13g2_mos{voltage}_mismatch.lib")
    values = {}
    for name in ("delvto", "factuo", "dw", "dl"):
        found = re.findall(rf"^\s*\.param\s+sg13g2_{voltage}_{channel}_{name}_mm\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{path.name}: sg13g2_{voltage}_{channel}_{name}_mm found {len(found)} times")
        values[name] = spice_number(found[0])
    # delvto and factuo are given for 1 um^2; dw and dl are absolute
    return model.Mismatch(values["delvto"] * 1e-6, values["factuo"] * 1e-6, values["dw"], values["dl"])


def kit_resistor_sigma(cell):
    """The kit's relative sheet-resistance mismatch of a poly resistor of 1 um^2."""
    path, text = kit_library("resistors_mod_mismatch.lib")
    body = subcircuit(text, cell)
    found = re.findall(r"(?<!\w)smm_rsh\s*=\s*(\S+)", " ".join(body))
    if len(found) != 1:
        raise BenchError(f"{path.name}: smm_rsh of {cell} found {len(found)} times")
    return spice_number(found[0]) / 100


def divider_form(netlist_text):
    """The string's units from ground up (relative resistance, area) and the units below each tap."""
    body = subcircuit(netlist_text, "divider")
    edges = {}
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x" or len(tokens) < 5 or tokens[4].lower() not in ("rppd", "rhigh"):
            continue
        ends = tokens[1], tokens[2]
        if "fb" in ends:
            continue  # the keeper
        values = dict((key.lower(), value) for key, value in PARAMETER.findall(" ".join(tokens[5:])))
        width, length = spice_number(values["w"]), spice_number(values["l"])
        for node, other in (ends, ends[::-1]):
            edges.setdefault(node, []).append((other, width, length))

    # An extraction turns resistors at random and draws the keeper in segments, so the string is
    # walked as an undirected chain once the keeper's segments, cut at fb, are pruned from tap16.
    dangling = [node for node, step in edges.items() if len(step) == 1 and node not in ("gnd", "vsense")]
    while dangling:
        node = dangling.pop()
        for other, _, _ in edges.pop(node, []):
            edges[other] = [edge for edge in edges[other] if edge[0] != node]
            if len(edges[other]) == 1 and other not in ("gnd", "vsense"):
                dangling.append(other)

    units, previous, node, taps = [], None, "gnd", {}
    while node != "vsense":
        step = edges.get(node, [])
        onward = [edge for edge in step if edge[0] != previous]
        if len(step) != (1 if previous is None else 2) or len(onward) != 1:
            raise BenchError(f"the divider string branches or stops at {node}")
        previous = node
        node, width, length = onward[0]
        units.append((width, length))
        match = re.fullmatch(r"tap(\d+)", node)
        if match:
            taps[int(match.group(1))] = len(units)
        if len(units) > 100000:
            raise BenchError("the divider string does not reach vsense")
    if sorted(taps) != list(range(trim.CODES)):
        raise BenchError(f"the divider string has taps {sorted(taps)}")
    width = np.array([unit[0] for unit in units])
    length = np.array([unit[1] for unit in units])
    return length / width, width * length, np.array([taps[code] for code in range(trim.CODES)])


# RUN
@dataclass(frozen=True)
class Operating:
    levels: dict
    input_error: float
    light_input_error: float = float("nan")


def read_operating(text, with_light):
    names = [op_name(net) for net in OP_NETS]
    extra = ["onoise_total", "light_vout", "light_fb", "light_vref"] if with_light else []
    values = parse_results(text, names + extra)
    levels = {op_name(net)[3:]: values[op_name(net)] for net in OP_NETS}
    operating = Operating(levels, levels["vref"] - levels["fb"],
                          values["light_vref"] - values["light_fb"] if with_light else float("nan"))
    return operating, values


def simulate(name, text, folder):
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    return run_ngspice(deck, folder)


@dataclass(frozen=True)
class Regulator:
    operating: Operating
    noise_frequency: np.ndarray
    density: np.ndarray  # V^2/Hz at VOUT, transistors
    frequency: np.ndarray
    vref_gain: np.ndarray
    vin_gain: np.ndarray


def regulator_run(setting, circuit, folder):
    """The whole regulator at the corner: operating points at both loads, transfers and .noise."""
    text = simulate("regulator", regulator_deck(setting.header, setting.netlist, circuit, NOISE_LOAD, True), folder)
    operating, values = read_operating(text, True)
    if not values["onoise_total"] > 0:
        raise BenchError(f"the regulator's integrated noise is {values['onoise_total']}")
    noise_frequency, (spectrum,) = read_table(folder / "regulator_noise.dat", ["onoise_spectrum"])
    frequency, (vref_gain,) = read_table(folder / "regulator_vref.dat", ["v(vout)"])
    vin_frequency, (vin_gain,) = read_table(folder / "regulator_vin.dat", ["v(vout)"])
    if len(vin_frequency) != len(frequency) or not np.allclose(vin_frequency, frequency):
        raise BenchError("the regulator's two AC sweeps differ")
    return Regulator(operating, noise_frequency, spectrum ** 2, frequency, vref_gain, vin_gain)


def block_runs(setting, instances, wires, levels, devices, regulator, folder):
    """Every block at the regulator's operating point; the EA's run also reports its devices' gm and current."""
    blocks, probed = [], {}
    for block in BLOCKS:
        probes = [(device[0], device[1]) for device in devices] if block.name == "ea" else ()
        text = simulate(f"block_{block.name}",
                        block_deck(block, setting.header, setting.netlist, instances, wires, levels, probes), folder)
        if probes:
            probed = parse_results(text, [f"{name}_{quantity}" for name, _ in probes for quantity in ("gm", "ids")])
        parsed, frequency, noise_frequency = read_block(block, folder)
        if len(frequency) != len(regulator.frequency) or not np.allclose(frequency, regulator.frequency):
            raise BenchError(f"{block.name}: its sweep differs from the regulator's")
        if len(noise_frequency) != len(regulator.noise_frequency) \
                or not np.allclose(noise_frequency, regulator.noise_frequency):
            raise BenchError(f"{block.name}: its noise sweep differs from the regulator's")
        blocks.append(parsed)
    return blocks, probed


def offset_spread(devices, probed):
    """EA input offset sigma from the kit's coefficients, the devices' areas and their gm and current."""
    pair = [device for device in devices if device[2] == "input"]
    input_gm = sum(abs(probed[f"{device[0]}_gm"]) for device in pair) / len(pair)
    sides = [model.Device(role, width, length, abs(probed[f"{name}_gm"]), abs(probed[f"{name}_ids"]),
                          kit_mismatch(cell))
             for name, cell, role, width, length in devices]
    return model.offset_sigma(sides, input_gm)


def trim_condition(setting, header_lines, circuit, instances, folder):
    """Operating point and tap ratios at the trim condition, on the corner's process and draw."""
    header = folder / "header_trim.spice"
    header.write_text("\n".join(trimbench.trim_header(header_lines)) + "\n")
    deck = regulator_deck(header, setting.netlist, circuit, trimbench.TRIM_LOAD, False)
    operating, _ = read_operating(simulate("regulator_trim", deck, folder), False)
    ratios = read_ratios(simulate("divider_trim", divider_deck(header, setting.netlist, instances,
                                                               operating.levels["vsense"]), folder))
    return operating, ratios


def check_table(operating, ratios, regulation, vaux):
    """VOUT at every code at 0.1 and 20 mA and at each VAUX level of the trim bench's check."""
    rows = []
    for error in (operating.light_input_error, operating.input_error):
        for level in trimbench.check_levels(vaux):
            rows.append(model.vout(operating.levels["vref"], error, ratios)
                        + regulation.aux * (level - operating.levels["vaux"]))
    return np.array(rows)


def run(setting, circuit):
    if not circuit.is_file():
        raise BenchError(f"the regulator's netlist is missing: {circuit}")
    folder = setting.workdir
    header_lines = setting.header.read_text().splitlines()
    trimbench.check_header(header_lines, setting.temp, setting.vdd, setting.vaux)
    netlist_text = setting.netlist.read_text()
    instances, wires = regulator_parts(circuit.read_text())
    for cell in {cell for block in BLOCKS for cell in block.cells}:
        if cell not in instances:
            raise BenchError(f"cell {cell} is not placed in the regulator")
    placed = {name for name, first, second, _ in wires if not {first, second} & set(MODE_NETS)}
    used = {name for name, first, second, _ in wires for block in BLOCKS if {first, second} & set(block.wires)}
    if placed - used:
        raise BenchError(f"wire estimates not given to any block: {', '.join(sorted(placed - used))}")
    log.info("corner %s at %g C, VIN %g V, VAUX %g V", setting.corner, setting.temp, setting.vdd, setting.vaux)

    # NOISE
    regulator = regulator_run(setting, circuit, folder)
    operating = regulator.operating
    levels = {net: operating.levels[net] for net in ("vref", "fb", "gate", "vsense", "vout", "vin", "vaux")}
    levels.update({bit: operating.levels[bit] for bit in CODE_BITS})
    devices = ea_devices(netlist_text)
    blocks, probed = block_runs(setting, instances, wires, levels, devices, regulator, folder)
    network = model.Network(regulator.frequency, blocks, UNKNOWN, KNOWN)
    noise = model.output_noise(network, "vout", regulator.noise_frequency)
    model_rms = noise.rms()
    transistors_rms = model.rms(regulator.noise_frequency, regulator.density)

    # ERROR
    ratios = read_ratios(simulate("divider", divider_deck(setting.header, setting.netlist, instances,
                                                          operating.levels["vsense"]), folder))
    trim_operating, ratios_trim = trim_condition(setting, header_lines, circuit, instances, folder)
    regulation = model.Regulation(line=float(network.voltage_gain("vout", "vin")[0].real),
                                  aux=float(network.voltage_gain("vout", "vaux")[0].real))
    vout_trim = model.vout(trim_operating.levels["vref"], trim_operating.input_error, ratios_trim)
    check = check_table(operating, ratios, regulation, setting.vaux)
    code, trim_error = model.trimmed(vout_trim, check, trimbench.TRIM_CODES)
    step_max, step_min = model.quantization_pct(ratios)

    # SPREAD
    offset_sigma = offset_spread(devices, probed)
    resistance, area, tap_units = divider_form(netlist_text)
    unit_sigma = kit_resistor_sigma("rppd") / np.sqrt(area * 1e12)
    spread = model.Draw(offset_sigma, resistance, unit_sigma, tap_units)
    ratio_spread = model.ratio_sigma(resistance, unit_sigma, tap_units)
    vout_sigma = np.hypot(offset_sigma / ratios, vout_trim * ratio_spread)
    trimmed_errors, untrimmed_errors = model.draw_errors(vout_trim, check, ratios_trim, ratios, spread,
                                                         trimbench.TRIM_CODES, DRAWS, SEED)

    # FIGURES
    on_grid = model.grid_positions(regulator.frequency, regulator.noise_frequency)
    ea = blocks[[block.name for block in BLOCKS].index("ea")]
    ea_gain = np.abs(ea.admittance[on_grid, ea.ports.index("gate"), ea.ports.index("fb")])
    ea_density = ea.noise["gate"] / ea_gain ** 2
    kilohertz = int(np.argmin(np.abs(np.log10(regulator.frequency) - 3)))
    psr_model = -20 * np.log10(np.abs(network.voltage_gain("vout", "vin")))
    psr_transistors = -20 * np.log10(np.abs(regulator.vin_gain))
    vref_error = 20 * np.log10(np.abs(network.voltage_gain("vout", "vref")) / np.abs(regulator.vref_gain))
    core = core_source(netlist_text)
    transistors = f"transistors, {core}"
    figures = {
        "noise_error_db": (model.error_db(model_rms, transistors_rms), "model against transistors"),
        "vn_model_uvrms": (model_rms * 1e6, "model"),
        "vn_transistors_uvrms": (transistors_rms * 1e6, transistors),
        "ea_input_nv": (math.sqrt(float(ea_density[int(np.argmin(np.abs(
            np.log10(regulator.noise_frequency) - 3)))])) * 1e9, "model"),
        "closed_loop_error_db": (float(np.max(np.abs(vref_error))), "model against transistors"),
        "psr_1k_model_db": (float(psr_model[kilohertz]), "model"),
        "psr_1k_transistors_db": (float(psr_transistors[kilohertz]), transistors),
        "offset_sigma_mv": (offset_sigma * 1e3, "model"),
        "vout_sigma_pct": (vout_sigma[16] / vout_trim[16] * 100, "model"),
        "step_max_pct": (step_max, "model"),
        "step_min_pct": (step_min, "model"),
        "trim_code": (code, "model"),
        "trim_error_pct": (trim_error, "model"),
        "untrimmed_error_pct": (float(np.max(model.error_pct(check[:, 16]))), "model"),
        "trim_yield_pct": (model.yield_pct(trimmed_errors), "model"),
        "trim_error_worst_pct": (float(np.max(trimmed_errors)), "model"),
        "untrimmed_error_p99_pct": (float(np.percentile(untrimmed_errors, 99)), "model"),
        "aux_reg_mv_per_v": (regulation.aux * 1e3, "model"),
        "line_reg_mv_per_v": (regulation.line * 1e3, "model"),
        "load_reg_mv": ((model.vout(operating.levels["vref"], operating.input_error, ratios[16])
                         - model.vout(operating.levels["vref"], operating.light_input_error, ratios[16])) * 1e3,
                        transistors),
    }
    for name, value in noise.shares().items():
        log.info("noise source %s: %.2f uVrms at VOUT (model)", name, value * 1e6)
    for name, (value, source) in figures.items():
        log.info("%s = %.6g (%s)", name, value, source)

    record = {
        "corner": setting.corner, "temp": setting.temp, "vdd": setting.vdd, "vaux": setting.vaux,
        "seed": setting.seed, "core": core,
        "figures": {name: {"value": value, "source": source} for name, (value, source) in figures.items()},
        "noise": {"frequency": regulator.noise_frequency, "transistors_v2": regulator.density,
                  "model_v2": noise.total, "sources_v2": noise.sources},
        "transfer": {"frequency": regulator.frequency, "psr_model_db": psr_model,
                     "psr_transistors_db": psr_transistors},
        "codes": {"ratio": ratios, "ratio_trim": ratios_trim,
                  "vout": model.vout(operating.levels["vref"], operating.input_error, ratios),
                  "vout_trim": vout_trim, "check": check, "sigma_v": vout_sigma},
        "spread": {"offset_sigma_v": offset_sigma, "resistance": resistance, "sigma": unit_sigma,
                   "tap_units": tap_units, "trim_codes": trimbench.TRIM_CODES},
    }
    (folder / "model.json").write_text(json.dumps(record, default=plain))
    return {name: value for name, (value, _) in figures.items()}


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not written to the record")


def core_source(netlist_text):
    drawn = [bool(re.search(rf"^\*\s*{cell}, extracted by ", netlist_text, re.MULTILINE))
             for cell in ("bias", "ea", "svsa", "pushpull", "pass", "comp", "clamp", "divider")]
    if all(drawn):
        return "extracted"
    return "schematic" if not any(drawn) else "partly extracted"


def main(argv=None):
    return trimbench.serve("modelbench", run, (BenchError, NetlistError, model.ModelError), argv)


if __name__ == "__main__":
    sys.exit(main())
