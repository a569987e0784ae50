"""Report readers of the logic flow: known answers, worst of both orders, garbled reports."""

import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

TIMING_LOG = """Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
                              0.292   slack (MET)
check_setup_clean = 1
setup_slack_ns = 0.2917
hold_slack_ns = -0.0125
electrical_violations = 2
"""

REPORT_LOG = """Report metrics stage 6, finish...
finish report_design_area
--------------------------------------------------------------------------
Design area 455 um^2 54% utilization.
[WARNING GUI-0076] QStandardPaths: XDG_RUNTIME_DIR not set, defaulting to '/tmp/runtime-root'
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
"""

POWER_JSON = {
    "Sequential": {"internal": 2.13e-06, "switching": 1.78e-07, "leakage": 1.97e-09, "total": 2.31e-06},
    "Total": {"internal": 3.43e-06, "switching": 1.31e-06, "leakage": 5.83e-09, "total": 4.75e-06},
}


def test_figures_known_answer():
    print("flow: reading slack lines")
    figures = flow.judge_timing(TIMING_LOG, "test")
    assert figures["setup_slack_ns"] == pytest.approx(0.2917)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)
    assert figures["electrical_violations"] == 2


@pytest.mark.parametrize("line, replacement", [
    ("hold_slack_ns = -0.0125\n", ""),
    ("hold_slack_ns = -0.0125\n", "hold_slack_ns = -0.0125\nhold_slack_ns = 0.3\n"),
    ("hold_slack_ns = -0.0125", "hold_slack_ns = unconstrained"),
    ("hold_slack_ns = -0.0125", "hold_slack_ns = nan"),
    ("setup_slack_ns = 0.2917", "setup_slack_ns = 1.0000000433e+39"),
    ("setup_slack_ns = 0.2917", "setup_slack_ns = 0.29 ns"),
    ("check_setup_clean = 1", "check_setup_clean = 0"),
    ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    ("Found 0 partially unannotated drivers.\n", ""),
])
def test_timing_garbled_fails(line, replacement):
    assert line in TIMING_LOG
    with pytest.raises(flow.FlowError):
        flow.judge_timing(TIMING_LOG.replace(line, replacement), "test")


def test_unannotated_adds_both_kinds():
    text = "Found 3 unannotated drivers.\nFound 2 partially unannotated drivers.\n"
    assert flow.unannotated(text) == 5


def test_design_area_takes_the_last_report():
    assert flow.design_area(REPORT_LOG) == pytest.approx(455.0)
    earlier = "Design area 312 um^2 33% utilization.\n"
    assert flow.design_area(earlier + REPORT_LOG) == pytest.approx(455.0)
    assert flow.design_area(REPORT_LOG + "Design area 3373.5 um^2 36% utilization.\n") == pytest.approx(3373.5)


@pytest.mark.parametrize("text", [
    "",
    REPORT_LOG.replace("Design area 455 um^2", "Design area ??? um^2"),
    REPORT_LOG.replace("Design area 455 um^2", "Design area 0 um^2"),
    REPORT_LOG.replace("um^2", "mm^2"),
])
def test_design_area_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.design_area(text)


def test_route_violations_takes_the_last_iteration():
    print("flow: reading the detailed router's log")
    assert flow.route_violations(ROUTE_LOG) == 2
    cleared = ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations(cleared) == 0


@pytest.mark.parametrize("text", [
    "",
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""),
    ROUTE_LOG.replace("Number of violations = 2.", "Number of violations = many."),
    ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 1.\n",
])
def test_route_violations_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_power_known_answer():
    total, leakage = flow.power(json.dumps(POWER_JSON))
    assert total == pytest.approx(4.75e-06)
    assert leakage == pytest.approx(5.83e-09)


@pytest.mark.parametrize("text", [
    "",
    json.dumps(POWER_JSON)[:-5],
    json.dumps({"Sequential": POWER_JSON["Sequential"]}),
    json.dumps({"Total": dict(POWER_JSON["Total"], total="n/a")}),
    json.dumps({"Total": dict(POWER_JSON["Total"], total=-4.75e-06)}),
    json.dumps({"Total": dict(POWER_JSON["Total"], leakage=5e-06)}),
])
def test_power_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.power(text)


def test_worst_in_both_orders():
    runs = [{"setup_slack_ns": 0.39}, {"setup_slack_ns": -0.12}, {"setup_slack_ns": 0.29}]
    assert flow.worst(runs, "setup_slack_ns") == pytest.approx(-0.12)
    assert flow.worst(runs[::-1], "setup_slack_ns") == pytest.approx(-0.12)
    with pytest.raises(flow.FlowError):
        flow.worst([], "setup_slack_ns")
