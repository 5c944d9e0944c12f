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
    assert corners["slow"]["setup_slack_ns"] == 91.47
    assert corners["slow"]["setup_endpoint"] == "sel[20]"
    assert corners["slow"]["hold_endpoint"] == "ptr[5]$_DFFE_PN0N_/D"
    assert corners["fast"]["hold_slack_ns"] == 0.0897
    assert corners["fast"]["hold_endpoint"] == "sel[23]"
    assert worst(corners, "setup_slack_ns") == (91.47, "slow")
    assert worst(corners, "hold_slack_ns") == (0.0897, "fast")


def test_asynchronous_group_first():
    corners = read_corners(case("flow_corners_async_first.txt"))
    assert corners["slow"]["setup_slack_ns"] == 92.19
    assert corners["slow"]["setup_endpoint"] == "sel[0]"
    assert corners["slow"]["hold_slack_ns"] == 0.3741
    assert corners["slow"]["hold_endpoint"] == "ptr[3]"
    assert corners["fast"]["setup_endpoint"] == "sel[0]"
    assert corners["fast"]["hold_slack_ns"] == 0.1524


def test_path_order_within_corner():
    lines = case("flow_corners_async_first.txt").splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    lines[12], lines[13] = lines[13], lines[12]
    corners = read_corners("\n".join(lines))
    assert corners["slow"]["setup_endpoint"] == "sel[0]"
    assert corners["fast"]["hold_endpoint"] == "ptr[3]"
    assert corners["fast"]["hold_slack_ns"] == 0.1524


def test_worst_in_both_orders():
    corners = read_corners(case("flow_corners_swapped.txt"))
    assert worst(corners, "setup_slack_ns") == (91.47, "fast")
    assert worst(corners, "hold_slack_ns") == (0.0897, "slow")
    assert corners["slow"]["hold_endpoint"] == "sel[23]"


def test_named_path_not_worst_raises():
    with pytest.raises(FlowError, match=r"setup path at slow \(sel\[12\]\$_DFF_PN0_/RESET_B\) "
                                        r"has 155.2500 ns .* is 92.1900 ns"):
        read_corners(case("flow_corners_differs.txt"))


def test_last_digit_tolerated():
    text = case("flow_corners.txt").replace("hold_worst_slack_ns  0.0897", "hold_worst_slack_ns  0.0898")
    assert read_corners(text)["fast"]["hold_slack_ns"] == 0.0897
    text = case("flow_corners.txt").replace("hold_worst_slack_ns  0.0897", "hold_worst_slack_ns  0.0899")
    with pytest.raises(FlowError, match="worst hold slack is 0.0899"):
        read_corners(text)
    text = case("flow_corners.txt").replace("hold_worst_slack_ns  0.0897", "hold_worst_slack_ns  0.0895")
    with pytest.raises(FlowError, match="worst hold slack is 0.0895"):
        read_corners(text)


def test_missing_corner_raises():
    with pytest.raises(FlowError, match="fast corner is missing"):
        read_corners(case("flow_corners_one.txt"))


def test_garbled_value_raises():
    with pytest.raises(FlowError, match="line 12 .* garbled"):
        read_corners(case("flow_corners_garbled.txt"))


@pytest.mark.parametrize("line", ["setup_path           92.0432",
                                  "setup_path           92.0432 sel[20] clk",
                                  "hold_slack_ns        0.0897",
                                  "corner"])
def test_garbled_line_raises(line):
    lines = case("flow_corners.txt").splitlines()
    lines[8] = line
    with pytest.raises(FlowError, match="line 9 .* garbled"):
        read_corners("\n".join(lines))


def test_path_ahead_of_corner_raises():
    lines = case("flow_corners.txt").splitlines()
    with pytest.raises(FlowError, match="line 1 .* garbled"):
        read_corners("\n".join(lines[2:3] + lines))


def test_slack_not_a_number_raises():
    text = case("flow_corners.txt").replace("0.4049 ptr", "0.4O49 ptr")
    with pytest.raises(FlowError, match="not a number"):
        read_corners(text)


def test_untimed_corner_raises():
    with pytest.raises(FlowError, match="no timed path"):
        read_corners(case("flow_corners_nan.txt"))
    text = case("flow_corners.txt").replace("0.0897 sel[23]", "none none")
    with pytest.raises(FlowError, match="no timed path"):
        read_corners(text)


def test_empty_report_raises():
    with pytest.raises(FlowError, match="missing"):
        read_corners("")


def test_no_path_raises():
    lines = case("flow_corners.txt").splitlines()
    with pytest.raises(FlowError, match="fast corner has no hold path"):
        read_corners("\n".join(lines[:-2]))


def test_no_worst_slack_raises():
    lines = case("flow_corners.txt").splitlines()
    del lines[1]
    with pytest.raises(FlowError, match="slow corner has no setup_worst_slack_ns"):
        read_corners("\n".join(lines))


def test_repeated_figure_raises():
    lines = case("flow_corners.txt").splitlines()
    with pytest.raises(FlowError, match="repeats hold_worst_slack_ns"):
        read_corners("\n".join(lines + lines[11:12]))
    with pytest.raises(FlowError, match="corner slow is reported twice"):
        read_corners("\n".join(lines + lines[:7]))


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
