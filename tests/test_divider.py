# ----------------------------------------------------------------------
# test_divider.py   Replica target divider law and the taps bench
# ----------------------------------------------------------------------

import numpy as np
import pytest

from measure import divider, taps
from measure.waves import MeasureError


def string(lengths):
    """A divider of unit resistors above d0, the given lengths from d0 to d31, and a bottom leg."""
    nodes = ["VREFP", "TGTP"] + [f"u{index}" for index in range(1, 34)] + ["d0"]
    lines = [f"XRD{index} {upper} {lower} VSS sky130_fd_pr__res_high_po w=1.41 l=3.2"
             for index, (upper, lower) in enumerate(zip(nodes, nodes[1:]), start=1)]
    taps_nodes = [f"d{code}" for code in range(32)]
    for index, (upper, lower, length) in enumerate(zip(taps_nodes, taps_nodes[1:], lengths), start=100):
        lines.append(f"XRD{index} {upper} {lower} VSS sky130_fd_pr__res_high_po w=1.41 l={length}")
    lines.append("XRD200 d31 RBOT VSS sky130_fd_pr__res_high_po w=1.41 l=3.2")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Law of the drawn divider
# ----------------------------------------------------------------------

def test_mid_code_keeps_its_target_ratio():
    assert divider.target_ratios()[divider.MID_CODE] == pytest.approx(50 / 11, rel=1e-6)


def test_range_reaches_both_ends():
    ratios = divider.ratios()
    assert ratios[0] == pytest.approx(0.68, abs=0.002)
    assert ratios[-1] == pytest.approx(1.30, abs=0.002)


def test_every_step_rises_and_stays_below_the_limit():
    steps = np.diff(np.log(divider.ratios()))
    assert np.all(steps > 0)
    assert np.max(np.exp(steps) - 1) <= 0.026


def test_taps_below_the_middle_are_geometric():
    steps = divider.ratios()[1:17] / divider.ratios()[:16]
    # lengths drawn on a 0.01 um grid move a step by up to 6e-5
    assert steps == pytest.approx(np.full(16, (50 / 34) ** (1 / 16)), rel=1e-4)


def test_equal_units_give_the_linear_law():
    shares = divider.targets(string([3.2] * 31))
    assert shares / shares[16] == pytest.approx((34 + np.arange(32)) / 50, rel=1e-12)


def test_a_short_segment_counts_its_head():
    lengths = [3.2] * 31
    lengths[0] = 1.6
    shares = divider.targets(string(lengths))
    unit = 3.2 + divider.END_LENGTH
    assert (shares[1] - shares[0]) / (shares[2] - shares[1]) == pytest.approx((1.6 + divider.END_LENGTH) / unit)


def test_a_broken_string_is_refused():
    text = string([3.2] * 31).replace("XRD200 d31 RBOT", "XRD200 d31 v1")
    with pytest.raises(MeasureError, match="RBOT"):
        divider.targets(text)


def test_a_missing_tap_is_refused():
    text = string([3.2] * 31).replace(" d7 ", " x7 ")
    with pytest.raises(MeasureError):
        divider.targets(text)


def test_another_width_is_refused():
    text = string([3.2] * 31).replace("w=1.41 l=3.2\nXRD3", "w=2 l=3.2\nXRD3")
    with pytest.raises(MeasureError, match="wide"):
        divider.targets(text)


# ----------------------------------------------------------------------
# Taps bench
# ----------------------------------------------------------------------

def test_ratio_table_comes_in_code_order():
    scalars = {f"target_ratio{code}": 3.0 + 0.1 * code for code in reversed(range(32))}
    assert taps.ratio_table(scalars) == pytest.approx(3.0 + 0.1 * np.arange(32))


def test_ratio_table_needs_every_code():
    scalars = {f"target_ratio{code}": 3.0 for code in range(31)}
    with pytest.raises(MeasureError, match="target_ratio31"):
        taps.ratio_table(scalars)


def test_steps_are_relative():
    assert taps.steps_pct([1.0, 1.02, 1.0404]) == pytest.approx([2.0, 2.0])
