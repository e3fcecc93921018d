"""The link closed around the logic."""

import math

import numpy as np

from lanemodel import link as analog
from lanemodel.clock import CodeError, decode_pins, encode
from lanemodel.link import D0
from lanemodel.logic import PORT, Logic
from lanemodel.params import PERIOD, SLICERS, assumption

HALF = analog.CONTROL_HALF
WATCHED = ("pd", "park", "div_rst", "cal", "locked", "cal_fail", "idle",
           "sgn_i_d", "sgn_q_d", "th_d", "dl_d", "sgn_i_e", "sgn_q_e", "th_e", "dl_e",
           "trim_d0", "trim_d1", "trim_e0", "trim_e1")
LEVELS = ("pd", "park", "div_rst", "cal", "locked", "cal_fail", "idle")
WATCHED_PORTS = np.array([PORT[name] for name in WATCHED])
CODE_INDEX = {
    path: np.array([WATCHED.index(f"{pin}_{suffix}") for pin in ("sgn_i", "sgn_q", "th", "dl")])
    for path, suffix in enumerate(("d", "e"))
}
CODE_WATCHED = np.isin(np.arange(len(WATCHED)), np.concatenate(list(CODE_INDEX.values())))
LEGAL = {encode(code): code for code in range(256)}

# garbled words after a divider start: the first capture launched holds bits
# from before the release
GARBLED_CAPTURES = 2
CAPTURES = 1 << 16
RECORD = 1 << 16


class ModelError(RuntimeError):
    pass


def signed_trim(value):
    """Signed trim from the sign-magnitude pins, bit 5 the sign."""
    magnitude = value & 0x1F
    return -magnitude if value & 0x20 else magnitude


class Schedule:
    """The analog side of a lane as events in time order, and its answers to the logic's outputs.

    The schedule plans the clock edges and the dq and eq values that the
    logic sees, and the clk_ctl edges between them, from the pins that the
    logic drives. A driver applies the planned events to the logic in order,
    stops after the first one that changes a watched output, reports the
    events applied with commit() and the new outputs with observe(), and plans
    again. Lane below is the driver of the Verilator library, and the cocotb
    testbench of the logic has its own.
    """

    def __init__(self, link, seed=1, trace=False):
        self.link = link
        self.params = link.params
        self.rng = np.random.default_rng(seed)
        self.trace_on = trace

        # clk_ctl is locked to the reference at a phase drawn once
        self.timing = np.zeros(analog.TIMING)
        self.timing[analog.STOPPED] = np.inf
        self.timing[analog.CONTROL_T0] = link.ref_t0 + self.rng.uniform(0, 8 * PERIOD)
        self.timing[analog.AFTER_CLOCK] = assumption("ck2g_after_clock_s")
        self.timing[analog.DQ_DELAY] = assumption("dq_after_ck2g_d_s")
        self.timing_counts = np.zeros(analog.TIMING_COUNTS, dtype=np.int64)
        self.timing_counts[analog.GARBLED] = GARBLED_CAPTURES

        # E0 and E1 launch at their measured delays after ck2g_e rises
        delays = self.params.eq_after_ck2g_e_s
        ahead, held = analog.launch_captures(delays)
        self.timing[analog.EQ_DELAY:analog.EQ_DELAY + 2] = delays
        self.timing_counts[analog.EQ_AHEAD:analog.EQ_AHEAD + 2] = ahead
        self.timing_counts[analog.EQ_HELD:analog.EQ_HELD + 2] = held
        self.done = np.zeros(CAPTURES, dtype=np.int64)
        self.dividers = False

        count = analog.PLAN_SIZE
        self.times = np.zeros(count)
        self.kinds = np.zeros(count, dtype=np.int32)
        self.values = np.zeros(count, dtype=np.uint32)
        self.captures = np.zeros(count, dtype=np.int64)
        self.which = np.zeros(count, dtype=np.int64)
        self.delivered = np.zeros(count, dtype=np.int64)

        self.t = self.control_time(0) - HALF
        self.state = None
        self.watched = None
        self.codes = [None, None]
        self.pd_fall = None
        self.park_fall = None
        self.div_rst_fall = None
        self.clocks_from = None
        self.releases = []
        self.release_slips = []
        self.history = []
        self.trace = []
        self.words = []
        self.word_times = []
        self.on_cal_fall = None

        # data samples of delivered words, kept while recording
        self.recording = False
        self.sample_count = 0
        self.sample_index = np.zeros(RECORD, dtype=np.int64)
        self.sample_decision = np.zeros(RECORD, dtype=np.int64)
        self.sample_value = np.zeros(RECORD)

    # control clock
    @property
    def control_edge(self):
        return int(self.timing_counts[analog.CONTROL_EDGE])

    def control_time(self, edge):
        return float(self.timing[analog.CONTROL_T0] + edge * HALF)

    # outputs of the logic
    def observe(self, t, watched):
        """Answer the watched outputs (values in the order of WATCHED) as they are at time t."""
        watched = np.asarray(watched, dtype=np.uint32)

        # a change of the phase codes alone, the common case while tracking
        if self.state is not None and not self.trace_on:
            moved = watched != self.watched
            if moved.any() and not (moved & ~CODE_WATCHED).any():
                self.watched = watched
                for path, index in CODE_INDEX.items():
                    code = LEGAL.get(tuple(watched[index].tolist()))
                    if code is None:
                        break
                    if code != self.codes[path]:
                        self.codes[path] = code
                        self.link.set_code(path, code, t)
                else:
                    for name, value in zip(WATCHED, watched.tolist()):
                        self.state[name] = value
                    return
        self.watched = watched
        new = dict(zip(WATCHED, watched.tolist()))
        old, self.state = self.state, new
        if old is None:
            old = {name: None for name in WATCHED}
        elif new == old:
            return
        for name in LEVELS:
            if new[name] != old[name]:
                self.history.append((t, name, new[name]))

        # phase codes of both paths, which must be legal codes
        for path, suffix in enumerate(("d", "e")):
            pins = [new[f"{pin}_{suffix}"] for pin in ("sgn_i", "sgn_q", "th", "dl")]
            try:
                code = decode_pins(*pins)
            except CodeError as error:
                raise ModelError(f"at {t * 1e9:.3f} ns the {suffix} path pins are illegal: {error}") from None
            if code != self.codes[path]:
                self.codes[path] = code
                self.link.set_code(path, code, t)

        for slicer, name in enumerate(SLICERS):
            self.link.set_trim(slicer, signed_trim(new[f"trim_{name}"]), t)
        self.link.set_cal(new["cal"], t)
        if old["cal"] == 1 and new["cal"] == 0 and self.on_cal_fall is not None:
            self.on_cal_fall(self, t)

        self._power(old, new, t)
        if self.trace_on:
            trims = [signed_trim(new[f"trim_{name}"]) for name in SLICERS]
            self.trace.append((t, self.codes[0], *trims, self.mode()))

    def mode(self):
        """Training state as the pins show it."""
        s = self.state
        if s["idle"]:
            return "idle"
        if s["pd"]:
            return "power-down"
        if s["park"] or s["div_rst"]:
            return "start-up"
        if s["cal"]:
            return "calibration"
        return "locked" if s["locked"] else "acquisition"

    def _power(self, old, new, t):
        """Bias, clocks and dividers after a change of pd, park or div_rst at t."""
        if new["pd"] != old["pd"]:
            self.pd_fall = t if new["pd"] == 0 else None
        if new["park"] != old["park"]:
            self.park_fall = t if new["park"] == 0 else None
        if new["div_rst"] != old["div_rst"]:
            self.div_rst_fall = t if new["div_rst"] == 0 else None

        # the clocks run once the bias has started and park has fallen
        run = self.pd_fall is not None and self.park_fall is not None
        if run and self.clocks_from is None:
            self.clocks_from = max(self.park_fall, self.pd_fall + self.params.bias_startup_s)
            self.link.start_clocks(self.clocks_from)
        elif not run and self.clocks_from is not None:
            self.clocks_from = None
            self._stop_dividers(t)

        if new["div_rst"] and not old["div_rst"]:
            self._stop_dividers(t)
        if self.clocks_from is not None and self.div_rst_fall is not None and not self.dividers:
            self._release_dividers()

    def _release_dividers(self):
        """First ck2g_d rise after the divider latency, at a random phase within one period.

        The link's bit map for this release is taken first, slipped or not.
        """
        self.release_slips.append(self.link.release(len(self.releases)))
        after = self.timing[analog.AFTER_CLOCK]
        release = (max(self.div_rst_fall, self.clocks_from) + self.params.divider_latency_s
                   + self.rng.uniform(0, PERIOD) - after)
        k = max(self.link.k_start, self.link.first_cycle_after(release - PERIOD))
        while self.link.crossing_time(D0, k) < release:
            k += 1
        self.timing_counts[analog.FIRST_CYCLE] = k
        self.timing_counts[analog.NEXT_CAPTURE] = 0
        self.timing[analog.STOPPED] = np.inf
        self.done[:] = 0
        self.dividers = True
        self.releases.append((self.div_rst_fall, self.link.crossing_time(D0, k) + after))

    def _stop_dividers(self, t):
        if self.dividers and self.timing[analog.STOPPED] == np.inf:
            self.timing[analog.STOPPED] = t

    # events
    def plan(self):
        """Plan the next events of the dividers and clk_ctl into times, kinds and values.

        Returns the number of events, 0 or less when the dividers have none;
        dividers is then False once a stopped divider has nothing left.
        """
        if self.timing_counts[analog.NEXT_CAPTURE] + 8 >= self.done.size:
            # keep the flags of the captures in flight, renumbered from the oldest
            shift = int(self.timing_counts[analog.NEXT_CAPTURE]) - 4
            self.done[:-shift] = self.done[shift:].copy()
            self.done[-shift:] = 0
            self.timing_counts[analog.NEXT_CAPTURE] -= shift
            self.timing_counts[analog.FIRST_CYCLE] += 4 * shift
        count = analog.plan(self.timing, self.timing_counts, self.done, self.link.state,
                            self.link.plan_slicers, self.link.plan_cycles, self.times,
                            self.kinds, self.values, self.captures, self.which)
        if count < 0:
            self.dividers = False
            if self.clocks_from is not None and self.div_rst_fall is not None:
                self._release_dividers()
        return count

    def commit(self, applied, words=(), word_events=()):
        """Mark the first applied planned events done, with the words seen at rising rclk."""
        delivered = analog.commit(applied, self.timing_counts, self.done, self.captures, self.which,
                                  self.delivered)
        if self.recording and delivered:
            if self.sample_count + 8 * delivered > self.sample_index.size:
                for name in ("sample_index", "sample_decision", "sample_value"):
                    array = getattr(self, name)
                    setattr(self, name, np.concatenate((array, np.zeros_like(array))))
            self.sample_count = analog.collect(self.delivered, delivered, self.link.state,
                                               self.sample_index, self.sample_decision,
                                               self.sample_value, self.sample_count)
        if len(words):
            self.words.extend(np.asarray(words).tolist())
            self.word_times.extend(self.times[np.asarray(word_events)].tolist())
        self.t = float(self.times[applied - 1])

    def control_edges(self, limit):
        """clk_ctl edges from the next one up to the time limit, at least one."""
        return max(int(math.floor((limit - self.control_time(self.control_edge)) / HALF)) + 1, 1)

    def first(self, name, value, after=-math.inf):
        """Time of the first change of an output to value after a time, or None."""
        for t, which, level in self.history:
            if which == name and level == value and t > after:
                return t
        return None

    def recorded(self):
        """Sampled TX bit, decision and value of every data bit recorded, oldest first."""
        n = self.sample_count
        return self.sample_index[:n], self.sample_decision[:n], self.sample_value[:n]


class Lane(Schedule):
    """Bit-by-bit lane: a Link and the RTL through the Verilator library, every event in time order."""

    def __init__(self, link, logic=None, seed=1, trace=False):
        super().__init__(link, seed, trace)
        self.logic = logic or Logic()
        self.kinds_address = self.kinds.ctypes.data
        self.values_address = self.values.ctypes.data

        # The library starts every flip-flop at one, so this assertion is a falling
        # edge on every asynchronous reset inside.
        self.logic.set("rst_n", 1)
        self.logic.set("rst_n", 0)
        self._read_outputs(self.t)

    # inputs from the host, applied between control edges
    def set_input(self, name, value):
        self.logic.set(name, value)
        self._read_outputs(self.t)

    def reset(self, cycles=4):
        """Assert rst_n for some control cycles with the lane disabled, then release it."""
        for name, value in (("lane_en", 0), ("idle_req", 0), ("reg_wr", 0), ("rst_n", 0)):
            self.set_input(name, value)
        self.run_control(2 * cycles)
        self.set_input("rst_n", 1)
        self.run_control(2 * cycles)

    def write(self, address, value):
        """Register write over one control cycle, while the dividers are held."""
        self._finish_control_cycle()
        self.logic.set("reg_addr", address, False)
        self.logic.set("reg_wdata", value, False)
        self.logic.set("reg_wr", 1)
        self.run_control(2)
        self.logic.set("reg_wr", 0)

    def read(self, address):
        self._finish_control_cycle()
        self.logic.set("reg_addr", address)
        self.run_control(2)
        return self.logic.get("reg_rdata")

    def _finish_control_cycle(self):
        if self.control_edge % 2:
            self.run_control(1)

    def _read_outputs(self, t):
        self.observe(t, self.logic.snapshot()[WATCHED_PORTS])

    def _apply(self, count):
        """Apply planned events until the logic changes a watched output, then react to it."""
        stop, words, word_events = self.logic.events_at(self.kinds_address, self.values_address, count)
        applied = stop + 1 if stop < count else count
        self.commit(applied, words, word_events)
        if stop < count:
            self._read_outputs(self.t)

    def run_control(self, edges):
        """Apply clk_ctl edges alone, reacting to every change, until the dividers start."""
        target = self.control_edge + edges
        while self.control_edge < target and not self.dividers:
            edge = self.control_edge
            if edge % 2 or target - edge == 1:
                self.times[0] = self.control_time(edge)
                self.kinds[0] = analog.CTL_RISE if edge % 2 == 0 else analog.CTL_FALL
                self.captures[0] = -1
                self.which[0] = edge
                self._apply(1)
                continue
            applied = self.logic.control((target - edge) // 2, stop=True)
            self.timing_counts[analog.CONTROL_EDGE] += applied
            self.t = self.control_time(self.control_edge - 1)
            self._read_outputs(self.t)

    def step(self, limit):
        """Advance by one window of events, or with clk_ctl alone towards the limit."""
        if self.dividers:
            count = self.plan()
            if count > 0:
                self._apply(count)
                return
        if not self.dividers:
            self.run_control(self.control_edges(limit))

    def run_until(self, done, limit_s):
        """Run until done(lane) or the time passes limit_s; True when done."""
        while self.t < limit_s:
            if done(self):
                return True
            self.step(limit_s)
        return done(self)

    def run_for(self, seconds):
        end = self.t + seconds
        self.run_until(lambda lane: False, end)
