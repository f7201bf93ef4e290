# ----------------------------------------------------------------------
# test_flow.py   known answers for the flow and timing report readers
# ----------------------------------------------------------------------
from pathlib import Path

import pytest

from bakquad import flow

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_sta_slow.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
ONE_VIOLATION = (CASES / "flow_route_drc_one.rpt").read_text()

# the router's log as it would end with one violation left
ROUTE_ONE_LEFT = ROUTE.replace("Number of violations = 0.", "Number of violations = 1.")


# ======================================================================
# Timing
# ======================================================================
def test_corner_timing_known_answer():
    timing = flow.corner_timing(TIMING)
    assert timing.setup_slack == pytest.approx(96.3925)
    assert timing.hold_slack == pytest.approx(0.3257)
    assert timing.cells == 55
    assert timing.unconstrained == ["ck"]


def test_negative_slack_is_read():
    text = TIMING.replace("worst slack min 0.3257", "worst slack min -0.0420")
    assert flow.worst_slack(text, "min") == pytest.approx(-0.042)


def test_fully_constrained_report_lists_nothing():
    text = TIMING.replace("Warning: There is 1 unconstrained endpoint.\n  ck\n", "")
    assert flow.unconstrained_endpoints(text) == []


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max 1e+30", "worst slack max 96.39x"])
def test_garbled_or_untimed_slack_raises(line):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(TIMING.replace("worst slack max 96.3925", line), "max")


def test_missing_slack_raises():
    with pytest.raises(flow.ReportError):
        flow.corner_timing(TIMING.replace("worst slack min 0.3257\n", ""))


def test_repeated_slack_raises():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(TIMING + "worst slack max 12.0000\n", "max")


def test_empty_report_raises():
    with pytest.raises(flow.ReportError):
        flow.corner_timing("")


def test_unconstrained_count_must_match_its_list():
    text = TIMING.replace("There is 1 unconstrained endpoint.", "There are 2 unconstrained endpoints.")
    with pytest.raises(flow.ReportError):
        flow.unconstrained_endpoints(text)


# ======================================================================
# Worst of two corners
# ======================================================================
@pytest.mark.parametrize("slacks, expected", [
    ({"slow": 0.3257, "fast": 0.1077}, 0.1077),
    ({"fast": 0.1077, "slow": 0.3257}, 0.1077),
    ({"slow": -0.2, "fast": 0.5}, -0.2),
    ({"fast": 0.5, "slow": -0.2}, -0.2),
])
def test_worst_of_two_corners(slacks, expected):
    assert flow.worst(slacks) == expected


def test_worst_of_no_corner_raises():
    with pytest.raises(flow.ReportError):
        flow.worst({})


# ======================================================================
# Detailed routing
# ======================================================================
def test_clean_route_known_answer():
    assert flow.route_violations(ROUTE, "") == 0


def test_violation_left_is_counted():
    assert flow.route_violations(ROUTE_ONE_LEFT, ONE_VIOLATION) == 1


@pytest.mark.parametrize("log, report", [(ROUTE, ONE_VIOLATION), (ROUTE_ONE_LEFT, "")])
def test_log_and_report_must_agree(log, report):
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, report)


def test_unfinished_route_raises():
    with pytest.raises(flow.ReportError):
        flow.route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""), "")


def test_route_log_without_count_raises():
    lines = [line for line in ROUTE.splitlines() if "Number of violations" not in line]
    with pytest.raises(flow.ReportError):
        flow.route_violations("\n".join(lines), "")
