import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
RESULT_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# ngspice often exits 0 after an aborted analysis, so its own messages are read as well
TIME_STEP_STOP = re.compile(r"timestep too small", re.IGNORECASE)
FAILURE_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    TIME_STEP_STOP,
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\bfailed!", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
]


class SimulationError(RuntimeError):
    pass


class TimeStepStop(SimulationError):
    """ngspice gave up on a transient because its time step fell below the minimum."""


def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's ngspice start-up file can't be found")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"the kit's ngspice start-up file is missing: {path}")
    return path


def ensure_spiceinit(workdir):
    target = Path(workdir) / ".spiceinit"
    if not target.exists():
        shutil.copyfile(kit_spiceinit(), target)
    return target


def failures(text):
    return [line.strip() for line in text.splitlines() if any(p.search(line) for p in FAILURE_PATTERNS)]


def run_ngspice(deck, workdir, timeout=3600):
    """Run one deck in batch in workdir, keep its log beside it, and return the log text."""
    deck = Path(deck)
    workdir = Path(workdir)
    ensure_spiceinit(workdir)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=workdir, env=env,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed or not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name}: ngspice ran past {timeout} s") from error

    text = done.stdout + "\n" + done.stderr
    log_path = workdir / (deck.stem + ".log")
    log_path.write_text(text)
    found = failures(text)
    kind = TimeStepStop if any(TIME_STEP_STOP.search(line) for line in found) else SimulationError
    if done.returncode != 0:
        reason = f": {found[0]}" if found else ""
        raise kind(f"{deck.name}: ngspice exited with {done.returncode}, see {log_path}{reason}")
    if found:
        raise kind(f"{deck.name}: ngspice reported a failure, see {log_path}: {found[0]}")
    return text


def parse_results(text, names):
    """Read 'name = number' lines for every wanted name; a missing, repeated or bad value is an error."""
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite: {raw}")
        if name in values and values[name] != value:
            raise SimulationError(f"{name} is printed twice with different values")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"missing from the simulator output: {', '.join(missing)}")
    return {name: values[name] for name in names}


# NETLIST READING
class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Statements of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Statements of one subcircuit's body."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            body = []
        elif keyword == ".ends" and isinstance(body, list):
            body = tuple(body)
        elif isinstance(body, list):
            body.append(line)
    if body is None:
        raise NetlistError(f"subcircuit {name} is not defined")
    if isinstance(body, list):
        raise NetlistError(f"subcircuit {name} has no .ends")
    return list(body)



def subcircuit_ports(text, name):
    """Ports of one subcircuit in the order of its .subckt line."""
    subcircuit(text, name)
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            break
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise NetlistError(f"subcircuit {name} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NetlistError(f"subcircuit {name} lists {', '.join(repeated)} twice")
    return ports
