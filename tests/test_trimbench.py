import math
import os
import re
import shutil
import stat
from pathlib import Path

import pytest

from picorail import spicerun, trimbench
from picorail.spicerun import SimulationError, TimeStepStop, parse_results, run_ngspice
from picorail.trimbench import BenchError

CASES = Path(__file__).parent / "cases"
HIGH = trimbench.LOGIC_HIGH


def case(name):
    return (CASES / name).read_text()


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def rising_edges(points):
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < HIGH / 2 <= v1]


def last_change_before(points, time):
    changes = [t1 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1 and t1 <= time]
    return max(changes, default=0.0)


def code_at(schedule, time):
    return sum(1 << bit for bit, wave in enumerate(schedule.bits) if value_at(wave.points, time) > HIGH / 2)


def flat(points, start, stop, value):
    inside = [v for t, v in points if start <= t <= stop]
    return value_at(points, start) == value and all(v == value for v in inside)


# CODE READ BACK
def code_levels(code, vout, high=None):
    high = vout if high is None else high
    return {f"q{bit}": high if code >> bit & 1 else 0.0 for bit in range(5)}


@pytest.mark.parametrize("code", [0, 1, 16, 18, 31])
def test_code_read_known_answers(code):
    assert trimbench.code_read(code_levels(code, 1.15), 1.15) == code


def test_code_read_keeps_the_bit_order():
    # q0 alone high is code 1 and q4 alone is 16, so a reversed bit order fails
    assert trimbench.code_read({"q4": 0.0, "q3": 0.0, "q2": 0.0, "q1": 0.0, "q0": 1.2}, 1.2) == 1
    assert trimbench.code_read({"q4": 1.2, "q3": 0.0, "q2": 0.0, "q1": 0.0, "q0": 0.0}, 1.2) == 16


@pytest.mark.parametrize("levels, vout, message", [
    ({**code_levels(18, 1.2), "q2": 0.6}, 1.2, "q2 at 0.6 V is neither low nor high"),
    ({**code_levels(18, 1.2), "q4": 0.9}, 1.2, "q4 at 0.9 V is neither low nor high"),
    ({key: value for key, value in code_levels(18, 1.2).items() if key != "q1"}, 1.2, "q1 is not a number"),
    ({**code_levels(18, 1.2), "q0": float("nan")}, 1.2, "q0 is not a number"),
    (code_levels(18, 0.3), 0.3, "too low to read"),
])
def test_code_read_refuses_an_undecided_register(levels, vout, message):
    with pytest.raises(BenchError, match=message):
        trimbench.code_read(levels, vout)


def test_check_schedule_reads_the_code_before_the_load_and_at_the_end():
    schedule = trimbench.check_schedule(1.65, 3.3, 18)
    untrimmed, trimmed = schedule.probes
    assert untrimmed.name == "tb_untrimmed" and trimmed.name == "tb_trimmed"
    assert code_at(schedule, untrimmed.time) == 0
    assert rising_edges(schedule.strobe.points)[0] > untrimmed.time
    assert trimmed.time < schedule.stop and code_at(schedule, trimmed.time) == 18


# OUTPUT PARSING
def test_parse_known_values():
    values = parse_results(case("trim_run_ok.log"), ["tb_code8", "tb_code24", "tb_tend"])
    assert values == {"tb_code8": 1.17, "tb_code24": 1.219461, "tb_tend": 3e-5}


def test_parse_keeps_order_of_request():
    values = parse_results(case("trim_run_ok.log"), ["tb_code24", "tb_code8"])
    assert list(values) == ["tb_code24", "tb_code8"]
    assert values["tb_code24"] > values["tb_code8"]


def test_parse_missing_value_fails():
    with pytest.raises(SimulationError, match="missing.*tb_code24"):
        parse_results(case("trim_run_missing.log"), ["tb_code8", "tb_code24"])


@pytest.mark.parametrize("text", [case("trim_run_garbled.log"), "tb_code24 = nan\n", "tb_code24 = inf\n", ""])
def test_parse_garbled_value_fails(text):
    with pytest.raises(SimulationError, match="tb_code24"):
        parse_results(text, ["tb_code24"])


def test_parse_conflicting_values_fail():
    with pytest.raises(SimulationError, match="twice"):
        parse_results("tb_code8 = 1.17\ntb_code8 = 1.18\n", ["tb_code8"])


def test_failure_lines_found():
    assert spicerun.failures(case("trim_run_ok.log")) == []
    found = spicerun.failures(case("trim_run_aborted.log"))
    assert any("Timestep too small" in line for line in found)
    assert any("failed!" in line for line in found)


def test_short_transient_fails():
    schedule = trimbench.trim_schedule()
    text = case("trim_run_aborted.log").replace("tb_code8 = ", "tb_code24 = 1.2\ntb_code8 = ")
    with pytest.raises(SimulationError, match="stopped at"):
        trimbench.read_run(text, schedule)


def test_read_run_known_values():
    schedule = trimbench.trim_schedule()
    assert trimbench.read_run(case("trim_run_ok.log"), schedule) == {"tb_code8": 1.17, "tb_code24": 1.219461}


# WORST ERROR
def test_worst_error_known_answer():
    assert trimbench.worst_error_pct({"a": 1.2031, "b": 1.1948, "c": 1.2049}) == pytest.approx(0.52 / 1.2)


@pytest.mark.parametrize("values", [[1.2060, 1.1952], [1.1952, 1.2060]])
def test_worst_error_either_order(values):
    vouts = {f"v{index}": value for index, value in enumerate(values)}
    assert trimbench.worst_error_pct(vouts) == pytest.approx(0.5)


@pytest.mark.parametrize("vouts", [{}, {"a": math.nan}, {"a": 1.2, "b": None}, {"a": "1.2"}])
def test_worst_error_bad_input_fails(vouts):
    with pytest.raises(BenchError):
        trimbench.worst_error_pct(vouts)


# HEADER
def test_trim_header_replaces_condition():
    lines = trimbench.trim_header(case("trim_header.spice").splitlines())
    assert [line for line in lines if line.lower().startswith(".temp")] == [".temp 27"]
    assert [line for line in lines if line.startswith(".param")] == [".param vdd=1.55", ".param vaux=3.3"]
    assert sum(line.startswith(".lib") for line in lines) == 4
    assert ".option seed=3 " in lines


def test_trim_header_keeps_other_parameters():
    lines = trimbench.trim_header([".param vdd=1.45 corner_scale=2", ".TEMP -20"])
    assert lines == [".param corner_scale=2", ".temp 27", ".param vdd=1.55", ".param vaux=3.3"]


def test_trim_header_refuses_temperature_option():
    with pytest.raises(BenchError, match="option"):
        trimbench.trim_header([".options temp=110"])


def test_check_header_matches_condition():
    lines = case("trim_header.spice").splitlines()
    trimbench.check_header(lines, 110, 1.65, 3.3)
    with pytest.raises(BenchError, match=r"\.temp is 110"):
        trimbench.check_header(lines, -20, 1.65, 3.3)
    with pytest.raises(BenchError, match="vdd is 1.65"):
        trimbench.check_header(lines, 110, 1.45, 3.3)
    with pytest.raises(BenchError, match="2 times"):
        trimbench.check_header(lines + [".temp 27"], 110, 1.65, 3.3)
    with pytest.raises(BenchError, match="0 times"):
        trimbench.check_header(lines[:-1], 110, 1.65, 3.3)


# SCHEDULES
def test_trim_schedule_loads_both_codes():
    schedule = trimbench.trim_schedule()
    edges = rising_edges(schedule.strobe.points)
    assert [code_at(schedule, t) for t in edges] == [8, 24]
    for edge in edges:
        for wave in schedule.bits + [schedule.reset_n]:
            assert last_change_before(wave.points, edge) <= edge - 50e-9
    assert value_at(schedule.reset_n.points, edges[0]) == HIGH
    assert rising_edges(schedule.reset_n.points)[0] >= trimbench.RAIL_RAMP + 1e-6

    first, second = schedule.windows
    assert (first.name, second.name) == ("tb_code8", "tb_code24")
    assert edges[0] + 1e-6 < first.start < first.stop < edges[1] < second.start
    for window in schedule.windows:
        assert window.stop - window.start == pytest.approx(0.5e-6)
        assert flat(schedule.load.points, window.start, window.stop, 1e-3)
        assert flat(schedule.rails["vin"].points, window.start, window.stop, 1.55)
        assert flat(schedule.rails["vaux"].points, window.start, window.stop, 3.3)
    assert schedule.stop <= 10e-6


def test_supplies_and_load_start_at_zero():
    schedule = trimbench.check_schedule(1.45, 3.0, 20)
    for wave in [schedule.load, schedule.rails["vin"], schedule.rails["vaux"], schedule.reset_n]:
        assert wave.points[0] == (0.0, 0.0)
    assert schedule.rails["vin"].points[1] == (trimbench.RAIL_RAMP, 1.45)


@pytest.mark.parametrize("vaux, levels", [(3.3, [3.0, 3.3, 3.6]), (3.0, [3.0, 3.6]), (3.6, [3.0, 3.6])])
def test_check_schedule_covers_every_state(vaux, levels):
    schedule = trimbench.check_schedule(1.65, vaux, 21)
    edges = rising_edges(schedule.strobe.points)
    assert len(edges) == 1 and code_at(schedule, edges[0]) == 21
    assert last_change_before(schedule.bits[0].points, edges[0]) <= edges[0] - 50e-9

    seen = set()
    for window in schedule.windows:
        assert window.trimmed == (window.start > edges[0])
        assert flat(schedule.rails["vaux"].points, window.start, window.stop, window.vaux)
        assert flat(schedule.load.points, window.start, window.stop, window.load)
        assert flat(schedule.rails["vin"].points, window.start, window.stop, 1.65)
        seen.add((window.vaux, window.load, window.trimmed))
    expected = {(v, i, t) for v in levels for i in (100e-6, 20e-3) for t in (False, True)}
    assert seen == expected and len(schedule.windows) == len(expected)
    assert schedule.windows[0].start >= rising_edges(schedule.reset_n.points)[0]


def test_code_outside_range_fails():
    with pytest.raises(BenchError):
        trimbench.check_schedule(1.45, 3.0, 32)


# EDGES
def test_digital_edge_cut_into_vertices():
    wave = trimbench.Waveform(vertex=0.1e-9)
    wave.move(1e-6, 1.2, 2e-9)
    wave.move(2e-6, 0.0, 2e-9)
    points = wave.vertices()
    rise = [p for p in points if 1e-6 <= p[0] <= 1.002e-6 + 1e-15]
    fall = [p for p in points if 2e-6 <= p[0] <= 2.002e-6 + 1e-15]
    assert len(rise) == len(fall) == 21
    assert [v for _, v in rise] == pytest.approx([0.06 * k for k in range(21)])
    assert [v for _, v in fall] == pytest.approx([1.2 - 0.06 * k for k in range(21)])
    assert all(b[0] - a[0] == pytest.approx(0.1e-9) for a, b in zip(rise, rise[1:]))
    assert set(wave.points) <= set(points)
    assert [t for t, _ in points] == sorted(t for t, _ in points)


def test_short_edge_rounds_pieces_up_and_flat_stays_whole():
    wave = trimbench.Waveform(vertex=0.1e-9)
    wave.move(1e-6, 1.2, 0.25e-9)
    points = wave.vertices()
    assert points[0] == (0.0, 0.0) and points[1] == (1e-6, 0.0)
    assert len(points) == 5
    assert max(b[0] - a[0] for a, b in zip(points[1:], points[2:])) <= 0.1e-9 * (1 + 1e-6)


def test_analog_waveform_written_as_set():
    wave = trimbench.Waveform()
    wave.move(1e-6, 20e-3, 100e-9)
    assert wave.vertices() == wave.points == [(0.0, 0.0), (1e-6, 0.0), (1.1e-6, 20e-3)]
    assert wave.pwl() == "PWL(0.000n 0 1000.000n 0 1100.000n 0.02)"


# DECK
def pwl_values(deck, source):
    match = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", deck, re.MULTILINE)
    tokens = match.group(1).split()
    return [float(t[:-1]) * 1e-9 if index % 2 == 0 else float(t) for index, t in enumerate(tokens)]


def flatten(points):
    return [value for point in points for value in point]


def test_deck_text():
    schedule = trimbench.trim_schedule()
    deck = trimbench.deck_text("trim run", "/run/header.spice", "/run/cells.spice", "/repo/picorail.spice", schedule)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == ["/run/header.spice", "/run/cells.spice", "/repo/picorail.spice"]
    control = lines.index(".control")
    tran = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    assert control < lines.index("set num_threads=1") < tran
    assert lines[tran].split() == ["tran", "2e-08", f"{schedule.stop:.6g}"]
    assert sum("cap_cmim w=68.95u l=68.95u" in line and line.split()[1:3] == ["vout", "0"] for line in lines) == 7
    assert "Ribias vaux ibias 1G noisy=0" in lines and "Rvref vref_src vref 1k noisy=0" in lines
    assert pwl_values(deck, "Iload") == pytest.approx(flatten(schedule.load.points), abs=1e-12)
    for source, wave in [("Vtrim_code3", schedule.bits[3]), ("Vtrim_load", schedule.strobe)]:
        written = pwl_values(deck, source)
        assert written == pytest.approx(flatten(wave.vertices()), abs=1e-12)
        assert len(written) > 2 * len(wave.points)
    meas = [line for line in lines if line.startswith("meas tran")]
    assert meas[0] == f"meas tran tb_code8 avg v(vout) from={schedule.windows[0].start:.6g} to={schedule.windows[0].stop:.6g}"
    assert len(meas) == 2 and lines[-1] == ".end"


# COMMAND
@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    folder = tmp_path / "tt_temp_110_vdd_1.65_sample_3"
    folder.mkdir()
    header = folder / "header.spice"
    shutil.copyfile(CASES / "trim_header.spice", header)
    values = {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "trim_cells.spice"),
        "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "110",
        "SIGNOFF_VDD": "1.65", "SIGNOFF_VAUX": "3.3", "SIGNOFF_SEED": "3",
    }
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return folder


def fake_runs(monkeypatch, logs):
    decks = []

    def fake(deck, workdir):
        decks.append(Path(deck).read_text())
        return case(logs[len(decks) - 1])

    monkeypatch.setattr(trimbench, "run_ngspice", fake)
    return decks


def test_command_known_answer(signoff_env, monkeypatch, capsys):
    decks = fake_runs(monkeypatch, ["trim_run_ok.log", "trim_check_ok.log"])
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [
        "error_pct = 0.433333",
        "untrimmed_error_pct = 1.16667",
        "trim_code = 18",
        "untrimmed_code = 16",
        "code_read_error = 0",
        "vout_code8_v = 1.17",
        "vout_code24_v = 1.21946",
    ]
    assert ".temp 27" in (signoff_env / "header_trim.spice").read_text()
    assert f".include {signoff_env / 'header_trim.spice'}" in decks[0]
    assert f".include {signoff_env / 'header.spice'}" in decks[1]
    assert code_at(trimbench.check_schedule(1.65, 3.3, 18), 20e-6) == 18
    assert "chose code 18" in (signoff_env / "trimbench.log").read_text()


def test_command_runs_every_deck_once_with_no_maximum_step_given(signoff_env, monkeypatch, capsys):
    decks = []
    outcomes = ["trim_run_ok.log", "trim_check_ok.log"]

    def fake(deck, workdir):
        decks.append(Path(deck))
        return case(outcomes[len(decks) - 1])

    monkeypatch.setattr(trimbench, "run_ngspice", fake)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 0
    assert [deck.name for deck in decks] == ["trim_run.spice", "check_run.spice"]
    for deck in decks:
        tran = [line for line in deck.read_text().splitlines() if line.startswith("tran ")]
        assert len(tran) == 1 and len(tran[0].split()) == 3
    assert "trim_code = 18" in capsys.readouterr().out


@pytest.mark.parametrize("error", [
    SimulationError("trim_run.spice: ngspice reported a failure, see x.log: no such vector vout"),
    TimeStepStop("trim_run.spice: ngspice exited with 1, see x.log: Timestep too small; time = 1e-06"),
])
def test_command_fails_on_a_failed_run_without_repeating_it(signoff_env, monkeypatch, capsys, error):
    calls = []

    def fake(deck, workdir):
        calls.append(Path(deck).name)
        raise error

    monkeypatch.setattr(trimbench, "run_ngspice", fake)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 1
    assert calls == ["trim_run.spice"]
    assert "trim_run.spice" in capsys.readouterr().err


def test_command_fails_on_missing_value(signoff_env, monkeypatch, capsys):
    fake_runs(monkeypatch, ["trim_run_missing.log"])
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 1
    assert "tb_code24" in capsys.readouterr().err


def test_command_fails_on_missing_environment(signoff_env, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert trimbench.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_command_fails_without_circuit(signoff_env, capsys):
    assert trimbench.main(["--circuit", str(signoff_env / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err


# NGSPICE RUNNER
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    return bin_dir, work


def fake_ngspice(bin_dir, log, code=0):
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{CASES / log}'\necho \"PDK=$PDK\" >&2\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)


def test_runner_copies_spiceinit_and_keeps_log(fake_kit):
    bin_dir, work = fake_kit
    fake_ngspice(bin_dir, "trim_run_ok.log")
    (work / "deck.spice").write_text("* deck\n")
    text = run_ngspice(work / "deck.spice", work)
    assert (work / ".spiceinit").read_text() == "* kit start-up\n"
    assert "PDK=ihp-sg13g2" in text
    assert (work / "deck.log").read_text() == text


def test_runner_keeps_existing_spiceinit(fake_kit):
    bin_dir, work = fake_kit
    fake_ngspice(bin_dir, "trim_run_ok.log")
    (work / ".spiceinit").write_text("* own\n")
    run_ngspice(work / "deck.spice", work)
    assert (work / ".spiceinit").read_text() == "* own\n"


@pytest.mark.parametrize("log, code, message", [
    ("trim_run_ok.log", 1, "exited with 1"),
    ("trim_run_aborted.log", 0, "Timestep too small"),
    ("trim_run_aborted.log", 1, "exited with 1, see .*Timestep too small"),
])
def test_runner_fails(fake_kit, log, code, message):
    bin_dir, work = fake_kit
    fake_ngspice(bin_dir, log, code)
    with pytest.raises(SimulationError, match=message) as raised:
        run_ngspice(work / "deck.spice", work)
    assert isinstance(raised.value, TimeStepStop) == (log == "trim_run_aborted.log")


def test_runner_needs_kit(fake_kit, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        run_ngspice(fake_kit[1] / "deck.spice", fake_kit[1])


# TRIM RUN SHARED BY THE CONDITIONS OF ONE DIE
def condition(signoff_env, monkeypatch, name, temp, vdd, seed=3):
    folder = signoff_env.parent / name
    folder.mkdir()
    header = case("trim_header.spice").replace(".temp 110", f".temp {temp}")
    header = header.replace(".param vdd=1.65", f".param vdd={vdd}").replace("seed=3", f"seed={seed}")
    (folder / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    return folder


def logged_runs(monkeypatch, trim_logs):
    calls = []

    def fake(deck, workdir):
        calls.append(Path(deck).name)
        if Path(deck).name == "check_run.spice":
            return case("trim_check_ok.log")
        text = case(trim_logs[len([call for call in calls if call == "trim_run.spice"]) - 1])
        (Path(workdir) / "trim_run.log").write_text(text)
        return text

    monkeypatch.setattr(trimbench, "run_ngspice", fake)
    return calls


def test_trim_run_simulated_once_for_the_same_die(signoff_env, monkeypatch, capsys):
    calls = logged_runs(monkeypatch, ["trim_run_ok.log"])
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 0
    other = condition(signoff_env, monkeypatch, "tt_temp_-20_vdd_1.45_sample_3", -20, 1.45)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 0
    assert calls == ["trim_run.spice", "check_run.spice", "check_run.spice"]
    assert capsys.readouterr().out.count("trim_code = 18") == 2
    assert (other / "trim_run.log").read_text() == case("trim_run_ok.log")
    assert f"simulated for {signoff_env.name}" in (other / "trimbench.log").read_text()


def test_another_die_simulates_its_own_trim_run(signoff_env, monkeypatch, capsys):
    calls = logged_runs(monkeypatch, ["trim_run_ok.log", "trim_run_missing.log"])
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 0
    condition(signoff_env, monkeypatch, "tt_temp_110_vdd_1.65_sample_4", 110, 1.65, seed=4)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 1
    assert calls == ["trim_run.spice", "check_run.spice", "trim_run.spice"]
    assert "tb_code24" in capsys.readouterr().err


def test_failed_trim_run_is_not_shared(signoff_env, monkeypatch, capsys):
    calls = []

    def fails(deck, workdir):
        calls.append(Path(deck).name)
        raise SimulationError("trim_run.spice: ngspice exited with 1, see x.log")

    monkeypatch.setattr(trimbench, "run_ngspice", fails)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 1
    condition(signoff_env, monkeypatch, "tt_temp_-20_vdd_1.45_sample_3", -20, 1.45)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 1
    assert calls == ["trim_run.spice", "trim_run.spice"]


def test_garbled_shared_trim_run_fails(signoff_env, monkeypatch, capsys):
    logged_runs(monkeypatch, ["trim_run_ok.log"])
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 0
    for stored in (signoff_env.parent / trimbench.SHARED_TRIM_RUNS).glob("*.log"):
        stored.write_text("tb_code8 = 1.17\ntb_code24 = garbled\n")
    condition(signoff_env, monkeypatch, "tt_temp_-20_vdd_1.45_sample_3", -20, 1.45)
    assert trimbench.main(["--circuit", str(CASES / "trim_picorail.spice")]) == 1
    assert "tb_code24" in capsys.readouterr().err
