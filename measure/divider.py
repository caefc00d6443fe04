# ----------------------------------------------------------------------
# divider.py   Replica target divider law from the ladder netlist
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .probe import CODES, MID_CODE
from .waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "cells" / "ladder.sp"

WIDTH = 1.41

# res_high_po at w = 1.41 um on the kit's tt model: 230.3 ohm per um of body and 277.9 ohm
# for the head and the body's fixed extension, which read as 1.207 um more body
END_LENGTH = 1.207

# the replica input step RIP - RIN is 8 units of the 80-unit replica input string
STEP_SHARE = 8 / 80

RESISTOR = re.compile(r"^XRD\d+\s+(\S+)\s+(\S+)\s+VSS\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)\s*$")


def segments(text):
    """Upper node, lower node and drawn length of each divider resistor, top to bottom."""
    found = []
    for line in text.splitlines():
        match = RESISTOR.match(line.strip())
        if not match:
            continue
        upper, lower, width, length = match.groups()
        if abs(float(width) - WIDTH) > 1e-9:
            raise MeasureError(f"divider resistor {upper}-{lower} is {width} um wide, expected {WIDTH}")
        found.append((upper, lower, float(length)))
    if not found:
        raise MeasureError("no replica target divider resistors found")
    return found


def tap_lengths(text):
    """Effective length in um from VREFP down to TGTP, to each tap d0..d31 and to RBOT."""
    below = {}
    for upper, lower, length in segments(text):
        if upper in below:
            raise MeasureError(f"divider node {upper} has two resistors below it")
        below[upper] = (lower, length + END_LENGTH)
    node, total, depth = "VREFP", 0.0, {}
    while node != "RBOT":
        if node not in below:
            raise MeasureError(f"the divider string stops at {node} before RBOT")
        node, length = below[node]
        total += length
        depth[node] = total
    missing = [name for name in ["TGTP"] + [f"d{code}" for code in range(CODES)] if name not in depth]
    if missing:
        raise MeasureError(f"the divider string has no node {', '.join(missing)}")
    return depth


def targets(text=None):
    """Replica target TGTP - dK of every code, as a share of the divider's whole drop."""
    depth = tap_lengths(LADDER.read_text() if text is None else text)
    top = depth["TGTP"]
    return np.array([depth[f"d{code}"] - top for code in range(CODES)]) / depth["RBOT"]


def ratios(text=None):
    """Nominal replica target of every code against the middle code."""
    shares = targets(text)
    return shares / shares[MID_CODE]


def target_ratios(text=None):
    """Nominal target over the replica input step at every code, as the midtrim bench reads it."""
    return targets(text) / STEP_SHARE
