# ----------------------------------------------------------------------
# waves.py   Reading ngspice wrdata tables and clock edges
# ----------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench output that cannot be measured."""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(folder)


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    columns = {name: data[:, header.index(name)] for name in header}
    if np.any(np.diff(columns[header[0]]) < 0):
        raise MeasureError(f"{path}: the scale column is not monotonic")
    return {name: columns[name] for name in [header[0], *names]}


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, signal, instants):
    """Signal at each instant, by linear interpolation; an instant outside the record is an error."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, signal)


def report(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def supply():
    """The corner's supply voltage, which signoff sets for every run."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError("SIGNOFF_VDD is not set to a positive number; run this through signoff")
    return vdd


def entry(name, function):
    """Runs a bench's measurement; a record that cannot be measured ends it with exit code 1."""
    try:
        function()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
