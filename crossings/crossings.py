import argparse
import concurrent.futures
import itertools
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = "signoff/picorail.toml"
CONFIG = "build/crossings/picorail_crossings.toml"
RUNS = "build/crossings/runs"
DOC = "doc/crossings.md"

# block benches first, then the whole regulator
BENCHES = ["ea_block", "spike_block", "divider_block", "dc", "loop", "loadstep", "startup"]

# signoff stops a deck after 30 minutes, so this only catches a hung runner
RUN_TIMEOUT_S = 3600


class HarnessError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    base: str
    vdd: float | None = None
    vaux: float | None = None
    passives: str | None = None


CROSSINGS = [
    Crossing("slow_cold_high_rails", "slow_cold", vdd=1.65, vaux=3.6),  # rails at the top
    Crossing("fast_hot_low_rails", "fast_hot", vdd=1.45, vaux=3.0),     # rails at the bottom
    Crossing("slow_cold_bcs", "slow_cold", passives="bcs"),              # passives against transistors
    Crossing("fast_hot_wcs", "fast_hot", passives="wcs"),
]


# CONFIGURATION

def load_config(path):
    """A configuration with its included files added in, as signoff reads it."""
    path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HarnessError(f"cannot read {path}: {error}") from None
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include).items():
            if key not in data:
                data[key] = value
            elif isinstance(value, list) and isinstance(data[key], list):
                data[key] = value + data[key]
            elif isinstance(value, dict) and isinstance(data[key], dict) and not value.keys() & data[key].keys():
                data[key] = {**value, **data[key]}
            else:
                raise HarnessError(f"{include} and {path} both set {key}")
    return data


def crossing_corner(crossing, corners):
    matches = [corner for corner in corners if corner["name"] == crossing.base]
    if len(matches) != 1:
        raise HarnessError(f"the configuration has no single corner {crossing.base}")
    corner = dict(matches[0], name=crossing.name)
    corner["params"] = dict(corner.get("params", {}))
    if crossing.vdd is not None:
        corner["vdd"] = crossing.vdd
    if crossing.vaux is not None:
        corner["params"]["vaux"] = crossing.vaux
    if crossing.passives is not None:
        corner["res"] = corner["cap"] = crossing.passives
    return corner


def crossings_config(source):
    """The source configuration with the crossings as its corners, and its rows on the benches run there.

    A row limited to named corners is left out, since it holds a figure at those corners alone, and so
    is a row with mismatch samples, which holds its figure over samples at tt and not at a crossing.
    """
    benches = [bench for bench in source.get("bench", []) if bench["name"] in BENCHES]
    missing = set(BENCHES) - {bench["name"] for bench in benches}
    if missing:
        raise HarnessError(f"the configuration has no bench {', '.join(sorted(missing))}")
    corner_keys = {"vdd", "temp"} | {key for corner in source["corner"] for key in corner.get("params", {})}
    rows = []
    for row in source.get("spec", []):
        if row["figure"].split(".")[0] not in BENCHES or "corners" in row or "samples" in row:
            continue
        fixed = corner_keys & set(row.get("at", {}))
        if fixed:
            raise HarnessError(f"row {row['name']} fixes {', '.join(sorted(fixed))}, which a crossing sets")
        rows.append(row)
    config = {key: source[key] for key in ("kind", "kit", "models", "library", "cell", "spice") if key in source}
    config["corner"] = [crossing_corner(crossing, source["corner"]) for crossing in CROSSINGS]
    config["bench"] = benches
    config["spec"] = rows
    return config


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise HarnessError(f"cannot write {value!r} to TOML")


def toml_text(config, header):
    lines = [f"# {line}" for line in header]
    tables = []
    for key, value in config.items():
        if isinstance(value, dict):
            tables.append((f"[{key}]", [value]))
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            tables.append((f"[[{key}]]", value))
        else:
            lines.append(f"{key} = {toml_value(value)}")
    for title, entries in tables:
        for entry in entries:
            lines += ["", title] + [f"{key} = {toml_value(item)}" for key, item in entry.items()]
    return "\n".join(lines) + "\n"


def write_config():
    config = crossings_config(load_config(SOURCE))
    header = [f"Written by crossings/crossings.py from {SOURCE} and the files it includes; do not edit.",
              "The corners are the crossings of the specification's ranges, the benches and rows those run there."]
    path = ROOT / CONFIG
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(toml_text(config, header))
    result = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise HarnessError(f"signoff validate {CONFIG} failed: {result.stdout}{result.stderr}")
    return config


# PLAN

def deck_defaults(config, bench):
    """The plain .param values of a bench's deck, which a run takes for a key that its point leaves out."""
    decks = [entry.get("deck") for entry in config["bench"] if entry["name"] == bench]
    if not decks or not decks[0]:
        return {}
    try:
        text = Path(decks[0]).read_text()
    except OSError as error:
        raise HarnessError(f"cannot read the deck of {bench}: {error}") from None
    # an expression in braces is no plain value, so a row leaving its key out fails
    return {match["name"]: match["value"] for match in map(PARAM.match, text.splitlines())
            if match and "{" not in match["value"]}


def at_points(config, bench):
    """Every combination of at-values that the rows on a bench ask for, one tuple of (key, value) each.

    Each point names every key that any row on the bench sets, because signoff expands a row's own
    at-list for a key that the command leaves out, and a point then holds more than one run. A key
    that a row does not set takes the deck's own .param value.
    """
    rows = [row for row in config["spec"] if row["figure"].split(".")[0] == bench]
    keys = sorted({key for row in rows for key in row.get("at", {})})
    defaults = None
    points = set()
    for row in rows:
        at = dict(row.get("at", {}))
        for key in keys:
            if key not in at:
                if defaults is None:
                    defaults = deck_defaults(config, bench)
                if key not in defaults:
                    raise HarnessError(f"row {row['name']} leaves out {key}, and the deck of {bench} gives it no value")
                at[key] = defaults[key]
        lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
        for values in itertools.product(*lists):
            points.add(tuple((key, str(value)) for key, value in zip(keys, values)))
    return sorted(points) or [()]


@dataclass(frozen=True)
class Run:
    crossing: Crossing
    bench: str
    point: tuple

    @property
    def label(self):
        return "_".join([self.bench] + [f"{key}_{value}" for key, value in self.point])

    @property
    def folder(self):
        return f"{RUNS}/{self.crossing.name}/{self.label}"

    @property
    def point_text(self):
        return " ".join(f"{key}={value}" for key, value in self.point)

    def command(self):
        command = ["signoff", "sim", CONFIG, self.bench, "--corner", self.crossing.name, "-j", "1",
                   "--samples", "0"]
        for key, value in self.point:
            command += ["--at", f"{key}={value}"]
        return command + ["--out", self.folder]


def plan(config):
    return [Run(crossing, bench, point)
            for crossing in CROSSINGS for bench in BENCHES for point in at_points(config, bench)]


# RUNNING

def run_one(run):
    command = run.command()
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
        returncode, stdout, stderr = result.returncode, result.stdout, result.stderr
    except subprocess.TimeoutExpired as expired:
        returncode = None
        stdout = expired.stdout.decode() if isinstance(expired.stdout, bytes) else expired.stdout or ""
        stderr = f"stopped after {RUN_TIMEOUT_S} s"
    record = {"command": " ".join(command), "returncode": returncode, "seconds": time.monotonic() - start,
              "stdout": stdout, "stderr": stderr}
    (ROOT / f"{run.folder}.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def run_all(runs, jobs):
    for run in runs:
        (ROOT / run.folder).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / f"{run.folder}.json").unlink(missing_ok=True)
    # the whole-regulator benches are the longest, so they start first
    order = sorted(runs, key=lambda run: BENCHES.index(run.bench) < BENCHES.index("dc"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, record in zip(order, pool.map(run_one, order)):
            print(f"crossings: {run.crossing.name} {run.label} exit {record['returncode']}, "
                  f"{record['seconds']:.0f} s", flush=True)


# READING THE RUNS

FIGURE_LINE = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<rest>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
ROW_LINE = re.compile(r"^row (?P<name>[\w.-]+), (?P<status>[^:]+): (?P<detail>.*)$")
ROW_VALUE = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^ (]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;]+)")
VERDICT = re.compile(r"^(?P<verdict>met|missed)(?: on the (?P<netlist>.+))?$")


def parse_sim_output(text, bench):
    """Figures, or the reason for none, and each row's verdict from what `signoff sim` printed for one run."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("Not a sign-off."):
        raise HarnessError("the output does not end in the line that closes a simulation")
    result = {"figures": None, "message": None, "rows": {}, "notes": []}
    for line in lines[:-1]:
        row = ROW_LINE.match(line)
        figure_line = FIGURE_LINE.match(line)
        if row:
            verdict = VERDICT.match(row["status"])
            entry = {"status": row["status"], "verdict": verdict["verdict"] if verdict else row["status"],
                     "netlist": verdict["netlist"] if verdict else None, "detail": row["detail"]}
            value = ROW_VALUE.match(row["detail"]) if verdict else None
            if verdict and not value:
                raise HarnessError(f"unread row line: {line}")
            if value:
                entry.update(value=value["value"], unit=value["unit"] or "", limit=value["limit"])
            result["rows"][row["name"]] = entry
        elif figure_line and figure_line["bench"] == bench:
            if result["figures"] is not None or result["message"] is not None:
                raise HarnessError(f"more than one run of {bench} in one simulation")
            parts = [FIGURE.match(part) for part in figure_line["rest"].split(", ")]
            if all(parts):
                result["figures"] = {part["name"]: part["value"] for part in parts}
            else:
                result["message"] = figure_line["rest"]
        else:
            result["notes"].append(line)
    if result["figures"] is None and result["message"] is None:
        raise HarnessError(f"no line for bench {bench}")
    return result


LIB = re.compile(r"^\.lib\s+\S*/(?P<file>[\w.]+)\s+(?P<section>\w+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$", re.IGNORECASE)
TEMP = re.compile(r"^\.temp\s+(?P<value>\S+)\s*$", re.IGNORECASE)


def check_deck(text, corner):
    """The deck's first line, after checking that its models, temperature and rails are the corner's."""
    libs, params, temps = {}, {}, []
    for line in text.splitlines():
        if lib := LIB.match(line):
            if lib["file"] in libs:
                raise HarnessError(f"{lib['file']} is loaded twice")
            libs[lib["file"]] = lib["section"]
        elif param := PARAM.match(line):
            params.setdefault(param["name"], []).append(param["value"])
        elif temp := TEMP.match(line):
            temps.append(temp["value"])
    expected = {"cornerMOSlv.lib": f"mos_{corner['process']}", "cornerMOShv.lib": f"mos_{corner['process']}",
                "cornerRES.lib": f"res_{corner['res']}", "cornerCAP.lib": f"cap_{corner['cap']}",
                "cornerHBT.lib": f"hbt_{corner['hbt']}"}
    for file, section in expected.items():
        if libs.get(file) != section:
            raise HarnessError(f"the deck loads {file} {libs.get(file)}, not {section}")
    # ngspice takes the last .param of a name, and signoff repeats its own after the deck's lines
    rails = {"vdd": corner["vdd"], **corner.get("params", {})}
    for name, value in rails.items():
        if not params.get(name) or not math.isclose(float(params[name][-1]), value):
            raise HarnessError(f"the deck sets {name} to {params.get(name)}, not {value}")
    if len(temps) != 1 or not math.isclose(float(temps[0]), corner["temp"]):
        raise HarnessError(f"the deck sets the temperature to {temps}, not {corner['temp']}")
    return text.splitlines()[0]


def read_run(run, config):
    """One run's outcome, figures and row verdicts; raises HarnessError where the harness failed."""
    path = ROOT / f"{run.folder}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise HarnessError(f"no record of {run.crossing.name} {run.label}: {error}") from None
    outcome = {"record": record, "figures": {}, "rows": {}, "message": None, "header": None}
    if record["returncode"] is None:
        outcome["message"] = record["stderr"]
        return outcome
    if record["returncode"] not in (0, 1):
        raise HarnessError(f"{record['command']} exited with {record['returncode']}: {record['stderr'].strip()}")
    parsed = parse_sim_output(record["stdout"], run.bench)
    outcome["figures"] = parsed["figures"] or {}
    outcome["message"] = parsed["message"]
    outcome["rows"] = parsed["rows"]
    bench_rows = {row["name"] for row in config["spec"] if row["figure"].split(".")[0] == run.bench}
    if set(parsed["rows"]) != bench_rows:
        raise HarnessError(f"{run.crossing.name} {run.label} judged rows {sorted(parsed['rows'])}, "
                           f"expected {sorted(bench_rows)}")
    decks = list((ROOT / run.folder / "spec" / run.bench).glob("*/run.sp"))
    if len(decks) != 1:
        raise HarnessError(f"{run.crossing.name} {run.label} left {len(decks)} decks")
    corner = next(corner for corner in config["corner"] if corner["name"] == run.crossing.name)
    outcome["header"] = check_deck(decks[0].read_text(), corner)
    return outcome


# REPORT

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"≥ {row['min']}{unit}"
    return f"≤ {row['max']}{unit}"


def runs_text(count):
    return "no run" if count == 0 else f"{count} run" if count == 1 else f"{count} runs"


def cell(outcome, figure, row):
    if outcome["message"] is not None:
        return "run failed"
    if row is None:
        return outcome["figures"].get(figure, "not printed")
    verdict = outcome["rows"][row["name"]]
    if "value" not in verdict:
        return verdict["verdict"]
    text = f"{verdict['value']} {verdict['verdict']}"
    return f"**{text}**" if verdict["verdict"] != "met" else text


def report(config, runs, outcomes, seconds, jobs):
    rows_by_figure = {}
    for row in config["spec"]:
        rows_by_figure.setdefault(row["figure"], []).append(row)
    netlists = sorted({verdict["netlist"] for outcome in outcomes.values() for verdict in outcome["rows"].values()
                       if verdict["netlist"]})
    failed = [run for run in runs if outcomes[run]["message"] is not None]
    misses = [(run, name, verdict) for run in runs for name, verdict in outcomes[run]["rows"].items()
              if verdict["verdict"] != "met" and outcomes[run]["message"] is None]
    judged = sum(len(outcomes[run]["rows"]) for run in runs if outcomes[run]["message"] is None)
    headers = {}
    for run in runs:
        if outcomes[run]["header"] is not None:
            headers.setdefault(run.crossing.name, set()).add(outcomes[run]["header"].lstrip("* "))
    if any(len(texts) > 1 for texts in headers.values()):
        raise HarnessError(f"the decks of one crossing differ in their first lines: {headers}")

    lines = ["# Crossings", "",
             "This file is written by crossings/crossings.py, which `make crossings` runs. Edit the script, not the file.", "",
             "The three corners of the specification move process, temperature, rails and passives together. "
             "The crossings below take the ranges apart: the rails at the other end of their ranges from the "
             "process and temperature, and the resistors and capacitors at the other end from the transistors. "
             "The specification's sign-off check asks for each block's shortest bench at these crossings before "
             "the corners count as closed. We run the block benches and the whole-regulator benches once at each "
             "crossing, outside CI, and hold every figure to the row that holds it at every corner. The bipolar "
             "models stay at the transistors' corner, and no block uses them.", "",
             "| Crossing | Process | Temperature | VIN | VAUX | Resistors, capacitors | First line of its decks |",
             "|---|---|---|---|---|---|---|"]
    for crossing, corner in zip(CROSSINGS, config["corner"]):
        header = "".join(headers.get(crossing.name, {"no deck"}))
        lines.append(f"| {crossing.name} | {corner['process']} | {corner['temp']} °C | {corner['vdd']} V | "
                     f"{corner['params']['vaux']} V | {corner['res']}, {corner['cap']} | {header} |")
    lines += ["", "The generated configuration build/crossings/picorail_crossings.toml carries these corners, the "
              f"cells and benches of {SOURCE}, and the rows of the benches run here that hold at every corner. "
              "Rows limited to named corners and rows with mismatch samples are left out. Each run's deck was read back, and its model sections, "
              "temperature and rails are the crossing's.", ""]

    lines += ["## Results", ""]
    netlist_text = " and ".join(netlists) if netlists else "no netlist"
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if drawn:
        netlist_text += (f" (signoff's own label, since the blocks outside the core are schematics; "
                         f"{', '.join(drawn)} ran from their extracted layouts)")
    lines.append(f"{len(runs)} runs gave {judged} row verdicts, all on the {netlist_text}. "
                 f"{len(misses)} of them were misses or figures not measured, and {runs_text(len(failed))} failed.")
    lines.append("")
    if misses or failed:
        for run, name, verdict in misses:
            value = f"{verdict['value']} {verdict['unit']}".strip() if "value" in verdict else verdict["detail"]
            limit = f" against {verdict['limit']}" if "limit" in verdict else ""
            where = ", ".join(filter(None, [run.bench, run.point_text]))
            lines.append(f"- {name} {verdict['verdict']} at {run.crossing.name} ({where}): {value}{limit}")
        for run in failed:
            where = f" ({run.point_text})" if run.point_text else ""
            lines.append(f"- {run.bench} failed at {run.crossing.name}{where}: {outcomes[run]['message'].strip()}")
        lines.append("")
    minutes = seconds / 60
    lines += [f"The whole target took {seconds:.0f} s ({minutes:.1f} min) of wall time with {jobs} runs at once, "
              "each on one core.", ""]

    lines += ["## Figures", "",
              "A figure held by a row shows the value that signoff judged and its verdict. The others are "
              "printed by the bench and judged by no row.", ""]
    names = [crossing.name for crossing in CROSSINGS]
    for bench in BENCHES:
        bench_runs = [run for run in runs if run.bench == bench]
        lines += [f"### {bench}", "", "| Figure | Point | Row | Limit | " + " | ".join(names) + " |",
                  "|---|---|---|---|" + "---|" * len(names)]
        for point in sorted({run.point for run in bench_runs}):
            by_crossing = {run.crossing.name: outcomes[run] for run in bench_runs if run.point == point}
            figures = []
            for outcome in by_crossing.values():
                figures += [name for name in outcome["figures"] if name not in figures]
            for row in config["spec"]:
                name = row["figure"].split(".", 1)[1]
                if row["figure"].startswith(f"{bench}.") and name not in figures:
                    figures.append(name)
            point_text = " ".join(f"{key}={value}" for key, value in point)
            for figure in figures:
                for row in rows_by_figure.get(f"{bench}.{figure}", [None]):
                    cells = [cell(by_crossing[name], figure, row) if name in by_crossing else "not run"
                             for name in names]
                    row_name = row["name"] if row else "none"
                    limit = limit_text(row) if row else ""
                    lines.append(f"| {figure} | {point_text} | {row_name} | {limit} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Runs", "",
              "Every run is one `signoff sim` from the project's root, after `make netlist`.", "",
              "| Crossing | Bench | Point | Outcome | Time | Command |", "|---|---|---|---|---|---|"]
    for run in runs:
        outcome = outcomes[run]
        record = outcome["record"]
        if outcome["message"] is not None:
            state = "failed" if record["returncode"] is not None else "timed out"
        elif all(verdict["verdict"] == "met" for verdict in outcome["rows"].values()):
            state = "all rows met"
        else:
            state = "rows missed"
        lines.append(f"| {run.crossing.name} | {run.bench} | {run.point_text} | {state} | "
                     f"{record['seconds']:.0f} s | `{record['command']}` |")
    return "\n".join(lines) + "\n"


def write_report(config, jobs, seconds):
    runs = plan(config)
    outcomes = {run: read_run(run, config) for run in runs}
    (ROOT / DOC).write_text(report(config, runs, outcomes, seconds, jobs))
    return outcomes


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings/crossings.py")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    parser.add_argument("--report-only", action="store_true", help="write the report from the last runs")
    args = parser.parse_args(argv)
    start = time.monotonic()
    summary = ROOT / RUNS / "summary.json"
    try:
        config = write_config()
        if not args.report_only:
            summary.unlink(missing_ok=True)
            run_all(plan(config), args.jobs)
            summary.write_text(json.dumps({"seconds": time.monotonic() - start, "jobs": args.jobs}) + "\n")
        try:
            timing = json.loads(summary.read_text())
        except (OSError, ValueError) as error:
            raise HarnessError(f"no summary of the last runs: {error}") from None
        write_report(config, timing["jobs"], timing["seconds"])
    except HarnessError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: {DOC} written after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
