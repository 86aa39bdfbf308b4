import argparse
import fcntl
import hashlib
import logging
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from picorail import trim
from picorail.spicerun import SimulationError, parse_results, run_ngspice

log = logging.getLogger("picorail.trimbench")

REPOSITORY = Path(__file__).resolve().parents[1]
CIRCUIT = REPOSITORY / "circuits" / "picorail.spice"

# TRIM CONDITIONS
TRIM_TEMP = 27
TRIM_VIN = 1.55
TRIM_VAUX = 3.3
TRIM_LOAD = 1e-3
TRIM_CODES = (8, 24)

# CHECK CONDITIONS
CHECK_VAUX = (3.0, 3.6)
LIGHT_LOAD = 100e-6
HEAVY_LOAD = 20e-3

# TIMING
RAIL_RAMP = 2e-6
FIRST_LOAD_AT = 2.2e-6
RESET_RELEASE_AT = 3e-6
RELEASE_SETTLE = 0.3e-6
DIGITAL_EDGE = 2e-9
CODE_SETUP = 100e-9  # code stable to trim_load rising
LOAD_PULSE = 100e-9
LOAD_EDGE = 100e-9
VAUX_RAMP = 1e-6
CODE_SETTLE = 1.5e-6
LOAD_SETTLE = 1e-6
VAUX_SETTLE = 0.4e-6
TRIM_WINDOW = 0.5e-6
CHECK_WINDOW = 0.2e-6
# ngspice caps its own step at the print step, and VOUT is settled over most of the run, so the
# print step sets the run time: at 20 ns against 5 ns a check run took 37 s against 50 s, and its
# twelve window means moved by at most 4 uV
TIME_STEP = 20e-9
# ngspice stopped with a 1e-21 s step 0.6 to 0.8 ns into a 2 ns trim-pin edge in some mismatch
# samples at slow process: the step, growing again after the edge's first corner, reached about
# 0.35 ns, the next one crossed the register's input threshold, and no shorter step converged
# from there. A vertex every 0.1 ns along each digital edge keeps the step at or below 0.1 ns
# through the edge; elsewhere ngspice chooses its own step.
DIGITAL_VERTEX = 0.1e-9

# the register's outputs are read this long before the end of the phase they close
PROBE_LEAD = 10e-9

SHARED_TRIM_RUNS = "trim_runs"

LOGIC_HIGH = 1.2
VREF = 1.0
CODE_NETS = ("q4", "q3", "q2", "q1", "q0")
MIN_READ_VOUT = 0.6
LOAD_CAP = "cap_cmim w=68.95u l=68.95u"  # 7.14 pF, seven make 50 pF
LOAD_CAPS = 7
END_NAME = "tb_tend"


class BenchError(RuntimeError):
    pass


# WAVEFORMS
class Waveform:
    def __init__(self, value=0.0, vertex=None):
        self.points = [(0.0, value)]
        self.vertex = vertex

    @property
    def value(self):
        return self.points[-1][1]

    def move(self, start, value, edge):
        if value == self.value:
            return
        if start < self.points[-1][0] or edge <= 0:
            raise BenchError(f"waveform step at {start} s is out of order")
        if start > self.points[-1][0]:
            self.points.append((start, self.value))
        self.points.append((start + edge, value))

    def vertices(self):
        """The points as written: with a vertex length, each edge cut into equal pieces no longer."""
        if not self.vertex:
            return list(self.points)
        out = [self.points[0]]
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if v1 != v0:
                pieces = math.ceil((t1 - t0) / self.vertex * (1 - 1e-9))
                out += [(t0 + (t1 - t0) * k / pieces, v0 + (v1 - v0) * k / pieces) for k in range(1, pieces)]
            out.append((t1, v1))
        return out

    def pwl(self):
        return "PWL(" + " ".join(f"{t * 1e9:.3f}n {v:.6g}" for t, v in self.vertices()) + ")"


@dataclass
class Window:
    name: str
    start: float
    stop: float
    vaux: float = 0.0
    load: float = 0.0
    trimmed: bool = False


@dataclass
class Probe:
    name: str
    time: float


@dataclass
class Schedule:
    vin: float
    vaux: float
    time: float = 0.0
    windows: list = field(default_factory=list)
    probes: list = field(default_factory=list)

    def __post_init__(self):
        self.rails = {"vin": Waveform(), "vaux": Waveform()}
        self.load = Waveform()
        self.bits = [Waveform(vertex=DIGITAL_VERTEX) for _ in range(5)]
        self.strobe = Waveform(vertex=DIGITAL_VERTEX)
        self.reset_n = Waveform(vertex=DIGITAL_VERTEX)
        self.trimmed = False

    def power_up(self, load):
        self.rails["vin"].move(0.0, self.vin, RAIL_RAMP)
        self.rails["vaux"].move(0.0, self.vaux, RAIL_RAMP)
        self.load.move(FIRST_LOAD_AT, load, LOAD_EDGE)
        self.reset_n.move(RESET_RELEASE_AT, LOGIC_HIGH, DIGITAL_EDGE)
        self.time = RESET_RELEASE_AT + DIGITAL_EDGE + RELEASE_SETTLE

    def load_code(self, code):
        if not 0 <= code < trim.CODES:
            raise BenchError(f"code {code} is outside 0 to {trim.CODES - 1}")
        for bit, wave in enumerate(self.bits):
            wave.move(self.time, LOGIC_HIGH if code >> bit & 1 else 0.0, DIGITAL_EDGE)
        rise = self.time + DIGITAL_EDGE + CODE_SETUP
        self.strobe.move(rise, LOGIC_HIGH, DIGITAL_EDGE)
        self.strobe.move(rise + LOAD_PULSE, 0.0, DIGITAL_EDGE)
        self.time = rise + CODE_SETTLE

    def set_load(self, amps):
        self.load.move(self.time, amps, LOAD_EDGE)
        self.time += LOAD_EDGE + LOAD_SETTLE

    def set_vaux(self, volts):
        if volts == self.vaux:
            return
        self.rails["vaux"].move(self.time, volts, VAUX_RAMP)
        self.vaux = volts
        self.time += VAUX_RAMP + VAUX_SETTLE

    def measure(self, name, length):
        self.windows.append(Window(name, self.time, self.time + length, self.vaux, self.load.value, self.trimmed))
        self.time += length

    def read_code(self, name):
        """The register's outputs read back just before this point of the schedule."""
        self.probes.append(Probe(name, self.time - PROBE_LEAD))

    @property
    def stop(self):
        return self.time


def trim_schedule():
    schedule = Schedule(TRIM_VIN, TRIM_VAUX)
    schedule.power_up(TRIM_LOAD)
    for code in TRIM_CODES:
        schedule.load_code(code)
        schedule.measure(f"tb_code{code}", TRIM_WINDOW)
    return schedule


def check_levels(vaux):
    levels = list(CHECK_VAUX)
    if all(not math.isclose(vaux, level, abs_tol=1e-9) for level in levels):
        levels.append(vaux)
    return sorted(levels)


def load_name(amps):
    return f"{amps * 1e3:g}ma".replace(".", "p")


def vaux_name(volts):
    return f"{volts:.2f}".replace(".", "p")


def check_schedule(vin, vaux, code):
    """Untrimmed at every VAUX level going up, then the chosen code going down, each at both loads."""
    levels = check_levels(vaux)
    schedule = Schedule(vin, levels[0])
    schedule.power_up(LIGHT_LOAD)

    # loads alternate, so every level after the first costs one VAUX ramp and one load edge
    for trimmed, order in ((False, levels), (True, levels[::-1])):
        if trimmed:
            schedule.read_code("tb_untrimmed")
            schedule.load_code(code)
            schedule.trimmed = True
        for level in order:
            schedule.set_vaux(level)
            for step in range(2):
                if step:
                    schedule.set_load(HEAVY_LOAD if schedule.load.value == LIGHT_LOAD else LIGHT_LOAD)
                tag = "t" if schedule.trimmed else "u"
                schedule.measure(f"tb_{tag}_{vaux_name(level)}_{load_name(schedule.load.value)}", CHECK_WINDOW)
    schedule.read_code("tb_trimmed")
    return schedule


# HEADER
def header_value(lines, keyword, name=None):
    found = []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].lower() != keyword:
            continue
        if name is None:
            found.append(tokens[1] if len(tokens) > 1 else "")
        else:
            for token in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(tokens[1:])):
                if token[0].lower() == name:
                    found.append(token[1])
    return found


def check_header(lines, temp, vdd, vaux):
    """The check deck uses the header as it stands, so its .temp, vdd and vaux must be the condition's."""
    for keyword, name, expected in ((".temp", None, temp), (".param", "vdd", vdd), (".param", "vaux", vaux)):
        label = keyword if name is None else f"{keyword} {name}"
        values = header_value(lines, keyword, name)
        if len(values) != 1:
            raise BenchError(f"the header sets {label} {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"the header's {label} is not a number: {values[0]!r}") from None
        if not math.isclose(value, expected, abs_tol=1e-9):
            raise BenchError(f"the header's {label} is {value}, the condition's is {expected}")


def trim_header(lines):
    """Copy the header for the trim run with its temperature and supply lines replaced.

    ngspice silently keeps the last .temp of a deck, so the condition's lines are dropped rather
    than overridden, and any other way of setting the temperature is refused.
    """
    out = []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".temp":
            continue
        if keyword.startswith(".opt") and re.search(r"\btemp\s*=", line, re.IGNORECASE):
            raise BenchError(f"the header sets the temperature in an option: {line.strip()}")
        if keyword == ".param":
            assignments = re.findall(r"(\w+)\s*=\s*(\S+)", line[len(tokens[0]):])
            kept = [f"{name}={value}" for name, value in assignments if name.lower() not in ("vdd", "vaux")]
            if len(kept) < len(assignments):
                if not kept:
                    continue
                line = ".param " + " ".join(kept)
        out.append(line.rstrip("\n"))
    out.append(f".temp {TRIM_TEMP}")
    out.append(f".param vdd={TRIM_VIN}")
    out.append(f".param vaux={TRIM_VAUX}")
    return out


# DECKS
def deck_text(title, header, netlist, circuit, schedule):
    lines = [
        f"* picorail trim bench: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {circuit}",
        "",
        "* SUPPLIES AND REFERENCE",
        f"Vvin vin_src 0 {schedule.rails['vin'].pwl()}",
        "Rvin vin_src vin 0.1",
        f"Vvaux vaux_src 0 {schedule.rails['vaux'].pwl()}",
        "Rvaux vaux_src vaux 1",
        "Rsense vout vsense 0.1",
        f"Vvref vref_src 0 {VREF}",
        "Rvref vref_src vref 1k noisy=0",
        "Iibias vaux ibias 2u",
        "Ribias vaux ibias 1G noisy=0",
        "Ren vaux en 10k",
        "",
        "* LOAD",
    ]
    # the kit's cap_cmim stops at 8 pF, so the load is seven equal plates
    lines += [f"XCload{index} vout 0 {LOAD_CAP}" for index in range(LOAD_CAPS)]
    lines.append(f"Iload vout 0 {schedule.load.pwl()}")
    lines += ["", "* TRIM PINS"]
    pins = [(f"trim_code{bit}", schedule.bits[bit]) for bit in range(4, -1, -1)]
    pins += [("trim_load", schedule.strobe), ("trim_rst_n", schedule.reset_n)]
    for pin, wave in pins:
        lines.append(f"V{pin} {pin}_src 0 {wave.pwl()}")
        lines.append(f"R{pin} {pin}_src {pin} 1k")
    lines += [
        "",
        "Xdut vin vaux 0 vout vsense vref ibias trim_code4 trim_code3 trim_code2 trim_code1 trim_code0",
        "+ trim_load trim_rst_n en picorail",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        "save " + " ".join(["v(vout)"] + [f"v(xdut.{net})" for net in CODE_NETS if schedule.probes]),
        f"tran {TIME_STEP:.3g} {schedule.stop:.6g}",
    ]
    for window in schedule.windows:
        lines.append(f"meas tran {window.name} avg v(vout) from={window.start:.6g} to={window.stop:.6g}")
    probed = [(f"{probe.name}_{net}", net, probe.time) for probe in schedule.probes for net in ("vout",) + CODE_NETS]
    for name, net, time in probed:
        node = "vout" if net == "vout" else f"xdut.{net}"
        lines.append(f"meas tran {name} find v({node}) at={time:.6g}")
    lines.append(f"let {END_NAME} = time[length(time) - 1]")
    lines += [f"print {window.name}" for window in schedule.windows]
    lines += [f"print {name}" for name, _, _ in probed]
    lines += [f"print {END_NAME}", ".endc", ".end", ""]
    return "\n".join(lines)


def code_read(levels, vout):
    """The code that the register's outputs q4 to q0 hold, each judged against half of VOUT.

    levels maps q4 to q0 to volts. A bit more than 10% of VOUT away from both rails is undecided,
    and so is a VOUT too low for the register to hold a code.
    """
    if not isinstance(vout, (int, float)) or not math.isfinite(vout) or vout < MIN_READ_VOUT:
        raise BenchError(f"VOUT {vout!r} is too low to read the register")
    code = 0
    for bit in range(5):
        level = levels.get(f"q{bit}")
        if not isinstance(level, (int, float)) or not math.isfinite(level):
            raise BenchError(f"q{bit} is not a number: {level!r}")
        if abs(level - vout / 2) < 0.4 * vout:
            raise BenchError(f"q{bit} at {level:.4g} V is neither low nor high with VOUT at {vout:.4g} V")
        code |= (level > vout / 2) << bit
    return code


def read_run(text, schedule):
    names = [window.name for window in schedule.windows]
    probed = [f"{probe.name}_{net}" for probe in schedule.probes for net in ("vout",) + CODE_NETS]
    values = parse_results(text, names + probed + [END_NAME])
    if values[END_NAME] < schedule.stop * (1 - 1e-6):
        raise SimulationError(f"the transient stopped at {values[END_NAME]:.4g} s of {schedule.stop:.4g} s")
    result = {name: values[name] for name in names}
    for probe in schedule.probes:
        levels = {net: values[f"{probe.name}_{net}"] for net in CODE_NETS}
        result[probe.name] = code_read(levels, values[f"{probe.name}_vout"])
    return result


def worst_error_pct(vouts, target=trim.TARGET_V):
    if not vouts:
        raise BenchError("no VOUT values to judge")
    errors = []
    for name, vout in vouts.items():
        if isinstance(vout, bool) or not isinstance(vout, (int, float)) or not math.isfinite(vout):
            raise BenchError(f"{name} is not a finite number: {vout!r}")
        errors.append(abs(vout - target) / target * 100)
    return max(errors)


# ENVIRONMENT
@dataclass(frozen=True)
class Setting:
    header: Path
    netlist: Path
    workdir: Path
    corner: str
    temp: float
    vdd: float
    vaux: float
    seed: str


def read_environment(env):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VAUX"]
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    numbers = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VAUX"):
        try:
            numbers[name] = float(env[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {env[name]!r}") from None
    paths = {name: Path(env[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    if not paths["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names no folder: {paths['SIGNOFF_DIR']}")
    return Setting(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"],
                   env["SIGNOFF_CORNER"], numbers["SIGNOFF_TEMP"], numbers["SIGNOFF_VDD"],
                   numbers["SIGNOFF_VAUX"], env.get("SIGNOFF_SEED", ""))


# MAIN
def simulate(name, title, header, netlist, circuit, schedule, workdir):
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text(title, header, netlist, circuit, schedule))
    return run_ngspice(deck, workdir)


def trim_run(setting, header, circuit, schedule):
    """The trim run's log, simulated once for every condition of the same die in this sign-off run.

    It is set at the trim conditions, so it depends on the corner's models and the mismatch draw
    alone. Conditions of one run share the folder above their own, where the first to arrive
    simulates while holding a lock and leaves its log for the others.
    """
    deck = deck_text("trim run", header, setting.netlist, circuit, schedule)
    digest = hashlib.sha256()
    for part in (
        [line for line in header.read_text().splitlines() if not line.startswith("*")],
        [line for line in deck.splitlines() if not line.startswith(".include")],
        [setting.netlist.read_text(), circuit.read_text()],
    ):
        digest.update("\n".join(part).encode() + b"\0")
    shared = setting.workdir.parent / SHARED_TRIM_RUNS
    shared.mkdir(exist_ok=True)
    stored = shared / f"{digest.hexdigest()[:20]}.log"

    with open(stored.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            text = stored.read_text()
            (setting.workdir / "trim_run.log").write_text(text)
            log.info("trim run read from %s, simulated for %s", stored.name, stored.with_suffix(".from").read_text())
            return text
        text = simulate("trim_run", "trim run", header, setting.netlist, circuit, schedule, setting.workdir)
        stored.with_suffix(".from").write_text(setting.workdir.name)
        partial = stored.with_suffix(".partial")
        partial.write_text(text)
        partial.rename(stored)
        return text


def run(setting, circuit):
    if not circuit.is_file():
        raise BenchError(f"the regulator's netlist is missing: {circuit}")
    header_lines = setting.header.read_text().splitlines()
    check_header(header_lines, setting.temp, setting.vdd, setting.vaux)
    log.info("corner %s, seed %s, check at %g C, VIN %g V, VAUX %g V",
             setting.corner, setting.seed, setting.temp, setting.vdd, setting.vaux)

    # trim run at the trim conditions, on the same mismatch draw
    header = setting.workdir / "header_trim.spice"
    header.write_text("\n".join(trim_header(header_lines)) + "\n")
    schedule = trim_schedule()
    text = trim_run(setting, header, circuit, schedule)
    measured = read_run(text, schedule)
    result = trim.choose_code(*((code, measured[f"tb_code{code}"]) for code in TRIM_CODES))

    # check run at the condition, before and after trim
    schedule = check_schedule(setting.vdd, setting.vaux, result.code)
    text = simulate("check_run", "check run", setting.header, setting.netlist, circuit, schedule, setting.workdir)
    checked = read_run(text, schedule)
    for window in schedule.windows:
        log.info("%s VOUT %.6f V at VAUX %g V, %g mA", "trimmed" if window.trimmed else "untrimmed",
                 checked[window.name], window.vaux, window.load * 1e3)

    log.info("code read back: %d untrimmed, %d trimmed", checked["tb_untrimmed"], checked["tb_trimmed"])

    trimmed = {w.name: checked[w.name] for w in schedule.windows if w.trimmed}
    untrimmed = {w.name: checked[w.name] for w in schedule.windows if not w.trimmed}
    return {
        "error_pct": worst_error_pct(trimmed),
        "untrimmed_error_pct": worst_error_pct(untrimmed),
        "trim_code": result.code,
        "untrimmed_code": checked["tb_untrimmed"],
        "code_read_error": abs(checked["tb_trimmed"] - result.code),
        "vout_code8_v": measured["tb_code8"],
        "vout_code24_v": measured["tb_code24"],
    }


def serve(name, run, errors, argv=None):
    """Command-bench main: read the corner from the environment, log to the run folder, print figures."""
    parser = argparse.ArgumentParser(prog=f"python3 -m picorail.{name}")
    parser.add_argument("--circuit", type=Path, default=CIRCUIT, help="netlist holding the picorail subcircuit")
    args = parser.parse_args(argv)

    package_log = logging.getLogger("picorail")
    package_log.setLevel(logging.INFO)
    handlers = [logging.StreamHandler(sys.stderr)]
    try:
        setting = read_environment(os.environ)
        handlers.append(logging.FileHandler(setting.workdir / f"{name}.log", mode="w"))
        for handler in handlers:
            handler.setFormatter(logging.Formatter("%(levelname)s %(name)s: %(message)s"))
            package_log.addHandler(handler)
        figures = run(setting, args.circuit.resolve())
    except (BenchError, SimulationError, trim.TrimError) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        for handler in handlers:
            package_log.removeHandler(handler)
            handler.close()

    for figure, value in figures.items():
        print(f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    return serve("trimbench", run, (), argv)


if __name__ == "__main__":
    sys.exit(main())
