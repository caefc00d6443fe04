# ----------------------------------------------------------------------
# test_array_mismatch.py   Dither and DAC step errors of the array
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, write_table
from measure.array_mismatch import CONVERSIONS, HOLD_LEAD, samples, step_errors, worst
from measure.waves import MeasureError, read_table

BETA = 0.86
VR = 0.5
INPUTS = [0, 0.2, -0.2, 0, 0, 0, 0, 0, 0, 0, 0]
CODES = [0, 0, 0, 0, -3, -2, -1, 0, 1, 2, 3]
SIGNS = [1, 1, 1, -1, 1, 1, 1, 1, 1, 1, 1]


def conversions(dither_error=0.0, dac_errors=(0,) * 6, beta=BETA, offset=0.003):
    """Top-plate difference of each conversion for given step errors (fractions)."""
    steps = VR / 4 * (1 + np.asarray(dac_errors, float))
    levels = np.concatenate([[0.0], np.cumsum(steps)])
    levels -= levels[3]
    dither = VR / 16 * (1 + dither_error)
    held = [beta * (vin - levels[code + 3] + sign * dither) + offset
            for vin, code, sign in zip(INPUTS, CODES, SIGNS)]
    return np.array(held), np.array(INPUTS, float)


# ----------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------

def test_ideal_array_has_no_error():
    errors = step_errors(*conversions(), VR)
    assert errors["beta"] == pytest.approx(BETA, rel=1e-12)
    assert errors["dither"] == pytest.approx(0, abs=1e-9)
    assert errors["dac"] == pytest.approx([0] * 6, abs=1e-9)


@pytest.mark.parametrize("error", [0.003, -0.003])
def test_dither_error_keeps_its_size_and_sign(error):
    assert step_errors(*conversions(dither_error=error), VR)["dither"] == pytest.approx(100 * error, abs=1e-9)


def test_each_dac_step_is_found_where_it_is():
    dac = [0.001, -0.002, 0.0, 0.004, -0.001, 0.002]
    errors = step_errors(*conversions(dac_errors=dac), VR)
    assert errors["dac"] == pytest.approx([100 * e for e in dac], abs=1e-9)


def test_gain_divides_out():
    low = step_errors(*conversions(dither_error=0.002, beta=0.5), VR)
    high = step_errors(*conversions(dither_error=0.002, beta=0.95), VR)
    assert low["dither"] == pytest.approx(high["dither"], abs=1e-9)


def test_wrong_reference_shows_as_error():
    # a reference twice too large halves every step
    assert step_errors(*conversions(), 2 * VR)["dither"] == pytest.approx(-50, abs=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert worst([0.1, -0.3]) == -0.3
    assert worst([-0.3, 0.1]) == -0.3
    assert worst([0.3, -0.1]) == 0.3
    assert worst([-0.1, 0.3]) == 0.3


# ----------------------------------------------------------------------
# Record reading
# ----------------------------------------------------------------------

def clocked_record(path, held, vin, period=100e-9, vdd=1.8):
    count = len(held)
    time = np.arange(0, (count + 0.1) * period, 0.05e-9)
    within = np.mod(time, period)
    clock = np.where(within < period / 2, vdd, 0.0)
    index = np.minimum(np.floor(time / period).astype(int), count - 1)
    vtop = np.where(within < period / 2, 0.0, held[index])
    vtop = np.where(within < 2 * HOLD_LEAD, 9.0, vtop)
    write_table(path, {"time": time, "clk": clock, "vtop": vtop,
                       "vin": vin[index], "vr": np.full(time.size, VR)})


def test_record_round_trip(tmp_path):
    held, vin = conversions(dither_error=0.001)
    clocked_record(tmp_path / "array_mismatch.dat", held, vin)
    table = read_table(tmp_path / "array_mismatch.dat", ["clk", "vtop", "vin", "vr"])
    errors = step_errors(*samples(table, 1.8))
    assert errors["dither"] == pytest.approx(0.1, abs=1e-6)


def test_short_record_fails(tmp_path):
    held, vin = conversions()
    clocked_record(tmp_path / "array_mismatch.dat", held[:-1], vin[:-1])
    table = read_table(tmp_path / "array_mismatch.dat", ["clk", "vtop", "vin", "vr"])
    with pytest.raises(MeasureError, match="sampling edges"):
        samples(table, 1.8)


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "array_mismatch.dat", ["clk", "vtop", "vin", "vr"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column vr"):
        read_table(CASES / "array_mismatch_no_vr.dat", ["clk", "vtop", "vin", "vr"])


def test_flat_record_fails():
    with pytest.raises(MeasureError, match="gain"):
        step_errors(np.zeros(CONVERSIONS), np.array(INPUTS, float), VR)


def test_equal_inputs_fail():
    held, _ = conversions()
    with pytest.raises(MeasureError, match="not apart"):
        step_errors(held, np.zeros(CONVERSIONS), VR)


def test_bad_reference_fails():
    with pytest.raises(MeasureError, match="reference"):
        step_errors(*conversions(), 0.0)


def test_non_finite_sample_fails():
    held, vin = conversions()
    held[4] = np.inf
    with pytest.raises(MeasureError, match="finite"):
        step_errors(held, vin, VR)


def test_wrong_count_fails():
    held, vin = conversions()
    with pytest.raises(MeasureError, match="conversions"):
        step_errors(held[:-1], vin[:-1], VR)
