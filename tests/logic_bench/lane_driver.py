"""Lane model schedule driven through cocotb"""

import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, First, ReadWrite, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lanemodel import link as analog  # noqa: E402
from lanemodel.link import Link  # noqa: E402
from lanemodel.loop import HALF, WATCHED, ModelError, Schedule  # noqa: E402
from lanemodel.params import PERIOD, load  # noqa: E402

# model parameters measured on the schematic at the typical corner
PARAMETERS = ROOT / "lanemodel" / "corners" / "tt.json"

FS = 1e15
HALF_FS = round(HALF * FS)
INPUTS = ("clk_ctl", "lane_en", "idle_req", "reg_addr", "reg_wr", "reg_wdata",
          "ck2g_d", "ck2g_e", "dq", "eq")
EVENT_PINS = {
    analog.D_RISE: ("ck2g_d", 1), analog.D_FALL: ("ck2g_d", 0),
    analog.E_RISE: ("ck2g_e", 1), analog.E_FALL: ("ck2g_e", 0),
    analog.DQ_SET: ("dq", None), analog.EQ_SET: ("eq", None),
    analog.CTL_RISE: ("clk_ctl", 1), analog.CTL_FALL: ("clk_ctl", 0),
}


def parameters(path=None):
    return load(Path(path or PARAMETERS))


def now_fs():
    return int(get_sim_time("fs"))


class BenchLane(Schedule):
    """The schedule of lanemodel.loop applied to rx_logic in the simulator.

    Every planned event is written at its own time, and after each the
    driver waits for the read-write region, where a watcher has already seen
    any change of a watched output. clk_ctl alone runs as the simulator's own
    clock while the dividers are held, so long idles cost no Python a cycle.
    """

    def __init__(self, dut, link, seed=1, trace=False):
        super().__init__(link, seed, trace)
        self.dut = dut
        self.watched_signals = [getattr(dut, name) for name in WATCHED]
        self.event_pins = {kind: (getattr(dut, name), value) for kind, (name, value) in EVENT_PINS.items()}
        self.clock = Clock(dut.clk_ctl, 2 * HALF_FS, "fs", impl="gpi")
        self.changed_at = None
        self.wake = Event()
        self.moved = set()
        self.code_log = []
        self.corrupt = None
        self.tasks = []

    # start and time
    async def start(self):
        """Inputs low, rst_n raised and then asserted as a real edge, watcher and word monitor running."""
        for name in INPUTS:
            getattr(self.dut, name).value = 0
        self.dut.rst_n.value = 1
        await Timer(1000, "fs")

        # map model time onto the simulator's, the schedule's start 1 ps ahead
        self.origin_fs = now_fs() + 1000 - round(self.t * FS)
        self.control_fs = self.origin_fs + round(self.timing[analog.CONTROL_T0] * FS)

        # assert the reset, then watch the outputs and collect the words
        self.dut.rst_n.value = 0
        await Timer(1, "fs")
        self.pins = self.read_watched()
        self.observe(self.t, self.pins)
        self.code_log.append((self.t, self.codes[0], self.codes[1]))
        self.tasks = [cocotb.start_soon(self._watch(index)) for index in range(len(WATCHED))]
        self.tasks.append(cocotb.start_soon(self._collect_words()))

    def sim_fs(self, t):
        return self.origin_fs + round(t * FS)

    def model_time(self, fs):
        return (fs - self.origin_fs) / FS

    def edge_fs(self, edge):
        return self.control_fs + edge * HALF_FS

    async def wait_until(self, fs):
        now = now_fs()
        if fs < now:
            raise ModelError(f"event at {fs} fs planned before the simulator's time {now} fs")
        await Timer(max(fs - now, 1), "fs")

    # outputs
    def read_watched(self):
        return [int(signal.value) for signal in self.watched_signals]

    async def _watch(self, index):
        change = self.watched_signals[index].value_change
        while True:
            await change
            self.moved.add(index)
            if self.changed_at is None:
                self.changed_at = now_fs()
                self.wake.set()

    async def _collect_words(self):
        rclk, word = self.dut.rclk, self.dut.word
        while True:
            await RisingEdge(rclk)
            self.words.append(int(word.value))
            self.word_times.append(self.model_time(now_fs()))

    def react(self):
        """Answer a change of the watched outputs, at the event that made it."""
        changed = self.changed_at
        self.changed_at = None
        self.wake.clear()
        t = self.t if changed == self.sim_fs(self.t) else self.model_time(changed)
        for index in self.moved:
            self.pins[index] = int(self.watched_signals[index].value)
        self.moved.clear()
        codes = list(self.codes)
        self.observe(t, self.pins)
        if self.codes != codes:
            self.code_log.append((t, self.codes[0], self.codes[1]))

    # inputs from the host
    async def set_input(self, name, value):
        getattr(self.dut, name).value = int(value)
        await Timer(1, "fs")
        if self.changed_at is not None:
            self.react()

    async def reset(self, cycles=4):
        """Assert rst_n for some control cycles with the lane disabled, then release it."""
        for name, value in (("lane_en", 0), ("idle_req", 0), ("reg_wr", 0), ("rst_n", 0)):
            await self.set_input(name, value)
        await self.run_edges(2 * cycles)
        await self.set_input("rst_n", 1)
        await self.run_edges(2 * cycles)

    async def run_edges(self, edges):
        """Run until clk_ctl has made some more edges, whatever else runs."""
        target = self.control_edge + edges
        while self.control_edge < target:
            await self.step(self.control_time(target - 1))

    async def write(self, address, value):
        """Register write over one rising edge of clk_ctl."""
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        await self.set_input("reg_wr", 1)
        await self.run_edges(2)
        await self.set_input("reg_wr", 0)

    async def read(self, address):
        """Register read: the address one rising edge of clk_ctl ahead of the data."""
        await self.set_input("reg_addr", address)
        await self.run_edges(2)
        return int(self.dut.reg_rdata.value)

    # events
    def event_fs(self, index):
        if self.captures[index] < 0:
            return self.edge_fs(int(self.which[index]))
        return self.sim_fs(self.times[index])

    async def apply(self, count):
        """Write planned events at their times until a watched output changes, then answer it."""
        if self.changed_at is not None:
            self.react()
            return
        applied = 0
        for index in range(count):
            await self.wait_until(self.event_fs(index))
            kind = int(self.kinds[index])
            signal, value = self.event_pins[kind]
            if value is None:
                value = int(self.values[index])
                if kind == analog.DQ_SET and self.corrupt is not None:
                    value ^= self.corrupt()
            signal.value = value
            applied = index + 1
            await ReadWrite()
            if self.changed_at is not None:
                break
        if applied:
            self.commit(applied)
        if self.changed_at is not None:
            self.react()

    async def run_control(self, edges):
        """clk_ctl alone from the simulator's clock for some edges, or up to the first change."""
        edge = self.control_edge
        target = edge + edges
        await self.wait_until(self.edge_fs(edge))
        if self.changed_at is not None:
            self.react()
            return

        # The clock's start is this edge itself. After a change, wait for the
        # read-write region, because the other outputs that changed on the same
        # edge report only after the first.
        self.clock.start(start_high=edge % 2 == 0)
        end = self.edge_fs(target - 1) + HALF_FS // 2
        await First(Timer(end - now_fs(), "fs"), self.wake.wait())
        self.clock.stop()
        if self.changed_at is None:
            self.timing_counts[analog.CONTROL_EDGE] = target
            self.t = self.control_time(target - 1)
            return
        await ReadWrite()
        last = (self.changed_at - self.control_fs) // HALF_FS
        if self.edge_fs(last) != self.changed_at:
            raise ModelError(f"{[WATCHED[k] for k in self.moved]} changed at {self.changed_at} fs, "
                             "off the clk_ctl edges")
        self.timing_counts[analog.CONTROL_EDGE] = last + 1
        self.t = self.control_time(last)
        self.react()

    async def step(self, limit):
        """Advance by one window of events, or with clk_ctl alone towards the limit."""
        if self.dividers:
            count = self.plan()
            if count > 0:
                await self.apply(count)
                return
        if not self.dividers:
            await self.run_control(self.control_edges(limit))

    async def run_until(self, done, limit_s):
        """Run until done(lane) or the model time passes limit_s; True when done."""
        while self.t < limit_s:
            if done(self):
                return True
            await self.step(limit_s)
        return done(self)

    async def run_for(self, seconds):
        await self.run_until(lambda lane: False, self.t + seconds)

    def record(self, signal):
        """(model time, value) at the start and at every change of a signal, kept in a list."""
        changes = [(self.model_time(now_fs()), int(signal.value))]

        async def follow():
            change = signal.value_change
            while True:
                await change
                changes.append((self.model_time(now_fs()), int(signal.value)))

        self.tasks.append(cocotb.start_soon(follow()))
        return changes

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []


async def make_lane(dut, params=None, ppm=0.0, seed=1, offsets=(0.0, 0.0, 0.0, 0.0), edge_shift=0,
                    traffic_from=None, traffic_seed=None, slips=(0,), slipped=analog.EDGE_WORD):
    """A started lane at the typical corner, the reference phase against the transmitter seeded."""
    params = params or parameters()
    ref_start = np.random.default_rng([seed, 3]).uniform(0, PERIOD)
    model = Link(params, ppm=ppm, seed=seed, ref_start_s=ref_start, offsets=offsets, edge_shift=edge_shift,
                 traffic_from=traffic_from, traffic_seed=traffic_seed, slips=slips, slipped=slipped)
    lane = BenchLane(dut, model, seed=seed)
    await lane.start()
    return lane


async def enable(lane, registers=None):
    """Reset, write registers ({address: value}), raise lane_en; the model time it rose."""
    await lane.reset()
    for address, value in (registers or {}).items():
        await lane.write(address, value)
    await lane.set_input("lane_en", 1)
    return lane.model_time(now_fs())

