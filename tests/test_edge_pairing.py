"""Stray edge samples of lane tables replayed through the deserialiser."""

import shutil

import numpy as np
import pytest

from imphase import bitmap, edge_pairing, lane
from imphase.prbs import prbs7

VDD = 0.7
PS = 1e-12

# ck2g_d rises every 500 ps from FIRST_RISE, ck2g_e 406.25 ps after each rise
FIRST_RISE = 550.0
CAPTURE = 500.0
CLOCK_E = 406.25
EDGE = 4.0
BITS = 256
STOP = (lane.SETTLE + BITS * lane.UI + 4 * lane.PERIOD) / PS

DQ_DELAY = 40.0
E0_DELAY = 60.0
E1_DELAY = 210.0
E1_POSITIONS = [int(bitmap.BITMAP[f"eq{k}"][0]) for k in range(4, 8)]

RISES = np.arange(FIRST_RISE, STOP - CAPTURE / 2, CAPTURE)
STREAM = prbs7(8 * (RISES.size + 4))


def content(name, capture):
    """Bit that the bit map puts on an output at a ck2g_d capture.

    An edge sample takes the earlier of the two bits around it, which is
    equal to both wherever they are equal.
    """
    offset, lag = bitmap.BITMAP[name]
    return STREAM[8 * (capture - lag) + int(offset)]


def wave(time, changes):
    """Digital wave from 0 V with linear edges of EDGE ps centred on each change (time in ps, level)."""
    points_t, points_v, level = [0.0], [0.0], 0
    for at, new in changes:
        if new != level:
            points_t += [at - EDGE / 2, at + EDGE / 2]
            points_v += [VDD * level, VDD * new]
            level = new
    return np.interp(time, points_t, points_v)


def clock(time, rises):
    return wave(time, [change for at in rises for change in ((at, 1), (at + CAPTURE / 2, 0))])


def output(time, name, rises, delay, ahead):
    """Output that changes delay ps after each rise to the content of the capture ahead of it."""
    return wave(time, [(at + delay, content(name, capture + ahead)) for capture, at in enumerate(rises)])


def synthetic_table(e1_delay=E1_DELAY):
    """Lane table whose demuxes carry PRBS7 through the bit map, with E1 changing e1_delay after ck2g_e."""
    time = np.arange(0.0, STOP, 0.5)
    rises_e = RISES + CLOCK_E
    table = {"time": time * PS, "v(ck2g_d)": clock(time, RISES), "v(ck2g_e)": clock(time, rises_e)}
    for k in range(8):
        table[f"v(dq{k})"] = output(time, f"dq{k}", RISES, DQ_DELAY, 1)
    for k in range(4):
        table[f"v(eq{k})"] = output(time, f"eq{k}", rises_e, E0_DELAY, 1)
    for k in range(4, 8):
        # the first ck2g_d capture after the change is one or two ahead of ck2g_e's own
        ahead = 1 if CLOCK_E + e1_delay < CAPTURE else 2
        table[f"v(eq{k})"] = output(time, f"eq{k}", rises_e, e1_delay, ahead)
    return table


def expected_words():
    """Words that rclk takes on every second ck2g_d rise from the first, counted from the fifth capture after settle."""
    first = int(np.argmax(RISES * PS > lane.SETTLE))
    last = RISES.size - 1
    return [index for index in range(0, last - 1, 2) if index - 5 >= first]


def start_bit(word):
    """Stream index of the first data bit of a counted word, from its oldest capture."""
    oldest = int(round((word["oldest"] / PS - FIRST_RISE) / CAPTURE))
    return 8 * (oldest + 1)


def predicted_strays(words, shift):
    """Strays when the E1 edge samples come from shift bits away, the rest correctly paired."""
    total = 0
    for word in words:
        start = start_bit(word)
        for position in range(16):
            here = start + position
            if STREAM[here] != STREAM[here + 1]:
                continue
            source = here + shift if position % 8 in E1_POSITIONS else here
            total += STREAM[source] != STREAM[here]
    return total


def equal_pairs(words, positions=range(8)):
    return sum(STREAM[start_bit(word) + position] == STREAM[start_bit(word) + position + 1]
               for word in words for position in range(16) if position % 8 in positions)


def planted_copy(tmp_path, replacements, reason):
    """RTL copy whose deser.sv carries a deliberate bug, marked as such on its first line."""
    rtl = tmp_path / "rtl"
    shutil.copytree(edge_pairing.RTL, rtl)
    path = rtl / "deser.sv"
    text = path.read_text()
    for old, new in replacements:
        assert old in text, "the planted patch no longer applies to deser.sv"
        text = text.replace(old, new, 1)
    path.write_text(f"// deliberate test bug: {reason}\n" + text)
    return rtl


# deser.sv before E1's outputs were taken one capture further back
COMMITTED = [
    ("logic [7:1] eq_old;", "logic [3:1] eq_old;"),
    ("eq_old    <= eq_d[7:1];", "eq_old    <= eq_d[3:1];"),
    ("assign half_edge = {eq_old[7], eq_d[0], eq_old[5], eq_old[3],\n"
     "                        eq_old[6], eq_old[1], eq_old[4], eq_old[2]};",
     "assign half_edge = {eq_d[7], eq_d[0], eq_d[5], eq_old[3],\n"
     "                        eq_d[6], eq_old[1], eq_d[4], eq_old[2]};"),
]


def test_synthetic_lane_through_the_shipped_deser_has_no_strays(tmp_path):
    print(f"replaying {BITS} bits with E1 changing {E1_DELAY:g} ps after ck2g_e", flush=True)
    strays, words, counted = edge_pairing.count_strays(synthetic_table(), VDD, tmp_path)
    times = [round(word["time"] / PS) for word in counted]
    print(f"{strays} strays over {words} words, rclk edges {times[0]:g} to {times[-1]:g} ps")
    assert strays == 0
    assert times == [FIRST_RISE + CAPTURE * index for index in expected_words()]
    assert words == len(counted) >= 12
    assert all(word["oldest"] > lane.SETTLE for word in counted)
    assert all(word["edge"] == word["data"] for word in counted)


def test_edge_outputs_launched_together_give_strays(tmp_path):
    table = synthetic_table(E0_DELAY)
    strays, words, counted = edge_pairing.count_strays(table, VDD, tmp_path)
    late, early = predicted_strays(counted, -8), predicted_strays(counted, 8)
    pairs, e1_pairs = equal_pairs(counted), equal_pairs(counted, E1_POSITIONS)
    print(f"E1 changing {E0_DELAY:g} ps after ck2g_e: {strays} strays over {words} words; "
          f"{pairs} edge samples between equal bits, {e1_pairs} of them from E1; predicted {late} "
          f"with E1 one word late, {early} one word early")
    assert late != early
    assert strays == late
    assert strays >= pairs / 4


def test_committed_deser_gives_strays(tmp_path):
    rtl = planted_copy(tmp_path, COMMITTED, "E1's edge outputs taken with the same lag as E0's")
    strays, words, counted = edge_pairing.count_strays(synthetic_table(), VDD, tmp_path / "run", rtl)
    late, early = predicted_strays(counted, -8), predicted_strays(counted, 8)
    pairs, e1_pairs = equal_pairs(counted), equal_pairs(counted, E1_POSITIONS)
    print(f"committed deser.sv, E1 changing {E1_DELAY:g} ps after ck2g_e: {strays} strays over {words} "
          f"words; {pairs} edge samples between equal bits, {e1_pairs} of them from E1; predicted "
          f"{early} with E1 one word early, {late} one word late")
    assert late != early
    assert strays == early
    assert strays >= pairs / 4


def test_data_taken_a_capture_early_is_refused(tmp_path):
    rtl = planted_copy(tmp_path, [("assign half_data = {dq_old[5], dq_old[3], dq_old[6], dq_old[1],\n"
                                   "                        dq_old[4], dq_old[2], dq7_older, dq_old[0]};",
                                   "assign half_data = {dq_cap[5], dq_cap[3], dq_cap[6], dq_cap[1],\n"
                                   "                        dq_cap[4], dq_cap[2], dq_old[7], dq_cap[0]};")],
                       "half word assembled one capture early")
    print("replaying into a deser.sv that assembles its words a capture early")
    with pytest.raises(edge_pairing.ReplayError, match="compared bits"):
        edge_pairing.count_strays(synthetic_table(), VDD, tmp_path / "run", rtl)


def test_a_missing_column_is_refused(tmp_path):
    table = synthetic_table()
    del table["v(eq5)"]
    print("table without v(eq5)")
    with pytest.raises(ValueError, match=r"v\(eq5\)"):
        edge_pairing.count_strays(table, VDD, tmp_path)


def test_a_column_with_nan_is_refused(tmp_path):
    table = synthetic_table()
    table["v(dq3)"][5000] = np.nan
    print("table with NaN in v(dq3)")
    with pytest.raises(ValueError, match="NaN"):
        edge_pairing.count_strays(table, VDD, tmp_path)


def test_a_still_edge_clock_is_refused(tmp_path):
    table = synthetic_table()
    table["v(ck2g_e)"] = np.zeros_like(table["time"])
    print("table with ck2g_e held low")
    with pytest.raises(ValueError, match="ck2g_e"):
        edge_pairing.count_strays(table, VDD, tmp_path)


def test_an_rtl_folder_without_deser_is_refused(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(edge_pairing.RTL, rtl)
    (rtl / "deser.sv").unlink()
    print("RTL folder without deser.sv")
    with pytest.raises(edge_pairing.ReplayError, match="deser.sv"):
        edge_pairing.count_strays(synthetic_table(), VDD, tmp_path / "run", rtl)


def test_rtl_that_does_not_compile_is_refused(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(edge_pairing.RTL, rtl)
    path = rtl / "bang_bang.sv"
    path.write_text("// deliberate test bug: the module is never closed\n"
                    + path.read_text().replace("endmodule", ""))
    print("bang_bang.sv that Icarus cannot compile")
    with pytest.raises(edge_pairing.ReplayError, match="iverilog"):
        edge_pairing.count_strays(synthetic_table(), VDD, tmp_path / "run", rtl)


def test_replay_output_without_its_event_count_is_refused():
    output = "word 550.000 0000000000000000 0000000000000000 0 00000\n"
    print("replay output that never reports its events")
    with pytest.raises(edge_pairing.ReplayError, match="events"):
        edge_pairing.parse(output * 3, 10)
    with pytest.raises(edge_pairing.ReplayError, match="unparsed"):
        edge_pairing.parse(output + "word 1050.000 garbled\nevents = 10\n", 10)
