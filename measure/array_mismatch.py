# ----------------------------------------------------------------------
# array_mismatch.py   Array mismatch figures: dither and DAC step errors
# ----------------------------------------------------------------------

import numpy as np

from .waves import MeasureError, crossings, entry, read_table, report, run_dir, sample, supply

HOLD_LEAD = 1e-9

# conversion sequence of the bench
CONVERSIONS = 11
INPUT_PAIR = (1, 2)
DITHER_PAIR = (7, 3)
CODES = range(4, 11)


def step_errors(held, vin, vr):
    """Dither step against Vr/16 and DAC steps against Vr/4, in percent.

    held is the top-plate difference at the end of each conversion, vin the input
    difference at each sampling instant and vr the reference at the pins. The two
    input levels give the input-to-top-plate gain, which scales every step.
    """
    held, vin = np.asarray(held, float), np.asarray(vin, float)
    if held.size != CONVERSIONS or vin.size != CONVERSIONS:
        raise MeasureError(f"{held.size} conversions, expected {CONVERSIONS}")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(vin)) and np.isfinite(vr)):
        raise MeasureError("a sample is not finite")
    if vr <= 0:
        raise MeasureError(f"reference of {vr:g} V at the pins")
    first, second = INPUT_PAIR
    span = vin[first] - vin[second]
    if abs(span) < 1e-3:
        raise MeasureError("the two input levels are not apart")
    beta = (held[first] - held[second]) / span
    if not 0.2 < beta < 1.0:
        raise MeasureError(f"input-to-top-plate gain of {beta:.3f} is not that of a sampling array")
    up, down = DITHER_PAIR
    dither = (held[up] - held[down]) / 2 / beta
    codes = list(CODES)
    dac = [(held[a] - held[b]) / beta for a, b in zip(codes[:-1], codes[1:])]
    return {
        "beta": beta,
        "dither": 100 * (dither / (vr / 16) - 1),
        "dac": [100 * (step / (vr / 4) - 1) for step in dac],
    }


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if not len(errors):
        raise MeasureError("no step to judge")
    return max(errors, key=abs)


def samples(table, vdd):
    time = table["time"]
    falls = crossings(time, table["clk"], vdd / 2, -1)
    rises = crossings(time, table["clk"], vdd / 2, +1)
    if falls.size != CONVERSIONS or rises.size != CONVERSIONS:
        raise MeasureError(f"{falls.size} sampling edges in the record, expected {CONVERSIONS}")
    ends = rises - HOLD_LEAD
    held = sample(time, table["vtop"], ends)
    vin = sample(time, table["vin"], falls)
    vr = float(np.mean(sample(time, table["vr"], ends)))
    return held, vin, vr


def main():
    vdd = supply()
    table = read_table(run_dir() / "array_mismatch.dat", ["clk", "vtop", "vin", "vr"])
    errors = step_errors(*samples(table, vdd))
    report("beta", errors["beta"])
    report("dither_error_pct", errors["dither"])
    for index, error in enumerate(errors["dac"], start=1):
        report(f"dac{index}_error_pct", error)
    report("dac_worst_pct", worst(errors["dac"]))


if __name__ == "__main__":
    entry("array_mismatch", main)
