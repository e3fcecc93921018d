"""Reading of the flow's timing, DRC and routing reports."""

from pathlib import Path

import pytest

from imphase import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 1601 violations.
[INFO DRT-0199]   Number of violations = 1601.
[INFO DRT-0195] Start 3rd stubborn tiles iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 12.
Total wire length = 16503 um.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
Total wire length = 16511 um.
Elapsed time: 3:12.50[h:]min:sec. CPU time: user 1021.35 sys 8.65 (534%). Peak memory: 1617348KB.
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


def derates(*lines):
    return "".join([f"applied derates {len(lines)}\n"] + [f"applied set_timing_derate {line}\n" for line in lines])


def test_derate_known_answer():
    print("5 % each way")
    assert flow.parse_derate(derates("-early 0.9500", "-late 1.0500")) == pytest.approx(5.0)


def test_derate_takes_the_smaller_side():
    assert flow.parse_derate(derates("-early 0.9800", "-late 1.0500")) == pytest.approx(2.0)
    assert flow.parse_derate(derates("-early 0.9000", "-late 1.0000")) == pytest.approx(0.0)


def test_derate_early_and_late_swapped():
    print("early 1.05 and late 0.95 loosen both checks")
    assert flow.parse_derate(derates("-early 1.0500", "-late 0.9500")) == pytest.approx(-5.0)


def test_derate_mistyped_late():
    print("late 1.005 for 1.05")
    assert flow.parse_derate(derates("-early 0.9500", "-late 1.0050")) == pytest.approx(0.5)


def test_derate_split_by_delay_kind():
    text = derates("-early 0.9500", "-cell_delay -late 1.0500", "-net_delay -late 1.0050")
    assert flow.parse_derate(text) == pytest.approx(0.5)
    text = derates("-early 0.9500", "-cell_delay -clock -rise -late 1.0200", "-cell_delay -clock -fall -late 1.0500",
                   "-cell_delay -data -late 1.0500", "-net_delay -late 1.0500")
    assert flow.parse_derate(text) == pytest.approx(2.0)


def test_derate_of_named_cells_counts():
    text = derates("-early 0.9500", "-late 1.0500", "-cell_delay -late 1.0100 [get_cells {deser/rclk_reg}]")
    assert flow.parse_derate(text) == pytest.approx(1.0)


def test_cell_check_derate_is_not_a_delay():
    text = derates("-cell_delay -early 0.9500", "-net_delay -early 0.9500", "-late 1.0500", "-cell_check -late 1.0000")
    assert flow.parse_derate(text) == pytest.approx(5.0)


@pytest.mark.parametrize("text", [
    derates("-early 0.9500"),
    derates("-late 1.0500"),
    derates("-early 0.9500", "-cell_delay -late 1.0500"),
    derates("-early 0.9500", "-late 1.0500", "-late 1.0500 [get_cells x]").replace("derates 3", "derates 1"),
    derates(),
    "",
])
def test_missing_derate_fails(text):
    print("a derate left out never reads as zero")
    with pytest.raises(flow.FlowError):
        flow.parse_derate(text)


@pytest.mark.parametrize("line", ["-early 0.95OO", "-early", "-fast 0.9500", "-early -late 0.9500",
                                  "0.9500", "-early 0.0000", "-early nan"])
def test_garbled_derate_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_derate(derates(line, "-late 1.0500"))


def test_first_pass_known_answer():
    assert flow.parse_first_pass(ROUTE_LOG) == 1601


def test_first_pass_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_first_pass("[INFO DRT-0198] Complete detail routing.\n")


def test_step_cpu_known_answer():
    assert flow.parse_step_cpu(ROUTE_LOG) == pytest.approx(1030.0)


def test_step_cpu_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_step_cpu(ROUTE_LOG.replace("CPU time", "time"))
