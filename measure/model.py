# ----------------------------------------------------------------------
# model.py   Model bench: corner parameters, model residue and SNDR
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import noise, probe, tracking
from .transfer import FULL_SCALE, VREF, amplifier_input, fit_cubic
from .waves import MeasureError, entry, read_table, report

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/hebline_stage.sv", "model/backend.sv", "rtl/hebline_digital.sv", "benches/model_tb.sv"]

# fit conversions (Vin, D, t) at +/-11.25 mV and +/-91.25 mV on the amplifier input, the DAC
# left to the check conversions. The first two are also converted at the other TRIM codes.
# They share a dither sign, so that their difference holds no dither step, and the cubic
# moves their gain by 0.04% only.
FIT_POINTS = [(-0.020, 0, 1), (-0.0425, 0, 1), (0.060, 0, 1), (-0.060, 0, -1)]
PAIR = 2

# conversions that the fit does not use: both dither signs at three inner codes, and an end code
CHECK_POINTS = [
    (-0.205, -2, -1), (-0.190, -2, 1), (-0.170, -1, -1), (-0.080, -1, 1),
    (0.070, 1, 1), (0.085, 1, -1), (0.465, 3, -1),
]

# TRIM codes whose gain is measured: the ends, the power-on code and the middle
GAIN_CODES = sorted({0, probe.RESET_CODE, probe.MID_CODE, probe.CODES - 1})

# the transfer runs at the converter's own clock, so the residue settles as it will there
PERIOD = 100e-9
TRACK = 50e-9

# SNDR run: coherent tone near 4.9 MHz, estimator settled over 2^20 conversions
SAMPLE_RATE = 10e6
RECORD = 2**14
SETTLE = 2**20
TONE_BIN = 8029
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
TRACE_EVERY = 1024
SEED = 20261221

# cap_mim_m3_1 matching in the kit's statistical models, % um
CAP_MISMATCH = 0.47


# ----------------------------------------------------------------------
# Transfer fit
# ----------------------------------------------------------------------
def fit_transfer(vin, code, sign, residue, vref=VREF):
    """Offset, gain and cubic of the residue against v = Vin - D*Vr/4 + t*Vr/16.

    The DAC and dither steps are taken at their design values, so a stage whose steps
    differ from them shows up in the check conversions that the fit does not use.
    """
    vin, code, sign, residue = (np.asarray(array, dtype=float) for array in (vin, code, sign, residue))
    if not vin.size == code.size == sign.size == residue.size:
        raise MeasureError("inputs, codes, signs and residues differ in length")
    if vin.size < 4:
        raise MeasureError(f"{vin.size} conversions are too few for the transfer fit")
    c0, c1, c3 = fit_cubic(amplifier_input(vin, code, sign, vref), residue)
    if c1 <= 0:
        raise MeasureError(f"the fitted gain {c1:.4g} is not positive")
    return {"offset": c0, "gain": c1, "cubic": c3}


def model_parameters(fit, beta):
    """Top-plate form of the fit: residue = c0 + A*(top + k*top^3), top = beta*v."""
    if not 0 < beta <= 1:
        raise MeasureError(f"beta {beta:.4g} is out of range")
    return {"beta": beta, "gain_mid": fit["gain"] / beta, "cubic": fit["cubic"] / (fit["gain"] * beta**2),
            "offset": fit["offset"]}


# ----------------------------------------------------------------------
# Gain at each TRIM code
# ----------------------------------------------------------------------
def pair_gain(vin, code, sign, residue, vref=VREF):
    """Gain from two conversions at opposite amplifier inputs, offset cancelled."""
    vin, code, sign, residue = (np.asarray(array, dtype=float) for array in (vin, code, sign, residue))
    if not vin.size == code.size == sign.size == residue.size == 2:
        raise MeasureError("a pair gain needs exactly two conversions")
    v = amplifier_input(vin, code, sign, vref)
    if abs(v[0] - v[1]) < 1e-3:
        raise MeasureError("the pair's amplifier inputs lie less than 1 mV apart")
    gain = (residue[0] - residue[1]) / (v[0] - v[1])
    if gain <= 0:
        raise MeasureError(f"the pair gain {gain:.4g} is not positive")
    return float(gain)


def code_ratios(pair_gains, targets):
    """Gain of every TRIM code against the middle code.

    pair_gains maps the measured codes to their pair gains. Between two measured codes the
    ratio runs linearly in the code's replica target, so a code's measured gain is kept and
    the divider sets only the shape between them.
    """
    targets = np.asarray(targets, dtype=float)
    if targets.size != probe.CODES or np.any(targets <= 0) or np.any(np.diff(targets) <= 0):
        raise MeasureError(f"expected {probe.CODES} positive replica targets rising with the code")
    measured = sorted(pair_gains)
    if measured[0] != 0 or measured[-1] != probe.CODES - 1 or probe.MID_CODE not in pair_gains:
        raise MeasureError(f"the gain must be measured at codes 0, {probe.MID_CODE} and {probe.CODES - 1}")
    if any(pair_gains[code] <= 0 for code in measured):
        raise MeasureError("a measured gain is not positive")
    ratios = np.interp(targets, targets[measured], [pair_gains[code] for code in measured])
    return ratios / pair_gains[probe.MID_CODE]


# ----------------------------------------------------------------------
# Tracking term
# ----------------------------------------------------------------------
def tracking_coefficients(held, cycles, amplitude):
    """(a3, b3) of held = x + a3*x^3 + b3*x^2*x'/omega from the held tone.

    The phases of the fundamental and third harmonic give the in-phase and the
    quadrature part of the third harmonic once the fundamental's delay is removed.
    For x = A sin(psi), a3 gives -a3*A^3/4 sin(3 psi) and b3 gives -b3*A^3/4 cos(3 psi).
    """
    coefficients = tracking.harmonic_coefficients(held, cycles)
    fundamental = complex(coefficients[2], coefficients[1])
    third = complex(coefficients[6], coefficients[5])
    if abs(fundamental) == 0:
        raise MeasureError("no fundamental in the held samples")
    # third harmonic in the frame where the fundamental is A sin(psi)
    relative = third / abs(fundamental) * np.exp(-3j * np.angle(fundamental))
    a3 = -4 * relative.real / amplitude**2
    b3 = -4 * relative.imag / amplitude**2
    return float(a3), float(b3)


# ----------------------------------------------------------------------
# Dither-step mismatch
# ----------------------------------------------------------------------
def dither_sigma_pct(unit_area_um2, units=17):
    """One sigma of the differential dither step against its nominal, in %.

    The step goes as the dither unit over the array, so each side's error is the unit's
    own error less the array mean; the two sides average.
    """
    if unit_area_um2 <= 0 or units < 2:
        raise MeasureError("the array needs a positive unit area and two units at least")
    unit_sigma = CAP_MISMATCH / np.sqrt(unit_area_um2)
    return float(unit_sigma * np.sqrt((1 - 1 / units) / 2))


UNIT_LINE = re.compile(r"^\s*x\S*\s+\S+\s+(\S+)\s+\S*cap_mim_m3_1\s+(.*)$", re.IGNORECASE)


def array_units(netlist_text):
    """(dither unit area in um^2, units a side) from the sample_array subcircuit."""
    inside = False
    areas, dither_area = [], None
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "sample_array"
            continue
        if words and words[0].lower() == ".ends":
            inside = False
            continue
        match = UNIT_LINE.match(line) if inside else None
        if not match:
            continue
        sizes = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", match.group(2)))
        try:
            area = float(sizes["w"]) * float(sizes["l"])
        except KeyError:
            raise MeasureError(f"a sampling capacitor has no w or l: {line.strip()}") from None
        if match.group(1).lower() in ("bad", "bbd"):
            dither_area = area
        areas.append(area)
    if dither_area is None or not areas:
        raise MeasureError("the netlist holds no sample_array dither unit (plates bad, bbd)")
    return dither_area, len(areas) // 2


# ----------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------
def sndr_db(samples, tone_bin):
    """SNDR of a coherent tone: the tone's bin against every other bin but DC."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 16 or not 0 < tone_bin < count // 2:
        raise MeasureError(f"tone bin {tone_bin} does not fit a record of {count}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a recorded sample is not finite")
    power = np.abs(np.fft.rfft(samples - samples.mean()))**2
    power[1:-1] *= 2
    signal = power[tone_bin]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the record holds no tone or no error")
    return float(10 * np.log10(signal / rest))


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------
def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}, see {folder / name}.log")


def composed(bench, header, netlist, drop=()):
    """A bench deck with the corner's header and netlist in place of its own cell includes."""
    lines = (ROOT / bench).read_text().splitlines()
    kept = [line for line in lines[1:] if line.strip() not in drop]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *kept, ""])


def run_noise(folder, header, netlist):
    """beta and the input-referred stage noise at this corner, from the noise bench's deck."""
    run_ngspice(folder, "noise", composed("benches/noise.sp", header, netlist))
    scalars, _, _, stage_rms = noise.analyse(folder)
    return scalars["beta"], stage_rms


def run_tracking(folder, header, netlist, vdd):
    deck = composed("benches/tracking.sp", header, netlist, drop=(".include cells/sample_array.sp",))
    run_ngspice(folder, "tracking", deck)
    table = read_table(folder / "tracking.dat", ["clk", "vtop"])
    held = tracking.held_samples(table, vdd)
    omega = 2 * np.pi * tracking.BIN * SAMPLE_RATE / tracking.CONVERSIONS
    a3, b3 = tracking_coefficients(held, tracking.BIN, VREF * 10 ** (-1 / 20))
    hd3, _ = tracking.hd3_dbc(held, tracking.BIN)
    return a3, b3, omega, hd3


def run_transfer(folder, header, netlist, vdd):
    """Transistor residues of the fit and check conversions at the middle code, the replica
    target of each code, and the pair gain at each code of GAIN_CODES."""
    points = FIT_POINTS + CHECK_POINTS
    session = probe.Session(folder, probe.deck(header, netlist, points, PERIOD, TRACK), "transfer")
    try:
        values = session.send(probe.set_trim(probe.MID_CODE, vdd) + probe.transient("transfer", points, PERIOD, TRACK)
                              + probe.targets("transfer") + ["destroy all"])
        for code in GAIN_CODES:
            if code != probe.MID_CODE:
                values.update(session.send(probe.set_trim(code, vdd)
                                           + probe.transient(f"code{code}", FIT_POINTS[:PAIR], PERIOD, TRACK)
                                           + ["destroy all"]))
    finally:
        session.close()
    vref, vin, residue = probe.records(values, "transfer", len(points))
    pair_gains = {}
    for code in GAIN_CODES:
        if code == probe.MID_CODE:
            pair_vin, pair_residue = vin[:PAIR], residue[:PAIR]
        else:
            _, pair_vin, pair_residue = probe.records(values, f"code{code}", PAIR)
        pair_gains[code] = pair_gain(pair_vin, [point[1] for point in FIT_POINTS[:PAIR]],
                                     [point[2] for point in FIT_POINTS[:PAIR]], pair_residue, vref)
    return vref, vin, residue, probe.target_table(values, "transfer"), pair_gains


def write_params(path, params):
    lines = [f"{name} {value:.9e}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(folder, arguments):
    """Builds the model, the estimator and the model testbench once with Verilator, and runs it.

    Verilator runs the 2^20 conversions in seconds where Icarus takes minutes. The logic's own
    benches stay on Icarus.
    """
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not on PATH")
    build = folder / "model_tb"
    binary = build / "Vmodel_tb"
    if not binary.exists():
        sources = [str(ROOT / source) for source in SOURCES]
        result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                                 "--top-module", "model_tb", "-j", "1", "--Mdir", str(build), *sources],
                                capture_output=True, text=True)
        (folder / "verilator.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not binary.exists():
            raise MeasureError(f"verilator failed, see {folder / 'verilator.log'}")
    result = subprocess.run([str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    with (folder / "model_tb.log").open("a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0 or "%Error" in result.stdout + result.stderr:
        raise MeasureError(f"the model testbench failed, see {folder / 'model_tb.log'}")


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] == 0 or table.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns")
    return table


def trim_history(trace, start):
    """(last move, final code) of the tone run's trace, which must begin at the power-on code.

    The trace holds "conversion w1 w3 TRIM" lines in order, with a line at every move.
    """
    trace = np.asarray(trace)
    if trace.ndim != 2 or trace.shape[0] == 0 or trace.shape[1] != 4:
        raise MeasureError("the trace needs four columns and one line at least")
    if np.any(np.diff(trace[:, 0]) < 0):
        raise MeasureError("the trace's conversions do not rise")
    codes = trace[:, 3].astype(int)
    if codes[0] != start:
        raise MeasureError(f"the tone run starts at TRIM {codes[0]}, not at the power-on code {start}")
    moves = np.flatnonzero(np.diff(codes)) + 1
    last_move = int(trace[moves[-1], 0]) if moves.size else 0
    return last_move, int(codes[-1])


def residue_error_pct(model_residue, transistor_residue):
    model_residue = np.asarray(model_residue, dtype=float)
    transistor_residue = np.asarray(transistor_residue, dtype=float)
    if model_residue.size == 0 or model_residue.size != transistor_residue.size:
        raise MeasureError("model and transistor residues differ in count")
    return float(100 * np.max(np.abs(model_residue - transistor_residue)) / FULL_SCALE)


def main():
    folder, header, netlist, vdd = probe.environment()
    folder = Path(folder)

    vref, vin, residue, targets, pair_gains = run_transfer(folder, header, netlist, vdd)
    points = FIT_POINTS + CHECK_POINTS
    code = np.array([point[1] for point in points])
    sign = np.array([point[2] for point in points])
    fit_count = len(FIT_POINTS)
    fit = fit_transfer(vin[:fit_count], code[:fit_count], sign[:fit_count], residue[:fit_count], vref)

    beta, noise_rms = run_noise(folder / "noise", header, netlist)
    a3, b3, omega, hd3 = run_tracking(folder / "tracking", header, netlist, vdd)
    dither_area, units = array_units(Path(netlist).read_text())
    dither_3sigma = 3 * dither_sigma_pct(dither_area, units)

    ratios = code_ratios(pair_gains, targets)
    params = {"vref": vref, **model_parameters(fit, beta)}
    for index, ratio in enumerate(ratios):
        params[f"trim_ratio{index}"] = ratio

    # model residue at the check conversions, static: no noise, no tracking term
    static = dict(params, noise_rms=0.0, track_a3=0.0, track_b3=0.0, track_omega=omega, seed=SEED)
    write_params(folder / "static.params", static)
    listed = "\n".join(f"{level:.9e} {1 if bit > 0 else 0}" for level, bit in zip(vin[fit_count:], sign[fit_count:]))
    (folder / "check.list").write_text(listed + "\n")
    simulate(folder, ["+params=static.params", "+list=check.list", f"+trim={probe.MID_CODE}", "+out=check.out"])
    check = read_columns(folder / "check.out", 3)
    if check.shape[0] != len(CHECK_POINTS):
        raise MeasureError(f"the model gave {check.shape[0]} check residues, expected {len(CHECK_POINTS)}")
    if np.any(check[:, 2] != code[fit_count:]):
        raise MeasureError("the model decided other codes than the transistor check conversions")
    error_pct = residue_error_pct(check[:, 1], residue[fit_count:])

    # tone with the measured noise, tracking term and three-sigma dither step
    tone = dict(params, noise_rms=noise_rms, track_a3=a3, track_b3=b3, track_omega=omega, seed=SEED,
                dither_scale=1 + dither_3sigma / 100)
    write_params(folder / "tone.params", tone)
    frequency = TONE_BIN * SAMPLE_RATE / RECORD
    simulate(folder, ["+params=tone.params", f"+amplitude={AMPLITUDE:.9f}", f"+frequency={frequency:.6f}",
                      f"+settle={SETTLE}", f"+record={RECORD}", f"+every={TRACE_EVERY}",
                      "+out=tone.out", "+trace=trace.out"])
    record = read_columns(folder / "tone.out", 1)[:, 0]
    if record.size != RECORD:
        raise MeasureError(f"the tone run recorded {record.size} samples, expected {RECORD}")
    trace = read_columns(folder / "trace.out", 4)
    last_move, final_code = trim_history(trace, probe.RESET_CODE)
    final_gain = fit["gain"] * ratios[final_code]

    print(f"# fit: offset {1e3 * fit['offset']:.3f} mV, gain {fit['gain']:.4f}, cubic {fit['cubic']:.3f} 1/V^2")
    for index, (level, expected, got) in enumerate(zip(vin[fit_count:], residue[fit_count:], check[:, 1])):
        print(f"# check {index}: vin {1e3 * level:8.2f} mV  transistor {1e3 * expected:8.3f} mV  "
              f"model {1e3 * got:8.3f} mV")
    for index in GAIN_CODES:
        print(f"# TRIM {index:2d}: pair gain {pair_gains[index]:.4f}, stage gain {fit['gain'] * ratios[index]:.4f}, "
              f"divider ratio {targets[index] / targets[probe.MID_CODE]:.4f}, measured ratio {ratios[index]:.4f}")
    print(f"# model TRIM gain ratios {' '.join(f'{ratio:.4f}' for ratio in ratios)}")
    print(f"# tracking HD3 {hd3:.1f} dBc, a3 {a3:.4g} 1/V^2, b3 {b3:.4g} 1/V^2")
    print(f"# tone run from TRIM {probe.RESET_CODE}: final TRIM {final_code} (stage gain {final_gain:.4f}) "
          f"from conversion {last_move}, gain weight {int(trace[-1, 1])}, cubic weight {int(trace[-1, 2])}")
    report("gain", fit["gain"])
    for index in GAIN_CODES:
        report(f"gain_trim{index}", fit["gain"] * ratios[index])
    report("cubic", fit["cubic"])
    report("beta", beta)
    report("noise_uv", 1e6 * noise_rms)
    report("dither_3sigma_pct", dither_3sigma)
    report("tracking_hd3_dbc", hd3)
    report("residue_error_pct", error_pct)
    report("trim_final", float(final_code))
    report("trim_conversions", float(last_move))
    report("sndr_db", sndr_db(record, TONE_BIN))


if __name__ == "__main__":
    entry("model", main)
