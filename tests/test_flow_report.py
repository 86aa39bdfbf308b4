import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "flow_report.py"
spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_report)


def path_entry(path_type, endpoint, slack, clock="trim_load"):
    return {"type": "check", "path_group": clock, "path_type": path_type, "startpoint": "trim_code[0]",
            "endpoint": endpoint, "source_clock": clock, "target_clock": clock, "slack": slack}


def path_report(path_type, slacks, clock="trim_load"):
    checks = [path_entry(path_type, f"reg{index}/D", slack, clock) for index, slack in enumerate(slacks)]
    return json.dumps({"checks": checks})


def full_report(path_type, slacks, outputs=flow_report.OUTPUTS, clocks=flow_report.CLOCKS):
    """Register pins with the given slacks, and every output timed with 15 ns to spare against each clock."""
    checks = []
    for clock in clocks:
        checks += json.loads(path_report(path_type, slacks, clock))["checks"]
        checks += [path_entry(path_type, output, 1.5e-8, clock) for output in outputs]
    return json.dumps({"checks": checks})


def route_log(*counts, done=True):
    lines = ["[INFO DRT-0195] Start detail routing."]
    for count in counts:
        lines.append(f"    Completing 100% with {count} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    if done:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    return entry * count


# SLACK
def test_worst_slack_in_ns_either_order():
    assert flow_report.worst_slack_ns(path_report("min", [2.203e-10, 9.65e-9]), "min") == pytest.approx(0.2203)
    assert flow_report.worst_slack_ns(path_report("min", [9.65e-9, 2.203e-10]), "min") == pytest.approx(0.2203)


def test_negative_slack_keeps_its_sign():
    assert flow_report.worst_slack_ns(path_report("max", [3.0e-10, -1.5e-10]), "max") == pytest.approx(-0.15)
    assert flow_report.worst_slack_ns(path_report("max", [-1.5e-10, 3.0e-10]), "max") == pytest.approx(-0.15)


def test_hold_report_read_as_setup_fails():
    with pytest.raises(flow_report.ReportError, match="expected max"):
        flow_report.worst_slack_ns(path_report("min", [1e-9]), "max")


@pytest.mark.parametrize("text, message", [
    ("", "not an OpenSTA JSON"),
    ("worst slack max 9.65", "not an OpenSTA JSON"),
    ('{"paths": []}', "not an OpenSTA JSON"),
    ('{"checks": []}', "no timed endpoint"),
    ('{"checks": [{"endpoint": "reg0/D", "path_type": "max"}]}', "unreadable path entry"),
    ('{"checks": [{"endpoint": "reg0/D", "path_type": "max", "slack": "fast"}]}', "unreadable path entry"),
    ('{"checks": [{"endpoint": "reg0/D", "path_type": "max", "slack": Infinity}]}', "no finite slack"),
])
def test_garbled_timing_report_fails(text, message):
    with pytest.raises(flow_report.ReportError, match=message):
        flow_report.worst_slack_ns(text, "max")


def test_check_setup_warning_fails():
    flow_report.check_setup_clean("\n")
    with pytest.raises(flow_report.ReportError, match="missing set_output_delay"):
        flow_report.check_setup_clean("Warning: There are 10 output ports missing set_output_delay.\n  code[0]\n")


# COVERAGE
def test_both_clocks_cover_every_output():
    flow_report.check_coverage(full_report("max", [1e-9]))


def test_missing_clock_fails():
    with pytest.raises(flow_report.ReportError, match="not timed against por_n"):
        flow_report.check_coverage(full_report("max", [1e-9], clocks=("trim_load",)))


def test_missing_output_fails():
    outputs = [name for name in flow_report.OUTPUTS if name != "code_n[2]"]
    with pytest.raises(flow_report.ReportError, match=r"code_n\[2\] not timed against trim_load"):
        flow_report.check_coverage(full_report("min", [1e-9], outputs=outputs))


# ROUTING
def test_last_pass_counts():
    assert flow_report.route_violations(route_log(12, 3, 0), drc_report(0)) == 0
    assert flow_report.route_violations(route_log(0, 2), drc_report(2)) == 2


def test_log_and_drc_report_must_agree():
    with pytest.raises(flow_report.ReportError, match="DRC report lists 0"):
        flow_report.route_violations(route_log(4), "")


def test_unfinished_route_fails():
    with pytest.raises(flow_report.ReportError, match="no completed detailed route"):
        flow_report.route_violations(route_log(0, done=False), "")
    with pytest.raises(flow_report.ReportError, match="no violation count"):
        flow_report.route_violations(route_log(), "")


# WHOLE RUN
def write_run(folder, hold_fast=2.137e-10):
    timing = folder / "timing"
    timing.mkdir()
    (timing / "check_setup.rpt").write_text("")
    (timing / "setup_slow.json").write_text(full_report("max", [9.617e-9, 1.2e-8]))
    (timing / "setup_fast.json").write_text(full_report("max", [1.1e-8, 9.79e-9]))
    (timing / "hold_slow.json").write_text(full_report("min", [6.621e-10]))
    (timing / "hold_fast.json").write_text(full_report("min", [hold_fast, 5e-10]))
    (folder / "route.log").write_text(route_log(1, 0))
    (folder / "drc.rpt").write_text("")
    return ["--timing", str(timing), "--route-log", str(folder / "route.log"), "--drc", str(folder / "drc.rpt")]


def test_figures_printed(tmp_path, capsys):
    assert flow_report.main(write_run(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 9.6170",
        "setup_slack_fast_ns = 9.7900",
        "hold_slack_slow_ns = 0.6621",
        "hold_slack_fast_ns = 0.2137",
        "route_violations = 0",
    ]


def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "timing" / "hold_slow.json").unlink()
    assert flow_report.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "hold_slow.json" in output.err


def test_report_without_por_n_fails(tmp_path, capsys):
    arguments = write_run(tmp_path)
    (tmp_path / "timing" / "setup_fast.json").write_text(full_report("max", [1e-8], clocks=("trim_load",)))
    assert flow_report.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "setup_fast.json" in output.err and "por_n" in output.err
