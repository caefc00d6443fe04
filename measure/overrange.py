# ----------------------------------------------------------------------
# overrange.py   Range bench: peak residue at the highest gain
# ----------------------------------------------------------------------

import numpy as np

from . import probe
from .transfer import RESIDUE_RANGE
from .waves import MeasureError, entry, report

TOP_GAIN = 3.9 * 1.015

# Highest gain before the trim acts: the power-on TRIM code puts a die at +3 sigma of the
# mid-trim gain at or below it at the fast corner.
RESET_GAIN = 3.98

# Tracking, aperture and kickback (11 mV) plus comparator mismatch and pair
# offset in quadrature (22.5 mV), from the range budget
EXCESS = 0.0335
POINTS = probe.FIT_POINTS + probe.edge_points(EXCESS)


def top_code(predicted_gains, ceiling=TOP_GAIN):
    """The TRIM code with the highest predicted gain that the trim window still accepts."""
    predicted_gains = np.asarray(predicted_gains, dtype=float)
    accepted = np.where(predicted_gains <= ceiling, predicted_gains, -np.inf)
    if not np.any(np.isfinite(accepted)):
        raise MeasureError(f"no TRIM code gives a gain at or below {ceiling:.4f}")
    return int(np.argmax(accepted))


def reach(c0, c1, c3, limit=RESIDUE_RANGE):
    """Smallest amplifier input, of either sign, at which the fitted residue reaches the limit."""
    if c1 <= 0:
        raise MeasureError(f"the fitted gain {c1:.4g} is not positive")
    found = []
    for level in (limit, -limit):
        roots = np.roots([c3, 0.0, c1, c0 - level]) if c3 else np.array([(level - c0) / c1])
        real = roots[np.abs(roots.imag) < 1e-9].real
        real = real[np.sign(real) == np.sign(level)]
        if not real.size:
            raise MeasureError(f"the fitted residue never reaches {level:+.3f} V")
        found.append(float(np.min(np.abs(real))))
    return min(found)


def main():
    folder, header, netlist, vdd = probe.environment()
    session = probe.Session(folder, probe.deck(header, netlist, POINTS), "range")
    runs = {}
    try:
        # the mid code only predicts the others, so its run stops after the fit conversions
        (_, gain_mid, _), _, targets = probe.measure(session, probe.MID_CODE, probe.FIT_POINTS, vdd)
        predicted = probe.predicted(gain_mid, targets)
        top = top_code(predicted)
        reset = top_code(predicted, RESET_GAIN)
        for code in sorted({top, reset}):
            (c0, gain, c3), (v, residue), _ = probe.measure(session, code, POINTS, vdd)
            runs[code] = (c0, gain, c3, v, residue)
    finally:
        session.close()

    fit = len(probe.FIT_POINTS)
    for number, (c0, gain, c3, v, residue) in sorted(runs.items()):
        print(f"# code {number}: gain {gain:.4f}, cubic {c3:.3f}, reach {1e3 * reach(c0, gain, c3):.2f} mV")
        for level, value in zip(v[fit:], residue[fit:]):
            print(f"#   v {1e3 * level:8.2f} mV  residue {1e3 * value:8.2f} mV")

    # A die at the reset gain is the code just below it, its transfer scaled up to that gain
    # with the compression kept in proportion (a step of at most 2%).
    c0, gain, c3, v, residue = runs[reset]
    scale = RESET_GAIN / gain
    edge = float(np.max(np.abs(v[fit:])))
    peak_reset = max(abs(c0 + scale * (gain * level + c3 * level**3)) for level in (edge, -edge))
    peak_top = float(np.max(np.abs(runs[top][4][fit:])))

    report("gain_mid", gain_mid)
    report("code_top", float(top))
    report("gain_top", runs[top][1])
    report("code_reset_bound", float(reset))
    report("gain_reset_bound", gain)
    report("edge_input_mv", 1e3 * float(np.max(np.abs(runs[top][3][fit:]))))
    report("reach_mv", 1e3 * min(reach(*runs[code][:3]) for code in (top, reset)))
    report("peak_residue_top_mv", 1e3 * peak_top)
    report("peak_residue_reset_mv", 1e3 * peak_reset)
    report("peak_residue_mv", 1e3 * max(peak_top, peak_reset))


if __name__ == "__main__":
    entry("range", main)
