# ----------------------------------------------------------------------
# taps.py   Replica target ratio and step at every TRIM code
# ----------------------------------------------------------------------

import numpy as np

from . import divider
from .noise import read_scalars
from .waves import MeasureError, entry, report, run_dir


def ratio_table(scalars):
    """Target over replica input step at codes 0..31, in code order."""
    try:
        ratios = np.array([scalars[f"target_ratio{code}"] for code in range(divider.CODES)])
    except KeyError as missing:
        raise MeasureError(f"taps_ratios.txt has no {missing.args[0]}") from None
    if np.any(ratios <= 0):
        raise MeasureError("a target ratio is not positive")
    return ratios


def steps_pct(ratios):
    """Relative step from each code to the next, in percent."""
    ratios = np.asarray(ratios, dtype=float)
    return 100 * (ratios[1:] / ratios[:-1] - 1)


def main():
    ratios = ratio_table(read_scalars(run_dir() / "taps_ratios.txt"))
    nominal = divider.target_ratios()
    steps = steps_pct(ratios)
    for code, ratio in enumerate(ratios):
        step = f"{steps[code - 1]:6.3f} %" if code else "       -"
        print(f"# code {code:2d}  target ratio {ratio:.5f}  divider {nominal[code]:.5f}  step {step}")
    report("target_ratio_mid", ratios[divider.MID_CODE])
    report("range_low_pct", 100 * (ratios[0] / ratios[divider.MID_CODE] - 1))
    report("range_high_pct", 100 * (ratios[-1] / ratios[divider.MID_CODE] - 1))
    report("step_min_pct", float(np.min(steps)))
    report("step_max_pct", float(np.max(steps)))
    report("divider_error_pct", float(100 * np.max(np.abs(ratios / nominal - 1))))


if __name__ == "__main__":
    entry("taps", main)
