# ----------------------------------------------------------------------
# stage.py   Stage bench figures: gain, error, peak residue
# ----------------------------------------------------------------------

import numpy as np

from .conversions import COLUMNS, conversions
from .probe import TRIM_BITS
from .transfer import error_lsb, reconstruct
from .waves import MeasureError, entry, read_table, report, run_dir, sample, supply

WARM_UP = 2
TRIM_COLUMNS = [f"trim{bit}" for bit in range(TRIM_BITS)]


def trim_code(table, instants, vdd):
    """The TRIM[4:0] code at the given instants, which must stay one code for one fit."""
    bits = [sample(table["time"], table[name], instants) > vdd / 2 for name in TRIM_COLUMNS]
    codes = sum(bit.astype(int) << weight for weight, bit in enumerate(bits))
    if np.any(codes != codes[0]):
        moved = int(np.nonzero(codes != codes[0])[0][0])
        raise MeasureError(f"TRIM moved from code {codes[0]} to {codes[moved]} within the fitted conversions")
    return int(codes[0])


def analyse(path, vdd):
    """Conversions of a stage record and their fit, with the reference measured at the pins."""
    table = read_table(path, COLUMNS + ["vref"] + TRIM_COLUMNS)
    samples = conversions(table, vdd, skip=WARM_UP)
    samples["trim"] = trim_code(table, np.r_[samples["sampled"], samples["ends"]], vdd)
    # the converter's full scale is the reference that reaches the stage's pins
    vref = float(np.mean(table["vref"]))
    result = reconstruct(samples["vin"], samples["therm"], samples["dither"], samples["residue"], vref)
    return samples, result, vref


def main():
    vdd = supply()
    samples, result, vref = analyse(run_dir() / "stage.dat", vdd)

    print("# conversion  vin_mV  D  DITHER  t  residue_mV  error_LSB")
    for index in range(result["code"].size):
        print(f"# {index:3d} {1e3 * samples['vin'][index]:9.2f} {result['code'][index]:3d} "
              f"{samples['dither'][index]:3d} {result['sign'][index]:3d} "
              f"{1e3 * result['residue'][index]:9.2f} {1024 * result['error'][index]:7.3f}")
    report("conversions", float(result["code"].size))
    report("trim_code", float(samples["trim"]))
    report("vref_mv", 1e3 * vref)
    report("gain", result["gain"])
    report("offset_mv", 1e3 * result["offset"])
    report("cubic", result["cubic"])
    report("error_lsb", error_lsb(result))
    report("peak_residue_mv", 1e3 * float(np.max(np.abs(result["residue"]))))


if __name__ == "__main__":
    entry("stage", main)
