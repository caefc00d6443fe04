# ----------------------------------------------------------------------
# test_midtrim.py   Mid-trim gain and its offset terms
# ----------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, write_table
from measure import midtrim
from measure.midtrim import STAGE_FACTOR, terms, zero_crossing
from measure.waves import MeasureError

MAIN = np.linspace(-0.03, 0.03, 451)
REPLICA = np.linspace(0.0, -0.1, 451)
STEP = 0.05


def scalars(step=STEP, target=0.227, output=0.227):
    return {"step_v": step, "target_v": target, "replica_out_v": output, "tail_line_v": 0.68}


def replica_sweep(gain, offset, step=STEP):
    """Replica output against the series drive, for a pair with this input offset."""
    return REPLICA, gain * (step + REPLICA + offset)


def test_zero_crossing_of_a_line_in_either_order():
    x = np.linspace(-0.1, 0.0, 101)
    assert zero_crossing(x, 4.0 * (x + 0.047)) == pytest.approx(-0.047)
    assert zero_crossing(x[::-1], -4.0 * (x[::-1] + 0.047)) == pytest.approx(-0.047)


def test_zero_crossing_needs_exactly_one():
    x = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasureError, match="0 times"):
        zero_crossing(x, x + 1.0)
    with pytest.raises(MeasureError, match="3 times"):
        zero_crossing(x, np.sin(40 * x + 0.1))


def test_known_pair_gives_known_terms():
    figures = terms(scalars(), (MAIN, 4.5 * MAIN), replica_sweep(4.54, 0.0))
    assert figures["main_gain"] == pytest.approx(4.5, rel=1e-6)
    assert figures["gain"] == pytest.approx(STAGE_FACTOR * 4.5, rel=1e-6)
    assert figures["error_pct"] == pytest.approx(100 * (STAGE_FACTOR * 4.5 / 3.9 - 1), rel=1e-6)
    assert figures["replica_offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ota_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["target_ratio"] == pytest.approx(0.227 / 0.05)


def test_replica_offset_sign_in_both_orders():
    # a positive input offset lets the loop reach its target with less gain
    high = terms(scalars(), (MAIN, 4.5 * MAIN), replica_sweep(4.0, 0.002))
    low = terms(scalars(), (MAIN, 4.5 * MAIN), replica_sweep(4.0, -0.002))
    assert high["replica_offset_mv"] == pytest.approx(2.0, rel=1e-4)
    assert low["replica_offset_mv"] == pytest.approx(-2.0, rel=1e-4)
    assert high["replica_pct"] == pytest.approx(-100 * 0.002 / 0.052, rel=1e-4)
    assert low["replica_pct"] == pytest.approx(100 * 0.002 / 0.048, rel=1e-4)


def test_ota_offset_sign_in_both_orders():
    above = terms(scalars(output=0.2315), (MAIN, 4.5 * MAIN), replica_sweep(4.0, 0.0))
    below = terms(scalars(output=0.2225), (MAIN, 4.5 * MAIN), replica_sweep(4.0, 0.0))
    assert above["ota_offset_mv"] == pytest.approx(4.5, rel=1e-6)
    assert below["ota_offset_mv"] == pytest.approx(-4.5, rel=1e-6)
    assert above["ota_pct"] == pytest.approx(100 * 4.5 / 227, rel=1e-6)


def test_match_compares_the_main_pair_with_the_replica_chord():
    # the replica reaches 0.227 V from 50 mV, a chord of 4.54; the main pair has 4.5
    figures = terms(scalars(), (MAIN, 4.5 * MAIN), replica_sweep(4.54, 0.0))
    assert figures["match_pct"] == pytest.approx(100 * (4.5 / 4.54 - 1), rel=1e-4)
    doubled = terms(scalars(), (MAIN, 9.0 * MAIN), replica_sweep(4.54, 0.0))
    assert doubled["match_pct"] == pytest.approx(100 * (9.0 / 4.54 - 1), rel=1e-4)


def test_main_offset_and_cubic():
    figures = terms(scalars(), (MAIN, 4.5 * (MAIN - 0.003) - 20.0 * MAIN**3), replica_sweep(4.54, 0.0))
    assert figures["main_offset_mv"] == pytest.approx(3.0, rel=2e-2)
    assert figures["main_gain"] == pytest.approx(4.5, rel=1e-3)


def test_non_positive_step_or_target_fails():
    with pytest.raises(MeasureError, match="not positive"):
        terms(scalars(step=-0.05), (MAIN, 4.5 * MAIN), replica_sweep(4.54, 0.0))
    with pytest.raises(MeasureError, match="not positive"):
        terms(scalars(target=0.0), (MAIN, 4.5 * MAIN), replica_sweep(4.54, 0.0))


def run_folder(path, scalar_text):
    (path / "midtrim_scalars.txt").write_text(scalar_text)
    rx, rout = replica_sweep(4.54, 0.001)
    write_table(path / "midtrim_ramps.dat", {"time": np.linspace(0.5e-6, 9.5e-6, MAIN.size),
                                             "x": MAIN, "vout": 4.5 * MAIN, "rx": rx, "rout": rout})


def test_main_reads_a_run_folder(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, "step_v 0.05\ntarget_v 0.227\nreplica_out_v 0.227\ntail_line_v 0.68\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    midtrim.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["replica_offset_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["main_gain"]) == pytest.approx(4.5, rel=1e-4)


def test_missing_scalar_fails(tmp_path, monkeypatch):
    run_folder(tmp_path, "step_v 0.05\ntarget_v 0.227\ntail_line_v 0.68\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="replica_out_v"):
        midtrim.main()


def test_garbled_ramps_fail(tmp_path, monkeypatch):
    run_folder(tmp_path, "step_v 0.05\ntarget_v 0.227\nreplica_out_v 0.227\ntail_line_v 0.68\n")
    ramps = tmp_path / "midtrim_ramps.dat"
    lines = ramps.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "oops", 1)
    ramps.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="not a number"):
        midtrim.main()


def test_ramps_without_replica_columns_fail(tmp_path, monkeypatch):
    run_folder(tmp_path, "step_v 0.05\ntarget_v 0.227\nreplica_out_v 0.227\ntail_line_v 0.68\n")
    (tmp_path / "midtrim_ramps.dat").write_text((CASES / "garbled.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no column"):
        midtrim.main()


def test_missing_ramps_fail(tmp_path, monkeypatch):
    (tmp_path / "midtrim_scalars.txt").write_text("step_v 0.05\ntarget_v 0.227\nreplica_out_v 0.227\n"
                                                  "tail_line_v 0.68\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="no such file"):
        midtrim.main()
