"""Figures of the logic's routed layout from the flow's reports."""

import re

CORNERS = ("slow", "fast")

_TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0, "1fs": 1e-6}
_NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    """A report of the flow is missing, incomplete or not understood."""


def _one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def parse_timing(text, corner):
    """Worst setup and hold slack (ns) and violating endpoints of one corner's timing report."""
    named = _one(r"^corner (\S+)\s*$", text, "corner line")
    if named != corner:
        raise FlowError(f"report is of corner {named}, not {corner}")

    # units from report_units
    unit = _one(r"^\s*time\s+(\S+)\s*$", text, "time unit")
    if unit not in _TIME_UNITS_NS:
        raise FlowError(f"unknown time unit {unit}")
    scale = _TIME_UNITS_NS[unit]

    setup = float(_one(rf"^worst slack max {_NUMBER}\s*$", text, "worst setup slack"))
    hold = float(_one(rf"^worst slack min {_NUMBER}\s*$", text, "worst hold slack"))
    setup_count = int(_one(r"^setup violations (\d+)\s*$", text, "setup violation count"))
    hold_count = int(_one(r"^hold violations (\d+)\s*$", text, "hold violation count"))
    antennas = int(_one(r"^antenna violations (\d+)\s*$", text, "antenna violation count"))

    # a count that contradicts its slack means a garbled report
    if (setup < 0) != (setup_count > 0) or (hold < 0) != (hold_count > 0):
        raise FlowError("violation counts do not agree with the worst slacks")
    return {
        "corner": corner,
        "setup_slack_ns": setup * scale,
        "hold_slack_ns": hold * scale,
        "setup_violations": setup_count,
        "hold_violations": hold_count,
        "antenna_violations": antennas,
    }


def worst(results):
    """Smallest setup and hold slack over corners, each with the corner it came from."""
    if not results:
        raise FlowError("no corner was timed")
    setup = min(results, key=lambda result: result["setup_slack_ns"])
    hold = min(results, key=lambda result: result["hold_slack_ns"])
    return {
        "setup_slack_ns": setup["setup_slack_ns"],
        "setup_corner": setup["corner"],
        "hold_slack_ns": hold["hold_slack_ns"],
        "hold_corner": hold["corner"],
    }


def parse_drc(text):
    """Violations listed in the detailed router's DRC report (an empty report lists none)."""
    count = len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))
    boxes = len(re.findall(r"^\s*bbox = ", text, flags=re.MULTILINE))
    if count != boxes:
        raise FlowError(f"DRC report holds {count} violations but {boxes} locations")
    return count


def parse_route_log(text):
    """Violations left after the detailed router's last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the routing log reports no violation count")
    if "Complete detail routing" not in text:
        raise FlowError("the routing log does not reach the end of detailed routing")
    return int(counts[-1])
