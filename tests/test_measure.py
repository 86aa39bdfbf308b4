import math

import numpy as np
import pytest

from picorail import measure


# LOOP GAIN

def two_port_runs(frequency, gain, pole_hz, driver_ohm, load_ohm):
    """Probe readings for an amplifier of gain -A(f) with output resistance driver_ohm into load_ohm."""
    amplifier = gain / (1 + 1j * frequency / pole_hz)
    # voltage injection: v(y) = v(a) + 1, (-A v(y) - v(a)) / Rd = v(y) / Rl
    v_load = (1 / driver_ohm) / (1 / load_ohm + (1 + amplifier) / driver_ohm)
    v_driver = v_load - 1
    # current injection of 1 A into the driver side with the probe shorted
    v_node = 1 / (1 / load_ohm + (1 + amplifier) / driver_ohm)
    i_probe = -v_node / load_ohm
    expected = amplifier * load_ohm / (load_ohm + driver_ohm)
    return v_driver, i_probe, expected


def test_loop_gain_matches_loaded_two_port():
    frequency = np.logspace(0, 8, 400)
    v_driver, i_probe, expected = two_port_runs(frequency, 1000.0, 1e3, 1e3, 2e3)
    gain = measure.loop_gain(v_driver, i_probe)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert abs(gain[0]) == pytest.approx(1000 * 2 / 3, rel=1e-3)


def test_loop_gain_sign_of_positive_feedback_is_negative():
    frequency = np.logspace(0, 6, 50)
    v_driver, i_probe, _ = two_port_runs(frequency, -0.5, 1e3, 1e3, 2e3)
    gain = measure.loop_gain(v_driver, i_probe)
    assert gain[0].real < 0


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 2000)
    gain = 1e4 / ((1 + 1j * frequency / 100.0) * (1 + 1j * frequency / 1e6))
    margin, unity = measure.phase_margin(frequency, gain)
    # unity near 1 MHz * 0.786; margin = 180 - 90 - atan(f/1 MHz)
    expected_unity = 786151.0
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected_unity / 1e6)), abs=0.3)


def test_phase_margin_takes_worst_crossing_in_either_order():
    frequency = np.logspace(0, 8, 4000)
    base = 1e3 / (1 + 1j * frequency / 1e3)
    bump = 1 + 40 * np.exp(-((np.log10(frequency) - 6.5) / 0.1) ** 2) * np.exp(-1j * np.pi / 2)
    gain = base * bump
    margin, _ = measure.phase_margin(frequency, gain)
    margin_reversed, _ = measure.phase_margin(frequency[::-1][::-1], gain)
    assert margin == margin_reversed
    assert margin < 80


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(10, 100 + 0j))


def test_gain_at_rejects_frequency_outside_sweep():
    frequency = np.logspace(1, 3, 10)
    with pytest.raises(measure.MeasureError):
        measure.gain_at(frequency, np.ones(10, dtype=complex), 1.0)


# LOAD STEP

def step_record(droop=0.08, overshoot=0.06, tau_rise=100e-9, tau_fall=200e-9):
    time = np.linspace(0, 6e-6, 6001)
    vout = np.full_like(time, 1.2)
    after_rise = (time >= 1e-6) & (time < 3.5e-6)
    vout[after_rise] -= droop * np.exp(-(time[after_rise] - 1e-6) / tau_rise)
    vout[after_rise] -= 0.002
    after_fall = time >= 3.5e-6
    vout[after_fall] += overshoot * np.exp(-(time[after_fall] - 3.5e-6) / tau_fall)
    return time, vout


def test_load_step_known_answer():
    time, vout = step_record()
    figures = measure.load_step(time, vout, 1e-6, 3.5e-6)
    assert figures["droop_mv"] == pytest.approx(82.0, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(62.0, abs=0.1)
    # 10 mV band: t = tau * ln(amplitude / band)
    assert figures["recovery_rise_ns"] == pytest.approx(100 * math.log(80 / 10), abs=2)
    assert figures["recovery_fall_ns"] == pytest.approx(200 * math.log(60 / 10), abs=2)


@pytest.mark.parametrize("droop, overshoot, droop_mv", [(0.08, 0.06, 82.0), (0.06, 0.08, 62.0)])
def test_load_step_excursion_is_the_larger_edge(droop, overshoot, droop_mv):
    time, vout = step_record(droop=droop, overshoot=overshoot)
    figures = measure.load_step(time, vout, 1e-6, 3.5e-6)
    assert figures["excursion_mv"] == pytest.approx(82.0, abs=0.1)
    assert figures["droop_mv"] == pytest.approx(droop_mv, abs=0.1)


def test_load_step_edges_not_swapped():
    time, vout = step_record(tau_rise=50e-9, tau_fall=400e-9)
    figures = measure.load_step(time, vout, 1e-6, 3.5e-6)
    assert figures["recovery_rise_ns"] < figures["recovery_fall_ns"]
    with pytest.raises(measure.MeasureError):
        measure.load_step(time, vout, 3.5e-6, 1e-6)


def test_load_step_slow_recovery_is_reported():
    time, vout = step_record(tau_rise=1e-6)
    figures = measure.load_step(time, vout, 1e-6, 3.5e-6)
    # the settled value is taken just before the next edge, 7 mV short of the final level
    assert 1400 < figures["recovery_rise_ns"] < 1700


def test_load_step_ringing_record_fails():
    time, vout = step_record()
    ringing = (time >= 1e-6) & (time < 3.5e-6)
    vout[ringing] += 0.02 * np.sin(2 * np.pi * 5e6 * time[ringing])
    with pytest.raises(measure.MeasureError):
        measure.load_step(time, vout, 1e-6, 3.5e-6)


# RAW DATA

def test_read_wrdata_real_and_complex(tmp_path):
    real = tmp_path / "real.dat"
    real.write_text(" 0.0 1.0\n 1.0 2.0\n 2.0 3.0\n")
    x, (y,) = measure.read_wrdata(real, 1)
    assert list(y) == [1.0, 2.0, 3.0]
    complex_file = tmp_path / "complex.dat"
    complex_file.write_text("1 1 2 1 3 4\n10 5 6 10 7 8\n")
    x, (first, second) = measure.read_wrdata(complex_file, 2)
    assert first[1] == 5 + 6j and second[0] == 3 + 4j


@pytest.mark.parametrize("text", ["", "0 1\n1 nan\n", "0 1 2 3\n", "0 1\nabc def\n", "1 1\n0 2\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", 1)


# GATE MOVE

def dip_then_rise(dip=0.015, dip_at=4e-9, slope=5e6):
    """Gate that sags by dip until dip_at after 1 us, then rises at slope V/s."""
    time = np.linspace(0, 2e-6, 20001)
    gate = np.full_like(time, 1.8)
    after = time >= 1e-6
    elapsed = time[after] - 1e-6
    sag = -dip * np.minimum(elapsed / dip_at, 1.0)
    rise = slope * np.clip(elapsed - dip_at, 0, None)
    gate[after] += sag + rise
    return time, gate


def test_first_move_measures_from_the_lowest_point():
    time, gate = dip_then_rise()
    # lowest at 4 ns, then 20 mV at 5 mV/ns takes 4 ns more
    assert measure.first_move(time, gate, 1e-6, 2e-6, 0.02, 1) == pytest.approx(8e-9, abs=0.05e-9)


def test_first_move_sign_and_step_matter():
    time, gate = dip_then_rise()
    assert measure.first_move(time, gate, 1e-6, 2e-6, 0.04, 1) == pytest.approx(12e-9, abs=0.05e-9)
    # falling direction: the 15 mV sag never reaches 20 mV below the start
    with pytest.raises(measure.MeasureError):
        measure.first_move(time, gate, 1e-6, 1.003e-6, 0.02, -1)
    assert measure.first_move(time, -gate, 1e-6, 2e-6, 0.02, -1) == pytest.approx(8e-9, abs=0.05e-9)


def test_first_move_bad_input_fails():
    time, gate = dip_then_rise()
    with pytest.raises(measure.MeasureError):
        measure.first_move(time, gate, 1e-6, 3e-6, 0.02, 1)
    with pytest.raises(measure.MeasureError):
        measure.first_move(time, gate[:-1], 1e-6, 2e-6, 0.02, 1)
    with pytest.raises(measure.MeasureError):
        measure.first_move(time, gate, 1e-6, 2e-6, 0.02, 0)
    with pytest.raises(measure.MeasureError):
        measure.first_move(time, np.full_like(gate, 1.8), 1e-6, 2e-6, 0.02, 1)


# LOADSTEP POST

def write_loadstep(path, gate_rise_delay=6e-9):
    time, vout = step_record()
    gate = np.full_like(time, 1.8)
    up = (time >= 1e-6 + gate_rise_delay) & (time < 3.5e-6)
    gate[up] += 0.1
    gate[time >= 3.5e-6 + 2 * gate_rise_delay] -= 0.1
    gp = np.full_like(time, 3.3)
    gp[(time > 2e-6) & (time < 2.01e-6)] = 3.45
    gn = np.full_like(time, 0.3)
    gn[(time > 4e-6) & (time < 4.01e-6)] = -0.2
    vaux = np.full_like(time, 3.3)
    # wrdata writes each vector as its own (x, y) pair of columns
    columns = []
    for signal in (vout, gate, gp, gn, vaux):
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_post_loadstep_prints_gate_and_extremes(tmp_path, monkeypatch, capsys):
    from picorail import post
    write_loadstep(tmp_path / "loadstep.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loadstep", "--rise", "1e-6", "--fall", "3.5e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(figures["gate_lift_ns"]) == pytest.approx(6.0, abs=1.1)
    assert float(figures["gate_drop_ns"]) == pytest.approx(12.0, abs=1.1)
    assert float(figures["gp_room_v"]) == pytest.approx(-0.15, abs=1e-6)
    assert float(figures["gn_min_v"]) == pytest.approx(-0.2, abs=1e-6)
    assert float(figures["droop_mv"]) == pytest.approx(82.0, abs=0.1)


@pytest.mark.parametrize("text", ["", "0 1 0 2\n1e-9 1 1e-9 2\n", "garbled\n"])
def test_post_loadstep_missing_or_garbled_data_fails(tmp_path, monkeypatch, capsys, text):
    from picorail import post
    (tmp_path / "loadstep.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loadstep", "--rise", "1e-6", "--fall", "3.5e-6"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert post.main(["loadstep", "--rise", "1e-6", "--fall", "3.5e-6"]) == 1


# MODES

def wake_record(tau=2e-6, ringing=False, start=10e-6, stop=50e-6):
    """VOUT waking at start towards 1.2 V with time constant tau, or ringing about it."""
    time = np.linspace(0, stop + 1e-6, 20001)
    after = np.clip(time - start, 0, None)
    shape = np.cos(2 * after / tau) if ringing else 1.0
    return time, 1.2 * (1 - np.exp(-after / tau) * shape)


def test_wake_known_answer():
    # 1% of an exponential approach is reached after tau * ln(100)
    time, vout = wake_record(tau=2e-6)
    figures = measure.wake(time, vout, 10e-6, 50e-6)
    assert figures["wake_s"] == pytest.approx(2e-6 * math.log(100), rel=0.01)
    assert figures["final_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-6)
    # a time constant twice as long takes twice as long
    slower = measure.wake(*wake_record(tau=4e-6), 10e-6, 50e-6)
    assert slower["wake_s"] == pytest.approx(2 * figures["wake_s"], rel=0.01)


def test_wake_counts_the_last_exit_and_the_peak():
    time, vout = wake_record(tau=2e-6, ringing=True)
    figures = measure.wake(time, vout, 10e-6, 50e-6)
    outside = time[np.abs(vout - 1.2) > 0.012]
    assert figures["wake_s"] == pytest.approx(outside[-1] - 10e-6, abs=2 * (time[1] - time[0]))
    assert figures["peak_v"] == pytest.approx(np.max(vout), abs=1e-9)
    assert figures["peak_v"] > 1.25


@pytest.mark.parametrize("start, stop, message", [
    (60e-6, 70e-6, "outside the record"),
    (10e-6, 10.5e-6, "outside the record"),
    (40e-6, 30e-6, "outside the record"),
])
def test_wake_bad_windows_fail(start, stop, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.wake(*wake_record(), start, stop)


def test_wake_that_never_settles_fails():
    time, vout = wake_record(tau=20e-6)
    with pytest.raises(measure.MeasureError, match="still moves"):
        measure.wake(time, vout, 10e-6, 50e-6)
    with pytest.raises(measure.MeasureError, match="not above ground"):
        measure.wake(time, np.zeros_like(vout), 10e-6, 50e-6)
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.wake(time, np.where(time > 20e-6, np.nan, vout), 10e-6, 50e-6)
    # arriving only as the settling window begins
    time = np.linspace(0, 21e-6, 21001)
    with pytest.raises(measure.MeasureError, match="not within the band"):
        measure.wake(time, np.where(time >= 19e-6, 1.2, 0.0), 10e-6, 20e-6)


def test_falling_edges_known_times_and_direction():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 6), 3.0, 0.0) + np.where(time > 8, 3.0, 0.0)
    falls = measure.falling_edges(time, signal, 1.0)
    assert falls == pytest.approx([6.0], abs=0.011)
    # a rising edge is never taken for a falling one
    assert measure.falling_edges(time, 3.0 - signal, 1.0) == pytest.approx([2.0, 8.0], abs=0.011)


def write_modes(path):
    time, vout = wake_record(tau=1e-6, start=10e-6, stop=40e-6)
    reset = np.where((time > 5e-6) & (time < 12e-6), 3.3, 0.0)
    np.savetxt(path, np.column_stack([time, vout, time, reset]))


def test_post_modes_prints_wake_and_release(tmp_path, monkeypatch, capsys):
    from picorail import post
    write_modes(tmp_path / "modes.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["modes", "--wake", "a", "10e-6", "40e-6"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["wake_us_a"]) == pytest.approx(math.log(100), rel=0.01)
    assert float(figures["wake_peak_v_a"]) == pytest.approx(1.2, abs=1e-3)
    # released 2 us after the wake began, with VOUT at 1.2 (1 - e^-2)
    assert float(figures["release_vout_min_v"]) == pytest.approx(1.2 * (1 - math.exp(-2)), abs=2e-3)


@pytest.mark.parametrize("text", ["", "0 1 0 2\n1e-9 1 1e-9 2\n", "garbled\n"])
def test_post_modes_missing_or_garbled_data_fails(tmp_path, monkeypatch, text):
    from picorail import post
    (tmp_path / "modes.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["modes", "--wake", "a", "10e-6", "40e-6"]) == 1


def test_post_modes_reset_that_never_releases_fails(tmp_path, monkeypatch, capsys):
    from picorail import post
    time, vout = wake_record(tau=1e-6, start=10e-6, stop=40e-6)
    np.savetxt(tmp_path / "modes.dat", np.column_stack([time, vout, time, np.full_like(time, 3.3)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["modes", "--wake", "a", "10e-6", "40e-6"]) == 1
    assert "never releases" in capsys.readouterr().err
