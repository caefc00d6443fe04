# ----------------------------------------------------------------------
# test_threshold.py   Threshold extraction from the bisection record
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from measure.threshold import read_search, threshold_errors
from measure.waves import MeasureError


def bisection(true_mv, runs=10, window=45.0, inverted=False):
    """The bench's search on ideal comparators with the given threshold errors."""
    rows = []
    low = np.full(len(true_mv), -window)
    high = np.full(len(true_mv), window)
    for run in range(runs):
        x = low if run == 0 else high if run == 1 else (low + high) / 2
        decision = (x > np.asarray(true_mv)).astype(int)
        if inverted:
            decision = 1 - decision
        rows += [(k + 1, float(x[k]), int(decision[k])) for k in range(len(true_mv))]
        if run >= 2:
            high = np.where(decision == 1, x, high)
            low = np.where(decision == 1, low, x)
    return rows


def search(true_mv, window=16.0, resolution=0.5):
    """The bench's search as it runs now: bisection, then one run at the window end
    that a comparator never left, or 1 mV above its bracket elsewhere."""
    true_mv = np.asarray(true_mv, dtype=float)
    rows = []
    low = np.full(len(true_mv), -window)
    high = np.full(len(true_mv), window)
    while (high - low).max() > resolution:
        x = (low + high) / 2
        decision = (x > true_mv).astype(int)
        rows += [(k + 1, float(x[k]), int(decision[k])) for k in range(len(true_mv))]
        high = np.where(decision == 1, x, high)
        low = np.where(decision == 1, low, x)
    x = np.where(high >= window, window, np.where(low <= -window, -window, high + 1.0))
    decision = (x > true_mv).astype(int)
    rows += [(k + 1, float(x[k]), int(decision[k])) for k in range(len(true_mv))]
    return rows


def write_search(path, rows):
    lines = ["comparator input_mv decision"] + [f"{k} {x} {d}" for k, x, d in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_thresholds_are_found():
    true = [-12.0, 3.1, 0.0, 7.5, -30.2, 20.0]
    assert threshold_errors(bisection(true)) == pytest.approx(true, abs=0.2)


def test_worst_is_largest_magnitude_either_order():
    first = np.abs(threshold_errors(bisection([-25.0, 5.0, 1.0, 2.0, 3.0, 4.0]))).max()
    second = np.abs(threshold_errors(bisection([4.0, 3.0, 2.0, 1.0, 5.0, -25.0]))).max()
    assert first == pytest.approx(25.0, abs=0.2)
    assert second == pytest.approx(25.0, abs=0.2)


def test_threshold_outside_window_gets_the_edge():
    errors = threshold_errors(bisection([60.0, -70.0, 0.0, 0.0, 0.0, 0.0]))
    assert errors[0] == 45.0
    assert errors[1] == -45.0


def test_inverted_decisions_are_caught():
    with pytest.raises(MeasureError, match="decided high"):
        threshold_errors(bisection([10.0, 0.0, 0.0, 0.0, 0.0, 0.0], inverted=True))


def test_record_round_trip_and_garbled(tmp_path):
    rows = bisection([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    write_search(tmp_path / "search.txt", rows)
    assert read_search(tmp_path / "search.txt") == rows
    (tmp_path / "bad.txt").write_text("comparator input_mv decision\n7 1.0 1\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_search(tmp_path / "bad.txt")
    (tmp_path / "half.txt").write_text("comparator input_mv decision\n1 1.0 0.5\n")
    with pytest.raises(MeasureError, match="cannot read"):
        read_search(tmp_path / "half.txt")


def test_missing_record_and_header_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_search(tmp_path / "absent.txt")
    (tmp_path / "nohead.txt").write_text("1 0.0 1\n")
    with pytest.raises(MeasureError, match="header"):
        read_search(tmp_path / "nohead.txt")


def test_missing_comparator_fails():
    rows = [row for row in bisection([0.0] * 6) if row[0] != 4]
    with pytest.raises(MeasureError, match="comparator 4"):
        threshold_errors(rows)


def test_search_finds_thresholds_within_half_a_step():
    true = [-12.3, 3.1, 0.0, 7.6, -15.2, 10.4]
    assert threshold_errors(search(true)) == pytest.approx(true, abs=0.25)


def test_search_runs_six_steps_and_one_check():
    assert len(search([0.0] * 6)) == 7 * 6
    assert len(search([0.0] * 6, window=32.0)) == 8 * 6


def test_search_near_and_beyond_the_window_ends():
    errors = threshold_errors(search([15.9, -15.9, 40.0, -40.0, 0.0, 0.0]))
    assert errors[0] == pytest.approx(15.9, abs=0.25)
    assert errors[1] == pytest.approx(-15.9, abs=0.25)
    assert errors[2] == 16.0
    assert errors[3] == -16.0


def test_search_worst_in_both_orders():
    first = np.abs(threshold_errors(search([-14.0, 5.0, 1.0, 2.0, 3.0, 4.0]))).max()
    second = np.abs(threshold_errors(search([4.0, 3.0, 2.0, 1.0, 5.0, -14.0]))).max()
    assert first == pytest.approx(14.0, abs=0.25)
    assert second == pytest.approx(14.0, abs=0.25)


def test_recorded_search_gives_its_printed_errors():
    rows = read_search(CASES / "threshold_search_sample1.txt")
    errors = threshold_errors(rows)
    assert errors == pytest.approx([6.25, 0.75, 4.75, 2.25, 0.75, 1.75])
    assert np.abs(errors).max() == pytest.approx(6.25)


def test_recorded_search_garbled_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        read_search(CASES / "threshold_search_garbled.txt")
