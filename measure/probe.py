# ----------------------------------------------------------------------
# probe.py   Stage gain with bench-set codes, trim and range runs
# ----------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from .transfer import amplifier_input, fit_cubic
from .waves import MeasureError, run_dir, supply

PERIOD = 40e-9
TRACK = 10e-9
EDGE = 0.5e-9
INPUT_DELAY = 2e-9
CODE_DELAY = 1e-9
READ_LEAD = 1e-9
CODES = 32
MID_CODE = 16
TRIM_BITS = 5

# power-on TRIM code of hebline_digital (its TRIM_RESET), which puts a die at +3 sigma of the
# mid-trim gain row at or below 3.98 at the fast corner. The geometric taps hold it at 0.805 of
# code 16, against 0.82 with equal units: lower by less than a step, so the code stayed.
RESET_CODE = 7

# fit points (Vin, D, t) at +a, -a, +b and -b on the amplifier input. The loops start from
# their operating point, so the first conversion needs no warm-up (0.04 mV apart at tt).
FIT_POINTS = [(0.0, 0, 1), (0.0, 0, -1), (0.0625, 0, 1), (-0.0625, 0, -1)]


def edge_points(excess):
    """Inputs past each threshold by excess, decided one code low (t = +1) or one code high (t = -1).

    Each puts Vr/8 + Vr/16 + excess on the amplifier input, with either sign.
    """
    points = []
    for threshold in range(1, 7):
        level = (2 * threshold - 7) * 0.5 / 8
        points.append((level + excess, threshold - 4, 1))
        points.append((level - excess, threshold - 3, -1))
    return points


def therm_bits(code):
    if not -3 <= code <= 3:
        raise MeasureError(f"stage code {code} is outside -3..3")
    return [1 if index < code + 3 else 0 for index in range(6)]


def pwl(points):
    pairs = [f"{time * 1e9:.4f}n {value}" for time, value in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def staged(values, delay, period=PERIOD):
    """PWL that takes each conversion's value delay after the start of that conversion."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = index * period + delay
        points += [(start, points[-1][1]), (start + EDGE, values[index])]
    return pwl(points)


def stimulus(points, period=PERIOD, track=TRACK):
    """Sources of a conversion sequence: CLK, differential input, dither and THERM levels."""
    count = len(points)
    clock = [(0.0, "{vdd}")]
    for index in range(count):
        fall = index * period + track
        rise = (index + 1) * period
        clock += [(fall, "{vdd}"), (fall + EDGE, 0), (rise, 0), (rise + EDGE, "{vdd}")]
    lines = [f"vclk  clk_src  0    {pwl(clock)}"]
    lines.append(f"vdinp srcp     cmin {staged([f'{vin / 2:.6f}' for vin, _, _ in points], INPUT_DELAY, period)}")
    lines.append(f"vdinn srcn     cmin {staged([f'{-vin / 2:.6f}' for vin, _, _ in points], INPUT_DELAY, period)}")
    dither = ["{vdd}" if sign > 0 else "0" for _, _, sign in points]
    lines.append(f"vdith dith_src 0    {staged(dither, track + CODE_DELAY, period)}")
    bits = [therm_bits(code) for _, code, _ in points]
    for comparator in range(6):
        levels = ["{vdd}" if row[comparator] else "0" for row in bits]
        lines.append(f"vth{comparator + 1}  th{comparator + 1}_src 0    {staged(levels, track + CODE_DELAY, period)}")
    return "\n".join(lines)


def check_trim(code):
    if not 0 <= code < CODES:
        raise MeasureError(f"TRIM code {code} is outside 0..{CODES - 1}")


def trim_sources(code):
    """TRIM4..0 held at a code by DC sources."""
    check_trim(code)
    return "\n".join(f"vtrim{bit} trim{bit}_src 0 {{vdd}}" if code >> bit & 1 else f"vtrim{bit} trim{bit}_src 0 0"
                     for bit in range(TRIM_BITS))


def read_conversions(label, points, period=PERIOD, track=TRACK):
    """Control lines that keep every conversion's input, reference and residue after a transient."""
    count = len(points)
    lines = [
        "let vres = v(VRESP) - v(VRESN)",
        "let vin = v(srcp) - v(srcn)",
        "let vrefpin = v(VREFP) - v(VREFN)",
        f"meas tran {label}_vref avg vrefpin from=0 to={count * period * 1e9:.3f}n",
        f"echo \"probe {label} vref $&{label}_vref\"",
    ]
    for index in range(count):
        fall = index * period + track + EDGE / 2
        end = (index + 1) * period - READ_LEAD
        lines += [
            f"meas tran {label}_vin{index} find vin at={fall * 1e9:.4f}n",
            f"meas tran {label}_res{index} find vres at={end * 1e9:.4f}n",
            f"echo \"probe {label} vin{index} $&{label}_vin{index}\"",
            f"echo \"probe {label} res{index} $&{label}_res{index}\"",
        ]
    return lines


def deck(header, netlist, points, period=PERIOD, track=TRACK):
    """The circuit with its conversion sources, TRIM at mid code; the session sends the analyses."""
    return "\n".join([
        "Hebline probe, stage with bench-set codes",
        f".include {header}",
        f".include {netlist}",
        ".include benches/probe_harness.inc",
        trim_sources(MID_CODE),
        stimulus(points, period, track),
        # gmin stepping never converges on this circuit; source stepping alone takes 1.7 s against 7.6 s
        ".option num_threads=1 gminsteps=0",
        ".end",
        "",
    ])


def set_trim(code, vdd):
    check_trim(code)
    return [f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(TRIM_BITS)]


def targets(label):
    """Control lines: the replica target at every TRIM code, from the divider taps in a transient.

    The mux passes tap dK to TGTN at code K and carries no DC current, so the target at each
    code is TGTP - dK, and the loop holds the replica gain in proportion to it.
    """
    lines = []
    stop = f"{PERIOD * 1e9:.3f}n"
    for code in range(CODES):
        lines += [
            f"let tap = v(tgtp) - v(xladder.d{code})",
            f"meas tran {label}_tgt{code} avg tap from=0 to={stop}",
            f"echo \"probe {label} tgt{code} $&{label}_tgt{code}\"",
        ]
    return lines


def transient(label, points, period=PERIOD, track=TRACK):
    stop = len(points) * period
    return [f"tran 1n {stop * 1e9:.3f}n", *read_conversions(label, points, period, track)]


class Session:
    """One ngspice process in pipe mode, so that every run of a sample shares its mismatch draw
    and its netlist is read once. Each request ends with a marker that ngspice echoes back."""

    def __init__(self, folder, text, name):
        self.folder = Path(folder)
        self.name = name
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.log = (self.folder / f"{name}.log").open("w")
        self.count = 0
        # the deck's includes are relative to the project's root, where signoff starts the command
        self.process = subprocess.Popen(["ngspice", "-p", str(path.resolve())], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.send(["set num_threads=1"])

    def send(self, lines):
        """Sends control lines and returns the probe values that they print."""
        self.count += 1
        marker = f"end_of_request_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError(f"ngspice stopped, see {self.name}.log") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise MeasureError(f"ngspice stopped before {marker}, see {self.name}.log")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        return parse("".join(output))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# ngspice CPU time {usage.ru_utime + usage.ru_stime:.1f} s")


PROBE_LINE = re.compile(r"^probe (\S+) (\S+) (\S+)\s*$")


def parse(output):
    values = {}
    for line in output.splitlines():
        if not line.startswith("probe "):
            continue
        match = PROBE_LINE.match(line)
        if not match:
            raise MeasureError(f"cannot read probe line '{line.strip()}'")
        label, key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"probe {label} {key} is not a number: {text}") from None
        if not np.isfinite(value):
            raise MeasureError(f"probe {label} {key} is not finite")
        values.setdefault(label, {})[key] = value
    return values


def records(values, label, count):
    """Reference, input and residue of a transient's count conversions."""
    if label not in values:
        raise MeasureError(f"no probe values for {label}")
    found = values[label]
    try:
        vref = found["vref"]
        vin = np.array([found[f"vin{k}"] for k in range(count)])
        residue = np.array([found[f"res{k}"] for k in range(count)])
    except KeyError as missing:
        raise MeasureError(f"{label} has no {missing.args[0]}") from None
    return vref, vin, residue


def conversions(values, label, points):
    """Amplifier inputs v and residues of a transient's conversions."""
    vref, vin, residue = records(values, label, len(points))
    code = np.array([code for _, code, _ in points])
    sign = np.array([sign for _, _, sign in points])
    return amplifier_input(vin, code, sign, vref), residue


def fit_first(v, residue):
    """(c0, c1, c3) of the fit conversions, which lead every sequence."""
    fit = len(FIT_POINTS)
    return fit_cubic(v[:fit], residue[:fit])


def fitted_gain(values, label):
    return fit_first(*conversions(values, label, FIT_POINTS))


def target_table(values, label):
    found = values.get(label, {})
    try:
        return np.array([found[f"tgt{code}"] for code in range(CODES)])
    except KeyError as missing:
        raise MeasureError(f"{label} has no replica target {missing.args[0]}") from None


def predicted(gain_mid, targets):
    """Stage gain at every code, scaled from the mid-code gain by the replica target."""
    targets = np.asarray(targets, dtype=float)
    if targets.size != CODES or np.any(targets <= 0):
        raise MeasureError(f"expected {CODES} positive replica targets")
    return gain_mid * targets / targets[MID_CODE]


def measure(session, code, points, vdd):
    """Conversions at one TRIM code: returns (c0, c1, c3), the record (v, residue) and the targets."""
    label = f"code{code}"
    values = session.send(set_trim(code, vdd) + transient(label, points) + targets(label) + ["destroy all"])
    v, residue = conversions(values, label, points)
    return fit_first(v, residue), (v, residue), target_table(values, label)


def environment():
    folder = run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this through signoff")
    return folder, header, netlist, supply()
