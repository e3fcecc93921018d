"""Closed-loop runs of the model: training, lock, resume, the lane's codes and margin."""

import bisect
import itertools
import math
import resource

import numpy as np

from lanemodel import link as analog
from lanemodel.clock import EDGE_OFFSET
from lanemodel.link import Link
from lanemodel.logic import Logic
from lanemodel.loop import Lane, ModelError
from lanemodel.params import PERIOD, SLICERS, TRIM_LIMIT, UI, assumption, load

# lane deck timing: ri_p crosses its common mode rising at 16.7 ps + k T
LANE_REFERENCE_S = 16.7e-12

# run lengths, by count
TRAINING_LIMIT_S = 20e-6
CHECK_WORDS = 4096
CONFIRM_WORDS = 1024
RESUME_LIMIT_S = 3e-6
LANE_TRACK_WORDS = 4096

# rclk is ck2g_d divided by two, and ck2g_d a quarter of the reference
RCLK_S = 8 * PERIOD

# rclk rising edges from a change of the hold to the last or first step of the phase accumulator
HOLD_EDGES = 2

# cycles over which the locked sampling phase is averaged before idle_req
LOCK_POINT_CYCLES = 2048


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def before_trim_offsets(seed):
    """Slicer offsets that calibration starts from, seeded and unclipped.

    An offset beyond its slicer's trim range is kept, so that the
    calibration's range check (cal_fail) is exercised as on silicon.
    """
    rng = np.random.default_rng([seed, 7])
    sigma = assumption("offset_before_trim_rms_v")
    return rng.normal(0.0, sigma, 4)


def beyond_range(params, offsets):
    """Slicers whose offset no trim code can cancel, outside the trip points of codes -31 and +31."""
    low, high = load(params).trim.range_v
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (len(SLICERS),) or not np.all(np.isfinite(offsets)):
        raise ModelError(f"offsets {offsets!r} are not four finite values")
    return [name for name, value in zip(SLICERS, offsets) if not low <= value <= high]


def make_lane(params, ppm=0.0, seed=1, offsets=(0.0, 0.0, 0.0, 0.0), trace=False, tx_start_s=0.0,
              ref_start_s=None, pattern_offset=0, jitter=True, noise=True, logic=None, edge_shift=0,
              spacing_s=0.0, duty_s=0.0, slips=(0,), slipped=analog.EDGE_WORD):
    """A lane at a corner; the reference phase against the transmitter is drawn from the seed."""
    params = load(params)
    if ref_start_s is None:
        ref_start_s = np.random.default_rng([seed, 3]).uniform(0, PERIOD)
    model = Link(params, ppm=ppm, seed=seed, tx_start_s=tx_start_s, ref_start_s=ref_start_s,
                 pattern_offset=pattern_offset, jitter=jitter, noise=noise, offsets=offsets,
                 edge_shift=edge_shift, spacing_s=spacing_s, duty_s=duty_s, slips=slips, slipped=slipped)
    return Lane(model, logic or Logic(), seed=seed, trace=trace)


def enable(lane, registers=None):
    """Reset the logic, write registers ({address: value}), raise lane_en; the time it rose."""
    lane.reset()
    for address, value in (registers or {}).items():
        lane.write(address, value)
    lane.set_input("lane_en", 1)
    return lane.t


def until_locked(lane, limit_s):
    return lane.run_until(lambda run: run.state["locked"] == 1, limit_s)


# words against the bits sent
def word_bits(words):
    """Bits of 16-bit words, one row a word, word[0] (the oldest bit) first."""
    words = np.asarray(words, dtype=np.int64)
    return (words[:, None] >> np.arange(16)[None, :]) & 1


def pattern_table(link):
    """The PRBS7 period as sent, from TX bit 0."""
    return link.bits(np.arange(127))


def best_shift(rows, pattern):
    """Shift s (modulo 127) with rows[w, j] = pattern[s + 16 w + j] closest, and its errors."""
    count = rows.shape[0]
    places = (16 * np.arange(count)[:, None] + np.arange(16)[None, :])
    errors = [int(np.sum(rows != pattern[(shift + places) % 127])) for shift in range(127)]
    shift = int(np.argmin(errors))
    return shift, errors[shift]


def check_words(words, link, lookahead=4):
    """Errors of words against the bits sent, with the alignment tracked.

    The first words fix the alignment. A word with more than four errors
    starts a search of the alignments within three bits, and the first that
    makes it and the next lookahead words error-free is taken as a realignment.
    Returns (errors per word, realignments).
    """
    rows = word_bits(words)
    if rows.shape[0] == 0:
        raise ModelError("no words to check")
    pattern = pattern_table(link)
    places = 16 * np.arange(rows.shape[0])[:, None] + np.arange(16)[None, :]
    shift, _ = best_shift(rows[:8], pattern)
    errors = np.sum(rows != pattern[(shift + places) % 127], axis=1)
    realignments = 0
    w = 0
    while True:
        bad = np.nonzero(errors[w:] > 4)[0]
        if bad.size == 0:
            return errors, realignments
        w += int(bad[0])
        block = slice(w, w + lookahead + 1)
        for delta in (1, -1, 2, -2, 3, -3):
            if np.array_equal(rows[block], pattern[(shift + delta + places[block]) % 127]):
                shift = (shift + delta) % 127
                realignments += 1
                errors[w:] = np.sum(rows[w:] != pattern[(shift + places[w:]) % 127], axis=1)
                break
        w += 1


def sample_slips(index):
    """Places where the sampled TX bit does not step by exactly one."""
    return int(np.count_nonzero(np.diff(index) != 1))


# harmful direction of the residual
def periodic_eye(params, phase):
    """CTLE output at phase after each bit boundary of two PRBS7 periods, noise-free."""
    pulse = load(params).pulse
    bits = np.array([1.0 if b else -1.0 for b in analog.prbs7(127)] * 2)
    count = bits.size
    taps = np.arange(int(np.floor((pulse.t0_s - phase.max()) / UI)) - 1,
                     int(np.ceil((pulse.t0_s + pulse.dt_s * pulse.h_v.size - phase.min()) / UI)) + 1)
    n = np.arange(count)
    values = np.full((phase.size, count), pulse.dc_v)
    for tap in taps:
        weight = pulse.at(phase[:, None] + tap * UI)
        values += weight * bits[(n[None, :] - tap) % count]
    return values, bits


def harmful_signs(params, residual_v, step_s=0.05e-12, spacing_s=0.0, duty_s=0.0):
    """Signs of the residual of D0, D1, E0, E1 that lower the model's own margin.

    Each slicer's threshold is set to sign * residual. The loop settles where
    the early and late votes balance, which the edge thresholds move, so every
    combination is tried: the balance phases are found on the noise-free
    PRBS7 eye, with each edge sample half a UI plus the spacing error after
    its data sample and the odd bits' samples (D1, E1) the duty error late,
    and the data margin min a_n (v_n - threshold) is taken at the
    worst of them, because a bang-bang loop wanders where the votes stay
    balanced. D0 and E0 decide the even bits, D1 and E1 the odd ones. The
    lower of the two data slicers' margins is made smallest first, then the
    other, so that both data slicers take their harmful sign.
    """
    params = load(params)
    centre = params.pulse.peak_s()
    phases = centre + np.arange(-UI / 2, UI / 2, step_s)
    data_even, bits = periodic_eye(params, phases)
    even = np.arange(bits.size) % 2 == 0
    data_odd, _ = periodic_eye(params, phases + duty_s)
    edge_even, _ = periodic_eye(params, phases + UI / 2 + spacing_s)
    edge_odd, _ = periodic_eye(params, phases + UI / 2 + spacing_s + duty_s)
    data = np.where(even[None, :], data_even, data_odd)
    edge = np.where(even[None, :], edge_even, edge_odd)
    transition = bits != np.roll(bits, -1)

    worst = None
    for signs in itertools.product((1, -1), repeat=4):
        threshold_d = np.where(even, signs[0], signs[1]) * residual_v
        threshold_e = np.where(even, signs[2], signs[3]) * residual_v
        decided = edge > threshold_e[None, :]
        early = transition & (decided == (bits > 0))
        late = transition & (decided == (np.roll(bits, -1) > 0))
        balance = np.abs(early.sum(axis=1) - late.sum(axis=1))
        lock = balance == balance.min()
        signed = bits * (data[lock] - threshold_d)
        margins = sorted((float(signed[:, even].min()), float(signed[:, ~even].min())))
        if worst is None or margins < worst[0]:
            worst = (margins, signs)
    return worst[1]


def residual_hook(signs, residual_v):
    """After calibration, set every slicer's effective threshold to sign * residual."""
    def apply(lane, t):
        link = lane.link
        offsets = [link.trip(slicer) - signs[slicer] * residual_v for slicer in range(4)]
        link.set_offsets(offsets, t)
    return apply


def without_leak(params):
    """The same corner with the far end silent through calibration: pulse_cal keeps its dc alone."""
    table = load(params).to_dict()
    table["pulse_cal"]["h_v"] = [0.0] * len(table["pulse_cal"]["h_v"])
    return load(table)


def thresholds(link):
    """Input-referred threshold of each slicer, trip(trim) - offset, which calibration drives to 0."""
    return [link.trip(slicer) - float(link.offsets[slicer]) for slicer in range(4)]


# scenarios
def cold_training(params, ppm=0.0, seed=1, check_words_count=CHECK_WORDS, trace=False, registers=None,
                  edge_shift=0, limit_s=TRAINING_LIMIT_S, offsets=None, slips=(0,), slipped=analog.EDGE_WORD):
    """Time from lane_en rising to locked, and the errors of the words that follow.

    The slicers start from seeded offsets (the before-trim assumption), the
    transmitter sends PRBS7 at ppm from a seeded phase, and the dividers start
    at a random phase. The far end keeps sending through calibration, so the
    slicers see the CTLE's calibration leak (pulse_cal) while the trims are
    searched, and thresholds_v holds what the trims leave. edge_shift moves the
    edge word by whole UI, as a wrong divider release order would. slips and
    slipped put the slipped demuxes whole ck2g_d cycles late at each divider
    release (lanemodel.link.Link), and releases counts the divider releases,
    the first and one for each retry. offsets replaces the seeded draw.
    """
    cpu = cpu_seconds()
    offsets = before_trim_offsets(seed) if offsets is None else np.asarray(offsets, dtype=float)
    lane = make_lane(params, ppm, seed, offsets=offsets, trace=trace, edge_shift=edge_shift, slips=slips,
                     slipped=slipped)
    start = enable(lane, registers)
    locked = until_locked(lane, start + limit_s)
    result = {"locked": locked, "train_s": lane.t - start if locked else math.inf, "limit_s": limit_s,
              "releases": len(lane.releases), "release_slips": list(lane.release_slips),
              "ppm": ppm, "seed": seed, "cal_fail": lane.state["cal_fail"],
              "offsets_v": [float(value) for value in offsets], "beyond_range": beyond_range(params, offsets),
              "trims": [lane.link.trim(s) for s in range(4)], "thresholds_v": thresholds(lane.link),
              "code": lane.codes[0], "enabled_at": start}
    if locked:
        first = len(lane.words)
        lane.run_until(lambda run: len(run.words) >= first + check_words_count, math.inf)
        errors, realignments = check_words(lane.words[first:first + check_words_count], lane.link)
        result.update(check_bits=16 * check_words_count, check_errors=int(errors.sum()),
                      realignments=realignments)
    result["cpu_s"] = cpu_seconds() - cpu
    result["lane"] = lane
    return result


def lock(params, ppm=0.0, bits=2_000_000, residual_v=None, seed=1, registers=None, spacing_s=0.0,
         duty_s=0.0):
    """Errors and slips over bits after lock, with the residual in the harmful direction.

    Calibration runs on the seeded before-trim offsets. When cal falls, every
    slicer's effective threshold becomes +-residual with the signs of
    harmful_signs, and the loop then acquires and locks with them. That
    would hide a calibration that failed, so cal_fail is returned with the
    run. Both edge clocks run spacing_s late against the data clocks, and
    both complement clocks (D1, E1) duty_s late against their true clocks,
    throughout. Errors are
    counted on the logic's words against the bits sent, slips on the sampled
    TX bit of every data decision.
    """
    cpu = cpu_seconds()
    params = load(params)
    residual_v = assumption("residual_v") if residual_v is None else residual_v
    lane = make_lane(params, ppm, seed, offsets=before_trim_offsets(seed), spacing_s=spacing_s,
                     duty_s=duty_s)
    signs = harmful_signs(params, residual_v, spacing_s=lane.link.spacing_s, duty_s=lane.link.duty_s)
    lane.on_cal_fall = residual_hook(signs, residual_v)
    start = enable(lane, registers)
    if not until_locked(lane, start + TRAINING_LIMIT_S):
        raise ModelError(f"no lock within {TRAINING_LIMIT_S * 1e6:g} us at {ppm:+g} ppm, seed {seed}")
    locked_at = lane.t

    # words and samples after lock
    words_needed = int(math.ceil(bits / 16))
    first = len(lane.words)
    lane.recording = True
    lane.run_until(lambda run: len(run.words) >= first + words_needed, math.inf)
    lane.recording = False
    words = lane.words[first:first + words_needed]
    errors, realignments = check_words(words, lane.link)
    index, decided, value = lane.recorded()
    if index.size == 0:
        raise ModelError(f"no data decision recorded in {bits} bits after lock at {ppm:+g} ppm; give more bits")
    sent = lane.link.bits(index)
    model = lane.link
    levels = np.array(thresholds(model)[:2])
    signed = (2 * sent - 1) * (value - levels[np.arange(index.size) % 2])
    return {
        "bits": 16 * len(words), "errors": int(errors.sum()), "slips": sample_slips(index),
        "data_margin_v": float(signed.min()),
        "realignments": realignments, "sample_bits": int(index.size),
        "sample_errors": int(np.sum(sent != decided)), "ppm": ppm, "seed": seed,
        "residual_v": residual_v, "signs": signs, "spacing_s": model.spacing_s, "duty_s": model.duty_s,
        "train_s": locked_at - start, "cal_fail": lane.state["cal_fail"],
        "lost_lock": sum(1 for t, name, level in lane.history if name == "locked" and level == 0
                         and t > locked_at),
        "cpu_s": cpu_seconds() - cpu,
    }


def confirmed_from(errors, confirm):
    """First word from which every word is error-free, if at least confirm words follow."""
    bad = np.nonzero(errors)[0]
    first = int(bad[-1]) + 1 if bad.size else 0
    return first if errors.size - first >= confirm else None


# sampling phase at the freeze and at the release of the loop
def wrap_ui(value):
    """Fraction of a UI folded into [-0.5, 0.5)."""
    return (value + 0.5) % 1.0 - 0.5


def sampling_phase(link, pin, k):
    """Where the sample of pin in cycle k falls, in UI from the eye centre of its TX bit.

    The instant is the clock crossing without jitter (the delay that the
    codes give, plus the spacing and duty errors) plus the sample delay, and
    the eye centre of TX bit n is its start without jitter plus the pulse
    peak. The cycle is read from the link's ring, so it must not be older
    than the ring holds. Returns a value in [-0.5, 0.5).
    """
    done = int(link.counters[analog.K_DONE])
    if k < link.k_start or k <= done - analog.RING:
        raise ModelError(f"cycle {k} is not held by the model (cycles {max(done - analog.RING + 1, link.k_start)} "
                         f"to {done - 1})")
    if k >= done:
        link.compute(k + 1)
    slot = k & (analog.RING - 1)
    instant = link.reference(k) + link.ring_reals[analog.DELAY, pin, slot] + link.params.sample_delay_s
    if pin >= analog.E0:
        instant += link.spacing_s
    if pin in (analog.D1, analog.E1):
        instant += link.duty_s
    constants = link.constants
    position = (instant - constants[analog.TX_T0] - constants[analog.EYE_DELAY]) / constants[analog.UI_TX]
    return wrap_ui(position)


def circular_mean_ui(phases):
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ModelError("no sampling phases to average")
    return wrap_ui(float(np.angle(np.mean(np.exp(2j * np.pi * phases)))) / (2 * np.pi))


def cycle_at(link, t):
    """First cycle whose D0 crossing is later than t.

    The crossing lies the path's delay after its reference edge, and a loop
    that tracks a frequency offset carries that delay over many periods.
    """
    k = max(link.first_cycle_after(t), link.k_start)
    while k > link.k_start and link.crossing_time(analog.D0, k - 1) > t:
        k -= 1
    while link.crossing_time(analog.D0, k) <= t:
        k += 1
    return k


def lock_point(link, before_s, cycles=LOCK_POINT_CYCLES):
    """Mean sampling phase of D0, D1, E0 and E1 over the cycles that end before a time.

    The edge samples of a locked loop sit on the bit crossings, so the mean
    of E0 and E1 is where the data samples stand on a crossing.
    """
    end = cycle_at(link, before_s)
    cycles = range(end - cycles, end)
    return [circular_mean_ui([sampling_phase(link, pin, k) for k in cycles]) for pin in range(4)]


def nth_word_after(lane, t, count):
    """Time of the count-th rising rclk edge after t, or None."""
    index = bisect.bisect_right(lane.word_times, t) + count - 1
    return lane.word_times[index] if index < len(lane.word_times) else None


def freeze_time(lane, asked):
    """The rclk edge after idle_req at which the hold has stopped the phase accumulator.

    Idle entry raises the hold on the clk_ctl edge that drops locked, and
    its synchronised copy stops the accumulator on the second rclk edge after.
    """
    hold_rise = lane.first("locked", 0, asked)
    frozen = nth_word_after(lane, hold_rise, HOLD_EDGES) if hold_rise is not None else None
    if frozen is None:
        raise ModelError("no freeze of the loop seen after idle_req")
    return frozen


def hold_release_delay(lane):
    """Time from a divider release's first ck2g_d edge to the clk_ctl edge that ends the wait for rclk.

    Taken from the cold training, where that edge raises cal. At a resume
    the same edge releases the hold.
    """
    if not lane.releases:
        raise ModelError("no divider release in the cold training")
    restart = lane.releases[0][1]
    cal_rise = lane.first("cal", 1, restart)
    if cal_rise is None:
        raise ModelError("cal never rose after the cold training's divider release")
    return cal_rise - restart


def release_time(lane, restart, delay):
    """The rclk edge after which the released hold lets the accumulator step again, or None."""
    return nth_word_after(lane, restart + delay, HOLD_EDGES)


def held_cycle(link, path, code, first, last):
    """Last cycle from first to last whose crossings still follow the held code of a path.

    A code change reaches the crossings after its latency, so the cycle
    before the first one at another code is the last that the held code sets.
    """
    pin = 2 * path
    for k in range(first, last + 1):
        sampling_phase(link, pin, k)
        if link.ring_integers[analog.CODE, pin, k & (analog.RING - 1)] != code:
            if k == first:
                raise ModelError(f"the {'data' if path == 0 else 'edge'} code had moved from {code} by "
                                 f"cycle {k}, the first one checked")
            return k - 1
    return last


def resume(params, ppm=0.0, idle_s=100e-6, seed=1, confirm_words=CONFIRM_WORDS, locked_s=1e-6,
           drift_ui=None, registers=None):
    """Time from idle_req falling to the first word after which every word is error-free.

    The lane trains cold, runs locked, holds idle_req high for at most idle_s
    with the reference and the transmitter running, and resumes. The loop is
    frozen from the rclk edge at which the hold stops the phase accumulator
    to the edge at which its release lets it step again, and over that time
    the transmitter drifts by ppm against the held sampling phase. Whole UI
    change nothing, so the idle is shortened by less than the time that
    drifts one UI, to wake with the data samples drift_ui UI from where the
    locked loop held them (seeded when not given; 0.5 puts them on the bit
    crossings). The aim counts the held code's own distance from that lock
    point, so the bang-bang dither at the freeze does not move the wake.

    The freeze is the second rclk edge after locked falls, which the hold
    rises with. The release is predicted from the cold training, where cal
    rises on the clk_ctl edge that releases the hold at a resume, and it is
    taken after the resume at the last cycle of the held code. The result
    gives the drift over the frozen time (drift_ui), the data samples' phase
    at the release from the lock point (wake_ui) and their distance from the
    crossings (crossing_ui), all from the model's own state. The bias
    start-up is in the time, because the clocks start only once the bias is
    up, and the logic's bias wait (pd falling to park falling) is returned
    with it.
    """
    cpu = cpu_seconds()
    params = load(params)
    lane = make_lane(params, ppm, seed, offsets=before_trim_offsets(seed))
    link = lane.link
    start = enable(lane, registers)
    if not until_locked(lane, start + TRAINING_LIMIT_S):
        raise ModelError(f"no cold lock within {TRAINING_LIMIT_S * 1e6:g} us at {ppm:+g} ppm, seed {seed}")
    cal_fail = lane.state["cal_fail"]
    cold_release = lane.releases[0][1]
    hold_release = hold_release_delay(lane)
    lane.run_for(locked_s)

    # lock point, then idle entry and the freeze
    asked = lane.t
    locked_phase = lock_point(link, asked)
    crossing = circular_mean_ui(locked_phase[analog.E0:])
    lane.set_input("idle_req", 1)
    if not lane.run_until(lambda run: run.state["idle"] == 1, asked + 1e-6):
        raise ModelError("the logic did not reach idle within 1 us")
    frozen_at = freeze_time(lane, asked)
    frozen_code = lane.codes[0]
    frozen_cycle = cycle_at(link, frozen_at + link.constants[analog.CODE_LATENCY]) + 1
    held = sampling_phase(link, analog.D0, held_cycle(link, 0, frozen_code, frozen_cycle, frozen_cycle))
    held_ui = wrap_ui(held - locked_phase[analog.D0])

    # idle, shortened so that the data samples wake at the fraction asked for;
    # the clocks restart as long after wake as they started after lane_en
    shorter = 0.0
    if ppm:
        if drift_ui is None:
            drift_ui = np.random.default_rng([seed, 11]).uniform()
        unfrozen = asked + idle_s + (cold_release - start) + hold_release + HOLD_EDGES * RCLK_S
        wake_phase = held_ui + ppm * 1e-6 * (unfrozen - frozen_at) / UI
        excess = (wake_phase - drift_ui) % 1.0 if ppm > 0 else (drift_ui - wake_phase) % 1.0
        shorter = excess * UI / abs(ppm * 1e-6)
    lane.run_until(lambda run: False, asked + max(idle_s - shorter, 0.0))

    # resume, first to the release of the hold
    lane.set_input("idle_req", 0)
    wake = lane.t
    releases = len(lane.releases)
    first = len(lane.words)
    limit = wake + RESUME_LIMIT_S
    lane.run_until(lambda run: len(run.releases) > releases
                   and run.t > run.releases[releases][1] + hold_release + (HOLD_EDGES + 1) * RCLK_S, limit)
    wake_ui = crossing_ui = unfrozen_at = math.nan
    if len(lane.releases) > releases:
        restart = lane.releases[releases][1]
        unfrozen_at = release_time(lane, restart, hold_release)
        if unfrozen_at is None:
            raise ModelError(f"no rclk edge {(lane.t - restart) * 1e9:.1f} ns after the restart")
        k = held_cycle(link, 0, frozen_code, link.k_start, cycle_at(link, unfrozen_at) - 1)
        phases = [sampling_phase(link, pin, k) for pin in (analog.D0, analog.D1)]
        wake_ui = wrap_ui(phases[0] - locked_phase[analog.D0])
        crossing_ui = max(abs(wrap_ui(phase - crossing)) for phase in phases)

    # then to lock and the error-free words
    lane.run_until(lambda run: run.state["locked"] == 1, limit)
    lane.run_until(lambda run: len(run.words) >= first + confirm_words
                   and run.word_times[-confirm_words] > (run.first("locked", 1, wake) or math.inf), limit)
    words = lane.words[first:]
    times = np.array(lane.word_times[first:])
    pd_fall = lane.first("pd", 0, wake)
    park_fall = lane.first("park", 0, wake)
    locked_at = lane.first("locked", 1, wake)
    bias_wait = park_fall - pd_fall if pd_fall is not None and park_fall is not None else None
    frozen_s = unfrozen_at - frozen_at
    result = {
        "ppm": ppm, "idle_s": wake - asked, "seed": seed, "limit_s": RESUME_LIMIT_S,
        "aimed_ui": drift_ui if ppm else None, "frozen_s": frozen_s,
        "drift_ui": ppm * 1e-6 * frozen_s / UI, "held_ui": held_ui, "wake_ui": wake_ui,
        "crossing_ui": crossing_ui,
        "bias_wait_s": bias_wait,
        "bias_covered": bias_wait is not None and bias_wait >= params.bias_startup_s,
        "cal_fail": cal_fail,
        "locked_s": locked_at - wake if locked_at is not None else None,
    }

    # walk back from the error-free tail to the first word of its run
    resumed = None
    if len(words) >= confirm_words:
        tail = len(words) - confirm_words
        errors, _ = check_words(words[tail:], lane.link)
        if not errors.any():
            rows = word_bits(words)
            pattern = pattern_table(lane.link)
            shift, _ = best_shift(rows[tail:tail + 8], pattern)
            shift = (shift - 16 * tail) % 127
            places = 16 * np.arange(len(words))[:, None] + np.arange(16)[None, :]
            wrong = np.sum(rows != pattern[(shift + places) % 127], axis=1)
            resumed = confirmed_from(wrong, confirm_words)
    result["resume_s"] = float(times[resumed] - wake) if resumed is not None else math.inf
    result["confirm_bits"] = 16 * confirm_words
    result["cpu_s"] = cpu_seconds() - cpu
    return result


def circular_mean_code(codes, weights):
    angle = 2 * np.pi * np.asarray(codes, dtype=float) / 256
    mean = np.angle(np.sum(np.asarray(weights) * np.exp(1j * angle)))
    return int(round(mean / (2 * np.pi) * 256)) % 256


def train_for_lane(params, tx_start_s=50e-12, pattern_offset=0, seed=1, track_words=LANE_TRACK_WORDS,
                   registers=None):
    """Data code and trims that the logic finds on the model for the transistor lane.

    Nominal slicers (no offset), no frequency offset and the lane deck's
    timing: TX bit n starts at tx_start_s + n UI, ri_p crosses rising at
    16.7 ps + k T. The code is the time-weighted circular mean of the data
    code over track_words words after lock, so the loop's dither averages out.
    """
    cpu = cpu_seconds()
    lane = make_lane(params, 0.0, seed, trace=True, tx_start_s=tx_start_s,
                     ref_start_s=LANE_REFERENCE_S, pattern_offset=pattern_offset)
    start = enable(lane, registers)
    if not until_locked(lane, start + TRAINING_LIMIT_S):
        raise ModelError("no lock on the lane's timing")
    locked_at = lane.t
    first = len(lane.words)
    lane.run_until(lambda run: len(run.words) >= first + track_words, math.inf)
    end = lane.t

    times = np.array([entry[0] for entry in lane.trace] + [end])
    codes = np.array([entry[1] for entry in lane.trace])
    spans = np.clip(times[1:], locked_at, end) - np.clip(times[:-1], locked_at, end)
    code = circular_mean_code(codes, spans)
    held = codes[spans > 0]
    spread = (held - code + 128) % 256 - 128
    errors, _ = check_words(lane.words[first:first + track_words], lane.link)
    return {"code": code, "trims": {name: lane.link.trim(s) for s, name in enumerate(SLICERS)},
            "code_low": code + int(spread.min()), "code_high": code + int(spread.max()),
            "train_s": locked_at - start, "bits": 16 * track_words, "errors": int(errors.sum()),
            "cpu_s": cpu_seconds() - cpu}


def margin(params, code, trims, bits, tx_start_s=50e-12, pattern_offset=0):
    """Smallest |v| at the model's data decision instants over the given TX bits.

    The clocks sit at the fixed code (edge path at code + 64) on the lane deck's
    reference, with no jitter and no noise. The decision instant of each data
    sample is its clock crossing plus the sample delay. bits is a count (bits
    0 to bits - 1) or the TX bit numbers themselves. Also returns the margin
    against each slicer's trimmed trip point, the decision errors and the
    rising crossings of ck_dp over the bits.
    """
    params = load(params)
    wanted = np.arange(bits) if np.isscalar(bits) else np.asarray(sorted(bits), dtype=np.int64)
    if wanted.size == 0 or wanted.min() < 0:
        raise ValueError("no bits, or a negative bit number")
    model = Link(params, tx_start_s=tx_start_s, ref_start_s=LANE_REFERENCE_S,
                 pattern_offset=pattern_offset, jitter=False, noise=False)
    trim_values = [trims[name] for name in SLICERS] if isinstance(trims, dict) else list(trims)
    for path, value in enumerate((code, (code + EDGE_OFFSET) % 256)):
        model.set_code(path, value, -math.inf)
    for slicer, value in enumerate(trim_values):
        model.set_trim(slicer, int(value), -math.inf)

    # cycles that cover the bits, from the first reference crossing on
    k = model.start_clocks(0.0)
    first_time = tx_start_s + wanted.min() * UI
    last_time = tx_start_s + (wanted.max() + 1) * UI + params.pulse.peak_s() + PERIOD
    k_end = model.first_cycle_after(last_time) + 1
    crossings, instants, values, decisions, indices, pins = [], [], [], [], [], []
    while k < k_end:
        block = min(k_end, k + analog.RING // 2)
        model.compute(block)
        for cycle in range(k, block):
            for pin in (analog.D0, analog.D1):
                t, v, decided, index = model.samples(pin, cycle)
                if pin == analog.D0:
                    crossings.append(t)
                instants.append(t + params.sample_delay_s)
                values.append(v)
                decisions.append(decided)
                indices.append(index)
                pins.append(pin)
        k = block

    indices = np.array(indices)
    keep = np.isin(indices, wanted)
    if not np.all(np.isin(wanted, indices[keep])):
        raise ModelError("some bits have no data decision in the model")
    values = np.array(values)[keep]
    pins = np.array(pins)[keep]
    sent = model.bits(indices[keep])
    trip = np.array([model.trip(pin) for pin in pins])
    crossings = np.array(crossings)
    window = (crossings >= first_time) & (crossings <= last_time)
    return {
        "margin_v": float(np.min(np.abs(values))),
        "margin_trimmed_v": float(np.min((2 * sent - 1) * (values - trip))),
        "errors": int(np.sum((values > trip).astype(int) != sent)),
        "bits": int(keep.sum()),
        "instants_s": np.array(instants)[keep],
        "pins": pins,
        "sent": sent,
        "trims": trim_values,
        "ck_dp_rise_s": crossings[window],
    }


def margin_scan(params, code, trims, offsets=range(-64, 65, 2), tx_start_s=50e-12, bits=254):
    """Signed margin min a_n (v_n - trip) against a phase offset, in codes, from code.

    Each data decision keeps the bit it takes at code, and its instant moves by
    the change of its clock's delay from code to code + offset, so the scan
    runs through the crossings on either side of the eye.
    """
    params = load(params)
    base = margin(params, code, trims, bits, tx_start_s)
    model = Link(params, tx_start_s=tx_start_s, ref_start_s=LANE_REFERENCE_S, jitter=False, noise=False)
    tables = model.code_map.tables
    h = model.state[8]
    trip = np.array([model.state[5][int(value) + TRIM_LIMIT] for value in base["trims"]])
    scan = []
    for offset in offsets:
        shifted = (code + offset) % 256
        moves = [float(analog.wrap(tables[pin, shifted] - tables[pin, code])) for pin in (0, 1)]
        worst = math.inf
        for instant, pin, bit in zip(base["instants_s"], base["pins"], base["sent"]):
            v = analog.ctle_output(instant + moves[pin], h, params.pulse.t0_s, params.pulse.dt_s,
                                   params.pulse.dc_v, model.constants, model.counters, model.symbols,
                                   model.tx_times, model.tx_bits)
            worst = min(worst, (2 * bit - 1) * (v - trip[pin]))
        scan.append((offset, worst))
    return scan


def training_trace(result):
    """Time from lane_en rising, data code, four trims and state, of a run made with trace=True."""
    lane, start = result["lane"], result["enabled_at"]
    return [(entry[0] - start, *entry[1:]) for entry in lane.trace if entry[0] >= start]
