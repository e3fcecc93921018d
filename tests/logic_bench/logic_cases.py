"""Cases of the logic bench around the lane model"""

import copy
import math

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

from lane_driver import enable, make_lane, now_fs, parameters
from lanemodel.clock import EDGE_OFFSET, STEP_S
from lanemodel.params import UI, load
from lanemodel.scenarios import (HOLD_EDGES, RCLK_S, before_trim_offsets, best_shift, check_words, freeze_time,
                                  hold_release_delay, pattern_table, release_time, word_bits)

US = 1e-6
NS = 1e-9
LOCK_LIMIT_S = 5e-6
RESUME_LOCK_LIMIT_S = 300e-9
CHECK_WORDS = 1024

# recorded times of one edge differ by the rounding to the simulator's step
SAME_EDGE_S = 1e-12

# drift over the frozen loop at a resume: the data samples wake on the bit crossings
HALF_UI_DRIFT = 0.5

# register addresses
STATUS, CAL_TIMEOUT, TRIM_D, TRIM_E, TRIM_OVERRIDE = 0x00, 0x03, 0x11, 0x12, 0x13
PHASE, FREQUENCY, PRBS_ERRORS, RETRY = 0x14, 0x15, 0x16, 0x18

# sequencer states
BIAS, CAL_SETTLE, CAL_MEASURE, ACQUIRE, LOCK_WAIT, TRACK, HOLD, LOCK_FAULT = 1, 4, 5, 6, 7, 8, 9, 14

# reset values of the retry limit, the lock time-out and the resume gears, in ns
RETRY_LIMIT = 2
LOCK_TIMEOUT_NS = 1000
RESUME_GEARS_NS = 16 + 8 + 8

# words that a restart must see before lock: the pipeline and one lock window
PIPE_DEPTH, LOCK_WINDOW = 8, 32

# the acknowledge time-out at its reset value
ACK_TIMEOUT_NS = 32

# address, reset value and writable bits (none for read-only) of every register but the trims
REGISTERS = (
    (0x00, 0x0000, 0x0000), (0x01, 10, 0x0FFF), (0x02, 16, 0x00FF), (0x03, 1000, 0xFFFF),
    (0x04, 0x2040, 0xFFFF), (0x05, 1000, 0xFFFF), (0x06, 200, 0x0FFF), (0x07, 150, 0x0FFF),
    (0x08, 100, 0x0FFF), (0x09, 16, 0x0FFF), (0x0A, 8, 0x0FFF), (0x0B, 8, 0x0FFF),
    (0x0C, 0x1B, 0x00FF), (0x0D, 0x3578, 0xFFFF), (0x0E, 3, 0x000F), (0x0F, 0x1020, 0xFFFF),
    (0x10, 2, 0x00FF), (0x13, 0, 0x0001), (0x14, 0, 0x0000), (0x15, 0, 0x0000),
    (0x16, 0, 0x0000), (0x17, 0, 0x0000), (0x18, RETRY_LIMIT, 0x000F),
)
TRIM_REGISTERS = (0x11, 0x12)
UNUSED = (0x19, 0x1F, 0x2A, 0x3F)


class Checks:
    """Named checks of one case, each printed as it is made; the case fails on any."""

    def __init__(self, case):
        self.case = case
        self.failed = []

    def __call__(self, ok, what):
        print(f"{self.case}: {'pass' if ok else 'FAIL'}: {what}", flush=True)
        if not ok:
            self.failed.append(what)
        return ok

    def note(self, what):
        print(f"{self.case}: {what}", flush=True)

    def done(self):
        assert not self.failed, f"{self.case}: " + "; ".join(self.failed)


def fields(value):
    """Fields of the status register."""
    return {
        "state": value & 0xF, "locked": value >> 4 & 1, "cal_done": value >> 5 & 1,
        "cal_timeout": value >> 6 & 1, "ack_timeout": value >> 7 & 1,
        "clock_timeout": value >> 8 & 1, "idle": value >> 9 & 1,
        "range_fail": value >> 10 & 0xF, "trained": value >> 14 & 1, "lock_fail": value >> 15 & 1,
    }


async def retries(lane):
    """Retry count of the retry register."""
    return await lane.read(RETRY) >> 8 & 0xF


def changes(lane, name, level, after):
    """Times at which an output of the history went to a level after a time."""
    return [t for t, which, value in lane.history if which == name and value == level and t > after]


def state_spans(record, state, after=-math.inf):
    """Start and length of every stay in a state after a time, from a recorded state_code."""
    spans = []
    for (t, level), (end, _) in zip(record, record[1:] + [(math.inf, None)]):
        if level == state and t > after:
            spans.append((t, end - t))
    return spans


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


def first_change(changes, value, after=-math.inf):
    """Time of the first change to value after a time, from a recorded list, or None."""
    for t, level in changes[1:]:
        if level == value and t > after:
            return t
    return None


def value_at(changes, t):
    """Recorded value at time t."""
    level = changes[0][1]
    for when, new in changes:
        if when > t:
            break
        level = new
    return level


def is_locked(lane):
    return lane.state["locked"] == 1


def trims(lane):
    return [lane.link.trim(slicer) for slicer in range(4)]


def frequency_units(ppm):
    """Frequency register at ppm, 2^-12 codes a cycle: the code falls as the transmitter runs fast."""
    return -ppm * 1e-6 * 16 * UI / STEP_S * 4096


async def words_after(lane, count):
    """The next count words of the logic."""
    first = len(lane.words)
    await lane.run_until(lambda run: len(run.words) >= first + count, lane.t + 2 * count * NS + US)
    return lane.words[first:first + count]


async def lock_and_check(check, lane, start, limit_s=LOCK_LIMIT_S, words=CHECK_WORDS, what="lock"):
    """Run to lock within the limit, then check the words that follow; the lock time or None."""
    locked = await lane.run_until(is_locked, start + limit_s)
    locked_at = lane.first("locked", 1, start)
    if not check(locked, f"{what} within {limit_s * 1e6:g} us"
                 + (f": {(locked_at - start) * 1e6:.3f} us" if locked else "")):
        return None
    await lane.write(PRBS_ERRORS, 0)
    received = await words_after(lane, words)
    if not check(len(received) == words, f"{len(received)} words of {words} after lock"):
        return locked_at
    errors, realignments = check_words(received, lane.link)
    check(errors.sum() == 0 and realignments == 0,
          f"{int(errors.sum())} errors and {realignments} realignments in {16 * words} bits after lock")
    count = await lane.read(PRBS_ERRORS)
    check(count == 0, f"checker count {count} over those words")
    check(lane.first("locked", 0, locked_at) is None, "lock kept over those words")
    return locked_at


# cold training
async def cold_training(dut, ppm, seed):
    check = Checks(f"cold training {ppm:+g} ppm")
    offsets = before_trim_offsets(seed)
    check.note(f"seed {seed}, slicer offsets {np.round(offsets * 1e3, 1).tolist()} mV")
    lane = await make_lane(dut, ppm=ppm, seed=seed, offsets=offsets)
    start = await enable(lane)
    if await lock_and_check(check, lane, start) is not None:
        value = fields(await lane.read(STATUS))
        check(value["state"] == TRACK and value["locked"] and value["cal_done"] and value["trained"]
              and not value["range_fail"] and not value["cal_timeout"] and not lane.state["cal_fail"],
              f"status {value}, cal_fail pin {lane.state['cal_fail']}")
        rise = lane.first("cal", 1, start)
        check.note(f"calibration {(lane.first('cal', 0, rise) - rise) / NS:.1f} ns, trims {trims(lane)}, "
                   f"data code {lane.codes[0]}")
    lane.stop()
    check.done()


@cocotb.test()
async def cold_training_0ppm(dut):
    await cold_training(dut, 0.0, seed=1)


@cocotb.test()
async def cold_training_plus_300ppm(dut):
    await cold_training(dut, 300.0, seed=2)


@cocotb.test()
async def cold_training_minus_300ppm(dut):
    await cold_training(dut, -300.0, seed=3)


# calibration that cannot succeed
async def calibrate(lane, start):
    """Run until cal has risen and fallen; the times of both."""
    await lane.run_until(lambda run: run.first("cal", 1, start) is not None and run.state["cal"] == 0,
                         start + 2 * US)
    rise = lane.first("cal", 1, start)
    return rise, lane.first("cal", 0, rise if rise is not None else math.inf)


# A listed miss: with the trim range of about +-186 mV, D0 and E1 end 114 mV
# from their offsets, which the eye still carries, so the lane locks with
# cal_fail set and the two no-lock checks fail. The case beside it puts the
# offsets beyond the range and the eye.
@cocotb.test(expect_fail=True)
async def calibration_offset_beyond_range(dut):
    """D0 +300 mV and E1 -300 mV, beyond the trim range."""
    await offset_beyond_range(dut, 0.3, "offset beyond the trim range")


@cocotb.test()
async def calibration_offset_beyond_range_and_eye(dut):
    """D0 +500 mV and E1 -500 mV, far beyond the trim range and the eye."""
    await offset_beyond_range(dut, 0.5, "offset beyond the trim range and the eye")


async def offset_beyond_range(dut, offset, name):
    check = Checks(name)
    seed = 4
    offsets = before_trim_offsets(seed)
    offsets[0], offsets[3] = offset, -offset
    lane = await make_lane(dut, seed=seed, offsets=offsets)
    start = await enable(lane)
    _, fall = await calibrate(lane, start)
    if check(fall is not None, "calibration ends"):
        value = fields(await lane.read(STATUS))
        check(value["range_fail"] == 0b1001, f"range-fail bits {value['range_fail']:04b}, D0 and E1 only")
        check(value["cal_done"] and not value["cal_timeout"], "calibration done, no time-out")
        check(lane.state["cal_fail"] == 1, "cal_fail pin set")
        check(trims(lane)[0] == 31 and trims(lane)[3] == -31, f"trims {trims(lane)}, D0 at +31, E1 at -31")
    await lane.run_until(is_locked, start + LOCK_LIMIT_S)
    check(lane.first("locked", 1, start) is None, "no lock claimed within 5 us")
    value = fields(await lane.read(STATUS))
    check(not value["locked"] and lane.state["cal_fail"] == 1, "status shows no lock, cal_fail still set")
    lane.stop()
    check.done()


@cocotb.test()
async def calibration_timeout(dut):
    """A time-out of 100 cycles, about half the search."""
    check = Checks("calibration time-out")
    seed = 5
    timeout = 100
    lane = await make_lane(dut, seed=seed, offsets=before_trim_offsets(seed))
    start = await enable(lane, {CAL_TIMEOUT: timeout})
    rise, fall = await calibrate(lane, start)
    if check(fall is not None, "calibration ends"):
        span = (fall - rise) / NS
        check(timeout <= span <= timeout + 4, f"cal high for {span:.1f} ns against the time-out of {timeout}")
        value = fields(await lane.read(STATUS))
        check(value["cal_timeout"] and not value["cal_done"] and not value["range_fail"],
              f"status: time-out {value['cal_timeout']}, done {value['cal_done']}, "
              f"range fail {value['range_fail']:04b}")
        check(lane.state["cal_fail"] == 1, "cal_fail pin set")
        kept = trims(lane)
        await lane.run_for(US)
        check(trims(lane) == kept, f"trims kept at {kept} after the time-out")
        value = fields(await lane.read(STATUS))
        check(value["state"] >= 6 and value["state"] <= TRACK, f"acquisition goes on, state {value['state']}")
        check.note("locked" if lane.state["locked"] else "not locked 1 us after the time-out")
    lane.stop()
    check.done()


# trim range (R5)
async def trim_range(dut, margin_v, expect_fail):
    name = "inside" if margin_v > 0 else "outside"
    check = Checks(f"offsets 1 mV {name} the trim range")
    params = parameters()

    # far end idle during calibration, so that 1 mV shows against 1 mV rms of noise
    table = copy.deepcopy(params.to_dict())
    table["pulse_cal"]["h_v"] = [0.0] * len(table["pulse_cal"]["h_v"])
    quiet = load(table)
    top, bottom = (float(trip) for trip in quiet.trim.trip(np.array([31, -31])))
    offsets = np.array([top - margin_v, bottom + margin_v, top - margin_v, bottom + margin_v])
    check.note(f"trim range {bottom * 1e3:+.1f} to {top * 1e3:+.1f} mV, offsets "
               f"{np.round(offsets * 1e3, 1).tolist()} mV")
    lane = await make_lane(dut, params=quiet, seed=6, offsets=offsets)
    start = await enable(lane)
    _, fall = await calibrate(lane, start)
    if check(fall is not None, "calibration ends"):
        value = fields(await lane.read(STATUS))
        expected = 0b1111 if expect_fail else 0
        check(value["range_fail"] == expected, f"range-fail bits {value['range_fail']:04b}")
        check(lane.state["cal_fail"] == int(expect_fail), f"cal_fail pin {lane.state['cal_fail']}")
        magnitude = [abs(trim) for trim in trims(lane)]
        check(all(trim == 31 for trim in magnitude) if expect_fail else all(trim >= 30 for trim in magnitude),
              f"trims {trims(lane)}")
    lane.stop()
    check.done()


@cocotb.test()
async def trim_range_1mv_inside(dut):
    await trim_range(dut, 1e-3, expect_fail=False)


@cocotb.test()
async def trim_range_1mv_outside(dut):
    await trim_range(dut, -1e-3, expect_fail=True)


# divider release (R1)
@cocotb.test()
async def divider_release_phases(dut):
    """Cold trainings whose dividers start at seeded random phases."""
    check = Checks("divider release phases")
    for seed in (21, 22, 23, 24):
        lane = await make_lane(dut, seed=seed, offsets=before_trim_offsets(seed))
        start = await enable(lane)
        await lock_and_check(check, lane, start, words=256, what=f"seed {seed}: lock")
        division, first_rise = lane.releases[0]
        check.note(f"seed {seed}: first ck2g_d rise {(first_rise - division) * 1e12:.1f} ps after div_rst fell")
        lane.stop()
    check.done()


async def edge_word_shifted(dut, shift):
    check = Checks(f"edge word one sample {'early' if shift < 0 else 'late'}")
    seed = 1
    lane = await make_lane(dut, ppm=300.0, seed=seed, offsets=before_trim_offsets(seed), edge_shift=shift)
    start = await enable(lane)
    await lane.run_until(is_locked, start + LOCK_LIMIT_S)
    check(lane.first("locked", 1, start) is None, f"no lock within 5 us ({len(lane.words)} words)")
    lane.stop()
    check.done()


@cocotb.test()
async def edge_word_one_sample_early(dut):
    await edge_word_shifted(dut, -1)


@cocotb.test()
async def edge_word_one_sample_late(dut):
    await edge_word_shifted(dut, 1)


# slipped divider release and retry
@cocotb.test()
async def slip_at_first_release(dut):
    """The edge word one capture late after the first release of div_rst and on time after the second."""
    check = Checks("slip at the first release")
    seed = 25
    lane = await make_lane(dut, ppm=300.0, seed=seed, offsets=before_trim_offsets(seed), slips=(1, 0))
    state = lane.record(dut.state_code)
    start = await enable(lane)
    locked_at = await lock_and_check(check, lane, start, words=512, what="lock after one retry")
    if locked_at is not None:
        count = await retries(lane)
        value = fields(await lane.read(STATUS))
        check(count == 1, f"retry count {count}")
        check(value["state"] == TRACK and value["cal_done"] and not value["lock_fail"],
              f"tracking, calibration done, no lock fault ({value})")
        check(lane.release_slips == [1, 0], f"releases with slips {lane.release_slips}")

        # the retry raises park and div_rst together, then releases park before div_rst
        first_release = changes(lane, "div_rst", 0, start)[0]
        raised = {name: changes(lane, name, 1, first_release) for name in ("park", "div_rst")}
        lowered = {name: changes(lane, name, 0, first_release) for name in ("park", "div_rst")}
        retried = raised["park"][0] if raised["park"] else math.nan
        check(len(raised["park"]) == len(raised["div_rst"]) == 1 and raised["park"] == raised["div_rst"],
              "park and div_rst raised together once")
        check(len(lowered["park"]) == 1 and len(lowered["div_rst"]) == 1
              and retried < lowered["park"][0] < lowered["div_rst"][0],
              "then park released before div_rst")
        check(not changes(lane, "pd", 1, start), "pd low throughout")
        check(len(changes(lane, "cal", 1, start)) == 1, "one calibration")
        waits = state_spans(state, LOCK_WAIT, start)
        check(bool(waits) and LOCK_TIMEOUT_NS * NS <= waits[0][1] <= (LOCK_TIMEOUT_NS + 2) * NS,
              "retry after the lock time-out of the tracking gear"
              + (f", {waits[0][1] / NS:.1f} ns" if waits else ""))
        check.note(f"lock {(locked_at - start) * 1e6:.3f} us after lane_en with {count} retry, "
                   f"the second release {(lowered['div_rst'][0] - start) * 1e6:.3f} us after lane_en")
    lane.stop()
    check.done()


@cocotb.test()
async def slip_persists(dut):
    """The edge word one capture late after every release, with the retry limit programmed to 3."""
    check = Checks("slip at every release")
    seed = 26
    limit = 3
    lane = await make_lane(dut, ppm=-300.0, seed=seed, offsets=before_trim_offsets(seed), slips=(1,))
    start = await enable(lane, {RETRY: limit})
    await lane.run_until(lambda run: run.first("pd", 1, start) is not None, start + (limit + 2) * 2 * US)
    stopped = lane.first("pd", 1, start)
    if check(stopped is not None, "the sequencer gives up and powers the lane down"):
        check.note(f"lock fault {(stopped - start) * 1e6:.3f} us after lane_en")
        value = fields(await lane.read(STATUS))
        count = await retries(lane)
        check(count == limit, f"retry count {count}, the programmed limit {limit}")
        check(value["lock_fail"] and value["state"] == LOCK_FAULT and not value["locked"],
              f"lock fault bit and state, locked low ({value})")
        check(lane.state["locked"] == 0 and lane.first("locked", 1, start) is None, "locked pin never high")
        check(lane.state["pd"] == lane.state["park"] == lane.state["div_rst"] == 1, "powered down and parked")
        check(len(lane.releases) == limit + 1 and set(lane.release_slips) == {1},
              f"{len(lane.releases)} releases, every one slipped")
        releases = len(lane.releases)
        await lane.run_for(US)
        value = fields(await lane.read(STATUS))
        check(len(lane.releases) == releases and value["state"] == LOCK_FAULT and not lane.state["locked"],
              "no further retry in the next 1 us")
    lane.stop()
    check.done()


@cocotb.test()
async def slip_at_resume(dut):
    """On time at cold training, one capture late at the resume's release and on time at its retry."""
    check = Checks("slip at the resume")
    seed = 27
    lane = await make_lane(dut, ppm=300.0, seed=seed, offsets=before_trim_offsets(seed), slips=(0, 1, 0))
    start = await enable(lane)
    if await lock_and_check(check, lane, start, words=256, what="cold lock") is None:
        lane.stop()
        check.done()
    kept = trims(lane)
    state = lane.record(dut.state_code)
    cold_reset = lane.record(dut.rec_rst_n)
    asked = lane.model_time(now_fs())
    await lane.set_input("idle_req", 1)
    if not check(await lane.run_until(lambda run: run.state["idle"] == 1, asked + US), "idle reached"):
        lane.stop()
        check.done()
    await lane.run_until(lambda run: False, asked + 10 * US)
    await lane.set_input("idle_req", 0)
    wake = lane.model_time(now_fs())
    locked_at = await lock_and_check(check, lane, wake, limit_s=2 * LOCK_TIMEOUT_NS * NS, words=256,
                                     what="lock after resume and one retry")
    if locked_at is not None:
        count = await retries(lane)
        check(count == 1 and lane.release_slips == [0, 1, 0],
              f"retry count {count}, releases with slips {lane.release_slips}")
        spans = state_spans(state, ACQUIRE, wake)
        # each of the three gears takes one cycle more than its length, to load it
        check(len(spans) == 2 and all(round(length / NS) == RESUME_GEARS_NS + 3 for _, length in spans),
              "both acquisitions in the resume gears, "
              + ", ".join(f"{length / NS:.1f} ns" for _, length in spans))
        check(not state_spans(state, CAL_SETTLE, wake) and not state_spans(state, CAL_MEASURE, wake),
              "no calibration")
        check(first_change(cold_reset, 0, wake) is None, "the recovered domain kept, no cold reset")
        check(trims(lane) == kept, f"trims kept at {kept}")
        check.note(f"lock {(locked_at - wake) / NS:.1f} ns after idle_req fell, with {count} retry")
    lane.stop()
    check.done()


# idle entry (S2) and idle without rclk (P3)
@cocotb.test()
async def idle_entry_while_tracking(dut):
    check = Checks("idle entry at +300 ppm")
    seed = 6
    lane = await make_lane(dut, ppm=300.0, seed=seed, offsets=before_trim_offsets(seed))
    start = await enable(lane)
    if await lock_and_check(check, lane, start, words=512) is None:
        lane.stop()
        check.done()
    signals = {name: lane.record(getattr(dut, name))
               for name in ("hold", "hold_r", "hold_ack_s", "rec_sync_rst_n", "frequency", "code")}
    asked = lane.model_time(now_fs())
    await lane.set_input("idle_req", 1)
    idle = await lane.run_until(lambda run: run.state["idle"] == 1, asked + US)
    if check(idle, "idle reached"):
        check.note(f"idle {(lane.first('idle', 1, asked) - asked) / NS:.1f} ns after idle_req")
        times = {
            "hold": first_change(signals["hold"], 1, asked),
            "hold_r": first_change(signals["hold_r"], 1, asked),
            "acknowledge": first_change(signals["hold_ack_s"], 1, asked),
            "clear": first_change(signals["rec_sync_rst_n"], 0, asked),
            "pd": lane.first("pd", 1, asked), "park": lane.first("park", 1, asked),
            "div_rst": lane.first("div_rst", 1, asked),
        }
        check.note(", ".join(f"{name} {(t - asked) / NS:.2f} ns" if t is not None else f"{name} none"
                             for name, t in times.items()))
        order = [times[name] for name in ("hold", "hold_r", "acknowledge", "clear", "pd")]
        check(None not in order and all(a < b for a, b in zip(order, order[1:])),
              "hold, its synchronised copy, acknowledge, idle clear, then pd")
        check(times["pd"] is not None and times["pd"] == times["park"] == times["div_rst"],
              "pd, park and div_rst rise together")
        frozen = times["hold_r"] if times["hold_r"] is not None else math.inf
        frequency = signed16(value_at(signals["frequency"], frozen))
        code = value_at(signals["code"], frozen)
        check(all(t <= frozen for t, _ in signals["frequency"][1:]),
              f"frequency register still from the hold on ({frequency})")
        check(all(t <= frozen for t, _ in signals["code"][1:]), f"phase accumulator still from the hold on ({code})")
        expected = frequency_units(300.0)
        check(abs(frequency - expected) <= 0.2 * abs(expected),
              f"frequency {frequency} against {expected:.0f} units for +300 ppm")
        await lane.run_for(200 * NS)
        value = fields(await lane.read(STATUS))
        check(value["idle"] and not value["ack_timeout"], f"idle with no acknowledge time-out ({value})")
        read_frequency = signed16(await lane.read(FREQUENCY))
        read_phase = await lane.read(PHASE)
        check(read_frequency == frequency and read_phase == code,
              f"registers in idle: frequency {read_frequency}, phase {read_phase}")
    lane.stop()
    check.done()


async def idle_without_rclk(dut, where):
    check = Checks(f"idle requested {where}")
    seed = 8 if where == "at boot" else 9
    ppm = 300.0 if where == "at boot" else -300.0
    lane = await make_lane(dut, ppm=ppm, seed=seed, offsets=before_trim_offsets(seed))
    await lane.reset()
    state = lane.record(dut.state_code)
    acknowledge = lane.record(dut.hold_ack_s)
    if where == "at boot":
        await lane.set_input("idle_req", 1)
        await lane.set_input("lane_en", 1)
        asked = lane.model_time(now_fs())
    else:
        await lane.set_input("lane_en", 1)
        enabled = lane.model_time(now_fs())
        await lane.run_until(lambda run: run.state["pd"] == 0, enabled + 100 * NS)
        await lane.run_for(3 * NS)
        check(value_at(state, math.inf) == BIAS and lane.state["park"] == 1,
              f"in the bias wait (state {value_at(state, math.inf)}) when idle_req rises")
        await lane.set_input("idle_req", 1)
        asked = lane.model_time(now_fs())
    idle = await lane.run_until(lambda run: run.state["idle"] == 1, asked + US)
    if check(idle, "idle reached"):
        took = (lane.first("idle", 1, asked) - asked) / NS
        check(took <= ACK_TIMEOUT_NS, f"idle {took:.1f} ns after the request, within {ACK_TIMEOUT_NS} ns")
        check(all(level != HOLD for _, level in state), "no hold state")
        check(first_change(acknowledge, 1) is None, "no hold acknowledge")
        value = fields(await lane.read(STATUS))
        check(value["idle"] and not value["ack_timeout"]
              and lane.state["pd"] == lane.state["park"] == lane.state["div_rst"] == 1,
              f"idle, powered down and parked, no acknowledge time-out ({value})")
        await lane.run_for(200 * NS)
        await lane.set_input("idle_req", 0)
        wake = lane.model_time(now_fs())
        await lock_and_check(check, lane, wake, words=256, what="cold training after the idle")
    lane.stop()
    check.done()


@cocotb.test()
async def idle_request_at_boot(dut):
    await idle_without_rclk(dut, "at boot")


@cocotb.test()
async def idle_request_in_bias_wait(dut):
    await idle_without_rclk(dut, "in the bias wait")


# resume (S1, R8)
async def resume(dut, ppm, idle_s, seed):
    """Cold lock, then an idle of about idle_s that leaves half a UI of drift over the frozen loop."""
    check = Checks(f"resume after about {idle_s * 1e6:g} us at {ppm:+g} ppm")
    lane = await make_lane(dut, ppm=ppm, seed=seed, offsets=before_trim_offsets(seed))
    start = await enable(lane)
    if await lock_and_check(check, lane, start, words=512, what="cold lock") is None:
        lane.stop()
        check.done()
    hold = lane.record(dut.hold_r)
    frequency = lane.record(dut.frequency)
    asked = lane.model_time(now_fs())
    await lane.set_input("idle_req", 1)
    if not check(await lane.run_until(lambda run: run.state["idle"] == 1, asked + US), "idle reached"):
        lane.stop()
        check.done()

    # Wake so that the transmitter drifts half a UI from the hold to its release,
    # which follows the restart as cal's rise followed the cold one.
    frozen = first_change(hold, 1, asked)
    if not check(frozen is not None, "hold raised at idle entry"):
        lane.stop()
        check.done()
    modelled = freeze_time(lane, asked)
    check(abs(modelled - frozen) <= SAME_EDGE_S,
          f"the model's freeze at {(modelled - asked) / NS:.3f} ns, hold_r at {(frozen - asked) / NS:.3f} ns")
    delay = hold_release_delay(lane)
    released_guess = asked + idle_s + (lane.releases[0][1] - start) + delay + HOLD_EDGES * RCLK_S
    drift = ppm * 1e-6 * (released_guess - frozen) / UI
    excess = (drift - HALF_UI_DRIFT) % 1.0 if ppm > 0 else (HALF_UI_DRIFT - drift) % 1.0
    idle = idle_s - excess * UI / abs(ppm * 1e-6)
    await lane.run_until(lambda run: False, asked + idle)
    await lane.set_input("idle_req", 0)
    wake = lane.model_time(now_fs())
    restarts = len(lane.releases)
    first = len(lane.words)
    locked_at = await lock_and_check(check, lane, wake, limit_s=RESUME_LOCK_LIMIT_S, what="lock after resume")

    # The stored code is the one taken on the rclk edge that raises the frozen
    # hold, and it must stay on the pins until the edge that releases it.
    released = first_change(hold, 0, wake)
    if check(released is not None, "hold released after resume"):
        left = ppm * 1e-6 * (released - frozen) / UI
        fraction = left - math.floor(left)
        check(abs(fraction - HALF_UI_DRIFT) <= 0.05,
              f"idle {(wake - asked) / US:.4f} us, loop frozen {(released - frozen) / US:.4f} us, "
              f"drift {left:+.3f} UI, {fraction:.3f} UI of it within the bit")
        restart = lane.releases[restarts][1] if len(lane.releases) > restarts else math.inf
        modelled = release_time(lane, restart, delay)
        check(modelled is not None and abs(modelled - released) <= RCLK_S + SAME_EDGE_S,
              f"the model's release {(modelled - wake) / NS:.3f} ns after wake, hold_r's "
              f"{(released - wake) / NS:.3f} ns" if modelled is not None else "the model finds no release")
        stored = [entry for entry in lane.code_log if entry[0] <= frozen + SAME_EDGE_S][-1][1:]
        moved = [entry for entry in lane.code_log if frozen + SAME_EDGE_S < entry[0] <= released + SAME_EDGE_S]
        check(not moved and stored[1] == (stored[0] + EDGE_OFFSET) % 256,
              f"pins at the stored code {stored[0]} (edge {stored[1]}) from the hold to its release "
              f"{(released - wake) / NS:.1f} ns after wake" + (f", moved {moved[:3]}" if moved else ""))
        changed = [signed16(value) for t, value in frequency[1:] if frozen + SAME_EDGE_S < t <= released + SAME_EDGE_S]
        kept = signed16(value_at(frequency, frozen + SAME_EDGE_S))
        check(not changed, f"frequency register kept at {kept} from the hold to its release"
              + (f", moved to {changed[:3]}" if changed else ""))
        check(released > restart, f"hold released {(released - restart) / NS:.1f} ns after ck2g_d restarts")
    if locked_at is not None:
        fresh = sum(1 for t in lane.word_times[first:] if t <= locked_at)
        check(fresh > PIPE_DEPTH + LOCK_WINDOW,
              f"lock after {fresh} fresh words, more than {PIPE_DEPTH + LOCK_WINDOW}")
        check.note(f"locked {(locked_at - wake) / NS:.1f} ns after idle_req fell")

        # first word of the error-free run that ends the record, aligned on the
        # record's last words, because the first words after a wake on the
        # crossings can be wrong enough to fix a false alignment
        words = lane.words[first:]
        rows = word_bits(words)
        tail = len(words) - 8
        shift, _ = best_shift(rows[tail:], pattern_table(lane.link))
        places = 16 * np.arange(len(words))[:, None] + np.arange(16)[None, :]
        wrong = np.sum(rows != pattern_table(lane.link)[(shift - 16 * tail + places) % 127], axis=1)
        bad = np.nonzero(wrong)[0]
        clean = int(bad[-1]) + 1 if bad.size else 0
        if check(clean < len(words), "the record ends error-free"):
            check.note(f"error-free from {(lane.word_times[first + clean] - wake) / NS:.1f} ns after idle_req fell")
    lane.stop()
    check.done()


@cocotb.test()
async def resume_10us_plus_300ppm(dut):
    await resume(dut, 300.0, 10 * US, seed=10)


@cocotb.test()
async def resume_10us_minus_300ppm(dut):
    await resume(dut, -300.0, 10 * US, seed=11)


@cocotb.test()
async def resume_100us_plus_300ppm(dut):
    await resume(dut, 300.0, 100 * US, seed=12)


@cocotb.test()
async def resume_100us_minus_300ppm(dut):
    await resume(dut, -300.0, 100 * US, seed=13)


@cocotb.test()
async def resume_after_calibration_timeout(dut):
    """A calibration time-out of 150 cycles, lock on the trims it left, 10 us of idle and a resume."""
    check = Checks("resume after a calibration time-out")
    seed = 28
    timeout = 150
    lane = await make_lane(dut, ppm=-300.0, seed=seed, offsets=before_trim_offsets(seed))
    start = await enable(lane, {CAL_TIMEOUT: timeout})
    rise, fall = await calibrate(lane, start)
    if not check(fall is not None and fall - rise <= (timeout + 4) * NS, "calibration ends at its time-out"):
        lane.stop()
        check.done()
    stored = trims(lane)
    value = fields(await lane.read(STATUS))
    check(value["cal_timeout"] and not value["cal_done"] and lane.state["cal_fail"] == 1,
          f"time-out bit, no done bit, cal_fail pin {lane.state['cal_fail']}")
    if await lock_and_check(check, lane, start, words=256, what="cold lock on the trims left") is None:
        lane.stop()
        check.done()
    check(trims(lane) == stored, f"trims {trims(lane)} still those left at the time-out {stored}")
    state = lane.record(dut.state_code)
    pins = {name: lane.record(getattr(dut, name)) for name in ("trim_d0", "trim_d1", "trim_e0", "trim_e1")}

    asked = lane.model_time(now_fs())
    await lane.set_input("idle_req", 1)
    if not check(await lane.run_until(lambda run: run.state["idle"] == 1, asked + US), "idle reached"):
        lane.stop()
        check.done()
    await lane.run_until(lambda run: False, asked + 10 * US)
    await lane.set_input("idle_req", 0)
    wake = lane.model_time(now_fs())
    first = len(lane.words)
    locked_at = await lock_and_check(check, lane, wake, limit_s=RESUME_LOCK_LIMIT_S, what="lock after resume")
    check(lane.first("cal", 1, asked) is None
          and not state_spans(state, CAL_SETTLE, asked) and not state_spans(state, CAL_MEASURE, asked),
          "no calibration from idle entry on")
    moved = {name: record[1:] for name, record in pins.items() if len(record) > 1}
    check(not moved and trims(lane) == stored, f"trim pins kept at {stored} through idle and resume"
          + (f", moved {moved}" if moved else ""))
    value = fields(await lane.read(STATUS))
    check(value["cal_timeout"] and value["trained"] and lane.state["cal_fail"] == 1,
          f"time-out bit and cal_fail kept after the resume ({value})")
    if locked_at is not None:
        errors, _ = check_words(lane.words[first:], lane.link)
        bad = np.nonzero(errors)[0]
        clean = int(bad[-1]) + 1 if bad.size else 0
        check.note(f"calibration {(fall - rise) / NS:.1f} ns, trims {stored}, resume locked "
                   f"{(locked_at - wake) / NS:.1f} ns after idle_req fell, error-free from "
                   f"{(lane.word_times[first + clean] - wake) / NS:.1f} ns")
    lane.stop()
    check.done()


# reset during training
RESET_PINS = {
    "pd": 1, "park": 1, "div_rst": 1, "cal": 0, "locked": 0, "cal_fail": 0, "idle": 0, "rclk": 0,
    "word": 0, "reg_rdata": 0, "sgn_i_d": 0, "sgn_q_d": 0, "th_d": 0, "dl_d": 7, "sgn_i_e": 1,
    "sgn_q_e": 0, "th_e": 0xFFFF, "dl_e": 7, "trim_d0": 0, "trim_d1": 0, "trim_e0": 0, "trim_e1": 0,
}


def reset_pins_wrong(dut):
    return {name: int(getattr(dut, name).value) for name, value in RESET_PINS.items()
            if int(getattr(dut, name).value) != value}


@cocotb.test()
async def reset_during_training(dut):
    check = Checks("reset during training")
    seed = 14
    lane = await make_lane(dut, ppm=300.0, seed=seed, offsets=before_trim_offsets(seed))
    start = await enable(lane)
    _, fall = await calibrate(lane, start)
    if not check(fall is not None, "calibration ends"):
        lane.stop()
        check.done()
    await lane.run_for(100 * NS)
    check(lane.state["cal"] == 0 and lane.state["locked"] == 0 and lane.dividers, "in acquisition")
    await lane.set_input("rst_n", 0)
    asserted = lane.model_time(now_fs())
    words = len(lane.words)
    wrong = reset_pins_wrong(dut)
    check(not wrong, "every output at its reset value at once" + (f", not {wrong}" if wrong else ""))
    await lane.run_edges(8)
    wrong = reset_pins_wrong(dut)
    check(not wrong and len(lane.words) == words,
          f"still so after 4 cycles, {len(lane.words) - words} words" + (f", not {wrong}" if wrong else ""))
    await lane.set_input("rst_n", 1)
    released = lane.model_time(now_fs())
    check.note(f"rst_n low for {(released - asserted) / NS:.1f} ns with lane_en high")
    await lane.run_edges(8)
    value = fields(await lane.read(STATUS))
    check(not (value["cal_done"] or value["trained"] or value["range_fail"] or value["cal_timeout"]
               or value["locked"]), f"status after release {value}")
    if await lock_and_check(check, lane, released, words=512, what="lock after the restart") is not None:
        check(lane.first("cal", 1, released) is not None, "calibration runs again")
    lane.stop()
    check.done()


# registers
@cocotb.test()
async def registers(dut):
    check = Checks("registers")
    lane = await make_lane(dut, seed=16)
    await lane.reset()
    for address, reset, writable in REGISTERS:
        value = await lane.read(address)
        check(value == reset, f"0x{address:02X} reset value 0x{value:04X}, expected 0x{reset:04X}")
        await lane.write(address, 0xFFFF)
        value = await lane.read(address)
        check(value == (writable if writable else reset), f"0x{address:02X} after writing 0xFFFF: 0x{value:04X}")
        if writable:
            await lane.write(address, 0xA5A5)
            value = await lane.read(address)
            check(value == 0xA5A5 & writable, f"0x{address:02X} after writing 0xA5A5: 0x{value:04X}")
            await lane.write(address, reset)

    # trims: the pins are read back, and take the written values under the override
    for address in TRIM_REGISTERS:
        check(await lane.read(address) == 0, f"0x{address:02X} reset value 0")
    await lane.write(TRIM_D, 0x2A15)
    await lane.write(TRIM_E, 0x3F1F)
    check(await lane.read(TRIM_D) == 0 and await lane.read(TRIM_E) == 0, "trims written, pins still 0")
    # the pins follow the override one cycle after the write
    await lane.write(TRIM_OVERRIDE, 1)
    await lane.run_edges(2)
    read_d, read_e = await lane.read(TRIM_D), await lane.read(TRIM_E)
    pins = [int(getattr(dut, name).value) for name in ("trim_d0", "trim_d1", "trim_e0", "trim_e1")]
    check(read_d == 0x2A15 and read_e == 0x3F1F and pins == [0x15, 0x2A, 0x1F, 0x3F],
          f"override: 0x{read_d:04X} 0x{read_e:04X}, pins {[hex(pin) for pin in pins]}")
    await lane.write(TRIM_OVERRIDE, 0)
    await lane.run_edges(2)
    check(await lane.read(TRIM_D) == 0 and await lane.read(TRIM_E) == 0, "override off, pins back to 0")

    # unused addresses read 0 and writes to them change nothing
    for address in UNUSED:
        await lane.write(address, 0xFFFF)
        value = await lane.read(address)
        check(value == 0, f"unused 0x{address:02X} reads 0x{value:04X}")
    changed = []
    for address, reset, _ in REGISTERS:
        value = await lane.read(address)
        if value != reset:
            changed.append(f"0x{address:02X}=0x{value:04X}")
    check(not changed, "every register at its reset value at the end" + (f", not {changed}" if changed else ""))
    lane.stop()
    check.done()


# PRBS checker
class Injector:
    """Flips the given bits of every spacing-th dq word, once for each mask."""

    def __init__(self, masks, spacing):
        self.masks = list(masks)
        self.spacing = spacing
        self.count = 0
        self.flipped = 0

    def __call__(self):
        self.count += 1
        if self.masks and self.count % self.spacing == 0:
            mask = self.masks.pop(0)
            self.flipped += bin(mask).count("1")
            return mask
        return 0


@cocotb.test()
async def injected_prbs_errors(dut):
    check = Checks("injected PRBS errors")
    seed = 15
    lane = await make_lane(dut, seed=seed, offsets=before_trim_offsets(seed))
    start = await enable(lane)
    if await lock_and_check(check, lane, start, words=256) is None:
        lane.stop()
        check.done()
    await lane.write(PRBS_ERRORS, 0)
    check(await lane.read(PRBS_ERRORS) == 0, "count cleared")

    # one to four bits in a capture, 80 words apart, so no window fails twice in a row
    masks = [0x01, 0x80, 0x24, 0x0F, 0x42, 0x07, 0x90, 0x3C, 0x11, 0x0E, 0x81, 0x55]
    injector = Injector(masks, spacing=160)
    first = len(lane.words)
    lane.corrupt = injector
    await lane.run_until(lambda run: not injector.masks, lane.t + 3 * US)
    lane.corrupt = None
    await words_after(lane, 128)
    count = await lane.read(PRBS_ERRORS)
    check(count == injector.flipped, f"checker count {count}, {injector.flipped} bits flipped")
    errors, realignments = check_words(lane.words[first:], lane.link)
    check(int(errors.sum()) == injector.flipped and realignments == 0,
          f"the words hold {int(errors.sum())} errors against the bits sent")
    lost = sum(1 for t, name, level in lane.history if name == "locked" and level == 0 and t > start)
    check.note(f"lock lost {lost} times")
    lane.stop()
    check.done()


# traffic other than PRBS7 after lock
TRAFFIC_FROM_S = 2 * US
TRAFFIC_WORDS = 8192
HELD_LOSS_LIMIT_S = 200 * NS


def sent_alignment(rows, link, estimate, span=512):
    """TX bit under rows[0] bit 0 that fits the rows best, searched from span below an estimate.

    Returns that bit, its errors and the errors of the next best.
    """
    places = 16 * np.arange(rows.shape[0])[:, None] + np.arange(16)[None, :]
    starts = np.arange(estimate - span, estimate + 17)
    sent = link.bits(starts[:, None, None] + places[None])
    errors = np.sum(sent != rows[None], axis=(1, 2))
    order = np.argsort(errors, kind="stable")
    return int(starts[order[0]]), int(errors[order[0]]), int(errors[order[1]])


async def lock_before_switch(check, lane, start, switched):
    """Cold lock on PRBS7 ahead of the far end's switch; the lock time or None."""
    await lane.run_until(is_locked, start + LOCK_LIMIT_S)
    locked_at = lane.first("locked", 1, start)
    ok = locked_at is not None and locked_at < switched
    check(ok, "lock on PRBS7 before the switch at "
          f"{(switched - start) * 1e6:.3f} us" + (f": {(locked_at - start) * 1e6:.3f} us" if locked_at else ""))
    return locked_at if ok else None


async def traffic_after_lock(dut, ppm, seed, traffic_seed):
    check = Checks(f"traffic after lock at {ppm:+g} ppm")
    switch = int(round(TRAFFIC_FROM_S / UI))
    lane = await make_lane(dut, ppm=ppm, seed=seed, offsets=before_trim_offsets(seed),
                           traffic_from=switch, traffic_seed=traffic_seed)
    check.note(f"seed {seed}, seeded random bits (seed {traffic_seed}) from TX bit {switch}")
    state = lane.record(dut.state_code)
    start = await enable(lane)
    switched = lane.link.bit_start(switch)
    locked_at = await lock_before_switch(check, lane, start, switched)
    if locked_at is None:
        lane.stop()
        check.done()
    await lane.write(PRBS_ERRORS, 0)
    first = len(lane.words)

    # run past the switch, then for the traffic words, marking the words that vote
    await lane.run_until(lambda run: run.t > switched + 20 * NS, switched + US)
    voted = []

    async def count_votes():
        while True:
            await RisingEdge(dut.rclk)
            voted.append(int(dut.up.value) | int(dut.down.value))

    lane.tasks.append(cocotb.start_soon(count_votes()))
    await words_after(lane, TRAFFIC_WORDS + 8)
    words = lane.words[first:]
    rows = word_bits(words)

    # The first words after the switch fix the alignment, and every word from
    # lock on is then compared with the bits sent, across the switch.
    late = next(index for index, t in enumerate(lane.word_times[first:]) if t > switched + 20 * NS)
    bit, errors, runner_up = sent_alignment(rows[late:late + 8], lane.link,
                                            lane.link.bit_index(lane.word_times[first + late]))
    check(errors == 0 and runner_up > 16,
          f"words fit the bits sent from TX bit {bit} ({errors} errors, next best {runner_up})")
    base = bit - 16 * late
    places = base + 16 * np.arange(rows.shape[0])[:, None] + np.arange(16)[None, :]
    wrong = np.sum(rows != lane.link.bits(places), axis=1)
    traffic = int(np.sum(places[:, 0] >= switch))
    check(traffic >= TRAFFIC_WORDS, f"{traffic} words of traffic after the switch, at least {TRAFFIC_WORDS}")
    check(int(wrong.sum()) == 0,
          f"{int(wrong.sum())} errors in {16 * len(words)} bits from lock on, {16 * traffic} of them traffic")
    count = await lane.read(PRBS_ERRORS)
    check(count > 4, f"PRBS7 checker count {count} after the switch, so the checker saw other data")
    sums = np.convolve(voted, np.ones(LOCK_WINDOW, dtype=int), mode="valid")
    check.note(f"words with a vote: {np.mean(voted):.1%} of {len(voted)}, fewest in {LOCK_WINDOW} "
               f"in a row {int(sums.min())}")

    # lock kept and no return to acquisition
    check(lane.first("locked", 0, locked_at) is None,
          f"lock kept for {(lane.t - switched) * 1e6:.2f} us after the switch")
    tracking = first_change(state, TRACK, start)
    left = [level for t, level in state[1:] if tracking is not None and t > tracking]
    check(tracking is not None and not left, "sequencer stays in tracking" + (f", went to {left[:3]}" if left else ""))
    lane.stop()
    check.done()


@cocotb.test()
async def traffic_after_lock_plus_300ppm(dut):
    await traffic_after_lock(dut, 300.0, seed=17, traffic_seed=31)


@cocotb.test()
async def traffic_after_lock_minus_300ppm(dut):
    await traffic_after_lock(dut, -300.0, seed=18, traffic_seed=32)


@cocotb.test()
async def held_line_after_lock(dut):
    """The far end holds a one after lock: no vote, so lock must go."""
    check = Checks("line held at one after lock")
    seed = 19
    switch = int(round(TRAFFIC_FROM_S / UI))
    lane = await make_lane(dut, ppm=300.0, seed=seed, offsets=before_trim_offsets(seed), traffic_from=switch)
    start = await enable(lane)
    switched = lane.link.bit_start(switch)
    locked_at = await lock_before_switch(check, lane, start, switched)
    if locked_at is not None:
        check(lane.first("locked", 0, locked_at) is None or lane.first("locked", 0, locked_at) > switched,
              "lock kept up to the switch")
        await lane.run_until(lambda run: run.state["locked"] == 0, switched + US)
        lost = lane.first("locked", 0, locked_at)
        check(lost is not None and lost - switched <= HELD_LOSS_LIMIT_S,
              f"lock lost within {HELD_LOSS_LIMIT_S / NS:.0f} ns of the switch"
              + (f": {(lost - switched) / NS:.1f} ns" if lost is not None else ""))

        # a release that has locked is never retried, so the gears restart instead
        if lost is not None:
            await lane.run_until(lambda run: False, lost + (RETRY_LIMIT + 1) * (LOCK_TIMEOUT_NS + 500) * NS)
            value = fields(await lane.read(STATUS))
            count = await retries(lane)
            check(len(lane.releases) == 1 and count == 0 and not value["lock_fail"]
                  and not changes(lane, "div_rst", 1, lost),
                  f"no retry and no lock fault in the {(lane.t - lost) * 1e6:.2f} us after the loss "
                  f"(state {value['state']}, retry count {count})")
    lane.stop()
    check.done()
