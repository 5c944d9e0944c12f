# ============================================================================
# test_flow.py   reading the flow's slack and router reports
# ============================================================================

import pytest

from conftest import CASES
from henna.flow import FlowError, read_corners, read_metric, route_violations, worst


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Corner report
# ----------------------------------------------------------------------------
def test_known_answer():
    corners = read_corners(case("flow_corners.txt"))
    assert corners["slow"]["setup_slack_ns"] == 91.508
    assert corners["fast"]["hold_slack_ns"] == 0.1708
    assert corners["slow"]["setup_endpoint"] == "sel[12]$_DFF_PN0_/RESET_B"
    assert worst(corners, "setup_slack_ns") == (91.508, "slow")
    assert worst(corners, "hold_slack_ns") == (0.1708, "fast")


def test_worst_in_both_orders():
    corners = read_corners(case("flow_corners_swapped.txt"))
    assert worst(corners, "setup_slack_ns") == (91.508, "fast")
    assert worst(corners, "hold_slack_ns") == (0.1708, "slow")


def test_missing_corner_raises():
    with pytest.raises(FlowError, match="fast corner is missing"):
        read_corners(case("flow_corners_one.txt"))


def test_garbled_value_raises():
    with pytest.raises(FlowError, match="garbled"):
        read_corners(case("flow_corners_garbled.txt"))


def test_untimed_corner_raises():
    with pytest.raises(FlowError, match="no timed path"):
        read_corners(case("flow_corners_nan.txt"))


def test_empty_report_raises():
    with pytest.raises(FlowError, match="missing"):
        read_corners("")


def test_incomplete_corner_raises():
    text = "\n".join(case("flow_corners.txt").splitlines()[:-1])
    with pytest.raises(FlowError, match="fast corner has no hold_endpoint"):
        read_corners(text)


# ----------------------------------------------------------------------------
# Router
# ----------------------------------------------------------------------------
def test_clean_route():
    assert route_violations(case("flow_route_clean.txt"), "") == 0


def test_violation_counted():
    assert route_violations(case("flow_route_one.txt"), case("flow_drc_one.txt")) == 1


def test_report_disagreeing_raises():
    with pytest.raises(FlowError, match="report lists 1"):
        route_violations(case("flow_route_clean.txt"), case("flow_drc_one.txt"))
    with pytest.raises(FlowError, match="report lists 0"):
        route_violations(case("flow_route_one.txt"), "")


def test_missing_count_raises():
    with pytest.raises(FlowError, match="has no detailedroute__route__drc_errors"):
        route_violations(case("flow_route_nocount.txt"), "")


def test_truncated_metrics_raise():
    with pytest.raises(FlowError, match="not readable"):
        route_violations(case("flow_route_truncated.txt"), "")


def test_metric_not_a_number_raises():
    with pytest.raises(FlowError, match="not a number"):
        read_metric('{"finish__design__core__area": "N/A"}', "finish__design__core__area", "test")
