"""Bit-by-bit link: transmitter, CTLE output, clocks, slicers and demuxes."""

import math

import numba as nb
import numpy as np

from imphase.bitmap import BITMAP, WORD_UI
from imphase.prbs import prbs7
from lanemodel.clock import CodeMap
from lanemodel.params import PERIOD, TRIM_LIMIT, UI, ParameterError, assumption

RING = 4096
TX_RING = 8192
PINS = 4
D0, D1, E0, E1 = range(PINS)
OUTPUTS = tuple(f"dq{k}" for k in range(8)) + tuple(f"eq{k}" for k in range(8))

# demux of each output: dq0..dq3 from D0, dq4..dq7 from D1, eq0..eq3 from E0, eq4..eq7 from E1
DEMUXES = ("D0", "D1", "E0", "E1")
DEMUX_OF = {name: DEMUXES[2 * (name[0] == "e") + int(name[2]) // 4] for name in OUTPUTS}
EDGE_WORD = ("E0", "E1")

# random streams; clock and noise streams take one number a pin
TX, REFERENCE, CLOCK, NOISE, FILL, TRAFFIC = 1, 2, 3, 8, 13, 14

# serial position within a cycle of each slicer, in UI from D0
POSITION = {0.0: D0, 0.5: E0, 1.0: D1, 1.5: E1}

# constants of a run (float) and counters (integer)
REF_T0, REF_JITTER, CLOCK_JITTER, CODE_LATENCY, TX_T0, UI_TX, TX_JITTER, NOISE_RMS, \
    SAMPLE_DELAY, EYE_DELAY, H_T0, H_DT, H_DC, CAL_T0, CAL_DT, CAL_DC, SPACING, DUTY = range(18)
SEED, PATTERN_OFFSET, K_START, K_DONE, TRAFFIC_FROM, TRAFFIC_SEED = range(6)
NEVER = 2 ** 62
HELD = -1

# controls, each with its value before and after its last change, and the time of it
CODE_TIME, TRIM_TIME, CAL_TIME, START_DELAY = 0, 2, 6, 7
CODE_OLD, CODE_NEW, TRIM_OLD, TRIM_NEW, CAL_OLD, CAL_NEW, START_CODE = 0, 2, 4, 8, 12, 13, 14

# rings of computed cycles, real and integer
CROSSING, DELAY, VALUE = range(3)
CODE, DECISION, INDEX = range(3)

# divider and control-clock timing, real and integer, and the event kinds
# EQ_DELAY and EQ_AHEAD, EQ_HELD hold E0's entry, and E1's follows each.
STOPPED, CONTROL_T0, AFTER_CLOCK, DQ_DELAY, EQ_DELAY = range(5)
FIRST_CYCLE, NEXT_CAPTURE, CONTROL_EDGE, GARBLED, EQ_AHEAD, EQ_HELD = 0, 1, 2, 3, 4, 6
TIMING, TIMING_COUNTS = 6, 8
D_RISE, D_FALL, E_RISE, E_FALL, DQ_SET, EQ_SET, CTL_RISE, CTL_FALL = range(8)
CONTROL_HALF = 0.5e-9
EVENT_LIMIT = 48

# done flags of a capture: one for each event kind up to EQ_SET, which is
# E0's launch, and one for E1's launch, an EQ_SET of its own
E1_SET = 6
FLAGS = 7
D_FLAGS = 1 << D_RISE | 1 << D_FALL | 1 << DQ_SET
E_FLAGS = 1 << E_RISE | 1 << E_FALL | 1 << EQ_SET | 1 << E1_SET

# A plan holds the events of at most six captures and the clk_ctl edges.
PLAN_SIZE = 6 * FLAGS + EVENT_LIMIT

# nominal ck2g_e rise after ck2g_d (E0 starts 406.25 ps after D0) and capture period
E_START = 3.25 * PERIOD
CAPTURE = 4 * PERIOD

# launching edges of E0 and E1 after ck2g_e rises: E1's divider leaves reset
# 1.5 periods after E0's in the release chain
LAUNCH_EDGES = (0.0, 1.5 * PERIOD)


@nb.njit(cache=True)
def _mix(x):
    x = x + np.uint64(0x9E3779B97F4A7C15)
    x = (x ^ (x >> np.uint64(30))) * np.uint64(0xBF58476D1CE4E5B9)
    x = (x ^ (x >> np.uint64(27))) * np.uint64(0x94D049BB133111EB)
    return x ^ (x >> np.uint64(31))


@nb.njit(cache=True)
def _key(seed, stream, index):
    return _mix(_mix(np.uint64(seed) * np.uint64(0x100000001B3) + np.uint64(stream))
                ^ np.uint64(index))


@nb.njit(cache=True)
def gaussian(seed, stream, index):
    """Standard normal number of (seed, stream, index), by Box-Muller on two hashed uniforms.

    Every draw depends on its index alone, so a sample recomputed after a
    control change sees the same jitter and noise.
    """
    key = _key(seed, stream, index)
    first = _mix(key)
    second = _mix(key ^ np.uint64(0x5851F42D4C957F2D))
    u1 = (float(first >> np.uint64(11)) + 1.0) * 2.0 ** -53
    u2 = float(second >> np.uint64(11)) * 2.0 ** -53
    return math.sqrt(-2.0 * math.log(u1)) * math.cos(2.0 * math.pi * u2)


@nb.njit(cache=True)
def random_bit(seed, stream, index):
    return np.int64(_mix(_key(seed, stream, index)) >> np.uint64(63))


@nb.njit(cache=True)
def symbol(n, counters, symbols):
    """Level of TX bit n, +1 or -1: PRBS7, then from TRAFFIC_FROM on seeded random bits or a held one."""
    if n >= counters[TRAFFIC_FROM]:
        if counters[TRAFFIC_SEED] == HELD:
            return 1
        return 2 * random_bit(counters[TRAFFIC_SEED], TRAFFIC, n) - 1
    return symbols[(n + counters[PATTERN_OFFSET]) % 127]


@nb.njit(cache=True)
def symbol_array(n, counters, symbols):
    levels = np.empty(n.size, dtype=np.int64)
    for i in range(n.size):
        levels[i] = symbol(n[i], counters, symbols)
    return levels


@nb.njit(cache=True)
def wrap(delta):
    """Time difference folded into [-T/2, T/2)."""
    return (delta + PERIOD / 2) % PERIOD - PERIOD / 2


@nb.njit(cache=True)
def ctle_output(tau, h, h_t0, h_dt, h_dc, constants, counters, symbols, tx_times, tx_bits):
    """v(tau) = dc + sum_n a_n h(tau - t_n), h linear between its samples and zero outside.

    TX bit n starts at t_n = t_tx + n UI / (1 + ppm) + j_n, kept in a ring once
    drawn. The transmitter rests at its middle level before bit 0, so a_n = 0
    for n < 0.
    """
    tx_t0, ui_tx, tx_jitter = constants[TX_T0], constants[UI_TX], constants[TX_JITTER]
    seed = counters[SEED]
    span = (h.size - 1) * h_dt
    first = int(math.ceil((tau - h_t0 - span - tx_t0) / ui_tx)) - 1
    last = int(math.floor((tau - h_t0 - tx_t0) / ui_tx)) + 1
    if first < 0:
        first = 0
    v = h_dc
    for n in range(first, last + 1):
        slot = n & (TX_RING - 1)
        if tx_bits[slot] != n:
            tx_times[slot] = tx_t0 + n * ui_tx
            if tx_jitter > 0.0:
                tx_times[slot] += tx_jitter * gaussian(seed, TX, n)
            tx_bits[slot] = n
        x = (tau - tx_times[slot] - h_t0) / h_dt
        if x < 0.0 or x >= h.size - 1:
            continue
        i = int(x)
        f = x - i
        v += symbol(n, counters, symbols) * (h[i] * (1.0 - f) + h[i + 1] * f)
    return v


@nb.njit(cache=True)
def advance(k_to, state):
    """Clock crossings and slicer decisions of every reference cycle up to k_to - 1.

    Pin p (dp, dn, ep, en) crosses at T_p(k) = t_ref(k) + D_p(k) + j_ref(k) + j_p(k) + s_p + u_p,
    where D_p follows the code of its path by the wrapped change of the measured
    delay, so that a clock moves smoothly through the period, s_p is the
    data-to-edge spacing error, s on both edge pins and zero on the data pins,
    and u_p the duty error, u on both complement pins (dn, en) and zero on the
    true pins.
    A code applies to crossings later than its change plus the path latency,
    judged on the crossing without jitter or spacing error. The slicer decides
    at tau = T + t_sample:

        q = [v(tau) + n(tau) + offset - trip(trim) > 0]

    with v from the pulse response, or from the leak response while cal is high.
    INDEX holds the TX bit whose eye centre is nearest (data) or the bit that
    the edge sample follows (edge).
    """
    (constants, counters, change_times, change_values, delays, trips, offsets, symbols, h, h_cal,
     tx_times, tx_bits, ring_reals, ring_integers) = state
    seed = counters[SEED]
    ref_jitter, clock_jitter = constants[REF_JITTER], constants[CLOCK_JITTER]
    noise_rms, sample_delay = constants[NOISE_RMS], constants[SAMPLE_DELAY]
    spacing, duty = constants[SPACING], constants[DUTY]

    for k in range(counters[K_DONE], k_to):
        slot = k & (RING - 1)
        previous = (k - 1) & (RING - 1)
        t_ref = constants[REF_T0] + k * PERIOD
        jitter = ref_jitter * gaussian(seed, REFERENCE, k) if ref_jitter > 0.0 else 0.0
        for p in range(PINS):
            path = p // 2
            if k == counters[K_START]:
                d_before = change_times[START_DELAY + p]
                c_before = change_values[START_CODE + p]
            else:
                d_before = ring_reals[DELAY, p, previous]
                c_before = ring_integers[CODE, p, previous]
            if t_ref + d_before > change_times[CODE_TIME + path] + constants[CODE_LATENCY]:
                c = change_values[CODE_NEW + path]
            else:
                c = change_values[CODE_OLD + path]
            d = d_before + wrap(delays[p, c] - delays[p, c_before])
            t = t_ref + d + jitter
            if p >= E0:
                t += spacing
            if p == D1 or p == E1:
                t += duty
            if clock_jitter > 0.0:
                t += clock_jitter * gaussian(seed, CLOCK + p, k)
            tau = t + sample_delay

            if tau > change_times[CAL_TIME]:
                cal = change_values[CAL_NEW]
            else:
                cal = change_values[CAL_OLD]
            if cal != 0:
                v = ctle_output(tau, h_cal, constants[CAL_T0], constants[CAL_DT], constants[CAL_DC],
                                constants, counters, symbols, tx_times, tx_bits)
            else:
                v = ctle_output(tau, h, constants[H_T0], constants[H_DT], constants[H_DC],
                                constants, counters, symbols, tx_times, tx_bits)
            if noise_rms > 0.0:
                v += noise_rms * gaussian(seed, NOISE + p, k)
            if tau > change_times[TRIM_TIME + p]:
                trim = change_values[TRIM_NEW + p]
            else:
                trim = change_values[TRIM_OLD + p]

            ring_reals[CROSSING, p, slot] = t
            ring_reals[DELAY, p, slot] = d
            ring_reals[VALUE, p, slot] = v
            ring_integers[CODE, p, slot] = c
            ring_integers[DECISION, p, slot] = 1 if v + offsets[p] - trips[trim + TRIM_LIMIT] > 0.0 else 0
            position = (tau - constants[TX_T0] - constants[EYE_DELAY]) / constants[UI_TX]
            if p < 2:
                ring_integers[INDEX, p, slot] = int(math.floor(position + 0.5))
            else:
                ring_integers[INDEX, p, slot] = int(math.floor(position))
    if k_to > counters[K_DONE]:
        counters[K_DONE] = k_to


@nb.njit(cache=True)
def crossing(pin, k, state):
    """Time of the crossing of pin in cycle k, computing cycles up to it."""
    ring_reals = state[12]
    advance(k + 1, state)
    return ring_reals[CROSSING, pin, k & (RING - 1)]


@nb.njit(cache=True)
def roll_back(kind, which, t, state):
    """Forget computed cycles that a control change at t reaches.

    kind 0: the code of path which, for crossings after t plus the path
    latency; kind 1: the trim of slicer which; kind 2: every slicer.
    """
    constants, counters, ring_reals = state[0], state[1], state[12]
    k = counters[K_DONE]
    while k > counters[K_START]:
        slot = (k - 1) & (RING - 1)
        reached = False
        for p in range(PINS):
            if kind == 0:
                nominal = constants[REF_T0] + (k - 1) * PERIOD + ring_reals[DELAY, p, slot]
                reached |= p // 2 == which and nominal > t + constants[CODE_LATENCY]
            elif kind == 1:
                reached |= p == which and ring_reals[CROSSING, p, slot] + constants[SAMPLE_DELAY] > t
            else:
                reached |= ring_reals[CROSSING, p, slot] + constants[SAMPLE_DELAY] > t
        if not reached:
            break
        k -= 1
    counters[K_DONE] = k


def capture_plan(edge_shift=0, slip=0, slipped=EDGE_WORD):
    """Slicer and cycle of every output in a capture, the cycle counted from dq0's.

    An output at serial offset o with lag L holds the sample at o - 8L UI from
    dq0's bit: cycle floor((o - 8L) / 2) and the slicer that samples the rest.
    edge_shift moves every edge output by whole UI (negative: earlier), the
    fault of a wrong divider release order. slip delays the outputs of the
    slipped demuxes by whole ck2g_d cycles of 8 UI (negative: early), as a
    release that slips in the divider chain puts them one capture late
    against the bit map.
    """
    unknown = set(slipped) - set(DEMUXES)
    if unknown:
        raise ValueError(f"no demux {sorted(unknown)}, only {DEMUXES}")
    slicers = np.zeros(16, dtype=np.int64)
    cycles = np.zeros(16, dtype=np.int64)
    for j, name in enumerate(OUTPUTS):
        offset, lag = BITMAP[name]
        position = offset - 8 * lag + (edge_shift if name.startswith("eq") else 0)
        if DEMUX_OF[name] in slipped:
            position -= WORD_UI * slip
        cycles[j] = int(position // 2)
        slicers[j] = POSITION[position - 2 * cycles[j]]
    return slicers, cycles


@nb.njit(cache=True)
def pack(first_cycle, valid_from, seed, slicers, cycles, decision):
    """dq and eq of one capture whose dq0 bit is D0's decision of first_cycle.

    A sample from before valid_from (the clocks or the dividers had not
    started) is a random bit.
    """
    dq = 0
    eq = 0
    for j in range(16):
        k = first_cycle + cycles[j]
        if k < valid_from:
            bit = random_bit(seed, FILL, first_cycle * 16 + j)
        else:
            bit = decision[slicers[j], k & (RING - 1)]
        if j < 8:
            dq |= bit << j
        else:
            eq |= bit << (j - 8)
    return dq, eq


def launch_captures(delays):
    """Captures that the launches of E0 and E1 carry, from their delays after ck2g_e rises.

    A group's outputs carry what the bit map gives at the first ck2g_d
    capture after the clock edge that launches them, whenever they change.
    ck2g_e of capture m rises E_START after its ck2g_d and group g launches
    e_g after it (LAUNCH_EDGES), so the launch carries capture m + a_g,
    a_g = 1 + floor((E_START + e_g) / CAPTURE). Its outputs change d_g after
    ck2g_e rises, which must lie between its launching edge and the next.
    A launch sets the whole eq byte, the other group's nibble h as its latest
    change left it: capture m + floor((d_g - d_h) / CAPTURE) + a_h. Returns
    the offsets a_g and those of the other nibble, E0's first.
    """
    if isinstance(delays, (str, bytes)) or not hasattr(delays, "__len__") or len(delays) != 2:
        raise ParameterError(f"launch delays {delays!r} are not one for E0 and one for E1")
    for delay, edge in zip(delays, LAUNCH_EDGES):
        if isinstance(delay, bool) or not isinstance(delay, (int, float, np.integer, np.floating)):
            raise ParameterError(f"launch delay {delay!r} is not a number")
        if not math.isfinite(delay) or not edge < delay < edge + CAPTURE:
            raise ParameterError(f"launch delay of {delay!r} s is not a finite delay within one capture "
                                 f"after its launching edge {edge * 1e12:g} ps after ck2g_e")
    ahead = [1 + math.floor((E_START + edge) / CAPTURE) for edge in LAUNCH_EDGES]
    held = [math.floor((delays[g] - delays[1 - g]) / CAPTURE) + ahead[1 - g] for g in (0, 1)]
    return ahead, held


@nb.njit(cache=True)
def event_time(m, kind, timing, timing_counts, ring_reals):
    """Time of an event of capture m, from crossings already computed; kind E1_SET is E1's launch.

    ck2g_d rises after the ck_dp crossing of cycle k_m = k_first + 4m, falls two
    cycles later; ck2g_e rises 3.25 cycles after ck2g_d (E0 starts 406.25 ps after
    D0) and falls two cycles later. dq settles after ck2g_d rises, and E0's and
    E1's outputs each at their own delay after ck2g_e rises.
    """
    k = timing_counts[FIRST_CYCLE] + 4 * m
    mask = RING - 1
    if kind == D_RISE:
        return ring_reals[CROSSING, D0, k & mask] + timing[AFTER_CLOCK]
    if kind == D_FALL:
        return ring_reals[CROSSING, D0, (k + 2) & mask] + timing[AFTER_CLOCK]
    if kind == E_RISE:
        return ring_reals[CROSSING, E0, (k + 3) & mask] + timing[AFTER_CLOCK]
    if kind == E_FALL:
        return ring_reals[CROSSING, E0, (k + 5) & mask] + timing[AFTER_CLOCK]
    if kind == DQ_SET:
        return ring_reals[CROSSING, D0, k & mask] + timing[AFTER_CLOCK] + timing[DQ_DELAY]
    group = 1 if kind == E1_SET else 0
    return ring_reals[CROSSING, E0, (k + 3) & mask] + timing[AFTER_CLOCK] + timing[EQ_DELAY + group]


@nb.njit(cache=True)
def content(c, timing_counts, counters, slicers, cycles, decision):
    """dq and eq that the bit map gives at capture c; a capture before GARBLED holds random bits."""
    first = timing_counts[FIRST_CYCLE] + 4 * c - 8
    valid_from = counters[K_START] if c >= timing_counts[GARBLED] else 1 << 62
    return pack(first, valid_from, counters[SEED], slicers, cycles, decision)


@nb.njit(cache=True)
def launch_value(m, kind, timing_counts, counters, slicers, cycles, decision):
    """dq or the eq byte that an event of capture m sets."""
    if kind == DQ_SET:
        return content(m + 1, timing_counts, counters, slicers, cycles, decision)[0]
    group = 1 if kind == E1_SET else 0
    ahead, held = timing_counts[EQ_AHEAD + group], timing_counts[EQ_HELD + group]
    own = content(m + ahead, timing_counts, counters, slicers, cycles, decision)[1]
    if held == ahead:
        return own
    other = content(m + held, timing_counts, counters, slicers, cycles, decision)[1]
    nibble = 0xF0 if group else 0x0F
    return (own & nibble) | (other & (0xFF ^ nibble))


@nb.njit(cache=True)
def plan(timing, timing_counts, done, state, slicers, cycles, times, kinds, values, captures, which):
    """Events up to the second next ck2g_d rise, with clk_ctl's, in time order.

    The dq set after the rise of capture m carries capture m + 1, as D0 and D1
    launch on their own rise what the logic captures on the next. E0 and E1
    each launch at their own delay after the ck2g_e rise of capture m, and
    carry the capture that launch_captures gives. After a stop, a capture
    whose rise comes later than the stop never comes, and an E1 launch comes
    only when its ck2g_e rise came before the stop. Returns the number of
    events, or -1 when a stopped divider has nothing left.
    """
    counters, ring_reals, ring_integers = state[1], state[12], state[13]
    while done[timing_counts[NEXT_CAPTURE]] & 1:
        timing_counts[NEXT_CAPTURE] += 1
    m_next = timing_counts[NEXT_CAPTURE]
    stopped = timing[STOPPED]
    running = stopped == np.inf

    # cycles that the events of a capture m reach, from k_first + 4m: the
    # ck2g_e fall, and the latest sample of the latest capture that they carry
    ahead = max(1, timing_counts[EQ_AHEAD], timing_counts[EQ_AHEAD + 1], timing_counts[EQ_HELD],
                timing_counts[EQ_HELD + 1])
    reach = max(6, 4 * ahead - 7 + cycles.max())

    # every crossing and decision that the window can need, computed once
    advance(timing_counts[FIRST_CYCLE] + 4 * (m_next + 1) + reach, state)
    end = event_time(m_next + 2, D_RISE, timing, timing_counts, ring_reals) if running else np.inf

    count = 0
    m = max(0, m_next - 2)
    while m < m_next + 2 or not running:
        if count + FLAGS > times.size - EVENT_LIMIT:
            raise IndexError("the plan holds more events than its arrays")
        flags = done[m]
        if not running:
            advance(timing_counts[FIRST_CYCLE] + 4 * m + reach, state)
            d_rise = event_time(m, D_RISE, timing, timing_counts, ring_reals)
            e_rise = event_time(m, E_RISE, timing, timing_counts, ring_reals)
            if not flags & 1 and d_rise > stopped:
                flags |= D_FLAGS
            if not flags & 4 and e_rise > stopped:
                flags |= E_FLAGS
            done[m] = flags
            if d_rise > stopped and e_rise > stopped:
                break
        for kind in range(FLAGS):
            if flags & (1 << kind):
                continue
            t = event_time(m, kind, timing, timing_counts, ring_reals)
            if t >= end:
                continue
            value = 0
            if kind >= DQ_SET:
                value = launch_value(m, kind, timing_counts, counters, slicers, cycles,
                                     ring_integers[DECISION])
            times[count] = t
            kinds[count] = EQ_SET if kind == E1_SET else kind
            values[count] = value
            captures[count] = m
            which[count] = kind
            count += 1
        m += 1

    if not running and count == 0:
        return -1

    # clk_ctl edges inside the window, no more than the limit
    horizon = end
    if not running:
        horizon = times[:count].max()
    edge = timing_counts[CONTROL_EDGE]
    added = 0
    while timing[CONTROL_T0] + edge * CONTROL_HALF <= horizon and added < EVENT_LIMIT:
        times[count] = timing[CONTROL_T0] + edge * CONTROL_HALF
        kinds[count] = CTL_RISE if edge % 2 == 0 else CTL_FALL
        values[count] = 0
        captures[count] = -1
        which[count] = edge
        count += 1
        added += 1
        edge += 1

    order = np.argsort(times[:count], kind="mergesort")
    count = min(count, EVENT_LIMIT)
    kept = order[:count]
    times[:count] = times[kept]
    kinds[:count] = kinds[kept]
    values[:count] = values[kept]
    captures[:count] = captures[kept]
    which[:count] = which[kept]
    return count


@nb.njit(cache=True)
def commit(applied, timing_counts, done, captures, which, delivered):
    """Mark applied events done; the first cycles of the captures whose dq was set."""
    count = 0
    for i in range(applied):
        m = captures[i]
        if m < 0:
            timing_counts[CONTROL_EDGE] = which[i] + 1
        else:
            done[m] |= 1 << which[i]
            if which[i] == DQ_SET:
                delivered[count] = timing_counts[FIRST_CYCLE] + 4 * (m + 1) - 8
                count += 1
    return count


@nb.njit(cache=True)
def collect(delivered, count, state, index, decision, value, stored):
    """Sampled TX bit, decision and value of the eight data bits of delivered words."""
    ring_reals, ring_integers = state[12], state[13]
    n = stored
    for c in range(count):
        first = delivered[c]
        advance(first + 4, state)
        for j in range(4):
            slot = (first + j) & (RING - 1)
            for p in range(2):
                index[n] = ring_integers[INDEX, p, slot]
                decision[n] = ring_integers[DECISION, p, slot]
                value[n] = ring_reals[VALUE, p, slot]
                n += 1
    return n


def whole_slips(slips):
    """Slips of successive releases as a tuple of whole cycles, refused unless at least one integer."""
    slips = tuple(slips)
    if not slips or any(isinstance(slip, bool) or not isinstance(slip, (int, np.integer))
                        for slip in slips):
        raise ValueError(f"slips {slips!r} are not one or more whole ck2g_d cycles")
    return tuple(int(slip) for slip in slips)


def clock_error(value, what):
    """A clock error in seconds, refused unless a finite number within a quarter UI."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{what} {value!r} is not a number")
    if not math.isfinite(value) or abs(value) >= UI / 4:
        raise ParameterError(f"{what} of {value!r} s is not a finite delay within a quarter UI")
    return float(value)


class Link:
    """Analog side of one lane at one corner, with the controls that the logic drives.

    spacing_s delays both edge clocks against the data clocks (negative: earlier),
    and duty_s both complement clocks (dn, en) against their true clocks. The
    transmitter sends PRBS7 until TX bit traffic_from, and from it on seeded
    random bits (traffic_seed), or a steady one when no seed is given.
    slips gives the slip of the slipped demuxes at each divider release in
    ck2g_d cycles, the first release first, and its last entry holds for
    every later release: (1, 0) is one capture late at the first release and
    on time from the second on, (1,) late at every release.
    """

    def __init__(self, params, ppm=0.0, seed=1, tx_start_s=0.0, ref_start_s=0.0, pattern_offset=0,
                 jitter=True, noise=True, offsets=(0.0, 0.0, 0.0, 0.0), edge_shift=0, spacing_s=0.0,
                 duty_s=0.0, traffic_from=None, traffic_seed=None, slips=(0,), slipped=EDGE_WORD):
        self.params = params
        self.edge_shift = int(edge_shift)
        self.slips = whole_slips(slips)
        self.slipped = tuple(slipped)
        self.plan_slicers, self.plan_cycles = capture_plan(self.edge_shift, self.slips[0], self.slipped)
        self.seed = int(seed)
        self.ppm = float(ppm)
        self.code_map = CodeMap(params.clock)
        self.symbols = np.array([1 if bit else -1 for bit in prbs7(127)], dtype=np.int8)
        pulse, leak = params.pulse, params.pulse_cal

        self.constants = np.zeros(18)
        self.constants[REF_T0] = ref_start_s
        self.constants[REF_JITTER] = assumption("reference_jitter_rms_s") if jitter else 0.0
        self.constants[CLOCK_JITTER] = assumption("clock_jitter_rms_s") if jitter else 0.0
        self.constants[CODE_LATENCY] = assumption("code_latency_s")
        self.constants[TX_T0] = tx_start_s
        self.constants[UI_TX] = UI / (1 + self.ppm * 1e-6)
        self.constants[TX_JITTER] = assumption("tx_jitter_rms_s") if jitter else 0.0
        self.constants[NOISE_RMS] = params.noise_rms_v if noise else 0.0
        self.constants[SAMPLE_DELAY] = params.sample_delay_s
        self.constants[EYE_DELAY] = pulse.peak_s()
        self.constants[H_T0], self.constants[H_DT], self.constants[H_DC] = pulse.t0_s, pulse.dt_s, pulse.dc_v
        self.constants[CAL_T0:CAL_DC + 1] = leak.t0_s, leak.dt_s, leak.dc_v
        self.constants[SPACING] = clock_error(spacing_s, "spacing error")
        self.constants[DUTY] = clock_error(duty_s, "duty error")
        if traffic_seed is not None and int(traffic_seed) < 0:
            raise ValueError(f"traffic seed {traffic_seed} is negative")
        self.counters = np.array([self.seed, int(pattern_offset) % 127, 0, 0,
                                  NEVER if traffic_from is None else int(traffic_from),
                                  HELD if traffic_seed is None else int(traffic_seed)], dtype=np.int64)

        self.change_times = np.full(11, -np.inf)
        self.change_times[START_DELAY:] = 0.0
        self.change_values = np.zeros(18, dtype=np.int64)
        self.offsets = np.array(offsets, dtype=float)
        self.ring_reals = np.zeros((3, PINS, RING))
        self.ring_integers = np.zeros((3, PINS, RING), dtype=np.int64)
        self.tx_times = np.zeros(TX_RING)
        self.tx_bits = np.full(TX_RING, -1, dtype=np.int64)
        self.state = (self.constants, self.counters, self.change_times, self.change_values,
                      np.ascontiguousarray(self.code_map.tables),
                      np.ascontiguousarray(params.trim.table()), self.offsets, self.symbols,
                      np.ascontiguousarray(pulse.h_v), np.ascontiguousarray(leak.h_v),
                      self.tx_times, self.tx_bits, self.ring_reals, self.ring_integers)

    def release(self, index):
        """Take the bit map of divider release index (0 the first); the slip it applies."""
        slip = self.slips[min(index, len(self.slips) - 1)]
        self.plan_slicers, self.plan_cycles = capture_plan(self.edge_shift, slip, self.slipped)
        return slip

    # reference and transmitter
    @property
    def ref_t0(self):
        return float(self.constants[REF_T0])

    @property
    def spacing_s(self):
        return float(self.constants[SPACING])

    @property
    def duty_s(self):
        return float(self.constants[DUTY])

    @property
    def k_start(self):
        return int(self.counters[K_START])

    def reference(self, k):
        return self.ref_t0 + k * PERIOD

    def first_cycle_after(self, t):
        return int(math.ceil((t - self.ref_t0) / PERIOD))

    def bit(self, n):
        """Bit n as sent, 0 or 1."""
        return int(symbol(int(n), self.counters, self.symbols) > 0)

    def bits(self, n):
        n = np.asarray(n, dtype=np.int64)
        levels = symbol_array(n.ravel(), self.counters, self.symbols)
        return (levels > 0).astype(np.int64).reshape(n.shape)

    def bit_start(self, n):
        """Start of TX bit n without jitter: t_tx + n UI / (1 + ppm)."""
        return float(self.constants[TX_T0] + n * self.constants[UI_TX])

    def bit_index(self, t):
        """TX bit whose eye centre is nearest to an instant t."""
        position = (t - self.constants[TX_T0] - self.constants[EYE_DELAY]) / self.constants[UI_TX]
        return int(math.floor(position + 0.5))

    # controls from the logic
    def path_code(self, path):
        return int(self.change_values[CODE_NEW + path])

    def trim(self, slicer):
        return int(self.change_values[TRIM_NEW + slicer])

    def trip(self, slicer):
        return float(self.state[5][self.trim(slicer) + TRIM_LIMIT])

    def set_code(self, path, code, t):
        if code == self.change_values[CODE_NEW + path]:
            return
        self.change_values[CODE_OLD + path] = self.change_values[CODE_NEW + path]
        self.change_values[CODE_NEW + path] = code
        self.change_times[CODE_TIME + path] = t
        roll_back(0, path, t, self.state)

    def set_trim(self, slicer, trim, t):
        if not -TRIM_LIMIT <= trim <= TRIM_LIMIT:
            raise ValueError(f"trim {trim} outside -31..31")
        if trim == self.change_values[TRIM_NEW + slicer]:
            return
        self.change_values[TRIM_OLD + slicer] = self.change_values[TRIM_NEW + slicer]
        self.change_values[TRIM_NEW + slicer] = trim
        self.change_times[TRIM_TIME + slicer] = t
        roll_back(1, slicer, t, self.state)

    def set_cal(self, level, t):
        if level == self.change_values[CAL_NEW]:
            return
        self.change_values[CAL_OLD] = self.change_values[CAL_NEW]
        self.change_values[CAL_NEW] = level
        self.change_times[CAL_TIME] = t
        roll_back(2, 0, t, self.state)

    def set_offsets(self, offsets, t):
        self.offsets[:] = offsets
        roll_back(2, 0, t, self.state)

    # clocks
    def start_clocks(self, t):
        """Clocks run again from time t: the first crossing after t starts cycle K_START."""
        tables = self.state[4]
        data, edge = self.change_values[CODE_NEW], self.change_values[CODE_NEW + 1]
        codes = [data, data, edge, edge]
        delays = [tables[p, codes[p]] for p in range(PINS)]

        # place dn, ep and en after dp in the order of their serial positions
        nominal = (0.0, UI, PERIOD / 4, 3 * PERIOD / 4)
        start = [delays[0] + float(wrap(delays[p] - delays[0] - nominal[p])) + nominal[p]
                 for p in range(PINS)]
        k = self.first_cycle_after(t - start[0])
        self.counters[K_START] = k
        self.counters[K_DONE] = k
        self.change_times[START_DELAY:START_DELAY + PINS] = start
        self.change_values[START_CODE:START_CODE + PINS] = codes
        return k

    def compute(self, k_to):
        if k_to - self.counters[K_DONE] > RING // 2:
            raise RuntimeError("the model was asked for more cycles than its ring holds")
        advance(k_to, self.state)

    def crossing_time(self, pin, k):
        if k < self.counters[K_START]:
            raise ValueError(f"cycle {k} is before the clocks started")
        return float(crossing(pin, k, self.state))

    def samples(self, pin, k):
        """Crossing, value, decision and sampled bit of pin in cycle k."""
        self.compute(k + 1)
        slot = k & (RING - 1)
        return (float(self.ring_reals[CROSSING, pin, slot]), float(self.ring_reals[VALUE, pin, slot]),
                int(self.ring_integers[DECISION, pin, slot]), int(self.ring_integers[INDEX, pin, slot]))
