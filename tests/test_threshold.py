# ----------------------------------------------------------------------
# test_threshold.py   Threshold extraction from the bisection record
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure.threshold import check_log, deck, front, main, read_search, threshold_errors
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


# ----------------------------------------------------------------------
# Taps as the stage wires them
# ----------------------------------------------------------------------

STAGE = (ROOT / "cells" / "hebline_stage.sp").read_text()


def comparator_lines(text):
    return {line.split()[0]: line.split() for line in front(text).splitlines() if line.startswith("xc")}


def test_front_takes_the_stage_taps():
    lines = comparator_lines(STAGE)
    assert sorted(lines) == [f"xc{k}" for k in range(1, 7)]
    assert lines["xc1"][1:5] == ["IP1", "IN1", "l15", "l65"]
    assert lines["xc4"][1:5] == ["IP4", "IN4", "l45", "l35"]
    assert lines["xc6"][8:11] == ["OUT6", "VDD", "0"]
    ladder = [line for line in front(STAGE).splitlines() if line.startswith("xlad")]
    assert len(ladder) == 1 and ladder[0].split()[-3:] == ["VDD", "0", "ladder"]


def test_front_keeps_swapped_taps():
    swapped = STAGE.replace("xcmp4 VINP VINN l45 l35", "xcmp4 VINP VINN l35 l45")
    assert swapped != STAGE
    assert comparator_lines(swapped)["xc4"][3:5] == ["l35", "l45"]


def test_front_numbers_by_output_and_keeps_swapped_inputs():
    moved = STAGE.replace("xcmp2 VINP VINN l25 l55 strb amp EN THERM2",
                          "xcmp2 VINN VINP l25 l55 strb amp EN THERM5")
    moved = moved.replace("xcmp5 VINP VINN l55 l25 strb amp EN THERM5",
                          "xcmp5 VINP VINN l55 l25 strb amp EN THERM2")
    lines = comparator_lines(moved)
    assert lines["xc5"][1:5] == ["IN5", "IP5", "l25", "l55"]
    assert lines["xc2"][1:5] == ["IP2", "IN2", "l55", "l25"]


@pytest.mark.parametrize("change, message", [
    (("xcmp6 VINP", "*xcmp6 VINP"), "5 comparators"),
    (("EN THERM3", "EN THERM2"), "both drive THERM2"),
    (("EN THERM3", "EN THERM7"), "no single THERM"),
    (("hebline_stage VDD", "other_stage VDD"), "no instance"),
    (("+       vcmi rip rin tgtp tgtn VDD VSS ladder", "+       vcmi rip rin tgtp tgtn VDD VSS latter"), "0 ladders"),
])
def test_front_refuses_a_stage_it_cannot_map(change, message):
    broken = STAGE.replace(*change)
    assert broken != STAGE
    with pytest.raises(MeasureError, match=message):
        front(broken)


def test_deck_takes_models_after_its_defaults():
    text = deck("Title\n.param window = 0.016\n.end\n", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines.index('.include "/run/header.spice"') > lines.index(".param window = 0.016")
    assert lines[-1] == ".end"
    with pytest.raises(MeasureError, match="does not end"):
        deck("Title\n.param window = 0.016\n", "h", "c")


@pytest.mark.parametrize("text", [
    "Note: Transient op started\nNote: Transient op finished successfully\n",
    "Warning : IC on non-existent node xc1.q\n",
])
def test_log_with_a_fallback_or_lost_nodeset_fails(text):
    with pytest.raises(MeasureError):
        check_log(text, "run.log")
    check_log("Initial Transient Solution\n", "run.log")


def test_run_outside_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        main()
