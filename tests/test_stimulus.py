# ----------------------------------------------------------------------
# test_stimulus.py   Generated bench stimulus and its sequences
# ----------------------------------------------------------------------

import importlib.util
import re

import numpy as np
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stimulus)

VDD = 1.8


def sources(name):
    """{source name: (times, values)} of the PWL sources that stimulus.py writes for a bench."""
    text = stimulus.text(name).replace("\n+", " ").replace("{vdd}", str(VDD))
    found = {}
    for source, body in re.findall(r"(?m)^(\w+)\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text):
        pairs = body.replace("n ", "e-9 ").split()
        found[source] = (np.array(pairs[0::2], float), np.array(pairs[1::2], float))
    return found


def at(wave, time):
    return float(np.interp(time, *wave))


@pytest.mark.parametrize("name", sorted(stimulus.BENCHES))
def test_committed_stimulus_is_generated(name):
    assert (ROOT / "benches" / f"{name}_stimulus.inc").read_text() == stimulus.text(name)


def test_settle_long_steps_follow_the_other_sign():
    waves = sources("settle")
    clock, vinp = waves["vclk"], waves["vdinp"]
    falls = clock[0][1:][(clock[1][:-1] > 1) & (clock[1][1:] < 1)]
    rises = clock[0][1:][(clock[1][:-1] < 1) & (clock[1][1:] > 1)]
    lows = [rises[rises > fall][0] - fall for fall in falls]
    inputs = [2 * at(vinp, fall) for fall in falls]
    assert lows == pytest.approx([50e-9, 150e-9, 150e-9], abs=1e-12)
    assert inputs == pytest.approx([-0.5, 0.5, -0.5])


def test_wake_enables_before_the_same_first_conversion():
    waves = sources("wake")
    rise = waves["ven"][0][np.argmax(waves["ven"][1] > 1)]
    assert rise == pytest.approx(105.5e-9)
    first = 150e-9
    assert 2 * at(waves["vdinp"], first) == pytest.approx(-0.05)
    assert at(waves["vdith"], first + 40e-9) == 0
    assert 2 * at(waves["vdinp"], first + 100e-9) == pytest.approx(0.05)
    assert at(waves["vdith"], first + 140e-9) == VDD
