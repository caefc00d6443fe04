# ----------------------------------------------------------------------
# settle.py   Settle bench figure: residue settling time
# ----------------------------------------------------------------------

import numpy as np

from .settling import settling_time
from .waves import MeasureError, crossings, entry, read_table, report, run_dir, supply

TOLERANCE = 1e-3
LONG_LOW = 100e-9
FINAL_LEAD = 1e-9


def settle_times(table, vdd):
    """Settling time of every conversion whose amplification lasts longer than LONG_LOW."""
    time, clock, amp, residue = table["time"], table["clk"], table["amp"], table["vres"]
    falls = crossings(time, clock, vdd / 2, -1)
    rises = crossings(time, clock, vdd / 2, +1)
    amp_rises = crossings(time, amp, vdd / 2, +1)
    found = []
    for fall in falls:
        later = rises[rises > fall]
        if not later.size or later[0] - fall < LONG_LOW:
            continue
        starts = amp_rises[(amp_rises > fall) & (amp_rises < later[0])]
        if not starts.size:
            raise MeasureError(f"no amplification starts after the clock edge at {fall * 1e9:.1f} ns")
        end = later[0] - FINAL_LEAD
        final = float(np.interp(end, time, residue))
        keep = time <= end
        found.append((final, settling_time(time[keep], residue[keep], starts[0], final, TOLERANCE)))
    if not found:
        raise MeasureError("no long amplification phase in the record")
    return found


def main():
    vdd = supply()
    table = read_table(run_dir() / "settle.dat", ["clk", "amp", "vres"])
    found = settle_times(table, vdd)
    for final, seconds in found:
        print(f"# final residue {1e3 * final:8.2f} mV settles in {1e9 * seconds:6.2f} ns")
    if not any(final > 0 for final, _ in found) or not any(final < 0 for final, _ in found):
        raise MeasureError("the long steps do not cover both signs of the residue")
    report("time_ns", 1e9 * max(seconds for _, seconds in found))


if __name__ == "__main__":
    entry("settle", main)
