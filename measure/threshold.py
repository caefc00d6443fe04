# ----------------------------------------------------------------------
# threshold.py   Comparator thresholds from the bisection record
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .waves import MeasureError, entry, report, run_dir

COMPARATORS = 6


def read_search(path):
    """Rows of (comparator, input_mv, decision) from the threshold bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["comparator", "input_mv", "decision"]:
        raise MeasureError(f"{path}: missing the header 'comparator input_mv decision'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            comparator, input_mv, decision = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if len(fields) != 3 or not 1 <= comparator <= COMPARATORS or decision not in (0.0, 1.0):
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append((comparator, input_mv, int(decision)))
    return rows


def threshold_errors(rows):
    """Signed threshold error of each comparator, in mV from its nominal threshold.

    The threshold lies between the highest input decided low and the lowest decided
    high. A comparator that decides the same way at every input, the window ends
    included, gets the farthest input tried, a lower bound on its error. A high
    decision below a low one cannot come from a comparator that resets each cycle, so
    it is an error.
    """
    errors = []
    for comparator in range(1, COMPARATORS + 1):
        mine = [(input_mv, decision) for number, input_mv, decision in rows if number == comparator]
        if len(mine) < 2:
            raise MeasureError(f"comparator {comparator} has fewer than two decisions")
        lows = [input_mv for input_mv, decision in mine if decision == 0]
        highs = [input_mv for input_mv, decision in mine if decision == 1]
        if not lows:
            errors.append(min(highs))
        elif not highs:
            errors.append(max(lows))
        elif max(lows) > min(highs):
            raise MeasureError(f"comparator {comparator} decided high at {min(highs):.2f} mV "
                               f"and low at {max(lows):.2f} mV")
        else:
            errors.append((max(lows) + min(highs)) / 2)
    return np.array(errors)


def main():
    errors = threshold_errors(read_search(run_dir() / "threshold_search.txt"))
    for number, error in enumerate(errors, start=1):
        report(f"error{number}_mv", float(error))
    report("error_mv", float(np.max(np.abs(errors))))


if __name__ == "__main__":
    entry("threshold", main)
