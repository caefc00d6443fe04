# ----------------------------------------------------------------------
# logic.py   Estimator and reset benches on Icarus
# ----------------------------------------------------------------------

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from .waves import MeasureError, entry, report, run_dir

ROOT = Path(__file__).resolve().parents[1]
RTL = "rtl/hebline_digital.sv"

# bench name, sources, figure on its last line
BENCHES = [
    ("estimator", ["benches/estimator_tb.sv", "model/hebline_stage.sv", "model/backend.sv", RTL], "failures"),
    ("reset", ["benches/reset_tb.sv", RTL], "unknown_outputs"),
]


TRIM_RESET = re.compile(r"parameter\s+logic\s*\[4:0\]\s*TRIM_RESET\s*=\s*5'd(\d+)\s*[,)]")


def trim_reset(text):
    """The power-on TRIM code, the default of hebline_digital's TRIM_RESET parameter."""
    found = TRIM_RESET.findall(text)
    if len(found) != 1:
        raise MeasureError(f"expected one TRIM_RESET default in the RTL, found {len(found)}")
    code = int(found[0])
    if not 0 <= code < 32:
        raise MeasureError(f"TRIM_RESET {code} is outside 0..31")
    return code


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")


def last_figure(text, name):
    """The count N on the last line of a bench's output, which must read 'name = N'."""
    lines = text.rstrip("\n").split("\n")
    if not lines or not lines[-1].strip():
        raise MeasureError(f"no '{name} = N' line: the output is empty")
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1].strip())
    if not match:
        raise MeasureError(f"the last line is not '{name} = N': {lines[-1].strip()!r}")
    return int(match.group(1))


def compile_bench(folder, name, sources):
    missing = [source for source in sources if not (ROOT / source).is_file()]
    if missing:
        raise MeasureError(f"{name}: no such file {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in sources]],
                            capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise MeasureError(f"{name}: iverilog failed with exit code {result.returncode}\n{tail}")
    return image


def run_bench(folder, name, image, figure):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{name}: vvp stopped with exit code {result.returncode}, see {log}")
    try:
        value = last_figure(result.stdout, figure)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}, see {log}") from None
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return value, seconds


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else run_dir()
    folder.mkdir(parents=True, exist_ok=True)
    tools()
    images = {name: compile_bench(folder, name, sources) for name, sources, _ in BENCHES}
    figures = {}
    for name, _, figure in BENCHES:
        figures[figure], seconds = run_bench(folder, name, images[name], figure)
        print(f"# {name} bench: {seconds:.1f} s CPU in vvp")
    for figure, value in figures.items():
        report(figure, float(value))


if __name__ == "__main__":
    entry("logic", main)
