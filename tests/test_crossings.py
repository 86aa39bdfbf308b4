import importlib.util
import tomllib
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "crossings" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

HarnessError = crossings.HarnessError

MET_RUN = """\
loop slow_cold_bcs iload=100u: pm_deg=77.1, unity_mhz=1.2, gain_10hz_db=58.4, loop_sign=1
row phase_margin, met on the schematic: 77.1 deg (at least 45) at slow_cold_bcs iload=100u
row loop_gain_10hz, missed on the schematic: 58.4 dB (at least 60) at slow_cold_bcs iload=100u
row loop_sign, met on the schematic: 1 (at least 1) at slow_cold_bcs iload=100u
Not a sign-off. Schematic of bias, ea and 9 more; runs in build/crossings/runs/x/spec
"""

FAILED_RUN = """\
loop fast_hot_wcs iload=20m: the post of bench loop exited with 1: post: loop.dat holds no data; see run.log
row phase_margin, not measured: 1 of 1 runs gave no value: at fast_hot_wcs iload=20m, the post failed
Not a sign-off. Schematic of bias, ea and 9 more; runs in build/crossings/runs/x/spec
"""


# SIGNOFF OUTPUT

def test_parse_figures_and_verdicts():
    parsed = crossings.parse_sim_output(MET_RUN, "loop")
    assert parsed["figures"] == {"pm_deg": "77.1", "unity_mhz": "1.2", "gain_10hz_db": "58.4", "loop_sign": "1"}
    assert parsed["message"] is None
    rows = parsed["rows"]
    assert rows["phase_margin"]["verdict"] == "met" and rows["phase_margin"]["value"] == "77.1"
    assert rows["phase_margin"]["unit"] == "deg" and rows["phase_margin"]["limit"] == "at least 45"
    assert rows["loop_gain_10hz"]["verdict"] == "missed"
    assert rows["loop_sign"]["unit"] == "" and rows["loop_sign"]["netlist"] == "schematic"


def test_parse_failed_run_keeps_its_reason():
    parsed = crossings.parse_sim_output(FAILED_RUN, "loop")
    assert parsed["figures"] is None
    assert parsed["message"].startswith("the post of bench loop exited with 1")
    assert parsed["rows"]["phase_margin"]["verdict"] == "not measured"


@pytest.mark.parametrize("text", [
    "",
    MET_RUN.rsplit("Not a sign-off", 1)[0],
    "row loop_sign, met on the schematic: 1 (at least 1) at x\nNot a sign-off.\n",
    MET_RUN.replace("77.1 deg (at least 45) at", "77.1 deg at"),
    MET_RUN.replace("row loop_sign", MET_RUN.splitlines()[0] + "\nrow loop_sign"),
])
def test_parse_garbled_output_fails(text):
    with pytest.raises(HarnessError):
        crossings.parse_sim_output(text, "loop")


# DECK HEADER

CORNER = {"name": "slow_cold_bcs", "process": "ss", "vdd": 1.45, "temp": -20, "res": "bcs", "cap": "bcs",
          "hbt": "wcs", "params": {"vaux": 3.0}}

DECK = """\
* run at ss, 1.45 V, -20 C, res bcs, cap bcs, hbt wcs
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.temp -20
.param vdd=1.45
.param vaux=3.0
.param vaux=3.3
V1 a 0 {vaux}
.param vdd=1.45
.param vaux=3.0
"""


def test_deck_header_of_the_crossing_passes():
    assert crossings.check_deck(DECK, CORNER) == "* run at ss, 1.45 V, -20 C, res bcs, cap bcs, hbt wcs"


@pytest.mark.parametrize("old, new", [
    ("cornerRES.lib res_bcs", "cornerRES.lib res_wcs"),
    ("cornerMOShv.lib mos_ss", "cornerMOShv.lib mos_ff"),
    (".temp -20", ".temp 110"),
    ("V1 a 0 {vaux}\n.param vdd=1.45\n.param vaux=3.0", "V1 a 0 {vaux}\n.param vdd=1.45\n.param vaux=3.3"),
    (".param vdd=1.45\n.param vaux=3.0\n.param vaux=3.3", ".lib /kit/models/cornerCAP.lib cap_wcs"),
])
def test_deck_header_of_another_corner_fails(old, new):
    assert old in DECK
    with pytest.raises(HarnessError):
        crossings.check_deck(DECK.replace(old, new, 1), CORNER)


# CONFIGURATION

SOURCE = {
    "kind": "models", "kit": "ihp-sg13g2", "models": {"no_liberty": "a regulator"},
    "corner": [
        {"name": "tt", "process": "tt", "vdd": 1.55, "temp": 27, "params": {"vaux": 3.3}},
        {"name": "slow_cold", "process": "ss", "vdd": 1.45, "temp": -20, "res": "wcs", "cap": "wcs",
         "hbt": "wcs", "params": {"vaux": 3.0}},
        {"name": "fast_hot", "process": "ff", "vdd": 1.65, "temp": 110, "res": "bcs", "cap": "bcs",
         "hbt": "bcs", "params": {"vaux": 3.6}},
    ],
    "library": {"cells": ["ea"], "schematic": "circuits/{cell}.spice"},
    "bench": [{"name": name, "deck": f"benches/{name}.sp"} for name in crossings.BENCHES + ["noise"]],
    "spec": [
        {"name": "vout", "figure": "dc.vout_v", "min": 1.164, "max": 1.236, "at": {"iload": ["100u", "20m"]}},
        {"name": "vout_typical", "figure": "dc.vout_v", "min": 1.188, "corners": ["tt"]},
        {"name": "noise", "figure": "noise.vn_uvrms", "max": 80},
        {"name": "startup_peak", "figure": "startup.peak_v", "max": 1.32, "at": {"aux_first": [0, 1]}},
        {"name": "droop_mismatch", "figure": "loadstep.droop_mv", "max": 150, "samples": 8},
    ],
}


def test_config_takes_each_crossing_from_its_corner():
    config = crossings.crossings_config(SOURCE)
    corners = {corner["name"]: corner for corner in config["corner"]}
    high = corners["slow_cold_high_rails"]
    assert (high["process"], high["temp"], high["vdd"], high["params"]["vaux"], high["res"]) == ("ss", -20, 1.65, 3.6, "wcs")
    low = corners["fast_hot_low_rails"]
    assert (low["process"], low["temp"], low["vdd"], low["params"]["vaux"], low["res"]) == ("ff", 110, 1.45, 3.0, "bcs")
    cold = corners["slow_cold_bcs"]
    assert (cold["process"], cold["vdd"], cold["res"], cold["cap"], cold["hbt"]) == ("ss", 1.45, "bcs", "bcs", "wcs")
    hot = corners["fast_hot_wcs"]
    assert (hot["process"], hot["vdd"], hot["res"], hot["cap"], hot["hbt"]) == ("ff", 1.65, "wcs", "wcs", "bcs")
    assert SOURCE["corner"][1]["vdd"] == 1.45 and SOURCE["corner"][1]["params"]["vaux"] == 3.0


def test_config_keeps_every_corner_rows_of_its_benches():
    config = crossings.crossings_config(SOURCE)
    assert [row["name"] for row in config["spec"]] == ["vout", "startup_peak"]
    assert [bench["name"] for bench in config["bench"]] == crossings.BENCHES
    assert crossings.at_points(config, "dc") == [(("iload", "100u"),), (("iload", "20m"),)]
    assert crossings.at_points(config, "ea_block") == [()]


def test_config_written_as_toml_reads_back():
    config = crossings.crossings_config(SOURCE)
    text = crossings.toml_text(config, ["generated"])
    assert text.startswith("# generated\n")
    assert tomllib.loads(text) == config


def test_config_row_fixing_a_rail_fails():
    source = dict(SOURCE, spec=SOURCE["spec"] + [{"name": "x", "figure": "loop.pm_deg", "at": {"vdd": 1.45}}])
    with pytest.raises(HarnessError):
        crossings.crossings_config(source)


def test_config_without_a_bench_fails():
    source = dict(SOURCE, bench=[bench for bench in SOURCE["bench"] if bench["name"] != "loadstep"])
    with pytest.raises(HarnessError):
        crossings.crossings_config(source)


# RECORDS AND REPORT

LOOP_SOURCE = dict(SOURCE, spec=SOURCE["spec"] + [
    {"name": "phase_margin", "figure": "loop.pm_deg", "min": 45, "unit": "deg", "at": {"iload": ["100u", "20m"]}},
])


def recorded_run(root, monkeypatch, returncode, stdout, deck=DECK):
    monkeypatch.setattr(crossings, "ROOT", root)
    config = crossings.crossings_config(LOOP_SOURCE)
    run = crossings.Run(crossings.CROSSINGS[2], "loop", (("iload", "100u"),))
    folder = root / run.folder
    (folder / "spec" / "loop" / "slow_cold_bcs_iload_100u").mkdir(parents=True)
    (folder / "spec" / "loop" / "slow_cold_bcs_iload_100u" / "run.sp").write_text(deck)
    record = {"command": " ".join(run.command()), "returncode": returncode, "seconds": 7.0,
              "stdout": stdout, "stderr": "stopped after 3600 s" if returncode is None else ""}
    (root / f"{run.folder}.json").write_text(crossings.json.dumps(record))
    return config, run


def test_failed_run_is_recorded_and_reported(tmp_path, monkeypatch):
    config, run = recorded_run(tmp_path, monkeypatch, 1, FAILED_RUN)
    outcome = crossings.read_run(run, config)
    assert outcome["message"].startswith("the post of bench loop exited with 1")
    text = crossings.report(config, [run], {run: outcome}, 12.0, 2)
    assert "- loop failed at slow_cold_bcs (iload=100u): the post of bench loop" in text
    assert "| pm_deg | iload=100u | phase_margin | ≥ 45 deg | not run | not run | run failed | not run |" in text
    assert "and 1 run failed" in text


def test_met_row_and_unjudged_figure_are_reported(tmp_path, monkeypatch):
    output = MET_RUN.replace("row loop_gain_10hz", "row x").splitlines()
    output = "\n".join(line for line in output if not line.startswith(("row x", "row loop_sign"))) + "\n"
    config, run = recorded_run(tmp_path, monkeypatch, 0, output)
    outcome = crossings.read_run(run, config)
    text = crossings.report(config, [run], {run: outcome}, 12.0, 2)
    assert "| pm_deg | iload=100u | phase_margin | ≥ 45 deg | not run | not run | 77.1 met | not run |" in text
    assert "| unity_mhz | iload=100u | none |  | not run | not run | 1.2 | not run |" in text
    assert "0 of them were misses" in text


def test_timed_out_run_is_recorded(tmp_path, monkeypatch):
    config, run = recorded_run(tmp_path, monkeypatch, None, "")
    assert crossings.read_run(run, config)["message"] == "stopped after 3600 s"


@pytest.mark.parametrize("returncode, stdout, deck", [
    (2, "SIGNOFF ERROR: at.vdd takes numbers\n", DECK),
    (1, FAILED_RUN.replace("row phase_margin", "row another_row"), DECK),
    (1, FAILED_RUN, DECK.replace("res_bcs", "res_wcs")),
])
def test_harness_faults_stop_the_report(tmp_path, monkeypatch, returncode, stdout, deck):
    config, run = recorded_run(tmp_path, monkeypatch, returncode, stdout, deck)
    with pytest.raises(HarnessError):
        crossings.read_run(run, config)


def test_missing_record_stops_the_report(tmp_path, monkeypatch):
    config, run = recorded_run(tmp_path, monkeypatch, 1, FAILED_RUN)
    (tmp_path / f"{run.folder}.json").unlink()
    with pytest.raises(HarnessError):
        crossings.read_run(run, config)


def test_missed_row_is_listed(tmp_path, monkeypatch):
    output = "\n".join(line for line in MET_RUN.splitlines() if not line.startswith(("row loop_", "row x")))
    output = output.replace("met on the schematic: 77.1 deg", "missed on the schematic: 37.1 deg") + "\n"
    config, run = recorded_run(tmp_path, monkeypatch, 1, output)
    outcome = crossings.read_run(run, config)
    text = crossings.report(config, [run], {run: outcome}, 12.0, 2)
    assert "- phase_margin missed at slow_cold_bcs (loop, iload=100u): 37.1 deg against at least 45" in text
    assert "| not run | not run | **37.1 missed** | not run |" in text
    assert "1 of them were misses" in text


def test_at_points_pin_every_key_of_the_bench(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "startup.sp").write_text("title\n.param aux_first=1\n.param ramp=10u\n.param start={ramp*2}\n")
    monkeypatch.chdir(tmp_path)
    config = {"bench": [{"name": "startup", "deck": "benches/startup.sp"}], "spec": [
        {"name": "peak", "figure": "startup.peak_v", "at": {"aux_first": [0, 1]}},
        {"name": "fast_peak", "figure": "startup.peak_v", "at": {"ramp": "1u", "aux_first": [0, 1]}},
    ]}
    assert crossings.at_points(config, "startup") == [
        (("aux_first", "0"), ("ramp", "10u")), (("aux_first", "0"), ("ramp", "1u")),
        (("aux_first", "1"), ("ramp", "10u")), (("aux_first", "1"), ("ramp", "1u"))]


def test_at_points_key_without_a_default_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "dc.sp").write_text("title\n")
    monkeypatch.chdir(tmp_path)
    config = {"bench": [{"name": "dc", "deck": "benches/dc.sp"}], "spec": [
        {"name": "a", "figure": "dc.vout_v", "at": {"iload": "20m"}},
        {"name": "b", "figure": "dc.vout_v"},
    ]}
    with pytest.raises(crossings.HarnessError):
        crossings.at_points(config, "dc")


def test_at_points_expression_is_no_default(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "startup.sp").write_text("title\n.param ramp={2*tr}\n")
    monkeypatch.chdir(tmp_path)
    config = {"bench": [{"name": "startup", "deck": "benches/startup.sp"}], "spec": [
        {"name": "peak", "figure": "startup.peak_v"},
        {"name": "fast_peak", "figure": "startup.peak_v", "at": {"ramp": "1u"}},
    ]}
    with pytest.raises(crossings.HarnessError):
        crossings.at_points(config, "startup")
