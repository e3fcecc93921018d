"""Setup and hold readout at the first demux flip-flops."""

import numpy as np
import pytest

from imphase import demux_timing as dt
from imphase import spice

VDD = 0.7
PS = 1e-12

# demux clock rising every period from 74 ps, c4 and c4b as at ss; fa takes
# decisions 1 and 3 (1 and 0), fb decisions 2 and 4 (1 and 0)
CLOCK_FIRST = 74.0
C4_RISE = 316.8
C4B_RISE = 458.6


def ramp(time, at, rising, edge=10.0):
    """0 to VDD (or back) centred at at, edge ps long; time and at in ps."""
    level = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1.0 - level)


def clock(time, first, stop, high=52.5, period=125.0):
    wave = np.zeros_like(time)
    for start in np.arange(first, stop, period):
        wave = np.maximum(wave, np.minimum(ramp(time, start, True), ramp(time, start + high, False)))
    return wave


def flop_clock(time, first):
    """Flip-flop clock rising at first and every 250 ps after."""
    return clock(time, first, time[-1] + 1.0, high=125.0, period=250.0)


def flop_output(time, first, bits, flop_delay, start=0):
    """Output holding start, then each bit flop_delay after its clock edge."""
    wave = np.full_like(time, VDD * start)
    previous = start
    for index, bit in enumerate(bits):
        at = first + 250.0 * index + flop_delay
        if bit != previous:
            wave = np.where(time >= at - 5.0, ramp(time, at, bool(bit)), wave)
        previous = bit
    return wave


def table(sa=(1, 0), sb=(1, 0), sa_start=0, sb_start=0, flop_delay=40.0, stop=800.0,
          slicer_delays=(60.0,)):
    """Ideal run: each flip-flop takes its bits in turn flop_delay after its clock edges."""
    time = np.arange(0.0, stop, 0.5)
    waves = {
        "time": time * PS,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk_m)": clock(time, CLOCK_FIRST, stop),
        "v(clk_s)": clock(time, CLOCK_FIRST, stop),
        "v(xd.c4)": flop_clock(time, C4_RISE),
        "v(xd.c4b)": flop_clock(time, C4B_RISE),
        "v(xd.sa)": flop_output(time, C4_RISE, sa, flop_delay, sa_start),
        "v(xd.sb0)": flop_output(time, C4B_RISE, sb, flop_delay, sb_start),
    }

    # q toggles after every slicer clock edge from the second, with the given delays in turn
    q = np.zeros_like(time)
    state = 0
    for index, start in enumerate(np.arange(CLOCK_FIRST + 125.0, stop, 125.0)):
        delay = slicer_delays[index % len(slicer_delays)]
        q = np.where(time >= start + delay, VDD * (1 - state), q) if state == 0 else np.where(
            time >= start + delay, 0.0, q)
        state = 1 - state
    waves["v(q)"] = q
    return waves


def test_right_captures_read_after_the_edge():
    result = dt.captures(table())
    assert [(flop, expected, bit) for flop, _, expected, bit in result] == [
        ("fa", 1, 1), ("fb", 1, 1), ("fa", 0, 0), ("fb", 0, 0)]
    assert result[0][1] == pytest.approx(C4_RISE * PS, abs=0.1 * PS)
    assert result[1][1] == pytest.approx(C4B_RISE * PS, abs=0.1 * PS)
    assert result[2][1] == pytest.approx((C4_RISE + 250.0) * PS, abs=0.1 * PS)
    assert dt.captured_right(table(), "setup") == (True, [])
    assert dt.captured_right(table(), "hold") == (True, [])


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_wrong_capture_at_each_flop(kind):
    assert dt.captured_right(table(sa=(0, 0)), kind) == (False, ["fa"])
    assert dt.captured_right(table(sa=(1, 1)), kind) == (False, ["fa"])
    assert dt.captured_right(table(sb=(0, 0)), kind) == (False, ["fb"])
    assert dt.captured_right(table(sa=(0, 1), sb=(0, 1)), kind) == (False, ["fa", "fb"])


def test_value_before_the_edge_is_not_the_capture():
    # both outputs hold 1 from the start; a reader before the first edge would see 1, then 1 again
    assert dt.captured_right(table(sa_start=1, sb_start=1), "hold")[0]
    assert not dt.captured_right(table(sa=(1, 1), sa_start=0), "hold")[0]


def test_undecided_capture_counts_wrong():
    waves = table()
    waves["v(xd.sb0)"] = np.full_like(waves["time"], 0.5 * VDD)
    assert dt.captured_right(waves, "hold") == (False, ["fb"])


def test_late_flop_output_counts_wrong():
    # an output still moving READ_AFTER after its clock is not taken as captured
    assert not dt.captured_right(table(flop_delay=dt.READ_AFTER / PS + 20), "setup")[0]


def test_short_run_is_refused():
    # the hold run needs two fb captures, the setup run two fa captures
    stop = C4B_RISE + 250.0 + dt.READ_AFTER / PS - 5.0
    assert dt.captured_right(table(stop=stop), "setup")[0]
    with pytest.raises(dt.ShortRun):
        dt.captured_right(table(stop=stop), "hold")
    with pytest.raises(dt.ShortRun):
        dt.captured_right(table(stop=C4_RISE + 200.0), "setup")


def test_missing_and_garbled_waveforms_fail():
    waves = table()
    del waves["v(xd.sa)"]
    with pytest.raises(spice.SpiceError, match="lacks"):
        dt.captures(waves)
    waves = table()
    waves["v(clk_m)"][100] = np.nan
    with pytest.raises(ValueError):
        dt.captures(waves)
    waves = table()
    waves["v(clk_m)"] = VDD - waves["v(clk_m)"]
    with pytest.raises(spice.SpiceError, match="starts high"):
        dt.captures(waves)


def test_clock_arrival():
    arrival = dt.clock_arrival(table())
    # fa takes the bit of the edge at 199 ps, fb that of the edge at 324 ps
    assert arrival["fa"] == pytest.approx((C4_RISE - 199.0) * PS, abs=0.2 * PS)
    assert arrival["fb"] == pytest.approx((C4B_RISE - 324.0) * PS, abs=0.2 * PS)


@pytest.mark.parametrize("delays", [(50.0, 60.0), (60.0, 50.0)])
def test_clock_to_q_takes_the_slowest(delays):
    assert dt.clock_to_q(table(slicer_delays=delays)) == pytest.approx(60.0 * PS, abs=0.3 * PS)


def test_clock_to_q_needs_decisions():
    waves = table()
    waves["v(q)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SpiceError):
        dt.clock_to_q(waves)
    del waves["v(q)"]
    with pytest.raises(spice.SpiceError, match="lacks"):
        dt.clock_to_q(waves)


class Edge:
    """Captures right below target, and counts its runs."""

    def __init__(self, target):
        self.target = target
        self.shifts = []

    def __call__(self, shift):
        self.shifts.append(shift)
        return shift < self.target


@pytest.mark.parametrize("target", [37.3e-12, 1.2e-12, 95.0e-12])
def test_bisection_finds_a_known_edge(target):
    test = Edge(target)
    right, wrong = dt.bisect(test, 0.0, 96e-12, 6)
    assert right <= target < wrong
    assert wrong - right == pytest.approx(1.5e-12)
    assert test.shifts[0] == 0.0
    assert len(test.shifts) == 7 + (target > 96e-12 - 1.5e-12)


def test_bisection_runs_the_wrong_end_only_when_no_step_was_wrong():
    test = Edge(95.9e-12)
    right, wrong = dt.bisect(test, 0.0, 96e-12, 6)
    assert test.shifts[-1] == 96e-12
    assert (right, wrong) == pytest.approx((94.5e-12, 96e-12), abs=1e-16)
    test = Edge(40e-12)
    dt.bisect(test, 0.0, 96e-12, 6)
    assert 96e-12 not in test.shifts


def test_bisection_must_bracket():
    with pytest.raises(spice.SpiceError, match="outside the search"):
        dt.bisect(Edge(200e-12), 0.0, 96e-12, 6)
    with pytest.raises(spice.SpiceError, match="no right end"):
        dt.bisect(Edge(-5e-12), 0.0, 96e-12, 6)
    with pytest.raises(ValueError):
        dt.bisect(Edge(10e-12), 0.0, 96e-12, 0)


def test_deck_shifts_the_slicer_clock_and_its_data_together():
    later = dt.deck_text("cells.spice", "timing.txt", 30e-12, dt.SETUP_INPUT, "setup")
    earlier = dt.deck_text("cells.spice", "timing.txt", -30e-12, dt.HOLD_INPUT, "hold")
    assert "Vclk_s cks0 0 pulse({vdd} 0 70.0000p" in later
    assert "Vclk_m ckm0 0 pulse({vdd} 0 40.0000p" in later
    assert "Vdata data 0 pulse(-1 1 164.0000p 5p 5p 245p 500p)" in later
    assert "Vclk_s cks0 0 pulse({vdd} 0 40.0000p" in earlier
    assert "Vclk_m ckm0 0 pulse({vdd} 0 70.0000p" in earlier
    assert "Vdata data 0 pulse(-1 1 134.0000p" in earlier
    assert "Vrst srst 0 pwl(0 {vdd} 60.0000p" in earlier
    assert "vcm + 0.0005*v(data)" in later and "vcm + 0.105*v(data)" in earlier
    # the lane's wire loads, each scaled by wire_scale
    for line in ("Cw_q q 0 {3f*cap_scale*wire_scale}", "Cw_clk_s clk_s 0 {10f*cap_scale*wire_scale}",
                 "Cw_clk_m clk_m 0 {10f*cap_scale*wire_scale}"):
        assert line in later


def test_judged_flop_must_see_both_bits(monkeypatch):
    # with data toggling every period fa would only ever take a 1
    monkeypatch.setattr(dt, "PATTERN", (0, 1, 0, 1))
    with pytest.raises(spice.SpiceError, match="both a 1 and a 0"):
        dt.captured_right(table(sa=(1, 1)), "setup")
    with pytest.raises(ValueError):
        dt.deck_text("cells.spice", "timing.txt", 0.0, dt.SETUP_INPUT, "setup")


def test_hold_runs_last_longer():
    assert dt.stop_time(0.0, "hold") - dt.stop_time(0.0, "setup") == pytest.approx(dt.PERIOD)
    assert dt.stop_time(-20e-12, "hold") - dt.stop_time(0.0, "hold") == pytest.approx(20e-12)
    assert dt.stop_time(0.0, "setup", slips=1) - dt.stop_time(0.0, "setup") == pytest.approx(dt.PERIOD)
