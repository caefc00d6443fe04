# ----------------------------------------------------------------------
# transfer.py   Stage code, residue fit and input reconstruction
# ----------------------------------------------------------------------

import numpy as np

from .waves import MeasureError

VREF = 0.5
FULL_SCALE = 1.0
LSB_10 = FULL_SCALE / 1024
RESIDUE_RANGE = 0.5


def stage_code(therm):
    """Code D from the six thermometer decisions (rows of 0/1); bubbles count by their sum."""
    therm = np.asarray(therm)
    if therm.ndim != 2 or therm.shape[1] != 6:
        raise MeasureError("THERM must have six columns")
    return therm.sum(axis=1).astype(int) - 3


def dither_sign(therm, dither):
    """Applied dither sign t: forced toward the centre on the end codes, else the DITHER bit."""
    therm = np.asarray(therm).astype(bool)
    dither = np.asarray(dither).astype(bool)
    sign = np.where(dither, 1, -1)
    sign = np.where(~therm[:, 0], 1, sign)
    sign = np.where(therm[:, 5], -1, sign)
    return sign


def amplifier_input(vin, code, sign, vref=VREF):
    """v = Vin - D*Vr/4 + t*Vr/16, the input-referred voltage that the amplifier sees."""
    return np.asarray(vin) - np.asarray(code) * vref / 4 + np.asarray(sign) * vref / 16


def fit_cubic(v, residue):
    """Least-squares residue = c0 + c1*v + c3*v^3; returns (c0, c1, c3)."""
    v = np.asarray(v, dtype=float)
    residue = np.asarray(residue, dtype=float)
    if v.size < 4 or v.size != residue.size:
        raise MeasureError("the fit needs at least four conversions, one residue each")
    if np.ptp(v) < 1e-3:
        raise MeasureError("the amplifier inputs span less than 1 mV")
    basis = np.column_stack([np.ones_like(v), v, v**3])
    (c0, c1, c3), *_ = np.linalg.lstsq(basis, residue, rcond=None)
    return c0, c1, c3


def invert_cubic(residue, c0, c1, c3):
    """v with c0 + c1*v + c3*v^3 = residue, by Newton steps from the linear estimate."""
    if c1 <= 0:
        raise MeasureError(f"the fitted gain {c1:.4g} is not positive")
    residue = np.asarray(residue, dtype=float)
    v = (residue - c0) / c1
    for _ in range(30):
        slope = c1 + 3 * c3 * v**2
        if np.any(slope <= 0):
            raise MeasureError("the fitted transfer folds over inside the range")
        v = v - (c0 + c1 * v + c3 * v**3 - residue) / slope
    return v


def reconstruct(vin, therm, dither, residue, vref=VREF):
    """Fit the conversions and reconstruct each input as the backend would.

    The residue is clipped to the backend's range before the fit is inverted, so an
    overranging residue shows up as an error. Returns a dict of per-conversion arrays
    and the fitted coefficients.
    """
    vin = np.asarray(vin, dtype=float)
    residue = np.asarray(residue, dtype=float)
    code = stage_code(therm)
    sign = dither_sign(therm, dither)
    if not (vin.size == residue.size == code.size == sign.size):
        raise MeasureError("input, decisions, dither and residue differ in length")
    v = amplifier_input(vin, code, sign, vref)
    c0, c1, c3 = fit_cubic(v, residue)
    clipped = np.clip(residue, -RESIDUE_RANGE, RESIDUE_RANGE)
    estimate = invert_cubic(clipped, c0, c1, c3) + code * vref / 4 - sign * vref / 16
    return {
        "code": code, "sign": sign, "v": v, "residue": residue,
        "estimate": estimate, "error": estimate - vin,
        "offset": c0, "gain": c1, "cubic": c3,
    }


def error_lsb(result):
    """Largest reconstruction error, in 10-bit LSB."""
    return float(np.max(np.abs(result["error"])) / LSB_10)
