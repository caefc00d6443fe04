# ----------------------------------------------------------------------
# nyquist.py   Near-Nyquist bench: decisions against the held input
# ----------------------------------------------------------------------

import numpy as np

from .conversions import COLUMNS, conversions
from .transfer import amplifier_input, dither_sign, stage_code
from .waves import MeasureError, entry, read_table, report, run_dir, sample, supply

WARM_UP = 2


def held_inputs(samples, vref):
    """Input that the array holds in each conversion, from the top plates during amplification.

    The top plates carry beta*(Vin - D*Vr/4 + t*Vr/16). Beta is fitted against the input at
    the sampling edge, and the held input is then read back with the code and dither taken
    out again, so a decision that disagrees with the held input shows as |x| > Vr/8.
    """
    code = stage_code(samples["therm"])
    sign = dither_sign(samples["therm"], samples["dither"])
    v = amplifier_input(samples["vin"], code, sign, vref)
    top = np.asarray(samples["top"], dtype=float)
    if np.sum(v * v) <= 0:
        raise MeasureError("the amplifier inputs are all zero")
    beta = float(np.sum(top * v) / np.sum(v * v))
    if not 0.5 < beta <= 1:
        raise MeasureError(f"the fitted beta {beta:.3f} is not a sampling array's")
    held = top / beta - sign * vref / 16 + code * vref / 4
    return beta, code, held


def code_span(held, code, vref):
    """Largest distance of a held input from the centre of the code that the comparators chose."""
    return float(np.max(np.abs(np.asarray(held) - np.asarray(code) * vref / 4)))


def main():
    vdd = supply()
    table = read_table(run_dir() / "nyquist.dat", COLUMNS + ["vref", "vtop"])
    samples = conversions(table, vdd, skip=WARM_UP)
    samples["top"] = sample(table["time"], table["vtop"], samples["ends"])
    vref = float(np.mean(table["vref"]))
    beta, code, held = held_inputs(samples, vref)

    print("# conversion  vin_mV  held_mV  D  residue_mV")
    for index in range(code.size):
        print(f"# {index:3d} {1e3 * samples['vin'][index]:9.2f} {1e3 * held[index]:9.2f} "
              f"{code[index]:3d} {1e3 * samples['residue'][index]:9.2f}")
    report("beta", beta)
    report("code_span_mv", 1e3 * code_span(held, code, vref))
    report("peak_input_mv", 1e3 * float(np.max(np.abs(samples["vin"]))))
    report("peak_residue_mv", 1e3 * float(np.max(np.abs(samples["residue"]))))


if __name__ == "__main__":
    entry("nyquist", main)
