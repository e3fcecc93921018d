"""Figures of the logic's routed layout from the flow's reports."""

import itertools
import re

CORNERS = ("slow", "fast")

# derate that the flow rows state, in percent
DERATE_PCT = 5.0

_DERATE_FLAGS = {
    "kind": ("cell_delay", "net_delay", "cell_check"),
    "path": ("data", "clock"),
    "edge": ("rise", "fall"),
    "side": ("early", "late"),
}

# every delay that a global derate must cover, a check limit being no delay
_DELAYS = list(itertools.product(*([flag for flag in flags if flag != "cell_check"]
                                   for flags in _DERATE_FLAGS.values())))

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


def _derate_line(line):
    """Flags, factor and objects of one set_timing_derate line as write_sdc writes it."""
    words = line.split()
    chosen = {}
    position = 1
    while position < len(words) and words[position].startswith("-"):
        flag = words[position][1:]
        group = next((name for name, flags in _DERATE_FLAGS.items() if flag in flags), None)
        if group is None or group in chosen:
            raise FlowError(f"derate line not understood: {line}")
        chosen[group] = flag
        position += 1
    if "side" not in chosen or position >= len(words):
        raise FlowError(f"derate line not understood: {line}")
    try:
        factor = float(words[position])
    except ValueError:
        raise FlowError(f"derate line not understood: {line}") from None
    if not 0.0 < factor < 10.0:
        raise FlowError(f"derate factor out of range: {line}")
    return chosen, factor, words[position + 1:]


def parse_derate(text):
    """Smallest derate (percent) of the cell and net delays in a timing report's read-back lines.

    Each late factor counts as late - 1 and each early factor as 1 - early. Every
    cell and net delay, data and clock, rising and falling, early and late must be
    covered by a global line, so a dropped line fails instead of reading as no derate.
    """
    count = int(_one(r"^applied derates (\d+)\s*$", text, "count of applied derates"))
    lines = re.findall(r"^applied (set_timing_derate\b.*?)\s*$", text, flags=re.MULTILINE)
    if len(lines) != count:
        raise FlowError(f"report counts {count} applied derates but lists {len(lines)}")
    if not lines:
        raise FlowError("no derate was applied")

    factors = {}
    margins = []
    for line in lines:
        chosen, factor, objects = _derate_line(line)
        if chosen.get("kind") == "cell_check":
            continue
        margin = 100.0 * ((factor - 1.0) if chosen["side"] == "late" else (1.0 - factor))
        if objects:
            # a derate of named objects only, which may loosen them
            margins.append(margin)
            continue
        for delay in _DELAYS:
            if all(delay[index] == chosen[group] for index, group in enumerate(_DERATE_FLAGS) if group in chosen):
                factors[delay] = margin

    missing = [delay for delay in _DELAYS if delay not in factors]
    if missing:
        kind, path, edge, side = missing[0]
        raise FlowError(f"no {side} derate of {kind} on {path} {edge} and {len(missing) - 1} more delays")
    return min(margins + list(factors.values()))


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


def _violation_counts(text):
    """Violation counts of the detailed router's iterations, in order."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the routing log reports no violation count")
    return [int(count) for count in counts]


def parse_route_log(text):
    """Violations left after the detailed router's last iteration."""
    counts = _violation_counts(text)
    if "Complete detail routing" not in text:
        raise FlowError("the routing log does not reach the end of detailed routing")
    return counts[-1]


def parse_first_pass(text):
    """Violations left by the detailed router's first iteration."""
    return _violation_counts(text)[0]


def parse_step_cpu(text):
    """CPU seconds (user and system) that a step's log reports for itself."""
    user, system = _one(r"CPU time: user ([\d.]+) sys ([\d.]+)", text, "CPU time of the step")
    return float(user) + float(system)
