# ----------------------------------------------------------------------
# test_gain_terms.py   Stage gain terms from the two sweeps
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, write_table
from measure.gain_terms import AMPLIFY, QUIESCENT, fitted_gain, slope_at_zero, stage_inputs, terms, window
from measure.waves import MeasureError, read_table

DRIVE = np.linspace(-0.18, 0.18, 361)


def cubic(gain, third):
    return gain * DRIVE + third * DRIVE**3


def test_stage_inputs_span_the_nominal_range():
    v = stage_inputs()
    assert v.size == 40
    # the full-scale ends take the forced dither toward the centre
    assert v.max() == pytest.approx(0.09375)
    assert v.min() == pytest.approx(-0.09375)
    assert np.count_nonzero(v > 0) == np.count_nonzero(v < 0)


def test_slope_at_zero_ignores_the_cubic():
    assert slope_at_zero(DRIVE, cubic(4.4, -30.0)) == pytest.approx(4.4, rel=1e-4)
    assert slope_at_zero(DRIVE, cubic(2.2, -30.0)) == pytest.approx(2.2, rel=1e-4)


def test_fit_of_a_pure_cubic_returns_its_terms():
    beta = 0.9
    c1, c3 = fitted_gain(DRIVE, cubic(4.4, -20.0), beta, stage_inputs())
    assert c1 == pytest.approx(beta * 4.4, rel=1e-4)
    assert c3 == pytest.approx(-20.0 * beta**3, rel=1e-2)


def test_fifth_order_is_folded_into_c1():
    v = stage_inputs()
    c1, _ = fitted_gain(DRIVE, 4.4 * DRIVE - 2000.0 * DRIVE**5, 1.0, v)
    assert c1 > 4.4


def test_terms_split_in_both_orders():
    low = terms(0.9, 4.0, (DRIVE, cubic(4.4, -10.0)), (DRIVE, cubic(4.62, -10.0)), stage_inputs())
    assert low["gap_pct"] == pytest.approx(10.0, rel=1e-3)
    assert low["operating_point_pct"] == pytest.approx(5.0, rel=1e-3)
    high = terms(0.9, 4.0, (DRIVE, cubic(4.62, -10.0)), (DRIVE, cubic(4.4, -10.0)), stage_inputs())
    assert high["operating_point_pct"] == pytest.approx(100 * (4.4 / 4.62 - 1), rel=1e-3)
    assert high["stage_gain"] == pytest.approx(0.9 * 4.4, rel=1e-4)


def test_bad_beta_and_short_sweep_fail():
    with pytest.raises(MeasureError):
        terms(1.2, 4.0, (DRIVE, DRIVE), (DRIVE, DRIVE), stage_inputs())
    narrow = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(MeasureError, match="does not cover"):
        fitted_gain(narrow, 4.4 * narrow, 0.9, stage_inputs())


def record(top_in_amplify=0.0):
    time = np.linspace(0, 5.5e-6, 5501)
    top = np.where(time < 3.3e-6, 1.8, top_in_amplify)
    x = np.interp(time, [0, 1e-6, 3e-6, 3.5e-6, 5.5e-6], [-0.18, -0.18, 0.18, -0.18, 0.18])
    return {"time": time, "x": x, "vout": 4.4 * x, "top": top}


def test_windows_follow_the_top_switch():
    table = record()
    x, vout = window(table, QUIESCENT, True, 1.8)
    assert np.all(np.diff(x) >= 0) and slope_at_zero(x, vout) == pytest.approx(4.4)
    window(table, AMPLIFY, False, 1.8)
    with pytest.raises(MeasureError, match="not open"):
        window(record(top_in_amplify=1.8), AMPLIFY, False, 1.8)


def test_sweep_table_without_top_fails(tmp_path):
    table = record()
    del table["top"]
    write_table(tmp_path / "gain_sweep.dat", table)
    with pytest.raises(MeasureError, match="no column top"):
        read_table(tmp_path / "gain_sweep.dat", ["x", "vout", "top"])


def test_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled.dat", ["x", "vout", "top"])
