"""Numerical start of a transient."""

import math
import re
from pathlib import Path

from imphase import spice

NODE_FILE = "start.nodes"

NODE_LINE = re.compile(r"^\s*\.ic\s+v\(\s*([^)\s]+)\s*\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
RECORDED = re.compile(r"^\*\s*Recorded at simulation time:\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def op_lines(node_file=NODE_FILE):
    """Deck tail that solves the operating point and writes its node voltages."""
    # Use KLU because SPARSE left a few uA of KCL error at each pad at ff, which put
    # vcm_in 35 mV high, and its 170 ns time constant keeps such an error all run.
    return [
        ".option klu",
        ".control",
        "op",
        f"wrnodev {node_file}",
        ".endc",
        ".end",
    ]


def settle_lines(stop, node_file=NODE_FILE):
    """Deck tail that runs from the included initial conditions for stop and writes the node voltages."""
    return [
        f".tran {stop / 100:.3e} {stop:.4e} uic",
        ".control",
        "run",
        f"wrnodev {node_file}",
        ".endc",
        ".end",
    ]


def recorded_time(text):
    """Simulation time at which wrnodev took its node voltages."""
    match = RECORDED.search(text)
    if not match:
        raise spice.SpiceError("the node file does not say when it was recorded")
    return float(match.group(1))


def replace_subckt(text, name, replacement):
    """Netlist text with the one definition of subcircuit name swapped for replacement.

    Subcircuits nested in the old definition go with it.
    """
    pattern = re.compile(
        rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\s*$",
        re.IGNORECASE | re.MULTILINE | re.DOTALL,
    )
    found = pattern.findall(text)
    if len(found) != 1:
        raise spice.SpiceError(f"the netlist defines subcircuit {name} {len(found)} times")
    if len(pattern.findall(replacement)) != 1:
        raise spice.SpiceError(f"the replacement does not define subcircuit {name} once")
    return pattern.sub("", text).rstrip("\n") + "\n\n" + replacement.rstrip("\n") + "\n"


def read_nodes(text):
    """Node voltages from the .ic lines that wrnodev writes, branch currents left out."""
    nodes = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise spice.SpiceError(f"unreadable line in the node file: {line.strip()}")
        name, value = match.group(1).lower(), match.group(2)
        if "#" in name:
            continue
        try:
            volts = float(value)
        except ValueError as exc:
            raise spice.SpiceError(f"node {name} has no number: {value}") from exc
        if not math.isfinite(volts):
            raise spice.SpiceError(f"node {name} is {value} at the operating point")
        nodes[name] = volts
    if not nodes:
        raise spice.SpiceError("the node file holds no node voltage")
    return nodes


def without(nodes, instances):
    """Node voltages less those inside the named instances (full hierarchical names)."""
    prefixes = tuple(f"{instance.lower()}." for instance in instances)
    kept = {name: volts for name, volts in nodes.items() if not name.startswith(prefixes)}
    if instances and len(kept) == len(nodes):
        raise spice.SpiceError(f"no node lies inside {', '.join(instances)}")
    return kept


def within(nodes, instances):
    """Node voltages inside the named instances only."""
    prefixes = tuple(f"{instance.lower()}." for instance in instances)
    kept = {name: volts for name, volts in nodes.items() if name.startswith(prefixes)}
    if not kept:
        raise spice.SpiceError(f"no node lies inside {', '.join(instances)}")
    return kept


def ic_lines(nodes):
    return [f".ic v({name})={volts:.9e}" for name, volts in nodes.items()]


def take(circuit_text, folder, header_text=None, header_file=None, required=(), tail=None, at=0.0):
    """Run circuit_text with tail (an operating point unless given) in folder; return its node voltages.

    Fails when the run fails, when its node voltages were not taken at time at,
    or when a node named in required is missing.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    node_file = folder / NODE_FILE
    if node_file.exists():
        node_file.unlink()
    deck = folder / "start.sp"
    tail = op_lines(NODE_FILE) if tail is None else tail
    deck.write_text(circuit_text.rstrip("\n") + "\n\n" + "\n".join(tail) + "\n")
    spice.run([deck], folder, header_text=header_text, header_file=header_file)
    if not node_file.is_file():
        raise spice.SpiceError(f"the run in {folder} wrote no node file")
    text = node_file.read_text()
    taken = recorded_time(text)
    if abs(taken - at) > 1e-15 + 1e-6 * abs(at):
        raise spice.SpiceError(f"node voltages taken at {taken:g} s rather than {at:g} s")
    nodes = read_nodes(text)
    missing = [name for name in required if name.lower() not in nodes]
    if missing:
        raise spice.SpiceError(f"the run lacks {', '.join(missing)}")
    return nodes


def write_ic(nodes, path):
    """Write the node voltages as .ic lines that a deck includes; return the path."""
    path = Path(path)
    path.write_text("* start of the transient, node voltages held through its operating point\n"
                    + "\n".join(ic_lines(nodes)) + "\n")
    return path
