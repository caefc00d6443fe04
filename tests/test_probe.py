# ----------------------------------------------------------------------
# test_probe.py   Trim search, range and near-Nyquist measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure import divider, nyquist, overrange, probe, trim
from measure.transfer import amplifier_input
from measure.waves import MeasureError

VREF = 0.5


# ----------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------

def test_therm_bits_follow_the_code():
    assert probe.therm_bits(-3) == [0, 0, 0, 0, 0, 0]
    assert probe.therm_bits(0) == [1, 1, 1, 0, 0, 0]
    assert probe.therm_bits(3) == [1, 1, 1, 1, 1, 1]
    with pytest.raises(MeasureError):
        probe.therm_bits(4)


def test_trim_sources_hold_every_code():
    for code in range(32):
        text = probe.trim_sources(code)
        high = [bit for bit in range(5) if f"vtrim{bit} trim{bit}_src 0 {{vdd}}" in text]
        assert sum(1 << bit for bit in high) == code
    with pytest.raises(MeasureError):
        probe.trim_sources(32)


def test_edge_points_reach_the_budget_on_both_sides():
    points = probe.edge_points(0.0335)
    vin = np.array([point[0] for point in points])
    code = np.array([point[1] for point in points])
    sign = np.array([point[2] for point in points])
    v = amplifier_input(vin, code, sign, VREF)
    assert np.allclose(np.abs(v), 0.12725)
    assert np.sum(v > 0) == 6 and np.sum(v < 0) == 6
    # the end codes take the dither toward the centre, as the switch drivers force it
    assert all(sign[code == -3] == 1) and all(sign[code == 3] == -1)


def test_stimulus_holds_every_source_and_conversion():
    text = probe.stimulus(probe.FIT_POINTS)
    for name in ("vclk", "vdinp", "vdinn", "vdith", "vth1", "vth6"):
        assert f"\n{name} " in "\n" + text
    assert text.count("{vdd}") > 0


# ----------------------------------------------------------------------
# Probe output
# ----------------------------------------------------------------------

def test_probe_lines_are_read():
    values = probe.parse("noise\nprobe mid vref 0.4995\nprobe pick code 7\n")
    assert values == {"mid": {"vref": 0.4995}, "pick": {"code": 7.0}}


@pytest.mark.parametrize("line", ["probe mid vref", "probe mid vref abc", "probe mid vref nan"])
def test_garbled_probe_lines_fail(line):
    with pytest.raises(MeasureError):
        probe.parse(line + "\n")


def synthetic(label, points, c0, c1, c3, vref=VREF):
    vin = [point[0] for point in points]
    code = np.array([point[1] for point in points])
    sign = np.array([point[2] for point in points])
    v = amplifier_input(np.array(vin), code, sign, vref)
    residue = c0 + c1 * v + c3 * v**3
    found = {"vref": vref}
    for index, (level, value) in enumerate(zip(vin, residue)):
        found[f"vin{index}"] = level
        found[f"res{index}"] = value
    return {label: found}


def test_fitted_gain_returns_a_known_cubic():
    values = synthetic("mid", probe.FIT_POINTS, 1e-3, 3.9, -11.0)
    c0, c1, c3 = probe.fitted_gain(values, "mid")
    assert (c0, c1, c3) == pytest.approx((1e-3, 3.9, -11.0), rel=1e-6)
    doubled = synthetic("mid", probe.FIT_POINTS, 0, 7.8, -11.0)
    assert probe.fitted_gain(doubled, "mid")[1] == pytest.approx(7.8)


def test_a_missing_residue_fails():
    values = synthetic("mid", probe.FIT_POINTS, 0, 3.9, 0)
    del values["mid"]["res2"]
    with pytest.raises(MeasureError, match="res2"):
        probe.fitted_gain(values, "mid")


def test_predicted_gains_scale_with_the_target():
    targets = 0.2275 * divider.ratios()
    gains = probe.predicted(3.9, targets)
    assert gains[probe.MID_CODE] == pytest.approx(3.9)
    assert gains[0] == pytest.approx(3.9 * 0.68, rel=1e-4)
    with pytest.raises(MeasureError):
        probe.predicted(3.9, -targets)
    with pytest.raises(MeasureError):
        probe.predicted(3.9, targets[:16])


# ----------------------------------------------------------------------
# Trim search and range
# ----------------------------------------------------------------------

def test_pick_finds_the_nearest_code_in_either_order():
    rising = 3.9 * (1 + 0.02 * (np.arange(32) - 10))
    assert trim.pick(rising) == 10
    assert trim.pick(rising[::-1]) == 21
    with pytest.raises(MeasureError):
        trim.pick(rising[:4])


def law(gain_mid, bias=0.0):
    """A stage whose gain follows its target, with a gain error that the prediction misses."""
    targets = 0.2275 * divider.ratios()

    def measure(code):
        measure.calls.append(code)
        return gain_mid * targets[code] / targets[16] * (1 + bias * (code - 16)), targets

    measure.calls = []
    return measure


def test_search_holds_a_gain_inside_the_window():
    measure = law(3.93)
    visited, _ = trim.search(measure, start=16)
    assert visited == [(16, 3.93)]


def test_search_moves_up_from_the_reset_code():
    measure = law(3.887)
    visited, _ = trim.search(measure)
    assert visited[0][0] == probe.RESET_CODE
    assert visited[0][1] == pytest.approx(3.887 * divider.ratios()[probe.RESET_CODE])
    assert visited[-1][0] == 16
    assert trim.inside(visited[-1][1])


@pytest.mark.parametrize("gain_mid", [3.5, 4.35])
def test_search_moves_into_the_window_from_either_side(gain_mid):
    visited, _ = trim.search(law(gain_mid), start=16)
    assert trim.inside(visited[-1][1])
    assert (visited[-1][0] > 16) == (gain_mid < 3.9)


def test_search_corrects_a_missed_prediction():
    # the gain moves 0.5% a code less than the target, so the move to code 11 falls 2.5% short
    visited, _ = trim.search(law(4.40, bias=-0.005), start=16)
    assert len(visited) >= 3
    assert trim.inside(visited[-1][1])


def test_top_code_takes_the_highest_accepted_gain_in_either_order():
    rising = np.linspace(3.6, 4.3, 32)
    accepted = rising <= overrange.TOP_GAIN
    expected = int(np.nonzero(accepted)[0][-1])
    assert overrange.top_code(rising) == expected
    assert overrange.top_code(rising[::-1]) == 31 - expected
    with pytest.raises(MeasureError):
        overrange.top_code(np.full(32, 4.2))


def test_reach_of_a_linear_and_a_compressing_residue():
    assert overrange.reach(0.0, 4.0, 0.0) == pytest.approx(0.125)
    # 4 v - 20 v^3 = 0.5 has its root near 0.1387
    root = overrange.reach(0.0, 4.0, -20.0)
    assert 4 * root - 20 * root**3 == pytest.approx(0.5)
    assert root > 0.125


def test_reach_takes_the_nearer_side_with_an_offset():
    assert overrange.reach(0.01, 4.0, 0.0) == pytest.approx(0.1225)
    assert overrange.reach(-0.01, 4.0, 0.0) == pytest.approx(0.1225)
    with pytest.raises(MeasureError):
        overrange.reach(0.0, -4.0, 0.0)


# ----------------------------------------------------------------------
# Near-Nyquist decisions
# ----------------------------------------------------------------------

def nyquist_samples(vin, code, dither, beta=0.86, vref=VREF):
    code = np.asarray(code)
    therm = np.array([probe.therm_bits(int(value)) for value in code])
    sign = np.where(np.asarray(dither) > 0, 1, -1)
    sign = np.where(code == -3, 1, np.where(code == 3, -1, sign))
    v = amplifier_input(np.asarray(vin), code, sign, vref)
    return {"vin": np.asarray(vin), "therm": therm, "dither": np.asarray(dither), "top": beta * v}


def test_held_inputs_come_back_with_beta():
    vin = np.array([0.01, -0.2, 0.3, 0.44, -0.44, 0.1])
    code = np.array([0, -2, 2, 3, -3, 1])
    samples = nyquist_samples(vin, code, [1, 0, 1, 0, 1, 0])
    beta, found, held = nyquist.held_inputs(samples, VREF)
    assert beta == pytest.approx(0.86)
    assert np.allclose(held, vin)
    assert nyquist.code_span(held, found, VREF) == pytest.approx(0.065)


def test_a_wrong_decision_widens_the_code_span():
    vin = np.array([0.01, 0.08, -0.2, 0.3])
    right = nyquist_samples(vin, [0, 1, -2, 2], [1, 0, 1, 0])
    wrong = nyquist_samples(vin, [0, 0, -2, 2], [1, 0, 1, 0])
    _, code, held = nyquist.held_inputs(right, VREF)
    assert nyquist.code_span(held, code, VREF) == pytest.approx(0.05)
    _, code, held = nyquist.held_inputs(wrong, VREF)
    assert nyquist.code_span(held, code, VREF) == pytest.approx(0.08)


def test_a_top_plate_record_of_the_wrong_sign_fails():
    samples = nyquist_samples([0.01, 0.2, -0.3], [0, 2, -2], [1, 1, 0])
    samples["top"] = -samples["top"]
    with pytest.raises(MeasureError, match="beta"):
        nyquist.held_inputs(samples, VREF)
