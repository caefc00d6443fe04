# ----------------------------------------------------------------------
# overrange.py   Range bench: peak residue at the highest gain
# ----------------------------------------------------------------------

import numpy as np

from . import probe
from .transfer import RESIDUE_RANGE
from .waves import MeasureError, entry, report

TOP_GAIN = 3.9 * 1.015
BUDGET_GAIN = 3.98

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
    try:
        (c0, gain_mid, c3), (v, residue), targets = probe.measure(session, probe.MID_CODE, POINTS, vdd)
        runs = {probe.MID_CODE: (c0, gain_mid, c3, v, residue)}
        code = top_code(probe.predicted(gain_mid, targets))
        if code != probe.MID_CODE:
            (c0, gain, c3), (v, residue), _ = probe.measure(session, code, POINTS, vdd)
            runs[code] = (c0, gain, c3, v, residue)
    finally:
        session.close()

    fit = len(probe.FIT_POINTS)
    for number, (c0, gain, c3, v, residue) in runs.items():
        print(f"# code {number}: gain {gain:.4f}, cubic {c3:.3f}, reach {1e3 * reach(c0, gain, c3):.2f} mV")
        for level, value in zip(v[fit:], residue[fit:]):
            print(f"#   v {1e3 * level:8.2f} mV  residue {1e3 * value:8.2f} mV")

    top = runs[code]
    report("gain_mid", gain_mid)
    report("code_top", float(code))
    report("gain_top", top[1])
    report("edge_input_mv", 1e3 * float(np.max(np.abs(top[3][fit:]))))
    report("reach_mv", 1e3 * min(reach(c0, gain, c3) for c0, gain, c3, _, _ in runs.values()))
    report("peak_residue_mv", 1e3 * max(float(np.max(np.abs(residue[fit:]))) for *_, residue in runs.values()))

    # the range budget allows 3.98 at mid trim before the trim acts: the top code's transfer
    # scaled to that gain, compression kept in proportion
    c0, gain, c3 = top[0], top[1], top[2]
    scale = BUDGET_GAIN / gain
    edge = float(np.max(np.abs(top[3][fit:])))
    scaled = max(abs(c0 + scale * (gain * level + c3 * level**3)) for level in (edge, -edge))
    report("peak_residue_398_mv", 1e3 * scaled)


if __name__ == "__main__":
    entry("range", main)
