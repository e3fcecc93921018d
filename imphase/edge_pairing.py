"""Stray edge samples of a lane transient through the shipped deserialiser."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from imphase import lane, measure

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = Path(__file__).resolve().parent / "edge_pairing_tb.sv"
TOP = "edge_pairing_tb"
SOURCES = ("deser.sv", "bang_bang.sv")

# node numbers of the stimulus file, as the testbench reads them
NODES = [f"dq{k}" for k in range(8)] + [f"eq{k}" for k in range(8)] + ["ck2g_d", "ck2g_e"]
RST_N = 18

# rst_n of the deserialiser falls just after t = 0, so that every process
# already waits on it, and rises halfway to the divider release
RESET_ASSERT = 1e-12
RESET_RELEASE = lane.RELEASE / 2

# rclk takes a word on the ck2g_d edge after the one that loads the pair. At
# the load, half_data is read from dq_old, which holds the capture of the
# third edge before the rclk edge, and half_data_old was read the same way one
# edge earlier, from the fourth. dq7 and eq1..eq3 come one capture further
# back (dq7_older, eq_old), so the oldest sample of a word was captured on the
# fifth ck2g_d edge before the one where rclk takes it, and its edge samples
# on ck2g_e edges after that one. word_next is dq0 of the second edge before.
OLDEST_CAPTURE = 5
LOW_HALF_CAPTURE = 4

WORD_LINE = re.compile(r"^word (\d+\.\d+) ([01xz]{16}) ([01xz]{16}) ([01xz]) ([01xz]{5})$")
EVENTS_LINE = re.compile(r"^events = (\d+)$")


class ReplayError(RuntimeError):
    """A replay that could not run or whose output could not be read."""


def events(table, vdd):
    """(time in fs, node number, level) of every crossing of vdd/2, after the level of each node at t = 0."""
    missing = [name for name in ["time"] + [f"v({node})" for node in NODES] if name not in table]
    if missing:
        raise ValueError(f"lane table lacks {', '.join(missing)}")
    found = []
    for number, name in enumerate(NODES):
        t, v = measure.checked_waveform(table["time"], table[f"v({name})"])
        found.append((0, number, int(measure.logic_level(v[:1], vdd)[0])))
        above = v > vdd / 2
        after = above[1:][above[:-1] != above[1:]].astype(int)
        times = measure.crossings(t, v, vdd / 2, "both")
        found += [(int(round(time * 1e15)), number, int(level)) for time, level in zip(times, after)]
    found += [(int(round(RESET_ASSERT * 1e15)), RST_N, 0), (int(round(RESET_RELEASE * 1e15)), RST_N, 1)]
    return sorted(found, key=lambda event: event[0])


def write_stimulus(path, found):
    Path(path).write_text("".join(f"{at} {node} {level}\n" for at, node, level in found))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ReplayError(f"{name} is not installed")
    return path


def replay(stimulus, folder, rtl_dir=RTL):
    """Compile the testbench with deser.sv and bang_bang.sv from rtl_dir, run it on stimulus; return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(rtl_dir) / name for name in SOURCES]
    absent = [str(path) for path in sources if not path.is_file()]
    if absent:
        raise ReplayError(f"no {', '.join(absent)}")

    # Any message from the compiler is a failure, as in the project's other Icarus runs.
    image = folder / f"{TOP}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), "-s", TOP,
                               *map(str, sources), str(BENCH)], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0 or (compiled.stdout + compiled.stderr).strip():
        raise ReplayError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image), f"+stimulus={Path(stimulus).resolve()}"],
                         cwd=folder, capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (folder / f"{TOP}.log").write_text(output)
    if ran.returncode != 0 or "$finish called" not in output:
        raise ReplayError(f"{TOP} did not finish:\n{output}")
    return output


def parse(output, event_count):
    """Printed words as (time in fs, data, edge, next, edge_errors), bits as strings MSB first."""
    words = []
    finished = None
    for line in output.splitlines():
        if "$finish called" in line:
            continue
        word = WORD_LINE.match(line)
        ended = EVENTS_LINE.match(line)
        if word:
            words.append((int(round(float(word.group(1)) * 1000)),) + word.groups()[1:])
        elif ended:
            finished = int(ended.group(1))
        else:
            raise ReplayError(f"unparsed line in the replay output: {line!r}")
    if finished != event_count:
        raise ReplayError(f"replay applied {finished} of {event_count} events")
    if len(words) < 2:
        raise ReplayError("replay printed fewer than two words")
    return words


def serial(bits):
    """Bits printed MSB first, as ints oldest first; refused if unknown."""
    if set(bits) - {"0", "1"}:
        raise ReplayError(f"unknown bits in {bits}")
    return [int(bit) for bit in reversed(bits)]


def strays(data, edge, next_bit):
    """Edge samples between two equal data bits that differ from them."""
    bits = data + [next_bit]
    return sum(1 for k in range(16) if bits[k] == bits[k + 1] and edge[k] != bits[k])


def compared_stream(table, vdd, settle):
    """ck2g_d captures and serial data bits as imphase.lane.compare reads them."""
    edges, stream = lane.compared_stream(table, vdd, settle)
    if edges.size < 2:
        raise ValueError("fewer than two ck2g_d captures after the settle time")
    return edges, stream


def count_strays(table, vdd, folder, rtl_dir=RTL, settle=lane.SETTLE):
    """Stray edge samples counted by bang_bang.sv over the compared words; (strays, words, per-word list)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = events(table, vdd)
    t = np.asarray(table["time"], dtype=float)
    rises = measure.crossings(t, table["v(ck2g_d)"], vdd / 2, "rise")
    clock_e = measure.crossings(t, table["v(ck2g_e)"], vdd / 2, "rise")
    if np.count_nonzero(clock_e > lane.RELEASE) == 0:
        raise ValueError("ck2g_e never rises after the divider release")
    captures, stream = compared_stream(table, vdd, settle)

    # Stream word i holds the lag-0 bits of compared capture i + 1.
    first = int(np.searchsorted(rises, captures[0]))
    if first >= rises.size or rises[first] != captures[0]:
        raise ReplayError("compared captures are not among the ck2g_d rises")
    capture_of = {int(round(time * 1e15)): index for index, time in enumerate(rises)}

    # replay
    stimulus = folder / "stimulus.txt"
    write_stimulus(stimulus, found)
    output = replay(stimulus, folder, rtl_dir)
    words = parse(output, len(found))

    # Count the words whose samples all lie in the compared window and whose
    # edge_errors the next rclk edge registered.
    counted = []
    for (at, data, edge, next_bit, _), (_, _, _, _, errors) in zip(words, words[1:]):
        if at not in capture_of:
            raise ReplayError(f"rclk rose at {at / 1e6:.6f} ns, on no ck2g_d rise")
        index = capture_of[at]
        if index - OLDEST_CAPTURE < first:
            continue
        low = index - LOW_HALF_CAPTURE - first - 1
        expected = stream[8 * low:8 * low + 17]
        if expected.size != 17:
            raise ReplayError(f"the compared bits end before the word at {at / 1e6:.3f} ns")
        data_bits, edge_bits, next_value = serial(data), serial(edge), serial(next_bit)[0]
        if data_bits + [next_value] != expected.tolist():
            raise ReplayError(f"word at {at / 1e6:.3f} ns is {data_bits + [next_value]} in deser.sv but "
                              f"{expected.tolist()} in the compared bits")
        count = int("".join(str(bit) for bit in reversed(serial(errors))), 2)
        if count != strays(data_bits, edge_bits, next_value):
            raise ReplayError(f"bang_bang registered {count} strays for the word at {at / 1e6:.3f} ns, "
                              f"which holds {strays(data_bits, edge_bits, next_value)}")
        counted.append({
            "time": at * 1e-15,
            "oldest": float(rises[index - OLDEST_CAPTURE]),
            "data": data_bits,
            "edge": edge_bits,
            "next": next_value,
            "strays": count,
        })
    if not counted:
        raise ValueError("no word lies wholly in the compared window")
    return sum(word["strays"] for word in counted), len(counted), counted
