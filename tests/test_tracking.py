# ----------------------------------------------------------------------
# test_tracking.py   Harmonic fit of the held tone
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, write_table
from measure.tracking import HOLD_LEAD, harmonic_fit, hd3_dbc, held_samples
from measure.waves import MeasureError, read_table

BIN = 15
COUNT = 32


def tone(amplitude=0.4, third=0.0, second=0.0, delay=0.37, offset=0.02):
    phase = 2 * np.pi * BIN * (np.arange(COUNT) + delay) / COUNT
    return (offset + amplitude * np.sin(phase) + second * np.cos(2 * phase + 0.4)
            + third * np.sin(3 * phase + 1.1))


def cubic(c3, amplitude=0.4, delay=0.37):
    x = amplitude * np.sin(2 * np.pi * BIN * (np.arange(COUNT) + delay) / COUNT)
    return x + c3 * x ** 3


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_known_third_harmonic():
    value, amplitudes = hd3_dbc(tone(third=0.4 * 10 ** (-70 / 20)), BIN)
    assert value == pytest.approx(-70, abs=0.01)
    assert amplitudes[0] == pytest.approx(0.4, rel=1e-9)


def test_twice_the_harmonic_reads_6_db_higher():
    value, _ = hd3_dbc(tone(third=2 * 0.4 * 10 ** (-70 / 20)), BIN)
    assert value == pytest.approx(-70 + 20 * np.log10(2), abs=0.01)


def test_delay_is_removed():
    early, _ = hd3_dbc(tone(third=1e-4, delay=0.0), BIN)
    late, _ = hd3_dbc(tone(third=1e-4, delay=0.8), BIN)
    assert early == pytest.approx(late, abs=1e-6)


def test_second_harmonic_does_not_leak_into_the_third():
    value, amplitudes = hd3_dbc(tone(third=1e-4, second=1e-2), BIN)
    assert amplitudes[1] == pytest.approx(1e-2, rel=1e-6)
    assert value == pytest.approx(20 * np.log10(1e-4 / 0.4), abs=0.01)


@pytest.mark.parametrize("c3", [-0.5, 0.5])
def test_cubic_of_either_sign_matches_theory(c3):
    amplitude = 0.4
    fundamental = amplitude + 0.75 * c3 * amplitude ** 3
    third = 0.25 * abs(c3) * amplitude ** 3
    value, amplitudes = hd3_dbc(cubic(c3, amplitude), BIN)
    assert amplitudes[0] == pytest.approx(fundamental, rel=1e-9)
    assert value == pytest.approx(20 * np.log10(third / fundamental), abs=1e-6)


def test_inverted_tone_gives_the_same_figure():
    held = tone(third=1e-3)
    assert hd3_dbc(-held, BIN)[0] == pytest.approx(hd3_dbc(held, BIN)[0], abs=1e-9)


# ----------------------------------------------------------------------
# Record reading
# ----------------------------------------------------------------------

def clocked_record(path, held, warmup=2, period=100e-9, vdd=1.8):
    """Clock high for the first half of each period; vtop steps to the held value at mid-track."""
    count = len(held) + warmup
    time = np.arange(0, (count + 0.1) * period, 0.05e-9)
    within = np.mod(time, period)
    clock = np.where(within < period / 2, vdd, 0.0)
    index = np.minimum(np.floor(time / period).astype(int) - warmup, len(held) - 1)
    values = np.where(index >= 0, np.asarray(held)[np.maximum(index, 0)], 0.0)
    # held only while the clock is low, and wrong right after the rising edge, so a
    # read at the wrong edge or on the wrong side of the right one fails
    values = np.where(within < period / 2, 0.0, values)
    values = np.where(within < 2 * HOLD_LEAD, -9.0, values)
    write_table(path, {"time": time, "clk": clock, "vtop": values})


def test_held_samples_are_read_before_each_rising_edge(tmp_path):
    held = tone(third=1e-3)
    clocked_record(tmp_path / "tracking.dat", held)
    table = read_table(tmp_path / "tracking.dat", ["clk", "vtop"])
    assert held_samples(table, 1.8) == pytest.approx(held, abs=1e-9)


def test_wrong_number_of_conversions_fails(tmp_path):
    clocked_record(tmp_path / "tracking.dat", tone()[:-1])
    table = read_table(tmp_path / "tracking.dat", ["clk", "vtop"])
    with pytest.raises(MeasureError, match="conversions"):
        held_samples(table, 1.8)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "tracking.dat", ["clk", "vtop"])


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "tracking_garbled.dat", ["clk", "vtop"])


def test_folding_harmonics_fail():
    with pytest.raises(MeasureError, match="fold"):
        harmonic_fit(tone(), 16)


def test_non_finite_sample_fails():
    held = tone()
    held[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        hd3_dbc(held, BIN)


def test_flat_record_fails():
    with pytest.raises(MeasureError, match="fundamental"):
        hd3_dbc(np.zeros(COUNT), BIN)
