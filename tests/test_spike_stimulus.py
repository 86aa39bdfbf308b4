import importlib.util
from pathlib import Path

import numpy as np
import pytest

from picorail import measure

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "spike_stimulus.py"
spec = importlib.util.spec_from_file_location("spike_stimulus", SCRIPT)
spike_stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spike_stimulus)


def record(rise_dip=0.1, fall_bump=0.05):
    """VOUT at 1.2 V with a dip 20 ns after the rising edge and a bump 50 ns after the falling one."""
    time = np.linspace(0, 6e-6, 60001)
    vout = np.full_like(time, 1.2)
    vout -= rise_dip * np.exp(-((time - 1.02e-6) / 5e-9) ** 2)
    vout += fall_bump * np.exp(-((time - 3.55e-6) / 20e-9) ** 2)
    return time, vout


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


def test_stimulus_replays_each_edge_at_its_bench_time():
    points = spike_stimulus.stimulus_points(*record())
    assert level_at(points, 4.02e-6) == pytest.approx(1.1, abs=1e-3)
    assert level_at(points, 14.05e-6) == pytest.approx(1.25, abs=1e-3)
    assert level_at(points, 10e-6) == pytest.approx(1.2, abs=1e-9)
    assert level_at(points, 20e-6) == pytest.approx(1.2, abs=1e-9)


def test_stimulus_edges_are_not_swapped():
    points = spike_stimulus.stimulus_points(*record(rise_dip=0.02, fall_bump=0.08))
    assert level_at(points, 4.02e-6) == pytest.approx(1.18, abs=1e-3)
    assert level_at(points, 14.05e-6) == pytest.approx(1.28, abs=1e-3)
    times = [t for t, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_stimulus_is_a_change_on_1v2_whatever_vout_rests_at():
    time, vout = record()
    points = spike_stimulus.stimulus_points(time, vout + 0.03)
    assert level_at(points, 4.02e-6) == pytest.approx(1.1, abs=1e-3)


def test_short_or_mismatched_record_fails():
    time, vout = record()
    with pytest.raises(measure.MeasureError):
        spike_stimulus.stimulus_points(time[time < 3.8e-6], vout[time < 3.8e-6])
    with pytest.raises(measure.MeasureError):
        spike_stimulus.stimulus_points(time, vout[:-1])


def test_main_writes_a_source_and_fails_on_bad_files(tmp_path, capsys):
    time, vout = record()
    good = tmp_path / "loadstep.dat"
    np.savetxt(good, np.column_stack([time, vout]))
    assert spike_stimulus.main([str(good), "--run", "a test record"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("* written by benches/spike_stimulus.py from a test record\nVsense sense_src 0")
    assert text.rstrip().endswith("+ )")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1.2\nnot numbers\n")
    assert spike_stimulus.main([str(garbled), "--run", "x"]) == 1
    assert spike_stimulus.main([str(tmp_path / "absent.dat"), "--run", "x"]) == 1
