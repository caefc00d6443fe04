# ----------------------------------------------------------------------
# test_flow.py   Flow report parsing and worst slack
# ----------------------------------------------------------------------

import pytest

from conftest import CASES
from measure import flow
from measure.waves import MeasureError


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------
# Routing and antenna reports
# ----------------------------------------------------------------------

def test_route_report_counts_its_violations():
    assert flow.route_violations(text("flow_route_drc.rpt"), text("flow_route.log")) == 4


def test_clean_route_reads_zero():
    log = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations("", log) == 0


def test_route_report_and_log_must_agree():
    log = text("flow_route.log").replace("= 4.", "= 5.")
    with pytest.raises(MeasureError, match="5"):
        flow.route_violations(text("flow_route_drc.rpt"), log)


def test_garbled_route_report_fails():
    report = text("flow_route_drc.rpt").replace("\tsrcs: net:_0255_ net:net60\n", "\tsrcs net60\n", 1)
    with pytest.raises(MeasureError, match="not understood"):
        flow.route_violations(report, text("flow_route.log"))


def test_truncated_route_report_fails():
    report = "".join(text("flow_route_drc.rpt").splitlines(keepends=True)[:-1])
    with pytest.raises(MeasureError):
        flow.route_violations(report, text("flow_route.log"))


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError, match="no violation count"):
        flow.route_violations("", "[INFO DRT-0180] Post processing.\n")


def test_antennas_take_the_last_check():
    log = text("flow_route.log") + "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.antenna_violations(log) == (3, 5)
    assert flow.antenna_violations(text("flow_sta.log")) == (2, 3)


def test_missing_antenna_check_fails():
    with pytest.raises(MeasureError, match="antenna"):
        flow.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        flow.read(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------
# Timing runs
# ----------------------------------------------------------------------

def test_timing_figures_are_read():
    figures = flow.sta_figures(text("flow_sta.log"))
    assert figures["cells"] == 864
    assert figures["die_width_um"] == pytest.approx(165.84)
    assert figures["setup_slack_ns"] == pytest.approx(9.1993)
    assert figures["hold_slack_ns"] == pytest.approx(0.283)
    assert figures["register_arrival_ns"] == pytest.approx(41.2735)
    assert flow.setup_warnings(text("flow_sta.log")) == []


def test_worst_slack_either_order():
    assert flow.worst_slack({"setup_slack_ns": 9.2, "hold_slack_ns": 0.28}) == pytest.approx(0.28)
    assert flow.worst_slack({"setup_slack_ns": -0.4, "hold_slack_ns": 0.28}) == pytest.approx(-0.4)


def test_worst_slack_from_the_log():
    log = text("flow_sta.log")
    assert flow.worst_slack(flow.sta_figures(log)) == pytest.approx(0.283)
    swapped = log.replace("setup_slack_ns = 9.1993", "setup_slack_ns = 0.1") \
                 .replace("hold_slack_ns = 0.2830", "hold_slack_ns = 4.5")
    assert flow.worst_slack(flow.sta_figures(swapped)) == pytest.approx(0.1)


def test_check_setup_warnings_are_returned():
    warnings = flow.setup_warnings(text("flow_sta_unconstrained.log"))
    assert warnings[0].startswith("Warning: There are 2 input ports")
    assert "RST_N" in warnings


def test_garbled_slack_fails():
    log = text("flow_sta.log").replace("hold_slack_ns = 0.2830", "hold_slack_ns = 0.28.30")
    with pytest.raises(MeasureError, match="not understood"):
        flow.sta_figures(log)


def test_missing_slack_fails():
    log = text("flow_sta.log").replace("hebline hold_slack_ns = 0.2830\n", "")
    with pytest.raises(MeasureError, match="hold_slack_ns"):
        flow.sta_figures(log)


def test_missing_register_arrival_fails():
    log = text("flow_sta.log").replace("hebline register_arrival_ns = 41.2735\n", "")
    with pytest.raises(MeasureError, match="register_arrival_ns"):
        flow.sta_figures(log)


def test_untimed_design_fails():
    log = text("flow_sta.log").replace("setup_slack_ns = 9.1993", "setup_slack_ns = 1e30")
    with pytest.raises(MeasureError, match="no path"):
        flow.sta_figures(log)


def test_missing_check_setup_section_fails():
    log = text("flow_sta.log").replace("hebline check_setup end\n", "")
    with pytest.raises(MeasureError, match="check_setup"):
        flow.setup_warnings(log)
