# ----------------------------------------------------------------------
# test_logic.py   Icarus bench runner of the estimator logic
# ----------------------------------------------------------------------

import pytest

from conftest import CASES
from measure import logic, probe
from measure.waves import MeasureError


# ----------------------------------------------------------------------
# Last line
# ----------------------------------------------------------------------

def test_last_line_gives_the_count():
    text = (CASES / "logic_estimator.log").read_text()
    assert logic.last_figure(text, "failures") == 3


def test_count_of_another_figure_is_refused():
    text = (CASES / "logic_estimator.log").read_text()
    with pytest.raises(MeasureError):
        logic.last_figure(text, "unknown_outputs")


def test_garbled_count_is_refused():
    with pytest.raises(MeasureError):
        logic.last_figure((CASES / "logic_garbled.log").read_text(), "failures")


def test_missing_figure_line_is_refused():
    with pytest.raises(MeasureError):
        logic.last_figure((CASES / "logic_no_figure.log").read_text(), "failures")


def test_empty_output_is_refused():
    with pytest.raises(MeasureError):
        logic.last_figure("", "failures")


def test_figure_before_the_last_line_is_refused():
    with pytest.raises(MeasureError):
        logic.last_figure("failures = 0\nFATAL: stopped\n", "failures")


# ----------------------------------------------------------------------
# Tools and runs
# ----------------------------------------------------------------------

def test_missing_tool_is_refused(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/true")
    with pytest.raises(MeasureError, match="vvp"):
        logic.tools()


def test_missing_source_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        logic.compile_bench(tmp_path, "nobench", ["benches/nobench_tb.sv"])


def test_compile_failure_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="iverilog failed"):
        logic.compile_bench(tmp_path, "broken", ["tests/cases/logic_broken.sv"])


def test_stopped_simulation_is_refused(tmp_path):
    image = logic.compile_bench(tmp_path, "fatal", ["tests/cases/logic_fatal.sv"])
    with pytest.raises(MeasureError, match="exit code"):
        logic.run_bench(tmp_path, "fatal", image, "failures")


def test_reset_bench_runs_clean(tmp_path):
    name, sources, figure = logic.BENCHES[1]
    image = logic.compile_bench(tmp_path, name, sources)
    value, _ = logic.run_bench(tmp_path, name, image, figure)
    assert figure == "unknown_outputs" and value == 0


# ----------------------------------------------------------------------
# Power-on TRIM code
# ----------------------------------------------------------------------

def test_rtl_power_on_code_is_the_probe_reset_code():
    text = (logic.ROOT / logic.RTL).read_text()
    assert logic.trim_reset(text) == probe.RESET_CODE


def test_trim_reset_is_read_from_the_parameter():
    text = "module m #(\n    parameter logic [4:0] TRIM_RESET = 5'd9\n) ();\n"
    assert logic.trim_reset(text) == 9
    assert logic.trim_reset(text.replace("5'd9", "5'd23")) == 23


def test_missing_trim_reset_is_refused():
    with pytest.raises(MeasureError, match="found 0"):
        logic.trim_reset("module m #(parameter int WIDTH = 4) ();\n")


def test_garbled_trim_reset_is_refused():
    with pytest.raises(MeasureError):
        logic.trim_reset("parameter logic [4:0] TRIM_RESET = 5'hA\n);\n")
    with pytest.raises(MeasureError):
        logic.trim_reset("parameter logic [4:0] TRIM_RESET = 5'd40\n);\n")


def test_second_trim_reset_is_refused():
    text = "parameter logic [4:0] TRIM_RESET = 5'd7,\nparameter logic [4:0] TRIM_RESET = 5'd9\n);\n"
    with pytest.raises(MeasureError, match="found 2"):
        logic.trim_reset(text)
