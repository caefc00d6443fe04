# ----------------------------------------------------------------------
# test_conversions.py   Clocked records: stage and wake figures
# ----------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, write_table
from measure.conversions import conversions
from measure.stage import trim_code
from measure.wake import conversion_gains
from measure.waves import MeasureError

VDD = 1.8
PERIOD = 100e-9
THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) * 0.5 / 8


def clocked(levels, dither_bits, gain=3.9, cubic=-0.5, step=0.2e-9, gains=None, trim=16):
    """A record of len(levels) conversions: CLK high tracks, falls at 50 ns into each period.

    DITHER and TRIM change at the rising edge that starts each period, as the logic drives them.
    """
    count = len(levels)
    time = np.arange(0, count * PERIOD + 1e-12, step)
    phase = time % PERIOD
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    clock = np.where(phase < 50e-9, VDD, 0.0)
    vin = np.asarray(levels)[index]
    dither = np.asarray(dither_bits)[index] * VDD
    therm = (vin[:, None] > THRESHOLDS[None, :]).astype(float)
    code = therm.sum(axis=1) - 3
    sign = np.where(dither > 0, 1, -1)
    sign = np.where(therm[:, 0] == 0, 1, sign)
    sign = np.where(therm[:, 5] == 1, -1, sign)
    v = vin - code * 0.125 + sign * 0.03125
    g = gain if gains is None else np.asarray(gains)[index]
    residue = np.where(phase >= 53e-9, g * v + cubic * v**3, 0.0)
    table = {"time": time, "clk": clock, "vin": vin, "dither": dither, "vres": residue,
             "vref": np.full_like(time, 0.5)}
    for k in range(6):
        table[f"therm{k + 1}"] = np.where(phase >= 51e-9, therm[:, k] * VDD, 0.0)
    codes = np.broadcast_to(np.asarray(trim), (count,))[index]
    for bit in range(5):
        table[f"trim{bit}"] = ((codes >> bit) & 1) * VDD
    return table


def test_samples_each_conversion():
    table = clocked([0.1, -0.3, 0.45], [1, 0, 1])
    samples = conversions(table, VDD)
    assert samples["sampled"] == pytest.approx([50e-9, 150e-9, 250e-9], abs=0.3e-9)
    assert samples["vin"] == pytest.approx([0.1, -0.3, 0.45])
    assert list(samples["therm"].sum(axis=1) - 3) == [1, -2, 3]
    assert list(samples["dither"]) == [1, 0, 1]


def test_dither_from_logic_edges_reads_each_conversion_bit():
    table = clocked([0.1, -0.3, 0.2, 0.0], [0, 1, 1, 0])
    # the logic's output follows the rising edge by its delay and a 0.5 ns ramp
    table["dither"] = np.interp(table["time"] - 0.4e-9, table["time"], table["dither"])
    assert list(conversions(table, VDD)["dither"]) == [0, 1, 1, 0]


def test_dither_changed_at_the_sampling_edge_fails():
    table = clocked([0.1, -0.3, 0.2], [1, 0, 1])
    # a logic that updates DITHER on the falling edge
    table["dither"] = np.interp(table["time"] + 49.6e-9, table["time"], table["dither"])
    with pytest.raises(MeasureError, match="DITHER changed during conversion 0"):
        conversions(table, VDD)


def test_trim_code_reads_bit_weights():
    table = clocked([0.1, -0.3, 0.2], [1, 0, 1], trim=3)
    samples = conversions(table, VDD)
    assert trim_code(table, samples["ends"], VDD) == 3


def test_trim_that_moves_fails():
    table = clocked([0.1, -0.3, 0.2], [1, 0, 1], trim=[16, 16, 17])
    samples = conversions(table, VDD)
    with pytest.raises(MeasureError, match="TRIM moved from code 16 to 17"):
        trim_code(table, samples["ends"], VDD)
    table = clocked([0.1, -0.3, 0.2], [1, 0, 1], trim=[17, 16, 16])
    with pytest.raises(MeasureError, match="TRIM moved from code 17 to 16"):
        trim_code(table, samples["ends"], VDD)


def test_last_conversion_without_rising_edge_is_dropped():
    table = clocked([0.1, -0.3], [1, 0])
    keep = table["time"] < 180e-9
    cut = {name: values[keep] for name, values in table.items()}
    assert conversions(cut, VDD)["vin"] == pytest.approx([0.1])


def test_wake_gains_follow_the_ramp():
    levels = [0.03, -0.03] * 6
    gains = [2.0, 2.0, 3.0, 3.0, 3.9, 3.9, 3.9, 3.9, 3.9, 3.9, 3.9, 3.9]
    table = clocked(levels, [1] * 12, cubic=0.0, gains=gains)
    times, estimates = conversion_gains(conversions(table, VDD))
    assert estimates[-1] == pytest.approx(3.9)
    assert estimates[0] == pytest.approx(2.0)


def test_wake_needs_a_step():
    table = clocked([0.03, 0.03, 0.03], [1, 1, 1])
    with pytest.raises(MeasureError, match="differ"):
        conversion_gains(conversions(table, VDD))


def run_stage(folder):
    return subprocess.run([sys.executable, "-m", "measure.stage"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def test_stage_post_end_to_end(tmp_path):
    levels = np.repeat(np.linspace(-0.5, 0.5, 20), 2)
    bits = np.tile([1, 0], 20)
    table = clocked(np.r_[0.0, 0.0, levels], np.r_[1, 0, bits])
    write_table(tmp_path / "stage.dat", table)
    result = run_stage(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["gain"]) == pytest.approx(3.9, rel=1e-3)
    assert float(figures["error_lsb"]) < 0.05
    assert float(figures["conversions"]) == 40
    assert float(figures["trim_code"]) == 16


def test_stage_post_fails_without_trim_columns(tmp_path):
    table = clocked(np.r_[0.0, 0.0, np.linspace(-0.5, 0.5, 8)], np.tile([1, 0], 5))
    del table["trim2"]
    write_table(tmp_path / "stage.dat", table)
    result = run_stage(tmp_path)
    assert result.returncode == 1
    assert "no column trim2" in result.stderr


def test_stage_post_fails_without_record(tmp_path):
    result = run_stage(tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr
