"""Setup and hold time left at the first demux flip-flops."""

from pathlib import Path

import numpy as np

from imphase import lane, measure as wave, parameters, spice

PERIOD = lane.PERIOD
CELLS = ["slicer", "demux"]

# Both clock sources fall at BASE, the later one also by the shift. The slicer
# clock pin rises about 25 to 35 ps after its source edge.
BASE = 40e-12

# The input changes half a period away from each slicer decision, and moves
# with the slicer clock, so that every shift samples the same bits.
DATA_DELAY = 94e-12
DATA_EDGE = 5e-12

# Decisions 0, 1, 2, 3 of every four. fa takes the odd decisions and fb the
# even ones, so the input of fa changes before each of its captures, that of
# fb after each, and each flip-flop takes a 1 and then a 0. These are the
# setup of the earlier flip-flop and the hold of the later one, each for a
# rising and a falling q.
PATTERN = (0, 1, 1, 0)

# park and div_rst from registers through 1 kOhm, as in the lane. div_rst
# falls just before the demux clock starts, which saves a period of each run.
PARK_EDGE = 20e-12
RELEASE = -10e-12

# A bit at the mask's half height of 13 mV reaches the latch with as little as
# the mask's 3 mV share for sensitivity and kickback once residual and noise
# take theirs. 1 mV, below that share, gives a slower decision than the mask
# allows for. The fastest decision comes with the CTLE's peak output of about
# 210 mV.
SETUP_INPUT = 1e-3
HOLD_INPUT = 0.21

# bisection of the shift, from 0 (captured right) to the span (captured wrong)
SETUP_SPAN = 80e-12
HOLD_SPAN = 64e-12
STEPS = 5

# first-stage flip-flops, their clocks and outputs, and the captures that each
# kind of run must hold for the flip-flop it judges
FLOPS = (("fa", "xd.c4", "xd.sa"), ("fb", "xd.c4b", "xd.sb0"))
JUDGED = {"setup": "fa", "hold": "fb"}
CAPTURES = 2
READ_AFTER = 70e-12

# Points are printed every 0.5 ps and the solver steps at most 2 ps. Against a
# 0.5 ps limit at ss this moved clock-to-q by 0.3 ps and neither edge of the
# bisection, for 40 % of the CPU time.
PRINT_STEP = 0.5e-12
MAX_STEP = 2e-12


def driver_lines(name, source):
    """Clock net driven as the dcdb output stage drives it, with the lane's 10 fF wire."""
    return [
        f"Rck{name} {source} cka{name} 1k",
        f"Xck1{name} cka{name} ckb{name} vdd 0 ckinv nn=2 np=3",
        f"Xck2{name} ckb{name} ckc{name} vdd 0 ckinv nn=5 np=6",
        f"Xck3{name} ckc{name} clk_{name} vdd 0 ckinv nn=20 np=25",
        parameters.wire(f"clk_{name}", 10),
    ]


def delays(shift):
    """Source delays (s) of the slicer clock and the demux clock for a shift."""
    return BASE + max(shift, 0.0), BASE + max(-shift, 0.0)


def stop_time(shift, kind, slips=0):
    """End of a run, just after the judged flip-flop's second capture can be read.

    c4 first rises about 2.2 and c4b about 3.35 periods after the demux
    clock source at ss. With slips, the divider may start that many periods
    later.
    """
    _, demux = delays(shift)
    first = {"setup": 2.5, "hold": 3.5}[kind]
    return demux + (first + 2 * (CAPTURES - 1) + slips) * PERIOD + READ_AFTER + 2e-12


def deck_text(netlist_file, waveform_file, shift, amplitude, kind, slips=0):
    """Slicer and demux of one lane half, the slicer clock shifted by shift against the demux clock.

    Each clock net carries the lane's load (one slicer, one demux clock pin
    and 10 fF), the slicer's own net through the demux clock part and the
    demux's net through a second slicer, so both edges are the lane's own.
    """
    slicer_delay, demux_delay = delays(shift)
    if PATTERN != (0, 1, 1, 0):
        raise ValueError("the data source is written for the pattern 0, 1, 1, 0")
    data_delay = slicer_delay + DATA_DELAY
    lines = [
        f"* slicer to demux timing, shift {shift * 1e12:+.3f} ps, input {amplitude * 1e3:g} mV",
        f".include {netlist_file}",
        f".include {parameters.PARTS / 'demux_clock_load.sp'}",
        "",
        parameters.INVERTER,
        "* CTLE common mode, 0.47 V at ss to 0.53 V at ff",
        ".param vcm={0.5 + (vdd - 0.7)*0.857}",
        "",
        "* supplies, and the trim bias line as a diode at 10 uA a fin",
        *parameters.supplies(),
        "Ibias vbench nb_trim {20u/res_scale}",
        "Nbias nb_trim nb_trim 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} "
        "psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
        parameters.wire("nb_trim", 5),
        "",
        "* one edge source for each clock, the later one delayed by the shift",
        f"Vclk_s cks0 0 pulse({{vdd}} 0 {slicer_delay * 1e12:.4f}p 10p 10p 52.5p 125p)",
        f"Vclk_m ckm0 0 pulse({{vdd}} 0 {demux_delay * 1e12:.4f}p 10p 10p 52.5p 125p)",
        *driver_lines("s", "cks0"),
        *driver_lines("m", "ckm0"),
        "Xload_s clk_s vdd 0 demux_clock_load",
        "",
        "* data 0110 repeated, through the CTLE's output resistance",
        f"Vdata data 0 pulse(-1 1 {data_delay * 1e12:.4f}p {DATA_EDGE * 1e12:g}p {DATA_EDGE * 1e12:g}p "
        f"{(2 * PERIOD - DATA_EDGE) * 1e12:g}p {4 * PERIOD * 1e12:g}p)",
        f"Ep srcp 0 vol='vcm + {amplitude / 2:.6g}*v(data)'",
        f"En srcn 0 vol='vcm - {amplitude / 2:.6g}*v(data)'",
        f"Rp srcp inp {parameters.SOURCE_OHM}",
        f"Rn srcn inn {parameters.SOURCE_OHM}",
        parameters.wire("inp", 12),
        parameters.wire("inn", 12),
        "",
        "* park and div_rst from logic registers",
        f"Vpark spark 0 pwl(0 {{vdd}} {PARK_EDGE * 1e12:g}p 0)",
        "Rpark spark park 1k",
        f"Vrst srst 0 pwl(0 {{vdd}} {(demux_delay + RELEASE) * 1e12:.4f}p {{vdd}} "
        f"{(demux_delay + RELEASE) * 1e12 + 20:.4f}p 0)",
        "Rrst srst div_rst 1k",
        parameters.wire("div_rst", 0.15),
        "",
        "* slicer at trim code 0 and its demux",
        "Xs inp inn clk_s q qb lo lo lo lo lo lo nb_trim park vdd 0 slicer",
        parameters.wire("q", 3),
        parameters.wire("qb", 0.15),
        "Xd q clk_m div_rst rst_next q3 q2 q1 q0 ck2g vdd 0 demux",
        parameters.wire("rst_next", 0.15),
        *[parameters.wire(node, 5) for node in ("q3", "q2", "q1", "q0", "ck2g")],
        *[f"Cl_{node} {node} 0 {lane.LOGIC_LOAD:.3e}" for node in ("q3", "q2", "q1", "q0", "ck2g")],
        "",
        "* the clock load of the slicer that shares the demux clock in the lane, on pins of its",
        "* own so that its kickback never reaches the slicer under test at any shift",
        f"Rp_load srcp inp_load {parameters.SOURCE_OHM}",
        f"Rn_load srcn inn_load {parameters.SOURCE_OHM}",
        parameters.wire("inp_load", 12),
        parameters.wire("inn_load", 12),
        "Xs_load inp_load inn_load clk_m ql qbl lo lo lo lo lo lo nb_trim park vdd 0 slicer",
        parameters.wire("ql", 3),
        parameters.wire("qbl", 0.15),
    ]
    lines += [
        "",
        "* The operating point at ff found no answer among the demux's bistable",
        "* flip-flops. 1 GOhm on every node gives it one and draws under 1 nA.",
        ".option rshunt=1e9",
    ]
    probes = ["v(vdd)", "v(clk_s)", "v(clk_m)", "v(q)"]
    probes += [f"v({node})" for _, clock, output in FLOPS for node in (clock, output)]
    lines += [""] + spice.transient_lines(PRINT_STEP, stop_time(shift, kind, slips), probes,
                                          waveform_file, MAX_STEP)
    return "\n".join(lines) + "\n"


class ShortRun(spice.SpiceError):
    """The run ended before a first-stage flip-flop sampled or could be read."""


def captures(table):
    """Every capture of the first-stage flip-flops that the run can read.

    Returns (flop, sampling edge (s), bit expected, bit captured), in time
    order. The bit a flip-flop must take is the decision of the last demux
    clock edge at least half a period before its sampling edge, because c4
    and c4b toggle after a falling edge of the demux clock. Decision k of
    the slicer, counted from the first rising edge, is PATTERN[k % 4]. A
    capture still between logic levels READ_AFTER its edge counts as wrong
    (bit -1).
    """
    needed = ["time", "v(vdd)", "v(clk_m)"] + [f"v({node})" for _, clock, output in FLOPS
                                               for node in (clock, output)]
    missing = [name for name in needed if name not in table]
    if missing:
        raise spice.SpiceError(f"the waveform lacks {', '.join(missing)}")
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    rises = wave.crossings(t, table["v(clk_m)"], vdd / 2, "rise")
    if rises.size == 0:
        raise spice.SpiceError("the demux clock never rises")
    if table["v(clk_m)"][0] > vdd / 2:
        raise spice.SpiceError("the demux clock starts high, so its edges cannot be counted")
    result = []
    for flop, clock, output in FLOPS:
        edges = wave.crossings(t, table[f"v({clock})"], vdd / 2, "rise")
        for edge in edges[(edges > rises[0] + PERIOD / 2) & (edges + READ_AFTER <= t[-1])]:
            index = int(np.count_nonzero(rises < edge - PERIOD / 2)) - 1
            level = float(wave.sample(t, table[f"v({output})"], [edge + READ_AFTER])[0])
            try:
                bit = int(wave.logic_level([level], vdd)[0])
            except ValueError:
                bit = -1
            result.append((flop, float(edge), PATTERN[index % len(PATTERN)], bit))
    return sorted(result, key=lambda capture: capture[1])


def captured_right(table, kind):
    """True when every capture took its own bit, and the flip-flops that did not.

    The flip-flop that the kind of run judges must have made CAPTURES
    captures, a 1 and a 0, or the run was too short.
    """
    found = captures(table)
    judged = [expected for flop, _, expected, _ in found if flop == JUDGED[kind]]
    if len(judged) < CAPTURES:
        raise ShortRun(f"flip-flop {JUDGED[kind]} made {len(judged)} readable captures, "
                       f"not {CAPTURES}")
    if set(judged) != {0, 1}:
        raise spice.SpiceError(f"flip-flop {JUDGED[kind]} was not given both a 1 and a 0")
    wrong = sorted({flop for flop, _, expected, bit in found if bit != expected})
    return not wrong, wrong


def bisect(test, right, wrong, steps):
    """Last shift found right and first found wrong.

    test(shift) is True when the flip-flops capture right. The right end is
    run first and must capture right. The wrong end is run only when no
    step came out wrong, and must then capture wrong. The result brackets the
    edge within |wrong - right| / 2**steps.
    """
    if steps < 1:
        raise ValueError("a bisection needs one or more steps")
    if right == wrong:
        raise ValueError("the two ends of the search are the same")
    if not test(right):
        raise spice.SpiceError(f"shift {right * 1e12:+.2f} ps does not capture right, so the search "
                               "has no right end")
    seen_wrong = False
    for _ in range(steps):
        middle = (right + wrong) / 2
        if test(middle):
            right = middle
        else:
            wrong = middle
            seen_wrong = True
    if not seen_wrong and test(wrong):
        raise spice.SpiceError(f"shift {wrong * 1e12:+.2f} ps still captures right, so the edge lies "
                               "outside the search")
    return right, wrong


def clock_to_q(table):
    """Slowest delay (s) from the slicer clock to q, both at vdd/2, over the decisions that move q."""
    missing = [name for name in ("time", "v(vdd)", "v(clk_s)", "v(q)") if name not in table]
    if missing:
        raise spice.SpiceError(f"the waveform lacks {', '.join(missing)}")
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    clocks = wave.crossings(t, table["v(clk_s)"], vdd / 2, "rise")
    outputs = wave.crossings(t, table["v(q)"], vdd / 2, "both")
    delays_found = []
    for start in clocks:
        after = outputs[(outputs > start) & (outputs < start + PERIOD)]
        if after.size:
            delays_found.append(after[0] - start)
    if len(delays_found) < 2:
        raise spice.SpiceError("q moved after fewer than two slicer clock edges")
    return float(max(delays_found))


def clock_arrival(table):
    """Delay (s) of each first-stage flip-flop's first clock after the demux clock edge whose bit it takes."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    rises = wave.crossings(t, table["v(clk_m)"], vdd / 2, "rise")
    arrival = {}
    for flop, edge, _, _ in captures(table):
        before = rises[rises < edge - PERIOD / 2]
        arrival.setdefault(flop, float(edge - before[-1]))
    return arrival


def measure(folder, header_file=None, netlist_file=None, corner="tt", steps=STEPS):
    """Setup and hold time left at one corner; prints each run and figure, returns the figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header_file is None:
        header_file = folder / "header.spice"
        header_file.write_text(spice.header(corner))
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text(leaves=CELLS))
    netlist_file = Path(netlist_file).resolve()
    tables = {}

    def simulate(name, shift, amplitude, kind, slips):
        deck = deck_text(netlist_file, "timing.txt", shift, amplitude, kind, slips)
        done = parameters.run_deck(parameters.Run(name, deck, "timing.txt"), folder, header_file)
        if done.table["time"][-1] < stop_time(shift, kind, slips) - MAX_STEP:
            raise spice.SpiceError(f"{name}: run stopped at {done.table['time'][-1] * 1e12:.1f} ps")
        return done

    def run(shift, amplitude):
        kind = "setup" if amplitude == SETUP_INPUT else "hold"
        name = f"{kind}_{abs(shift) * 1e12:07.3f}ps"
        done = simulate(name, shift, amplitude, kind, 0)
        try:
            right, wrong = captured_right(done.table, kind)
        except ShortRun as exc:
            # the divider started a period late, so the run is made once more, one period longer
            print(f"run {name}: {exc}, {done.cpu_s:.1f} CPU s; again one period longer", flush=True)
            done = simulate(name, shift, amplitude, kind, 1)
            right, wrong = captured_right(done.table, kind)
        tables[(shift, amplitude)] = done.table
        print(f"run {name}: shift {shift * 1e12:+.3f} ps, {amplitude * 1e3:g} mV, "
              f"{'right' if right else 'wrong at ' + ', '.join(wrong)}, {done.cpu_s:.1f} CPU s", flush=True)
        return right

    # setup: slicer clock later, slowest decision; hold: slicer clock earlier, fastest decision
    setup_right, _ = bisect(lambda shift: run(shift, SETUP_INPUT), 0.0, SETUP_SPAN, steps)
    hold_right, _ = bisect(lambda shift: run(-shift, HOLD_INPUT), 0.0, HOLD_SPAN, steps)

    slow = tables[(0.0, SETUP_INPUT)]
    fast = tables[(0.0, HOLD_INPUT)]
    arrival = clock_arrival(slow)
    return {
        "setup_left_ps": setup_right * 1e12,
        "hold_left_ps": hold_right * 1e12,
        "setup_resolution_ps": SETUP_SPAN / 2 ** steps * 1e12,
        "hold_resolution_ps": HOLD_SPAN / 2 ** steps * 1e12,
        "clock_to_q_ps": clock_to_q(slow) * 1e12,
        "clock_to_q_fast_ps": clock_to_q(fast) * 1e12,
        "fa_clock_ps": arrival["fa"] * 1e12,
        "fb_clock_ps": arrival["fb"] * 1e12,
    }
