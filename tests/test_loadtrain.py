import numpy as np
import pytest

from picorail import measure, post

LIGHT = 1.200
HEAVY = 1.190
START = 11e-6
PERIOD = 1e-6
WIDTH = 0.5e-6
TRAIN = dict(light_window=(10e-6, 11e-6), heavy_window=(5e-6, 6e-6), start=START, period=PERIOD,
             width=WIDTH, count=10)


def train_record(droops, overshoots, tau=50e-9, stop=21.5e-6):
    """VOUT that dips by droops[k] after rising edge k and peaks by overshoots[k] after falling edge k.

    Each dip and peak is an alpha function that starts from the phase's own level at the edge and
    is at its extreme tau later, so an edge's window taken from the wrong edge reads 10 mV or less.
    """
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    vout = np.full_like(time, LIGHT)
    vout[(time >= 1e-6) & (time < 6e-6)] = HEAVY

    def bump(start, chosen):
        late = (time[chosen] - start) / tau
        return late * np.exp(1 - late)

    for index, (droop, overshoot) in enumerate(zip(droops, overshoots)):
        rise = START + index * PERIOD
        fall = rise + WIDTH
        high = (time >= rise) & (time < fall)
        vout[high] = HEAVY - (droop - (LIGHT - HEAVY)) * bump(rise, high)
        low = (time >= fall) & (time < rise + PERIOD)
        vout[low] = LIGHT + (overshoot - (LIGHT - HEAVY)) * bump(fall, low)
    return time, vout


# KNOWN ANSWERS

def test_load_train_known_answer():
    time, vout = train_record([0.080] * 10, [0.060] * 10)
    figures = measure.load_train(time, vout, **TRAIN)
    assert figures["train_droop_mv"] == pytest.approx(80.0, abs=0.1)
    assert figures["train_overshoot_mv"] == pytest.approx(60.0, abs=0.1)


def test_load_train_references_are_not_swapped():
    # VOUT sits at the heavy level while the load is high and at the light level while it is low,
    # so a swapped reference reads 0 mV for both.
    time, vout = train_record([0.010] * 10, [0.010] * 10)
    figures = measure.load_train(time, vout, **TRAIN)
    assert figures["train_droop_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["train_overshoot_mv"] == pytest.approx(10.0, abs=0.1)


def test_load_train_edges_not_swapped():
    time, vout = train_record([0.120] * 10, [0.030] * 10)
    figures = measure.load_train(time, vout, **TRAIN)
    assert figures["train_droop_mv"] == pytest.approx(120.0, abs=0.1)
    assert figures["train_overshoot_mv"] == pytest.approx(30.0, abs=0.1)


# WORST EDGE

@pytest.mark.parametrize("order", [1, -1])
def test_load_train_picks_worst_edge_in_either_order(order):
    droops = list(np.linspace(0.060, 0.105, 10))[::order]
    overshoots = list(np.linspace(0.040, 0.085, 10))[::-order]
    time, vout = train_record(droops, overshoots)
    figures = measure.load_train(time, vout, **TRAIN)
    assert figures["train_droop_mv"] == pytest.approx(105.0, abs=0.1)
    assert figures["train_overshoot_mv"] == pytest.approx(85.0, abs=0.1)
    assert figures["train_droop_edge"] == (10 if order == 1 else 1)
    assert figures["train_overshoot_edge"] == (1 if order == 1 else 10)


def test_load_train_worst_in_the_middle():
    droops = [0.050] * 10
    droops[4] = 0.090
    overshoots = [0.050] * 10
    overshoots[6] = 0.070
    time, vout = train_record(droops, overshoots)
    figures = measure.load_train(time, vout, **TRAIN)
    assert figures["train_droop_edge"] == 5 and figures["train_overshoot_edge"] == 7
    assert figures["train_droop_mv"] == pytest.approx(90.0, abs=0.1)
    assert figures["train_overshoot_mv"] == pytest.approx(70.0, abs=0.1)


# BAD RECORDS

def test_load_train_short_record_fails():
    time, vout = train_record([0.080] * 10, [0.060] * 10, stop=20.8e-6)
    with pytest.raises(measure.MeasureError):
        measure.load_train(time, vout, **TRAIN)


def test_load_train_ringing_reference_fails():
    time, vout = train_record([0.080] * 10, [0.060] * 10)
    window = (time >= 10e-6) & (time <= 11e-6)
    vout[window] += 0.02 * np.sin(2 * np.pi * 5e6 * time[window])
    with pytest.raises(measure.MeasureError):
        measure.load_train(time, vout, **TRAIN)


def test_load_train_reference_inside_train_fails():
    time, vout = train_record([0.080] * 10, [0.060] * 10)
    with pytest.raises(measure.MeasureError):
        measure.load_train(time, vout, **{**TRAIN, "light_window": (12e-6, 13e-6)})


@pytest.mark.parametrize("change", [{"width": 1e-6}, {"width": 0.0}, {"count": 0}])
def test_load_train_bad_timing_fails(change):
    time, vout = train_record([0.080] * 10, [0.060] * 10)
    with pytest.raises(measure.MeasureError):
        measure.load_train(time, vout, **{**TRAIN, **change})


def test_load_train_garbled_arrays_fail():
    time, vout = train_record([0.080] * 10, [0.060] * 10)
    with pytest.raises(measure.MeasureError):
        measure.load_train(time, vout[:-5], **TRAIN)
    vout[15000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.load_train(time, vout, **TRAIN)


# POST-PROCESSING

ARGS = ["loadtrain", "--light", "10e-6", "11e-6", "--heavy", "5e-6", "6e-6", "--start", "11e-6",
        "--period", "1e-6", "--width", "0.5e-6", "--count", "10"]


def test_post_loadtrain_prints_figures(tmp_path, monkeypatch, capsys):
    time, vout = train_record([0.070] * 9 + [0.095], [0.050] * 10)
    # the reset line stands at 3.3 V for 40 ns in the middle of the train
    reset = np.where((time >= 15e-6) & (time < 15.04e-6), 3.3, 0.0)
    np.savetxt(tmp_path / "loadtrain.dat", np.column_stack([time, vout, time, reset]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(ARGS) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["train_droop_mv"]) == pytest.approx(95.0, abs=0.1)
    assert float(lines["train_overshoot_mv"]) == pytest.approx(50.0, abs=0.1)
    assert lines["train_droop_edge"] == "10"
    step_ns = 1e9 * (time[1] - time[0])
    assert float(lines["reset_asserted_ns"]) == pytest.approx(40.0, abs=2 * step_ns)


def test_time_above_known_answers():
    time = np.linspace(0, 10, 11)
    ramp = time.copy()
    # a ramp from 0 to 10 stands above 4 for 6 and above 9.5 for 0.5
    assert measure.time_above(time, ramp, 4.0) == pytest.approx(6.0)
    assert measure.time_above(time, ramp, 9.5) == pytest.approx(0.5)
    # falling, it stands above 4 for its first 6
    assert measure.time_above(time, 10 - ramp, 4.0) == pytest.approx(6.0)
    assert measure.time_above(time, np.zeros(11), 1.0) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.time_above(time, ramp[:-1], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.time_above(time, np.where(time > 5, np.nan, ramp), 1.0)


@pytest.mark.parametrize("text", [None, "", "0 1.2\n1e-6 abc\n"])
def test_post_loadtrain_missing_or_garbled_data_fails(tmp_path, monkeypatch, capsys, text):
    if text is not None:
        (tmp_path / "loadtrain.dat").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(ARGS) == 1
    assert capsys.readouterr().out == ""
