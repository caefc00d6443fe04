# ----------------------------------------------------------------------
# settling.py   Settling time and gain recovery
# ----------------------------------------------------------------------

import numpy as np

from .waves import MeasureError


def settling_time(time, signal, start, final, tolerance):
    """Time from start after which signal stays within tolerance of final.

    The record must reach past start and end inside the band, otherwise the
    residue never settled and there is no figure.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("the record ends before the start instant")
    inside = np.abs(signal[window] - final) <= tolerance
    if not inside[-1]:
        raise MeasureError("the signal ends outside the settling band")
    outside = np.nonzero(~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    t = time[window]
    v = signal[window]
    # interpolate the band entry between the last sample outside and the first inside
    edge = final + np.sign(v[last] - final) * tolerance
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    entry = t1 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(entry - start)


def gain_recovery(times, gains, start, tolerance=0.01):
    """Time after start from which every gain estimate stays within tolerance of the last one."""
    times = np.asarray(times, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if times.size < 3 or times.size != gains.size:
        raise MeasureError("gain recovery needs three or more estimates with their times")
    final = gains[-1]
    if final <= 0:
        raise MeasureError(f"the final gain {final:.4g} is not positive")
    bad = np.nonzero(np.abs(gains / final - 1) > tolerance)[0]
    if bad.size == 0:
        return float(max(times[0] - start, 0.0))
    if bad[-1] >= times.size - 2:
        raise MeasureError("the gain has not settled before the end of the record")
    return float(times[bad[-1] + 1] - start)
