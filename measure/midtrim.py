# ----------------------------------------------------------------------
# midtrim.py   Mid-trim stage gain and its offset terms
# ----------------------------------------------------------------------

import numpy as np

from .gain_terms import slope_at_zero
from .noise import read_scalars
from .waves import MeasureError, entry, read_table, report, run_dir

NOMINAL_GAIN = 3.9

# Stage gain over the main pair's small-signal gain with the top switch
# closed: beta, the top plates' common-mode shift while amplifying and the
# fold of the cubic into the stage fit. gain_terms bench at tt, amp_core
# extracted, commit 7918271: stage_gain 3.8766 over gain_quiescent 4.5132.
STAGE_FACTOR = 0.85895


def zero_crossing(drive, output):
    """Drive at which the output crosses zero, from the two points around the single crossing."""
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    order = np.argsort(drive)
    drive, output = drive[order], output[order]
    sign = np.sign(output)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    exact = np.nonzero(output == 0)[0]
    if index.size + exact.size != 1:
        raise MeasureError(f"the output crosses zero {index.size + exact.size} times in the sweep, expected once")
    if exact.size:
        return float(drive[exact[0]])
    i = index[0]
    return float(drive[i] - output[i] * (drive[i + 1] - drive[i]) / (output[i + 1] - output[i]))


def terms(scalars, main, replica, factor=STAGE_FACTOR):
    """Mid-trim gain and the share of each offset term in it, in percent.

    The loop holds the replica's output at its target, so the replica's own
    offset against its step and the OTA's offset against the target each move
    the gain one for one. The main pair's small-signal gain against the
    replica's offset-free chord holds the load and tail matching.
    """
    step, target, output = scalars["step_v"], scalars["target_v"], scalars["replica_out_v"]
    if step <= 0 or target <= 0 or output <= 0:
        raise MeasureError(f"step {step:.4g} V, target {target:.4g} V or replica output {output:.4g} V "
                           "is not positive")
    replica_offset = -(step + zero_crossing(*replica))
    chord = output / (step + replica_offset)
    main_gain = slope_at_zero(*main)
    gain = factor * main_gain
    return {
        "gain": gain,
        "error_pct": 100 * (gain / NOMINAL_GAIN - 1),
        "main_gain": main_gain,
        "main_offset_mv": 1e3 * zero_crossing(*main),
        "replica_offset_mv": 1e3 * replica_offset,
        "replica_pct": -100 * replica_offset / (step + replica_offset),
        "ota_offset_mv": 1e3 * (output - target),
        "ota_pct": 100 * (output / target - 1),
        "target_ratio": target / step,
        "match_pct": 100 * (main_gain / chord - 1),
    }


def main():
    folder = run_dir()
    scalars = read_scalars(folder / "midtrim_scalars.txt")
    for name in ("step_v", "target_v", "replica_out_v", "tail_line_v"):
        if name not in scalars:
            raise MeasureError(f"midtrim_scalars.txt has no {name}")
    ramps = read_table(folder / "midtrim_ramps.dat", ["x", "vout", "rx", "rout"])
    figures = terms(scalars, (ramps["x"], ramps["vout"]), (ramps["rx"], ramps["rout"]))
    for name, value in figures.items():
        report(name, value)


if __name__ == "__main__":
    entry("midtrim", main)
