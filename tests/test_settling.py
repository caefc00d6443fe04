# ----------------------------------------------------------------------
# test_settling.py   Settling time, gain recovery and the worst step
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import write_table
from measure.settle import settle_times
from measure.settling import gain_recovery, settling_time
from measure.waves import MeasureError, read_table

TAU = 3e-9


def exponential(step, tau=TAU, start=10e-9, span=200e-9):
    time = np.linspace(0, span, 20001)
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_single_pole_settling_matches_theory():
    time, signal = exponential(0.4)
    expected = TAU * np.log(0.4 / 1e-3)
    assert settling_time(time, signal, 10e-9, 0.4, 1e-3) == pytest.approx(expected, rel=0.01)


def test_twice_the_time_constant_is_seen():
    time, signal = exponential(0.4, tau=2 * TAU)
    expected = 2 * TAU * np.log(0.4 / 1e-3)
    assert settling_time(time, signal, 10e-9, 0.4, 1e-3) == pytest.approx(expected, rel=0.01)


def test_negative_step_settles_alike():
    time, signal = exponential(-0.4)
    assert settling_time(time, signal, 10e-9, -0.4, 1e-3) == pytest.approx(TAU * np.log(400), rel=0.01)


def test_ringing_counts_the_last_exit():
    time = np.linspace(0, 100e-9, 10001)
    signal = 0.3 + 0.01 * np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 10e-9)
    last = settling_time(time, signal, 0.0, 0.3, 1e-3)
    assert 15e-9 < last < 25e-9


def test_unsettled_record_fails():
    time, signal = exponential(0.4, tau=100e-9)
    with pytest.raises(MeasureError, match="outside"):
        settling_time(time, signal, 10e-9, 0.4, 1e-3)


def test_gain_recovery_known_answer():
    times = np.arange(1, 21) * 100e-9
    gains = np.where(times < 0.6e-6, 3.0, 3.9)
    assert gain_recovery(times, gains, 0.0) == pytest.approx(0.6e-6)


def test_gain_recovery_without_end_fails():
    times = np.arange(1, 6) * 100e-9
    with pytest.raises(MeasureError):
        gain_recovery(times, np.array([3.0, 3.2, 3.4, 3.6, 3.9]), 0.0)


def clocked_record(first, second):
    """Two long amplifications, residues of opposite sign settling with tau first and second."""
    time = np.linspace(0, 800e-9, 80001)
    clock = np.where(((time > 50e-9) & (time < 350e-9)) | ((time > 450e-9) & (time < 750e-9)), 0.0, 1.8)
    amp = np.where(((time > 54e-9) & (time < 350e-9)) | ((time > 454e-9) & (time < 750e-9)), 1.8, 0.0)
    residue = np.zeros_like(time)
    for begin, end, value, tau in ((54e-9, 350e-9, 0.35, first), (454e-9, 750e-9, -0.35, second)):
        window = (time >= begin) & (time < end)
        residue[window] = value * (1 - np.exp(-(time[window] - begin) / tau))
    return {"time": time, "clk": clock, "amp": amp, "vres": residue}


@pytest.mark.parametrize("first, second", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_worst_step_is_found_in_either_order(first, second):
    found = settle_times(clocked_record(first, second), 1.8)
    worst = max(seconds for _, seconds in found)
    assert worst == pytest.approx(5e-9 * np.log(350), rel=0.02)
    assert sorted(np.sign([final for final, _ in found])) == [-1, 1]


def test_settle_table_without_amp_fails(tmp_path):
    record = clocked_record(3e-9, 3e-9)
    del record["amp"]
    write_table(tmp_path / "settle.dat", record)
    with pytest.raises(MeasureError, match="no column amp"):
        read_table(tmp_path / "settle.dat", ["clk", "amp", "vres"])
