# ----------------------------------------------------------------------
# flow.py   Flow bench: route violations and corner slacks
# ----------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from .waves import MeasureError, entry, report

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "hebline_digital" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE

TOOLS = ("make", "openroad", "yosys", "klayout")

# Liberty variable of the flow and extraction rules of each corner
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "max"),
    "fast": ("FAST_LIB_FILES", "min"),
}
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STA_FIGURES = ("cells", "die_width_um", "die_height_um", "setup_slack_ns", "hold_slack_ns",
               "register_arrival_ns")

# a slack this large means that no path was timed (OpenSTA's infinity)
SLACK_CEILING = 1e3


# ----------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return path.read_text(errors="replace")


def route_violations(report_text, log_text):
    """Violations left by the detailed router: the DRC report's entries, which must agree with its log."""
    count = 0
    expected = "type"
    for number, line in enumerate(report_text.splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:") and expected == "type":
            count += 1
            expected = "srcs"
        elif text.startswith("srcs:") and expected == "srcs":
            expected = "bbox"
        elif re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", text) and expected == "bbox":
            expected = "type"
        else:
            raise MeasureError(f"DRC report line {number} is not understood: {text}")
    if expected != "type":
        raise MeasureError("the DRC report ends inside a violation")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise MeasureError("the routing log gives no violation count")
    if int(counts[-1]) != count:
        raise MeasureError(f"the DRC report holds {count} violations and the routing log {counts[-1]}")
    return count


def antenna_violations(text):
    """Nets and pins that break the antenna rule, from the last check_antennas in a log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not nets or not pins:
        raise MeasureError("no antenna check result in the log")
    return int(nets[-1]), int(pins[-1])


def setup_warnings(text):
    """What check_setup printed between its markers."""
    match = re.search(r"^hebline check_setup begin\n(.*?)^hebline check_setup end$", text, re.M | re.S)
    if not match:
        raise MeasureError("the timing log has no check_setup section")
    return [line.strip() for line in match.group(1).splitlines() if line.strip()]


def sta_figures(text):
    """The 'hebline NAME = VALUE' lines of one timing run."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("hebline ") or "check_setup" in line:
            continue
        match = re.fullmatch(rf"hebline (\w+) = ({NUMBER})", line.strip())
        if not match:
            raise MeasureError(f"timing log line not understood: {line.strip()}")
        name, value = match.group(1), float(match.group(2))
        if name in found:
            raise MeasureError(f"timing log gives {name} twice")
        if not math.isfinite(value):
            raise MeasureError(f"timing log gives {name} as {match.group(2)}")
        found[name] = value
    missing = [name for name in STA_FIGURES if name not in found]
    if missing:
        raise MeasureError(f"timing log lacks {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(found[name]) >= SLACK_CEILING:
            raise MeasureError(f"{name} is {found[name]:g}: no path was timed")
    return found


def worst_slack(figures):
    return min(figures["setup_slack_ns"], figures["hold_slack_ns"])


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        raise MeasureError(f"FLOW_HOME ({flow_home or 'unset'}) does not hold the ORFS flow")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (Path(pdk_root) / "sky130A").is_dir():
        raise MeasureError(f"PDK_ROOT ({pdk_root or 'unset'}) does not hold sky130A")
    return Path(pdk_root)


def run(command, log, env=None):
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = "\n".join(read(log).splitlines()[-15:])
        raise MeasureError(f"{' '.join(map(str, command))} exited with {status}; end of {log}:\n{tail}")


def flow_variable(name):
    command = ["make", "--no-print-directory", "-s", "-f", "flow/config.mk",
               f"--eval=print-value: ; @echo $({name})", "print-value"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    value = result.stdout.strip()
    if result.returncode != 0 or not value or " " in value:
        raise MeasureError(f"flow/config.mk gives no single file for {name}: {result.stderr.strip() or value!r}")
    if not Path(value).is_file():
        raise MeasureError(f"{name} names {value}, which does not exist")
    return value


def corner_timing(corner, folder, pdk_root):
    variable, rules = CORNERS[corner]
    env = dict(os.environ,
               HEBLINE_LIB=flow_variable(variable),
               HEBLINE_ODB=str(RESULTS / "6_final.odb"),
               HEBLINE_RULES=str(pdk_root / RULES.format(rules)),
               HEBLINE_SPEF=str(folder / f"{corner}.spef"),
               HEBLINE_SDC=str(ROOT / "flow" / "constraint.sdc"))
    log = folder / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/sta.tcl"], log, env)
    text = read(log)
    warnings = setup_warnings(text)
    if warnings:
        raise MeasureError(f"check_setup at {corner}: " + "; ".join(warnings[:6]))
    return sta_figures(text), antenna_violations(text)


def main():
    pdk_root = check_tools()
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK / "timing")
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    run(["flow/run.sh"], folder / "flow.log")
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.gds"):
        if not path.is_file() or path.stat().st_size == 0:
            raise MeasureError(f"the flow left no {path}")
    drc = route_violations(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.log"))

    timing = {}
    antennas = []
    for corner in CORNERS:
        timing[corner], found = corner_timing(corner, folder, pdk_root)
        antennas.append(found)
    nets = max(found[0] for found in antennas)
    pins = max(found[1] for found in antennas)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    slow = timing["slow"]
    print(f"# cells {slow['cells']:.0f}, die {slow['die_width_um']:.2f} x {slow['die_height_um']:.2f} um")
    print(f"# route DRC {drc}, antenna nets {nets}, antenna pins {pins}")
    for corner, figures in timing.items():
        print(f"# {corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
              f"latest arrival between registers {figures['register_arrival_ns']:.3f} ns")
    print(f"# CPU {usage.ru_utime + usage.ru_stime:.0f} s, wall {time.monotonic() - start:.0f} s")

    report("violations", float(drc + nets))
    report("slack_slow_ns", worst_slack(timing["slow"]))
    report("slack_fast_ns", worst_slack(timing["fast"]))
    report("arrival_slow_ns", slow["register_arrival_ns"])


if __name__ == "__main__":
    entry("flow", main)
