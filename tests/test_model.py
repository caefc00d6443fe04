# ----------------------------------------------------------------------
# test_model.py   Model bench fits, spectrum and residue comparison
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from measure import divider, probe
from measure.model import (CHECK_POINTS, FIT_POINTS, GAIN_CODES, PAIR, array_units, code_ratios,
                           dither_sigma_pct, fit_transfer, model_parameters, pair_gain, read_columns,
                           residue_error_pct, simulate, sndr_db, tracking_coefficients, trim_history,
                           write_params)
from measure.waves import MeasureError

VREF = 0.5


def stage(points, offset=0.004, gain=3.9, cubic=-11.0, dac=1.0, dither=1.0):
    vin = np.array([point[0] for point in points])
    code = np.array([point[1] for point in points])
    sign = np.array([point[2] for point in points])
    v = vin - code * dac * VREF / 4 + sign * dither * VREF / 16
    return vin, code, sign, offset + gain * v + cubic * v**3


# ----------------------------------------------------------------------
# Transfer fit
# ----------------------------------------------------------------------

def test_fit_returns_a_known_stage():
    fit = fit_transfer(*stage(FIT_POINTS))
    assert fit["offset"] == pytest.approx(0.004, abs=1e-9)
    assert fit["gain"] == pytest.approx(3.9, rel=1e-9)
    assert fit["cubic"] == pytest.approx(-11.0, rel=1e-6)


def test_a_stage_without_its_dither_misses_the_check_conversions():
    fit = fit_transfer(*stage(FIT_POINTS, dither=0.0))
    vin, code, sign, residue = stage(CHECK_POINTS, dither=0.0)
    v = vin - code * VREF / 4 + sign * VREF / 16
    predicted = fit["offset"] + fit["gain"] * v + fit["cubic"] * v**3
    assert residue_error_pct(predicted, residue) > 1.0


def test_a_stage_with_a_long_dac_step_misses_the_check_conversions():
    fit = fit_transfer(*stage(FIT_POINTS, dac=1.01))
    vin, code, sign, residue = stage(CHECK_POINTS, dac=1.01)
    v = vin - code * VREF / 4 + sign * VREF / 16
    predicted = fit["offset"] + fit["gain"] * v + fit["cubic"] * v**3
    assert residue_error_pct(predicted, residue) > 0.25


def test_a_stage_with_its_design_steps_meets_the_check_conversions():
    fit = fit_transfer(*stage(FIT_POINTS))
    vin, code, sign, residue = stage(CHECK_POINTS)
    v = vin - code * VREF / 4 + sign * VREF / 16
    predicted = fit["offset"] + fit["gain"] * v + fit["cubic"] * v**3
    assert residue_error_pct(predicted, residue) < 1e-6


def test_fit_needs_enough_conversions():
    with pytest.raises(MeasureError):
        fit_transfer(*stage(FIT_POINTS[:3]))


def test_fit_rejects_unequal_lengths():
    vin, code, sign, residue = stage(FIT_POINTS)
    with pytest.raises(MeasureError):
        fit_transfer(vin, code, sign, residue[:-1])


def test_check_points_lie_outside_the_fit():
    assert not set(CHECK_POINTS) & set(FIT_POINTS)


def test_check_points_take_both_dither_signs_at_three_inner_codes():
    signs = {}
    for vin, code, sign in CHECK_POINTS:
        assert code == int(np.clip(np.floor((vin + 0.3125) / 0.125) - 2, -3, 3))
        signs.setdefault(code, set()).add(sign)
    assert sum(1 for code, found in signs.items() if abs(code) < 3 and found == {-1, 1}) >= 3


# ----------------------------------------------------------------------
# Gain at each TRIM code
# ----------------------------------------------------------------------

def pair(gain=3.9, cubic=-11.0, offset=0.004, points=FIT_POINTS[:PAIR]):
    vin, code, sign, residue = stage(points, offset=offset, gain=gain, cubic=cubic)
    return vin, code, sign, residue


def test_pair_gain_known_answer():
    # +/-11.25 mV on the amplifier input, where the cubic takes c3 v^2 off the gain
    assert pair_gain(*pair()) == pytest.approx(3.9 - 11.0 * 0.01125**2, rel=1e-9)
    assert pair_gain(*pair(gain=1.95, cubic=0.0)) == pytest.approx(1.95, rel=1e-9)


def test_pair_gain_ignores_the_offset():
    assert pair_gain(*pair(offset=0.02)) == pytest.approx(pair_gain(*pair(offset=-0.02)), rel=1e-12)


def test_pair_gain_needs_no_dither_step():
    assert pair_gain(*stage(FIT_POINTS[:PAIR], dither=0.0, cubic=0.0)) == pytest.approx(3.9, rel=1e-9)


def test_pair_gain_sees_a_flipped_dither_sign():
    vin, code, sign, residue = pair()
    with pytest.raises(MeasureError):
        pair_gain(vin, code, sign * np.array([-1, 1]), residue)
    assert pair_gain(vin, code, sign * np.array([1, -1]), residue) < 1.1


def test_pair_gain_needs_two_conversions():
    vin, code, sign, residue = stage(FIT_POINTS[:3])
    with pytest.raises(MeasureError):
        pair_gain(vin, code, sign, residue)


def test_pair_gain_needs_distinct_inputs():
    with pytest.raises(MeasureError):
        pair_gain([0.0, 0.0], [0, 0], [1, 1], [0.1, 0.1])


def test_gain_codes_are_the_ends_the_power_on_code_and_the_middle():
    assert GAIN_CODES == sorted({0, probe.RESET_CODE, probe.MID_CODE, 31})


def divider_targets():
    return 0.2275 * divider.ratios()


def test_code_ratios_keep_the_measured_gains():
    gains = {0: 2.60, probe.RESET_CODE: 3.20, 16: 3.90, 31: 5.00}
    ratios = code_ratios(gains, divider_targets())
    for code, gain in gains.items():
        assert ratios[code] == pytest.approx(gain / 3.90, rel=1e-12)


def test_code_ratios_run_linearly_in_the_target_between_measured_codes():
    targets = divider_targets()
    targets[20:] *= 1.01
    gains = {0: 2.60, 7: 3.20, 16: 3.90, 31: 5.00}
    ratios = code_ratios(gains, targets)
    share = (targets[3] - targets[0]) / (targets[7] - targets[0])
    assert ratios[3] == pytest.approx((2.60 + share * 0.60) / 3.90, rel=1e-12)
    share = (targets[20] - targets[16]) / (targets[31] - targets[16])
    assert ratios[20] == pytest.approx((3.90 + share * 1.10) / 3.90, rel=1e-12)


def test_code_ratios_follow_a_divider_stage_exactly():
    targets = divider_targets()
    gains = {code: 3.9 * targets[code] / targets[16] for code in (0, 7, 16, 31)}
    assert code_ratios(gains, targets) == pytest.approx(targets / targets[16], rel=1e-12)


@pytest.mark.parametrize("missing", [0, 16, 31])
def test_code_ratios_need_the_ends_and_the_middle(missing):
    gains = {0: 2.6, 7: 3.2, 16: 3.9, 31: 5.0}
    del gains[missing]
    with pytest.raises(MeasureError):
        code_ratios(gains, divider_targets())


def test_code_ratios_reject_a_garbled_target_table():
    gains = {0: 2.6, 7: 3.2, 16: 3.9, 31: 5.0}
    with pytest.raises(MeasureError):
        code_ratios(gains, divider_targets()[:-1])
    with pytest.raises(MeasureError):
        code_ratios(gains, divider_targets()[::-1])


def test_code_ratios_reject_a_bad_gain():
    with pytest.raises(MeasureError):
        code_ratios({0: 2.6, 7: -3.2, 16: 3.9, 31: 5.0}, divider_targets())


# ----------------------------------------------------------------------
# TRIM in the tone run
# ----------------------------------------------------------------------

def test_trim_history_gives_the_last_move_and_the_final_code():
    trace = [[0, 1, 1, 7], [1024, 1, 1, 7], [41007, 1, 1, 8], [41024, 1, 1, 9], [270534, 1, 1, 10],
             [271360, 1, 1, 10]]
    assert trim_history(trace, 7) == (270534, 10)


def test_trim_history_without_a_move():
    assert trim_history([[0, 1, 1, 16], [1024, 1, 1, 16]], 16) == (0, 16)


def test_trim_history_needs_the_power_on_code_first():
    with pytest.raises(MeasureError, match="power-on"):
        trim_history([[0, 1, 1, 16], [1024, 1, 1, 16]], 7)


def test_trim_history_rejects_a_garbled_trace():
    with pytest.raises(MeasureError):
        trim_history([[0, 1, 7], [1024, 1, 7]], 7)
    with pytest.raises(MeasureError):
        trim_history([[1024, 1, 1, 7], [0, 1, 1, 7]], 7)


def test_top_plate_form_gives_back_the_input_referred_terms():
    params = model_parameters({"offset": 0.0, "gain": 3.9, "cubic": -11.0}, beta=0.86)
    v = 0.1
    top = params["beta"] * v
    residue = params["gain_mid"] * (top + params["cubic"] * top**3)
    assert residue == pytest.approx(3.9 * v - 11.0 * v**3, rel=1e-12)


def test_top_plate_form_rejects_a_bad_beta():
    with pytest.raises(MeasureError):
        model_parameters({"offset": 0.0, "gain": 3.9, "cubic": 0.0}, 1.3)


# ----------------------------------------------------------------------
# Tracking term
# ----------------------------------------------------------------------

def held_tone(a3, b3, amplitude=0.4456, delay=0.3, count=32, cycles=15):
    psi = 2 * np.pi * cycles * (np.arange(count) + delay) / count
    x = amplitude * np.sin(psi)
    rate_over_omega = amplitude * np.cos(psi)
    return 0.7 * (x + a3 * x**3 + b3 * x**2 * rate_over_omega)


@pytest.mark.parametrize("a3, b3", [(0.05, 0.0), (0.0, 0.05), (-0.02, 0.03), (0.03, -0.02)])
def test_tracking_coefficients_known_answer(a3, b3):
    found = tracking_coefficients(held_tone(a3, b3), 15, 0.4456)
    # the fundamental grows by 3/4 a3 A^2 and 1/4 b3 A^2 in quadrature, a small bias
    assert found[0] == pytest.approx(a3, abs=2e-3)
    assert found[1] == pytest.approx(b3, abs=2e-3)


def test_tracking_coefficients_ignore_the_delay():
    early = tracking_coefficients(held_tone(0.05, 0.02, delay=0.0), 15, 0.4456)
    late = tracking_coefficients(held_tone(0.05, 0.02, delay=0.9), 15, 0.4456)
    assert early == pytest.approx(late, abs=1e-9)


# ----------------------------------------------------------------------
# Dither-step mismatch
# ----------------------------------------------------------------------

def test_dither_sigma_of_a_5_by_5_unit():
    assert dither_sigma_pct(25.0, 17) == pytest.approx(0.094 * np.sqrt(16 / 17 / 2), rel=1e-9)


def test_dither_sigma_falls_with_area():
    assert dither_sigma_pct(100.0) == pytest.approx(dither_sigma_pct(25.0) / 2, rel=1e-9)


def test_array_units_from_a_netlist():
    area, units = array_units((CASES / "sample_array_units.spice").read_text())
    assert area == pytest.approx(25.0)
    assert units == 3


def test_array_units_need_the_dither_unit():
    with pytest.raises(MeasureError):
        array_units(".subckt sample_array a b\nXC1 TOPN bahi sky130_fd_pr__cap_mim_m3_1 w=5 l=5\n.ends\n")


# ----------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------

COUNT = 2**12
BIN = 2003


def sine(amplitude=0.5 * 10 ** (-1 / 20), phase=0.3):
    return amplitude * np.sin(2 * np.pi * BIN * np.arange(COUNT) / COUNT + phase)


def test_sndr_of_an_ideal_12_bit_quantiser():
    codes = np.round(sine() * 4096)
    assert sndr_db(codes, BIN) == pytest.approx(6.02 * 12 + 1.76 - 1, abs=0.4)


def test_sndr_of_a_known_noise():
    noise = np.random.default_rng(7).normal(0, 0.5 * 10 ** (-1 / 20) / np.sqrt(2) / 10 ** (40 / 20), COUNT)
    assert sndr_db(sine() + noise, BIN) == pytest.approx(40, abs=0.2)


def test_sndr_counts_distortion():
    clean = sine()
    distorted = clean + 0.01 * 10 ** (-1 / 20) * np.sin(3 * 2 * np.pi * BIN * np.arange(COUNT) / COUNT)
    assert sndr_db(distorted, BIN) == pytest.approx(20 * np.log10(0.5 / 0.01), abs=0.1)


def test_sndr_rejects_a_bin_outside_the_record():
    with pytest.raises(MeasureError):
        sndr_db(sine(), COUNT)


def test_sndr_rejects_a_missing_tone():
    with pytest.raises(MeasureError):
        sndr_db(np.zeros(COUNT), BIN)


# ----------------------------------------------------------------------
# Residue comparison and records
# ----------------------------------------------------------------------

def test_residue_error_in_percent_of_full_scale():
    assert residue_error_pct([0.1, 0.2], [0.1, 0.2025]) == pytest.approx(0.25, rel=1e-9)


def test_residue_error_takes_the_worst_of_either_sign():
    assert residue_error_pct([0.1, 0.2], [0.103, 0.199]) == pytest.approx(0.3, rel=1e-9)
    assert residue_error_pct([0.103, 0.199], [0.1, 0.2]) == pytest.approx(0.3, rel=1e-9)


def test_residue_error_needs_equal_counts():
    with pytest.raises(MeasureError):
        residue_error_pct([0.1], [0.1, 0.2])


def test_read_columns_rejects_a_garbled_record(tmp_path):
    path = tmp_path / "check.out"
    path.write_text("0.1 0.2 0\n0.1 nope 1\n")
    with pytest.raises(MeasureError):
        read_columns(path, 3)


def test_read_columns_rejects_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.out", 3)


def test_read_columns_rejects_a_wrong_width(tmp_path):
    path = tmp_path / "check.out"
    path.write_text("0.1 0.2\n")
    with pytest.raises(MeasureError):
        read_columns(path, 3)


# ----------------------------------------------------------------------
# Model testbench, built and run
# ----------------------------------------------------------------------

def test_simulate_needs_verilator(tmp_path, monkeypatch):
    monkeypatch.setattr("measure.model.shutil.which", lambda tool: None)
    with pytest.raises(MeasureError):
        simulate(tmp_path, [])


@pytest.mark.parametrize("trim, ratio", [(16, 1.0), (7, 0.8)])
def test_model_residue_follows_its_equations(tmp_path, trim, ratio):
    params = {"vref": 0.5, "beta": 0.8, "gain_mid": 5.0, "cubic": -10.0, "offset": 0.002,
              "trim_ratio16": 1.0, "trim_ratio7": 0.8, "noise_rms": 0.0, "track_a3": 0.0, "track_b3": 0.0}
    write_params(tmp_path / "static.params", params)
    inputs = [(0.04, 1), (-0.205, 0), (0.465, 0), (-0.30, 1)]
    (tmp_path / "check.list").write_text("".join(f"{vin} {bit}\n" for vin, bit in inputs))
    simulate(tmp_path, ["+params=static.params", "+list=check.list", f"+trim={trim}", "+out=check.out"])
    found = read_columns(tmp_path / "check.out", 3)
    for (vin, bit), (_, residue, code) in zip(inputs, found):
        expected_code = int(np.clip(np.floor((vin + 0.3125) / 0.125) - 2, -3, 3))
        sign = 1 if expected_code == -3 else -1 if expected_code == 3 else (1 if bit else -1)
        top = 0.8 * (vin - expected_code * 0.125 + sign * 0.03125)
        assert code == expected_code
        assert residue == pytest.approx(0.002 + 5.0 * ratio * (top - 10.0 * top**3), abs=1e-9)


def test_model_list_run_needs_its_trim_code(tmp_path):
    write_params(tmp_path / "static.params", {"vref": 0.5})
    (tmp_path / "check.list").write_text("0.04 1\n")
    with pytest.raises(MeasureError):
        simulate(tmp_path, ["+params=static.params", "+list=check.list", "+out=check.out"])
