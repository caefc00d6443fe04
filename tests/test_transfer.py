# ----------------------------------------------------------------------
# test_transfer.py   Code, fit and reconstruction of the stage transfer
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure.transfer import (LSB_10, amplifier_input, dither_sign, error_lsb,
                              fit_cubic, reconstruct, stage_code)
from measure.waves import MeasureError

VR = 0.5
THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) * VR / 8


def ideal_stage(vin, dither, gain=3.9, cubic=-0.8, offset=2e-3):
    therm = (vin[:, None] > THRESHOLDS[None, :]).astype(int)
    code = therm.sum(axis=1) - 3
    sign = np.where(dither, 1, -1)
    sign = np.where(therm[:, 0] == 0, 1, sign)
    sign = np.where(therm[:, 5] == 1, -1, sign)
    v = vin - code * VR / 4 + sign * VR / 16
    return therm, offset + gain * v + cubic * v**3


@pytest.fixture
def staircase():
    levels = np.linspace(-0.5, 0.5, 20)
    vin = np.repeat(levels, 2)
    dither = np.tile([1, 0], 20)
    return vin, dither


def test_code_counts_decisions():
    therm = np.array([[0, 0, 0, 0, 0, 0], [1, 1, 1, 0, 0, 0], [1, 1, 1, 1, 1, 1]])
    assert list(stage_code(therm)) == [-3, 0, 3]


def test_end_codes_force_dither_toward_centre():
    therm = np.array([[0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1], [1, 1, 1, 0, 0, 0], [1, 1, 1, 0, 0, 0]])
    dither = np.array([0, 1, 1, 0])
    assert list(dither_sign(therm, dither)) == [1, -1, 1, -1]


def test_amplifier_input_signs():
    assert amplifier_input(0.3, 2, -1) == pytest.approx(0.3 - 0.25 - 0.03125)
    assert amplifier_input(-0.3, -2, 1) == pytest.approx(-0.3 + 0.25 + 0.03125)


def test_known_stage_is_recovered(staircase):
    vin, dither = staircase
    therm, residue = ideal_stage(vin, dither)
    result = reconstruct(vin, therm, dither, residue)
    assert result["gain"] == pytest.approx(3.9, rel=1e-9)
    assert result["cubic"] == pytest.approx(-0.8, rel=1e-6)
    assert result["offset"] == pytest.approx(2e-3, rel=1e-6)
    assert error_lsb(result) < 1e-6


def test_gain_of_twice_the_value_is_reported(staircase):
    vin, dither = staircase
    therm, residue = ideal_stage(vin, dither, gain=1.95, cubic=0.0)
    result = reconstruct(vin, therm, dither, 2 * residue)
    assert result["gain"] == pytest.approx(3.9, rel=1e-9)


def test_swapped_dither_sign_is_an_error(staircase):
    vin, dither = staircase
    therm, residue = ideal_stage(vin, dither)
    result = reconstruct(vin, therm, 1 - dither, residue)
    assert error_lsb(result) > 5


def test_wrong_dac_pair_is_an_error(staircase):
    vin, dither = staircase
    therm, residue = ideal_stage(vin, dither)
    wrong = residue.copy()
    code = therm.sum(axis=1) - 3
    wrong[code == 1] += 3.9 * VR / 8
    assert error_lsb(reconstruct(vin, therm, dither, wrong)) > 10


def test_overranging_residue_is_clipped_into_an_error():
    vin = np.repeat(np.linspace(-0.5, 0.5, 20), 2)
    dither = np.tile([1, 0], 20)
    therm, residue = ideal_stage(vin, dither, gain=5.6, cubic=0.0)
    assert np.max(np.abs(residue)) > 0.5
    assert error_lsb(reconstruct(vin, therm, dither, residue)) > 1


def test_worst_error_is_the_largest_either_order():
    result = {"error": np.array([0.2, -3.0, 1.0]) * LSB_10}
    assert error_lsb(result) == pytest.approx(3.0)
    result = {"error": np.array([1.0, 3.0, -0.2]) * LSB_10}
    assert error_lsb(result) == pytest.approx(3.0)


def test_too_few_conversions_fail():
    with pytest.raises(MeasureError):
        fit_cubic(np.array([0.0, 0.1]), np.array([0.0, 0.39]))


def test_lengths_must_agree(staircase):
    vin, dither = staircase
    therm, residue = ideal_stage(vin, dither)
    with pytest.raises(MeasureError, match="length"):
        reconstruct(vin, therm, dither, residue[:-1])


def test_therm_must_have_six_columns():
    with pytest.raises(MeasureError, match="six"):
        stage_code(np.zeros((3, 5)))
