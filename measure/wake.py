# ----------------------------------------------------------------------
# wake.py   Wake bench figure: gain recovery after enable
# ----------------------------------------------------------------------

import numpy as np

from .conversions import COLUMNS, conversions
from .settling import gain_recovery
from .transfer import VREF, amplifier_input, dither_sign, stage_code
from .waves import MeasureError, crossings, entry, read_table, report, run_dir, supply


def conversion_gains(samples, vref=VREF):
    """Gain from each pair of neighbouring conversions: residue step over input step."""
    code = stage_code(samples["therm"])
    sign = dither_sign(samples["therm"], samples["dither"])
    v = amplifier_input(samples["vin"], code, sign, vref)
    step = np.diff(v)
    if np.any(np.abs(step) < 10e-3):
        raise MeasureError("neighbouring conversions must differ by 10 mV or more at the amplifier")
    return samples["ends"][1:], np.diff(samples["residue"]) / step


def main():
    vdd = supply()
    table = read_table(run_dir() / "wake.dat", COLUMNS + ["en", "vref"])
    enables = crossings(table["time"], table["en"], vdd / 2, +1)
    if enables.size != 1:
        raise MeasureError(f"expected one rising edge of EN, found {enables.size}")
    samples = conversions(table, vdd)
    after = samples["sampled"] > enables[0]
    samples = {name: values[after] for name, values in samples.items()}
    times, gains = conversion_gains(samples, float(np.mean(table["vref"][table["time"] > enables[0]])))
    for moment, gain in zip(times, gains):
        print(f"# {1e6 * (moment - enables[0]):7.3f} us  gain {gain:7.4f}")
    report("final_gain", float(gains[-1]))
    report("settle_us", 1e6 * gain_recovery(times, gains, enables[0]))


if __name__ == "__main__":
    entry("wake", main)
