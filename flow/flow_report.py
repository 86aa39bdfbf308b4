import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

# Every output must be timed against both clocks, so a constraint that drops out of the SDC fails
# the report instead of improving its slack.
CLOCKS = ("trim_load", "por_n")
OUTPUTS = tuple(f"{name}[{bit}]" for name in ("code", "code_n") for bit in range(5))

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE_LINE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class ReportError(Exception):
    pass


def read_checks(text, source="timing report"):
    """Path entries of an OpenSTA JSON path report."""
    try:
        checks = json.loads(text)["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{source}: not an OpenSTA JSON path report ({error})") from None
    if not isinstance(checks, list) or not checks:
        raise ReportError(f"{source}: no timed endpoint")
    return checks


def worst_slack_ns(text, path_type, source="timing report"):
    """Smallest slack in an OpenSTA JSON path report, in ns."""
    slacks = []
    for check in read_checks(text, source):
        try:
            endpoint = check["endpoint"]
            found_type = check["path_type"]
            slack = float(check["slack"])
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{source}: unreadable path entry ({error})") from None
        if found_type != path_type:
            raise ReportError(f"{source}: {endpoint} is a {found_type} path, expected {path_type}")
        if not math.isfinite(slack):
            raise ReportError(f"{source}: {endpoint} has no finite slack")
        slacks.append(slack)
    return min(slacks) * 1e9


def check_coverage(text, source="timing report"):
    """Raise unless every output is timed against every clock."""
    captured = {clock: set() for clock in CLOCKS}
    for check in read_checks(text, source):
        if check.get("target_clock") in captured:
            captured[check["target_clock"]].add(check.get("endpoint"))
    for clock, endpoints in captured.items():
        missing = [name for name in OUTPUTS if name not in endpoints]
        if missing:
            raise ReportError(f"{source}: {', '.join(missing)} not timed against {clock}")


def check_setup_clean(text, source="check_setup report"):
    """Raise if OpenSTA's check_setup found unconstrained or unclocked logic."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise ReportError(f"{source}: {lines[0].strip()} ({len(lines)} lines)")


def route_violations(log_text, drc_text, source="detailed route"):
    """Violation count after the last detailed-route pass, checked against the DRC report."""
    if not ROUTE_DONE_LINE.search(log_text):
        raise ReportError(f"{source}: log has no completed detailed route")
    counts = [int(match.group(1)) for match in map(VIOLATIONS_LINE.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError(f"{source}: log has no violation count")
    entries = len(DRC_ENTRY.findall(drc_text))
    if entries != counts[-1]:
        raise ReportError(f"{source}: log counts {counts[-1]} violations, DRC report lists {entries}")
    return counts[-1]


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(timing_dir, route_log, drc_report):
    timing_dir = Path(timing_dir)
    check_setup_clean(read_text(timing_dir / "check_setup.rpt"))

    values = {}
    for check, path_type in CHECKS.items():
        for corner in CORNERS:
            path = timing_dir / f"{check}_{corner}.json"
            text = read_text(path)
            check_coverage(text, str(path))
            values[f"{check}_slack_{corner}_ns"] = worst_slack_ns(text, path_type, str(path))
    values["route_violations"] = route_violations(read_text(route_log), read_text(drc_report))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's slacks and route violations.")
    parser.add_argument("--timing", required=True, help="folder of the timing script's reports")
    parser.add_argument("--route-log", required=True, help="detailed-route log")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    args = parser.parse_args(argv)

    try:
        values = figures(args.timing, args.route_log, args.drc)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
