"""Reading of the flow's timing, DRC and routing reports."""

from pathlib import Path

import pytest

from imphase import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"

ROUTE_LOG = """\
[INFO DRT-0195] Start 3rd stubborn tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 12.
Total wire length = 16503 um.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 16511 um.
"""


def test_slow_report_known_answer():
    print("slow corner report")
    result = flow.parse_timing((CASES / "timing_slow.rpt").read_text(), "slow")
    assert result["setup_slack_ns"] == pytest.approx(0.04125)
    assert result["hold_slack_ns"] == pytest.approx(0.006125)
    assert result["setup_violations"] == 0


def test_fast_report_known_answer():
    print("fast corner report, two hold failures")
    result = flow.parse_timing((CASES / "timing_fast.rpt").read_text(), "fast")
    assert result["setup_slack_ns"] == pytest.approx(0.2125)
    assert result["hold_slack_ns"] == pytest.approx(-0.0035)
    assert result["hold_violations"] == 2


def test_time_unit_scales_the_slack():
    text = (CASES / "timing_slow.rpt").read_text().replace(" time 1ps", " time 1ns")
    assert flow.parse_timing(text, "slow")["setup_slack_ns"] == pytest.approx(41.25)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    print(f"worst of {order}")
    results = [flow.parse_timing((CASES / f"timing_{corner}.rpt").read_text(), corner) for corner in order]
    worst = flow.worst(results)
    assert worst["setup_slack_ns"] == pytest.approx(0.04125)
    assert worst["setup_corner"] == "slow"
    assert worst["hold_slack_ns"] == pytest.approx(-0.0035)
    assert worst["hold_corner"] == "fast"


def test_wrong_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.parse_timing((CASES / "timing_fast.rpt").read_text(), "slow")


@pytest.mark.parametrize("line", ["worst slack max 41.250", "worst slack min 6.125", " time 1ps",
                                  "setup violations 0", "antenna violations 0", "corner slow"])
def test_missing_line_fails(line):
    text = (CASES / "timing_slow.rpt").read_text().replace(line + "\n", "")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "slow")


def test_garbled_slack_fails():
    text = (CASES / "timing_slow.rpt").read_text().replace("worst slack max 41.250", "worst slack max INF")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "slow")


def test_count_against_slack_fails():
    text = (CASES / "timing_slow.rpt").read_text().replace("hold violations 0", "hold violations 3")
    with pytest.raises(flow.FlowError, match="agree"):
        flow.parse_timing(text, "slow")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_drc_report_known_answer():
    assert flow.parse_drc((CASES / "route_drc.rpt").read_text()) == 2
    assert flow.parse_drc("") == 0


def test_drc_report_without_location_fails():
    text = (CASES / "route_drc.rpt").read_text().replace("\tbbox = ( 30.15", "\tbox ( 30.15")
    with pytest.raises(flow.FlowError):
        flow.parse_drc(text)


def test_route_log_known_answer():
    print("last iteration's count")
    assert flow.parse_route_log(ROUTE_LOG) == 0
    assert flow.parse_route_log(ROUTE_LOG.replace("Number of violations = 0", "Number of violations = 7")) == 7


@pytest.mark.parametrize("cut", ["[INFO DRT-0199]", "[INFO DRT-0198]"])
def test_route_log_cut_short_fails(cut):
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if not line.startswith(cut))
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(text)


def test_antenna_count_known_answer():
    text = (CASES / "timing_slow.rpt").read_text().replace("antenna violations 0", "antenna violations 4")
    assert flow.parse_timing(text, "slow")["antenna_violations"] == 4
