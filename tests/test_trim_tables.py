# ----------------------------------------------------------------------
# test_trim_tables.py   Estimator and model tables against the divider
# ----------------------------------------------------------------------

import importlib.util
import re

import pytest

from conftest import ROOT
from measure import divider

SPEC = importlib.util.spec_from_file_location("trim_tables", ROOT / "rtl" / "trim_tables.py")
tables = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tables)

RTL = (ROOT / "rtl" / "hebline_digital.sv").read_text()
MODEL = (ROOT / "model" / "hebline_stage.sv").read_text()


def case_items(text, name):
    found = re.findall(rf"(\d+)'([dh])([0-9A-Fa-f]+):\s*{name} = (?:16'd)?(\d+);", text)
    return {int(key, 16 if base == "h" else 10): int(value) for _, base, key, value in found}


def test_reset_ratios_follow_the_divider():
    assert case_items(RTL, "target_ratio") == tables.ratio_items(divider.ratios())


@pytest.mark.parametrize("name, power", [("step_q1", 1), ("step_q3", 3)])
def test_step_tables_follow_the_divider(name, power):
    assert case_items(RTL, name) == tables.step_items(divider.ratios(), power)


def test_step_tables_fit_the_thirteen_serial_bits():
    for power in (1, 3):
        assert max(tables.step_items(divider.ratios(), power).values()) < 2**13


def test_step_up_and_step_down_undo_each_other():
    ratios = divider.ratios()
    for code in range(31):
        up = tables.scale(ratios, 0, code + 1)
        down = tables.scale(ratios, 1, code)
        assert up * down == pytest.approx(1.0, rel=1e-12)


def test_model_ratios_follow_the_divider():
    found = re.findall(r"(\d+):\s*nominal_ratio = ([0-9.]+);", MODEL)
    ratios = {int(code): float(value) for code, value in found}
    assert sorted(ratios) == list(range(32))
    assert [ratios[code] for code in range(32)] == pytest.approx(divider.ratios(), abs=1e-6)
