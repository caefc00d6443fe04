# ----------------------------------------------------------------------
# test_noise.py   Noise integration and input referral
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from measure.noise import input_referred, integrated_rms, read_scalars
from measure.waves import MeasureError

BOLTZMANN = 1.380649e-23


def test_white_noise_over_a_band():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    assert integrated_rms(frequency, density) == pytest.approx(10e-9 * 1e3, rel=1e-9)


def test_rc_filter_gives_kt_over_c():
    resistance, capacitance, kelvin = 2e3, 1e-12, 300.0
    frequency = np.logspace(0, 13, 4000)
    density = np.sqrt(4 * BOLTZMANN * kelvin * resistance) / np.sqrt(
        1 + (2 * np.pi * frequency * resistance * capacitance) ** 2)
    expected = np.sqrt(BOLTZMANN * kelvin / capacitance)
    assert integrated_rms(frequency, density) == pytest.approx(expected, rel=0.01)


def test_four_times_the_capacitance_halves_the_noise():
    frequency = np.logspace(0, 13, 4000)
    def rms(capacitance):
        density = np.sqrt(4 * BOLTZMANN * 300 * 1e3) / np.sqrt(1 + (2 * np.pi * frequency * 1e3 * capacitance) ** 2)
        return integrated_rms(frequency, density)
    assert rms(1e-12) / rms(4e-12) == pytest.approx(2.0, rel=0.01)


def test_referral_divides_by_gain_and_beta():
    assert input_referred(60e-6, 80e-6 * 4.4 * 0.88, 4.4, 0.88) == pytest.approx(100e-6)
    assert input_referred(0.0, 88e-6, 4.4, 0.5) == pytest.approx(40e-6)
    assert input_referred(30e-6, 0.0, 4.4, 0.5) == pytest.approx(30e-6)


def test_referral_rejects_bad_gain_and_beta():
    with pytest.raises(MeasureError):
        input_referred(1e-6, 1e-6, 0.0, 0.9)
    with pytest.raises(MeasureError):
        input_referred(1e-6, 1e-6, 4.0, 1.2)


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        integrated_rms(np.array([2.0, 1.0]), np.array([1e-9, 1e-9]))


def test_scalars_read_and_garbled(tmp_path):
    (tmp_path / "s.txt").write_text("beta 0.88 gain 4.4\ntop_offset 0.001\n")
    assert read_scalars(tmp_path / "s.txt") == {"beta": 0.88, "gain": 4.4, "top_offset": 0.001}
    with pytest.raises(MeasureError, match="not a number"):
        read_scalars(CASES / "noise_scalars_garbled.txt")
    with pytest.raises(MeasureError, match="no such file"):
        read_scalars(tmp_path / "absent.txt")
