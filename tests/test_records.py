# ==============================================================================
# test_records.py  Transient record reader and sampling
# ==============================================================================

import numpy as np
import pytest

from texalo.records import DataError, Record, hold_samples, write_wrdata


@pytest.fixture
def ramp(tmp_path):
    path = tmp_path / "ramp.txt"
    time = np.linspace(0.0, 1e-6, 11)
    write_wrdata(path, ["time", "v(hold1)", "v(hold2)"], [time, time * 1e6, 1.0 - time * 1e6])
    return path


def test_sample_interpolates(ramp):
    record = Record(ramp)
    assert record.sample("v(hold1)", [0.0, 0.25e-6, 1e-6]) == pytest.approx([0.0, 0.25, 1.0])
    assert hold_samples(record, "v(hold2)", 3, 0.1e-6, 0.2e-6, 0.05e-6) == pytest.approx(
        [0.85, 0.65, 0.45])


def test_instant_outside_refused(ramp):
    record = Record(ramp)
    with pytest.raises(DataError, match="outside the record"):
        record.sample("v(hold1)", [0.5e-6, 1.01e-6])
    with pytest.raises(DataError, match="outside the record"):
        record.sample("v(hold1)", [-1e-9])


def test_missing_column_refused(ramp):
    with pytest.raises(DataError, match="no column 'v\\(hold3\\)'"):
        Record(ramp).sample("v(hold3)", [0.0])


def test_truncated_record_refused(ramp):
    lines = ramp.read_text().splitlines()
    ramp.write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    with pytest.raises(DataError, match="1 fields, header has 3"):
        Record(ramp)


def test_cut_record_refused(ramp):
    ramp.write_text(ramp.read_text()[:-12])
    with pytest.raises(DataError, match="cut short"):
        Record(ramp)


def test_garbled_record_refused(ramp):
    ramp.write_text(ramp.read_text().replace("e-07", "e-0?", 1))
    with pytest.raises(DataError, match="garbled"):
        Record(ramp)


def test_missing_record_refused(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        Record(tmp_path / "absent.txt")


def test_dc_table_is_not_a_record(tmp_path):
    path = tmp_path / "dc.txt"
    write_wrdata(path, ["v-sweep", "v(out)"], [[0.0, 0.5, 1.0], [0.0, 1.0, 0.0]])
    with pytest.raises(DataError, match="not time"):
        Record(path)
