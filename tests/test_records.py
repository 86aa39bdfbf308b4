import json
import math

import numpy as np
import pytest

from picorail import records


def test_sigma_interval_of_five_samples():
    sigma, low, high = records.sigma_interval([1.0, 2.0, 3.0, 4.0, 5.0])
    assert sigma == pytest.approx(math.sqrt(2.5))
    # chi-square with 4 degrees of freedom: 0.484 and 11.143 at 2.5% and 97.5%
    assert low == pytest.approx(sigma * math.sqrt(4 / 11.1433), rel=1e-4)
    assert high == pytest.approx(sigma * math.sqrt(4 / 0.484419), rel=1e-4)
    with pytest.raises(records.RecordError):
        records.sigma_interval([1.0, 2.0])


def test_code_table_steps_and_order():
    vout = 1.2 * 456 / (396 - np.arange(32))
    steps, rising = records.code_table(vout)
    assert rising
    assert steps[15] == pytest.approx((vout[16] - vout[15]) / vout[16] * 100)
    vout[20] = vout[19] - 1e-4
    _, rising = records.code_table(vout)
    assert not rising
    with pytest.raises(records.RecordError):
        records.code_table(vout[:31])


def test_spot_reads_on_a_log_axis():
    frequency = np.array([10.0, 1000.0])
    assert records.spot(frequency, np.array([0.0, 20.0]), 100.0) == pytest.approx(10.0)
    with pytest.raises(records.RecordError):
        records.spot(frequency, np.array([0.0, 20.0]), 1e4)


def write_sample(folder, name, text):
    path = folder / name / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_sample_vouts_one_per_run(tmp_path):
    write_sample(tmp_path, "tt_sample_1", "error_pct = 0.1\nvout_code8_v = 1.17653\n")
    write_sample(tmp_path, "tt_sample_2", "vout_code8_v = 1.17303\n")
    assert sorted(records.sample_vouts(tmp_path)) == pytest.approx([1.17303, 1.17653])


def test_sample_vouts_missing_or_garbled_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no trim-bench runs"):
        records.sample_vouts(tmp_path)
    write_sample(tmp_path, "tt_sample_1", "trimbench: the transient stopped\n")
    with pytest.raises(records.RecordError, match="0 times"):
        records.sample_vouts(tmp_path)


def test_sample_vouts_not_a_number_fails(tmp_path):
    write_sample(tmp_path, "tt_sample_1", "vout_code8_v = nan-ish\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.sample_vouts(tmp_path)


def test_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(records.RecordError, match="cannot read"):
        records.load_record(tmp_path / "model.json")
    path = tmp_path / "model.json"
    path.write_text("{ not json")
    with pytest.raises(records.RecordError, match="not a model record"):
        records.load_record(path)
    path.write_text(json.dumps({"corner": "tt"}))
    with pytest.raises(records.RecordError, match="has no"):
        records.load_record(path)


def test_record_array_with_a_gap_fails():
    record = {"corner": "tt", "noise": {"frequency": [10.0, None]}}
    with pytest.raises(records.RecordError):
        records.array(record, "noise", "frequency")
    with pytest.raises(records.RecordError, match="noise.model_v2"):
        records.array(record, "noise", "model_v2")


def test_single_record_per_run(tmp_path):
    with pytest.raises(records.RecordError, match="0 model records"):
        records.single_record(tmp_path)
    for condition in ("tt_temp_-20.0", "tt_temp_110.0"):
        (tmp_path / "spec" / "model" / condition).mkdir(parents=True)
        (tmp_path / "spec" / "model" / condition / "model.json").write_text("{}")
    with pytest.raises(records.RecordError, match="2 model records"):
        records.single_record(tmp_path)


def test_frequency_text():
    assert [records.frequency_text(f) for f in (100.0, 1e3, 1e5, 1e6)] == ["100 Hz", "1 kHz", "100 kHz", "1 MHz"]
