# ----------------------------------------------------------------------
# threshold.py   Comparator thresholds: stage taps, search and record
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, entry, report, run_dir

COMPARATORS = 6
STAGE = Path("cells/hebline_stage.sp")
DECK = Path("benches/threshold.sp")
FRONT = "front.inc"
COMPARATOR_PORTS = ["INP", "INN", "REFP", "REFN", "STRB", "AMP", "EN", "OUT", "VDD", "VSS"]

# ngspice only warns of these and runs on with a false condition or no initial value
WARNINGS = re.compile(r"(?m)^Warning(?: from checkvalid|: (?:upper|lower) limit| : IC on non-existent node)")


# ----------------------------------------------------------------------
# Ladder and comparators as the stage wires them
# ----------------------------------------------------------------------

def stage_instances(text, name="hebline_stage"):
    """Instance lines (name, nets, model) of one subcircuit, comments dropped and continuations joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], plain[:-1], plain[-1]))
    if not found:
        raise MeasureError(f"no instance of subcircuit {name} found")
    return found


def front(text):
    """Ladder and comparator lines for the bench, with the stage's own taps.

    The stage's VINP and VINN become comparator k's own inputs IPk and INk, its THERMk
    becomes OUTk, and VSS is ground. Every other net keeps its name, so the taps reach
    each comparator as the stage connects them.
    """
    instances = stage_instances(text)
    ladders = [(name, nets) for name, nets, model in instances if model.lower() == "ladder"]
    comparators = [(name, nets) for name, nets, model in instances if model.lower() == "comparator"]
    if len(ladders) != 1:
        raise MeasureError(f"the stage holds {len(ladders)} ladders, expected one")
    if len(comparators) != COMPARATORS:
        raise MeasureError(f"the stage holds {len(comparators)} comparators, expected {COMPARATORS}")

    lines = ["* ladder and comparators of cells/hebline_stage.sp"]
    lines.append(" ".join(["xlad"] + ["0" if net.upper() == "VSS" else net for net in ladders[0][1]] + ["ladder"]))
    taken = {}
    for name, nets in comparators:
        if len(nets) != len(COMPARATOR_PORTS):
            raise MeasureError(f"{name} has {len(nets)} nets, expected {len(COMPARATOR_PORTS)}")
        outputs = [int(match[1]) for net in nets if (match := re.fullmatch(r"(?i)THERM(\d)", net))]
        if len(outputs) != 1 or not 1 <= outputs[0] <= COMPARATORS:
            raise MeasureError(f"{name} drives no single THERM1 to THERM{COMPARATORS}")
        number = outputs[0]
        if number in taken:
            raise MeasureError(f"{taken[number]} and {name} both drive THERM{number}")
        taken[number] = name
        bench = {"VINP": f"IP{number}", "VINN": f"IN{number}", f"THERM{number}": f"OUT{number}", "VSS": "0"}
        lines.append(" ".join([f"xc{number}"] + [bench.get(net.upper(), net) for net in nets] + ["comparator"]))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------

def deck(text, header, netlist):
    """The bench deck with the run's models and cells. They come last, so a row's params win."""
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasureError(f"{DECK} does not end with .end")
    return "\n".join(lines[:-1] + [f'.include "{header}"', f'.include "{netlist}"', ".end", ""])


def check_log(text, log):
    """A run whose log shows a failure, a fallback operating point or a warning that voids it is an error."""
    if "Transient op finished" in text:
        raise MeasureError(f"an operating point converged only by the transient fallback; see {log}")
    if match := WARNINGS.search(text):
        line = text[match.start():].splitlines()[0]
        raise MeasureError(f"ngspice: {line.strip()}; see {log}")


def simulate(folder):
    """Runs ngspice on the deck in folder and passes its log on, where signoff reads errors and figures."""
    log = folder / "run.log"
    # without stdbuf a message on stderr can land inside a printed number
    with open(log, "w") as stream:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    sys.stdout.write(text)
    sys.stdout.flush()
    if done.returncode:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {log}")
    check_log(text, log)


# ----------------------------------------------------------------------
# Search record
# ----------------------------------------------------------------------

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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this through signoff")
    return value


def main():
    folder = run_dir()
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    for path in (STAGE, DECK):
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
    (folder / FRONT).write_text(front(STAGE.read_text()))
    (folder / "run.sp").write_text(deck(DECK.read_text(), header, netlist))
    (folder / "threshold_search.txt").unlink(missing_ok=True)
    simulate(folder)

    errors = threshold_errors(read_search(folder / "threshold_search.txt"))
    for number, error in enumerate(errors, start=1):
        report(f"error{number}_mv", float(error))
    report("error_mv", float(np.max(np.abs(errors))))


if __name__ == "__main__":
    entry("threshold", main)
