# ----------------------------------------------------------------------
# test_waves.py   Table reading, crossings and sampling
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, write_table
from measure.waves import MeasureError, crossings, read_table, sample, supply


def test_reads_named_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "t.dat", {"time": time, "a": 2 * time, "b": -time})
    table = read_table(tmp_path / "t.dat", ["b"])
    assert list(table) == ["time", "b"]
    assert table["b"][-1] == pytest.approx(-1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.dat", ["a"])


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "t.dat", {"time": np.arange(3.0), "a": np.arange(3.0)})
    with pytest.raises(MeasureError, match="no column vres"):
        read_table(tmp_path / "t.dat", ["vres"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "garbled.dat", ["vres"])


def test_short_row_fails():
    with pytest.raises(MeasureError, match="fields"):
        read_table(CASES / "short_row.dat", ["vres"])


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 4, 401)
    square = np.where((time % 2) < 1, 1.0, 0.0)
    rising = crossings(time, square, 0.5, +1)
    falling = crossings(time, square, 0.5, -1)
    assert rising == pytest.approx([1.995, 3.995], abs=1e-9)
    assert falling == pytest.approx([0.995, 2.995], abs=1e-9)


def test_crossing_interpolates():
    time = np.array([0.0, 1.0])
    assert crossings(time, np.array([0.0, 2.0]), 0.5, +1)[0] == pytest.approx(0.25)


def test_sampling_outside_record_fails():
    time = np.linspace(0, 1, 5)
    assert sample(time, 3 * time, [0.5])[0] == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        sample(time, time, [1.5])


@pytest.mark.parametrize("text", [None, "", "1.8V", "nan", "inf", "-1.8"])
def test_supply_must_be_a_positive_number(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        supply()


def test_supply_reads_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    assert supply() == pytest.approx(1.7)
