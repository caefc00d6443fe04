# ----------------------------------------------------------------------
# trim.py   Trim search bench: stage gain before and after trim
# ----------------------------------------------------------------------

import numpy as np

from . import probe
from .taps import steps_pct
from .waves import MeasureError, entry, report

TARGET = 3.9
WINDOW = 0.015
MOVES = 4


def pick(predicted_gains, target=TARGET):
    """The TRIM code whose predicted gain lies nearest the target; the lower code on a tie."""
    predicted_gains = np.asarray(predicted_gains, dtype=float)
    if predicted_gains.size != probe.CODES:
        raise MeasureError(f"expected {probe.CODES} predicted gains, got {predicted_gains.size}")
    return int(np.argmin(np.abs(predicted_gains - target)))


def inside(gain, target=TARGET, window=WINDOW):
    return abs(gain / target - 1) <= window


def search(measure, start=probe.RESET_CODE):
    """Moves TRIM as the estimator's outer loop does, only while the gain lies outside the window.

    measure(code) returns the stage gain and the replica targets at that code. The search
    starts at the power-on code, and each move goes to the code that the targets predict from
    the last measured gain. Returns the codes visited with their gains, and the targets of the
    first run.
    """
    code = start
    gain, targets = measure(code)
    visited = [(code, gain)]
    for _ in range(MOVES):
        if inside(gain):
            break
        nearest = pick(gain * np.asarray(targets) / targets[code])
        if nearest == code:
            break
        code = nearest
        gain, _ = measure(code)
        visited.append((code, gain))
    return visited, targets


def main():
    folder, header, netlist, vdd = probe.environment()
    session = probe.Session(folder, probe.deck(header, netlist, probe.FIT_POINTS), "trim")
    # A looser relative tolerance moved a mismatch sample's gain by 0.04% and took 45% less time,
    # against a trim window of 1.5%.
    session.send(["option reltol=1e-3"])
    measured = {}

    def measure(code):
        if code not in measured:
            (_, gain, cubic), _, targets = probe.measure(session, code, probe.FIT_POINTS, vdd)
            measured[code] = (gain, cubic, targets)
        gain, _, targets = measured[code]
        return gain, targets

    try:
        visited, targets = search(measure)
        gain_mid, _ = measure(probe.MID_CODE)
    finally:
        session.close()
    gains = probe.predicted(gain_mid, targets)
    for index, gain in enumerate(gains):
        print(f"# code {index:2d}  target {1e3 * targets[index]:8.3f} mV  predicted gain {gain:.4f}")
    for code, gain in visited:
        print(f"# search at code {code:2d}: gain {gain:.4f}")

    steps = steps_pct(gains)
    report("step_min_pct", float(np.min(steps)))
    report("step_max_pct", float(np.max(steps)))
    report("gain_mid", gain_mid)
    report("cubic_mid", measured[probe.MID_CODE][1])
    report("gain_reset", measured[probe.RESET_CODE][0])
    report("code", float(visited[-1][0]))
    report("moves", float(len(visited) - 1))
    report("gain_trimmed", visited[-1][1])
    report("error_pct", float(100 * abs(visited[-1][1] / TARGET - 1)))


if __name__ == "__main__":
    entry("trim", main)
