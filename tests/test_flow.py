import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


# SLACK
def test_slack_lines():
    text = case("flow_timing.log")
    assert flow_run.worst_slack(text, "max") == pytest.approx(8.2326)
    assert flow_run.worst_slack(text, "min") == pytest.approx(0.5388)


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_negative.log")
    assert flow_run.worst_slack(text, "max") == pytest.approx(-0.1375)
    assert flow_run.worst_slack(text, "min") == pytest.approx(-0.0042)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_two_corners(order):
    slack = {"slow": 8.2326, "fast": -0.0042}
    assert flow_run.worst_over_corners({corner: slack[corner] for corner in order}) == -0.0042


def test_no_corner_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_over_corners({})


def test_unconstrained_endpoints_fail():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(case("flow_timing_unconstrained.log"), "max")


def test_infinite_slack_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(case("flow_timing_garbled.log"), "max")


def test_missing_slack_line_fails():
    text = case("flow_timing.log").replace("worst slack min", "worst slak min")
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(text, "min")


def test_repeated_slack_line_fails():
    text = case("flow_timing.log") + "worst slack max 9.0\n"
    with pytest.raises(flow_run.FlowError):
        flow_run.worst_slack(text, "max")


# ROUTE AND FINAL CHECKS
CLEAN_ROUTE = "[INFO DRT-0199]   Number of violations = 0.\n"
CLEAN_CHECKS = "[INFO ANT-0002] Found 0 net violations.\n"


def test_route_counts_its_last_iteration():
    assert flow_run.route_violations(case("flow_route.log"), case("flow_route_drc.rpt"),
                                     CLEAN_CHECKS, "") == 2


def test_final_checks_add_to_the_route():
    assert flow_run.route_violations(CLEAN_ROUTE, "", case("flow_checks.log"),
                                     case("flow_route_drc.rpt")) == 3


def test_clean_route():
    assert flow_run.route_violations(CLEAN_ROUTE, "", CLEAN_CHECKS, "") == 0


def test_route_report_disagreeing_with_log_fails():
    log = case("flow_route.log").replace("= 2.", "= 0.")
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(log, case("flow_route_drc.rpt"), CLEAN_CHECKS, "")


def test_route_log_without_counts_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations("[INFO DRT-0180] Post processing.\n", "", CLEAN_CHECKS, "")


def test_final_log_without_antenna_check_fails():
    with pytest.raises(flow_run.FlowError):
        flow_run.route_violations(CLEAN_ROUTE, "", "[INFO DRT-0150] Reading design.\n", "")
