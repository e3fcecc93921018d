"""Slicer offset, trim search and trim range over fixed mismatch seeds."""

import numpy as np
from scipy.stats import norm

from imphase import measure as wave
from imphase import mismatch, spice
from imphase.parameters import SAR_READ, clock_source, sar_pwl, sar_steps, sar_stop

PERIOD = 125e-12
SEEDS = tuple(range(1, 21))
SIGMA_VTH = mismatch.SIGMA_VTH
SOURCE_OHM = 160

# Each trip search takes one decision a period, on the clock and update pulses
# of the model's trim run.
PARK_RELEASE = 10e-12

# The offset before trim and the residual are searched over +-128 mV down to
# 0.125 mV steps. Codes +-16 are searched over +-256 mV down to 1 mV, and codes
# +-31 over +-320 mV down to 0.625 mV, because a seed's offset adds to its
# range of about 170 mV.
TRIP_WARMUP = 1
FINE = (64e-3, 10)
MIDDLE = (128e-3, 8)
RANGE = (160e-3, 9)
TRIP_CODES = (0, 16, -16, 31, -31)
RUN_STEP = 2e-12
CHUNK = 5

# sampling instant search, the step offset in ps carried as volts
SAMPLE_REF = 47e-12
SAMPLE_FIRST = 12.8
SAMPLE_STEPS = 8
SAMPLE_WARMUP = 2
SAMPLE_AMPLITUDE = 10e-3
SAMPLE_EDGE = 5e-12
SAMPLE_HOLD = 35e-12
SAMPLE_STEP = 0.5e-12
SAMPLE_RANGE = 18.0

# A demux clock pin (benches/parts/demux_clock_load.sp) takes 0.134 fC on a
# rail-to-rail edge at tt, so it is carried as 0.19 fF. The devices themselves
# cost a third of the run time.
DEMUX_PIN = 0.19e-15

# Trim settling after pd falls, on parked slicers with the clock held low.
# Each group of four slicers shares one nb_trim line that a 2-fin device holds
# at vss while pd is high, as in the bias block, fed by an ideal 20 uA.
SETTLE_PD = 1e-9
SETTLE_STOP = 25e-9
SETTLE_STEP = 20e-12
SETTLE_TAIL = 5e-9
SETTLE_GROUP = 4

# the middle code's share of the range in steps from a binary DAC's 16/31
MIDDLE_SHARE = 16 / 31

# calibration: sign, five magnitude bits, final check
SEARCH_STEPS = 7
CHECK_STEP = 6

# A calibration decision is that of the second clock edge, read just before
# the third edge reaches the slicer. Near its trip point at ss, q can still be
# at 0.78 vdd 80 ps after the edge.
DECISION_READ = PERIOD + 155e-12

INVERTER = """\
.subckt ckinv a y vdd vss nn=2 np=3
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*27n*34n} adej={nn*27n*34n} psej={2*(nn*27n+34n)} pdej={2*(nn*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*27n*34n} adej={np*27n*34n} psej={2*(np*27n+34n)} pdej={2*(np*27n+34n)}
.ends ckinv
"""


# trim code as the sequencer holds it
def code_value(sign, magnitude):
    """Signed trim code of a sign bit (1 for negative) and a 5-bit magnitude."""
    if sign not in (0, 1) or not 0 <= magnitude <= 31:
        raise ValueError(f"no trim code with sign {sign} and magnitude {magnitude}")
    return -magnitude if sign else magnitude


def trim_levels(sign, magnitude):
    """Levels of trim5 (sign) down to trim0."""
    code_value(sign, magnitude)
    return [sign] + [(magnitude >> bit) & 1 for bit in range(4, -1, -1)]


def search_step(step, sign, magnitude, high):
    """Sign and magnitude after the decision of one calibration step.

    Step 0 decides at code 0 and takes the sign from a low decision, then
    sets the top magnitude bit. Steps 1 to 5 clear the bit under test unless
    the slicer still leans the way the sign says, and set the next bit. The
    final check moves nothing.
    """
    code_value(sign, magnitude)
    if step == 0:
        if (sign, magnitude) != (0, 0):
            raise ValueError("the search starts from code 0")
        return (0 if high else 1), 16
    if not 1 <= step <= CHECK_STEP:
        raise ValueError(f"no calibration step {step}")
    if step == CHECK_STEP:
        return sign, magnitude
    bit = 5 - step
    lean_same = (not high) if sign else high
    if not lean_same:
        magnitude &= ~(1 << bit)
    if step != 5:
        magnitude |= 1 << (bit - 1)
    return sign, magnitude


def check_fails(sign, magnitude, high):
    """Calibration failure of the final check: the end code and offset still left."""
    lean_same = (not high) if sign else high
    return magnitude == 31 and lean_same


def search(decide):
    """Run the calibration steps with decide(sign, magnitude) -> q high; return codes and decisions."""
    sign, magnitude = 0, 0
    codes, decisions = [], []
    for step in range(SEARCH_STEPS):
        high = bool(decide(sign, magnitude))
        codes.append((sign, magnitude))
        decisions.append(high)
        sign, magnitude = search_step(step, sign, magnitude, high)
    return codes, decisions, check_fails(sign, magnitude, decisions[-1])


# shifted slicers
def seed_copy(slicer_text, seed, sigma=SIGMA_VTH):
    """The slicer subckt as slicer_sSEED, every device's threshold shifted by delvtrand."""
    text = mismatch.subckt_text(slicer_text, "slicer")
    fins = [count for _, count in mismatch.devices(text)]
    shifts = mismatch.draw(fins, np.random.default_rng(seed), sigma)
    return mismatch.shifted(text, f"slicer_s{seed}", shifts), shifts


# decks
def wire(node, femto):
    return f"Cw_{node} {node} 0 {{{femto:g}f*cap_scale*wire_scale}}"


def bench_lines(netlist_file, copies_text):
    return [
        f".include {netlist_file}",
        "",
        copies_text,
        INVERTER,
        "* CTLE common mode, 0.47 V at ss to 0.53 V at ff",
        ".param vcm={0.5 + (vdd - 0.7)*0.857}",
        "",
        "* supplies, clock source and park, released while the clocks are low",
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        clock_source(),
        f"Vpark park_src 0 pwl(0 {{vdd}} {PARK_RELEASE * 1e12:g}p {{vdd}} {PARK_RELEASE * 1e12 + 5:g}p 0)",
        "Rpark park_src park 1k",
    ]


def clock_lines(pair):
    """The delay buffer's output stage and load: two slicers, two demux clock pins and 10 fF."""
    return [
        f"Rck{pair} ck0 cka{pair} 1k",
        f"Xck1_{pair} cka{pair} ckb{pair} vdd 0 ckinv nn=2 np=3",
        f"Xck2_{pair} ckb{pair} ckc{pair} vdd 0 ckinv nn=5 np=6",
        f"Xck3_{pair} ckc{pair} clk{pair} vdd 0 ckinv nn=20 np=25",
        wire(f"clk{pair}", 10),
        f"Cdm{pair} clk{pair} 0 {{{2 * DEMUX_PIN * 1e15:g}f*cap_scale}}",
    ]


def slicer_lines(index, subckt, sign, magnitude, source):
    """One slicer behind 160 Ohm and 12 fF a side, its own nb_trim line and trim pins.

    source is the differential input in volts as an expression.
    """
    levels = trim_levels(sign, magnitude)
    pins = [f"t{index}_{5 - bit}" for bit in range(6)]
    lines = [f"* slicer {index}, {subckt} at trim code {'-' if sign else '+'}{magnitude}"]
    lines += [f"R{pin} {pin} {'hi' if level else 'lo'} 1k" for pin, level in zip(pins, levels)]
    lines += [
        f"Ib{index} vdd nb{index} {{20u/res_scale}}",
        f"Nb{index} nb{index} nb{index} 0 0 nmos_lvt l=20n nfin=2 asej={{2*27n*34n}} adej={{2*27n*34n}} "
        "psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
        wire(f"nb{index}", 5),
        f"Ep{index} srcp{index} 0 vol='vcm + 0.5*({source})'",
        f"En{index} srcn{index} 0 vol='vcm - 0.5*({source})'",
        f"Rp{index} srcp{index} inp{index} {SOURCE_OHM}",
        f"Rn{index} srcn{index} inn{index} {SOURCE_OHM}",
        wire(f"inp{index}", 12),
        wire(f"inn{index}", 12),
        f"X{index} inp{index} inn{index} clk{index // 2} q{index} qb{index} {' '.join(pins)} "
        f"nb{index} park vdd 0 {subckt}",
        wire(f"q{index}", 4),
        wire(f"qb{index}", 0.15),
    ]
    return lines


def closing_lines(step, stop, probes, waveform_file):
    lines = [
        "",
        "* 1 GOhm on every node, as the other slicer decks need for an operating point at ff",
        ".option rshunt=1e9",
    ]
    return lines + spice.transient_lines(step / 2, stop, probes, waveform_file, step)


def slicer_block(entries, sources):
    lines = []
    for pair in range((len(entries) + 1) // 2):
        lines += ["", f"* clock driver {pair}"] + clock_lines(pair)
    for index, ((subckt, sign, magnitude), source) in enumerate(zip(entries, sources)):
        lines += [""] + slicer_lines(index, subckt, sign, magnitude, source)
    return lines


def decision_deck(netlist_file, copies_text, entries, waveform_file):
    """Slicers on a zero differential input at their common mode, two decisions each.

    entries holds (subckt, sign, magnitude) for each slicer.
    """
    lines = ["* slicer decisions at zero input, one calibration step"]
    lines += bench_lines(netlist_file, copies_text)
    lines += slicer_block(entries, ["0"] * len(entries))
    probes = ["v(vdd)"] + [f"v(q{index})" for index in range(len(entries))]
    return "\n".join(lines + closing_lines(RUN_STEP, DECISION_READ + 2e-12, probes, waveform_file)) + "\n"


def trip_deck(netlist_file, copies_text, entries, waveform_file, search=FINE):
    """Slicers side by side, each finding its trip point by successive approximation.

    Each slicer's differential input is the voltage on a 1 pF bench capacitor,
    which an update pulse once a period moves by one step, down when q is high
    and up when it is low. The first two decisions are taken at zero input,
    and the second of them is a calibration decision at the slicer's code.
    """
    lines = ["* slicer trip points by successive approximation"]
    lines += bench_lines(netlist_file, copies_text)
    first, steps = search
    lines += ["", "* search steps", f"Vwin win 0 {sar_pwl(sar_steps(first, steps), TRIP_WARMUP)}"]
    for index in range(len(entries)):
        lines += [
            f"Cacc{index} acc{index} 0 1p",
            f"Racc{index} acc{index} 0 1e12",
            f"Bacc{index} 0 acc{index} I=-1p*v(win)*tanh(20*(v(q{index})/v(vdd) - 0.5))",
        ]
    lines += slicer_block(entries, [f"v(acc{index})" for index in range(len(entries))])
    probes = ["v(vdd)"] + [f"v(acc{index})" for index in range(len(entries))]
    probes += [f"v(q{index})" for index in range(len(entries))]
    stop = sar_stop(TRIP_WARMUP, steps)
    return "\n".join(lines + closing_lines(RUN_STEP, stop, probes, waveform_file)) + "\n"


def sampling_deck(netlist_file, waveform_file):
    """Two nominal slicers on one clock driver, the first sampling a step that a search moves in time.

    The step rises at SAMPLE_REF plus the offset on node accs (1 V a ps) in
    every period and falls 35 ps later. A high q, the step seen, moves the
    next step later.
    """
    period = "(time - 125p*floor(time/125p))"
    centre = f"({SAMPLE_REF * 1e12:g}p + v(accs)*1p)"
    edge = f"{SAMPLE_EDGE * 1e12:g}p"
    rise = f"min(max(({period} - {centre} + {edge}/2)/{edge}, 0), 1)"
    fall = f"min(max(({period} - {centre} - {SAMPLE_HOLD * 1e12:g}p + {edge}/2)/{edge}, 0), 1)"
    lines = ["* slicer sampling instant, a step searched across the clock edge"]
    lines += bench_lines(netlist_file, "")
    lines += [
        "",
        "* search",
        f"Vwins wins 0 {sar_pwl(sar_steps(SAMPLE_FIRST, SAMPLE_STEPS), SAMPLE_WARMUP)}",
        "Caccs accs 0 1p",
        "Raccs accs 0 1e12",
        "Baccs 0 accs I=1p*v(wins)*tanh(20*(v(q0)/v(vdd) - 0.5))",
        f"Bstep step 0 V=-1 + 2*{rise} - 2*{fall}",
    ]
    lines += slicer_block([("slicer", 0, 0), ("slicer", 0, 0)], [f"{2 * SAMPLE_AMPLITUDE:g}*v(step)", "0"])
    probes = ["v(vdd)", "v(accs)", "v(q0)", "v(clk0)", "v(inp0)", "v(inn0)"]
    stop = sar_stop(SAMPLE_WARMUP, SAMPLE_STEPS)
    return "\n".join(lines + closing_lines(SAMPLE_STEP, stop, probes, waveform_file)) + "\n"


def settle_deck(netlist_file, copies_text, entries, waveform_file):
    """Parked slicers whose nb_trim lines are released when pd falls at SETTLE_PD.

    entries holds (subckt, sign, magnitude) for each slicer. The clock is held
    low and park high, so the trim pair draws nothing and only the trim unit
    and its resistors move.
    """
    lines = ["* slicer trim settling after pd falls, clocks held low"]
    lines += [f".include {netlist_file}", "", copies_text]
    lines += [
        "",
        "* supplies and pd, through a 1 kOhm register output",
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        f"Vpd pd_src 0 pwl(0 {{vdd}} {SETTLE_PD * 1e9:g}n {{vdd}} {SETTLE_PD * 1e9 + 0.02:g}n 0)",
        "Rpd pd_src pd 1k",
        "* CTLE common mode on every input",
        ".param vcm={0.5 + (vdd - 0.7)*0.857}",
        "Vin in 0 {vcm}",
    ]
    for group in range((len(entries) + SETTLE_GROUP - 1) // SETTLE_GROUP):
        lines += [
            "",
            f"* nb_trim line {group}, held at vss while pd is high",
            f"Ib{group} vdd nb{group} {{20u/res_scale}}",
            f"Nb{group} nb{group} nb{group} 0 0 nmos_lvt l=20n nfin=2 asej={{2*27n*34n}} adej={{2*27n*34n}} "
            "psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
            f"Noff{group} nb{group} pd 0 0 nmos_lvt l=20n nfin=2 asej={{2*27n*34n}} adej={{2*27n*34n}} "
            "psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
            wire(f"nb{group}", 5),
        ]
    probes = ["v(vdd)"]
    for index, (subckt, sign, magnitude) in enumerate(entries):
        levels = trim_levels(sign, magnitude)
        pins = " ".join("hi" if level else "lo" for level in levels)
        lines += [f"X{index} in in lo q{index} qb{index} {pins} nb{index // SETTLE_GROUP} hi vdd 0 {subckt}"]
        probes += [f"v(x{index}.vtb)", f"v(x{index}.vta)"]
    lines += ["", "* 1 GOhm on every node, as the other slicer decks", ".option rshunt=1e9"]
    lines += spice.transient_lines(SETTLE_STEP / 2, SETTLE_STOP, probes, waveform_file, SETTLE_STEP)
    return "\n".join(lines) + "\n"


# reading
def supply(table):
    vdd = np.asarray(table["v(vdd)"], dtype=float)
    if not np.all(np.isfinite(vdd)) or np.ptp(vdd) > 1e-3 or not 0.5 < np.median(vdd) < 1.0:
        raise spice.SpiceError("the supply is missing or not steady")
    return float(np.median(vdd))


def decision(t, q, vdd):
    """q high (True) or low at the calibration read; a level between 20 and 80 % of vdd is no decision."""
    if t[-1] < DECISION_READ:
        raise spice.SpiceError("the run stopped before the decision")
    level = float(wave.sample(t, q, [DECISION_READ])[0]) / vdd
    if 0.2 <= level <= 0.8:
        raise spice.SpiceError(f"q at {level:.2f} vdd at {DECISION_READ * 1e12:.1f} ps is no decision")
    return level > 0.5


def read_decisions(table, count):
    """The calibration decision of each slicer of a decision run."""
    t = table["time"]
    vdd = supply(table)
    return [decision(t, table[f"v(q{index})"], vdd) for index in range(count)]


def sar_trace(t, acc, q, vdd, warmup, steps):
    """Searched value before each decision and the level of q (in vdd) at each read."""
    reads = (warmup + np.arange(steps + 1)) * PERIOD + SAR_READ
    if reads[-1] > t[-1]:
        raise spice.SpiceError("the run stopped before the last decision")
    return wave.sample(t, acc, reads), wave.sample(t, q, reads) / vdd


def sar_result(values, levels, sizes, upward):
    """Searched value at which the decision flips.

    Every step must move the value by at most its size. The final decision
    halves the last step, or leaves the value where it is when q is still
    between 20 and 80 % of vdd, because the input then sits on the trip
    point. upward says whether a high q moved the value up.
    """
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels, dtype=float)
    sizes = np.asarray(sizes, dtype=float)
    if values.shape != (len(sizes) + 1,) or levels.shape != values.shape:
        raise ValueError(f"need {len(sizes) + 1} values and levels")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(levels))):
        raise ValueError("search trace holds NaN or infinite values")
    if np.any(np.abs(np.diff(values)) > 1.02 * sizes):
        raise ValueError("a search step moved further than its size")
    if levels[-1] > 0.8:
        half = sizes[-1] / 2
    elif levels[-1] < 0.2:
        half = -sizes[-1] / 2
    else:
        half = 0.0
    return float(values[-1] + (half if upward else -half))


def read_trips(table, count, search=FINE):
    """Trip point (V, input-referred) and first decision (q high) of each slicer of a trip run."""
    t = table["time"]
    vdd = supply(table)
    first, steps = search
    sizes = sar_steps(first, steps)
    reach = 2 * first - sizes[-1]
    trips, firsts = [], []
    for index in range(count):
        values, levels = sar_trace(t, table[f"v(acc{index})"], table[f"v(q{index})"], vdd,
                                   TRIP_WARMUP, steps)
        if abs(values[0]) > 1e-6:
            raise spice.SpiceError(f"slicer {index} did not take its first decision at zero input")
        trip = sar_result(values, levels, sizes, upward=False)
        if abs(trip) > reach - sizes[-1]:
            raise spice.SpiceError(f"trip point of slicer {index} lies outside the search, "
                                   f"{trip * 1e3:+.2f} mV")
        trips.append(trip)
        firsts.append(decision(t, table[f"v(q{index})"], vdd))
    return trips, firsts


def read_sampling(table):
    """Delay (s) from the clock crossing at vdd/2 to the step at the pins that is decided half-way."""
    t = table["time"]
    vdd = supply(table)
    sizes = sar_steps(SAMPLE_FIRST, SAMPLE_STEPS)
    values, levels = sar_trace(t, table["v(accs)"], table["v(q0)"], vdd, SAMPLE_WARMUP, SAMPLE_STEPS)
    offset = sar_result(values, levels, sizes, upward=True)
    if abs(offset) > SAMPLE_RANGE:
        raise spice.SpiceError(f"the decision flips {offset:+.2f} ps from the step's reference, "
                               "outside the search")

    # the last period's clock crossing and the step at the pins
    start = (SAMPLE_WARMUP + SAMPLE_STEPS) * PERIOD
    clock = wave.crossings(t, table["v(clk0)"], vdd / 2, "rise")
    clock = clock[(clock > start) & (clock < start + PERIOD)]
    pins = wave.crossings(t, table["v(inp0)"] - table["v(inn0)"], 0.0, "rise")
    pins = pins[(pins > start) & (pins < start + PERIOD)]
    if clock.size != 1 or pins.size != 1:
        raise spice.SpiceError("the last period holds no single clock rise and step")
    lag = pins[0] - (start + SAMPLE_REF + values[-1] * 1e-12)
    return float(start + SAMPLE_REF + offset * 1e-12 + lag - clock[0])


def settle_time(t, difference, event, steps=31):
    """Time (s) from event after which difference stays within a quarter step of its final value.

    The final value is that at the end of the run and a step is its magnitude
    over steps. The last SETTLE_TAIL of the run must already lie within a
    twentieth of a step of the final value, or the run is too short to tell.
    """
    t, difference = wave.checked_waveform(t, difference)
    if t[0] > event or t[-1] < event + 2 * SETTLE_TAIL:
        raise ValueError("the run does not span the event and the settled tail")
    final = float(difference[-1])
    step = abs(final) / steps
    if not step > 0:
        raise ValueError("no trim voltage at the end of the run")
    tail = t >= t[-1] - SETTLE_TAIL
    if np.max(np.abs(difference[tail] - final)) > step / 20:
        raise ValueError("the trim voltage still moves at the end of the run")
    after = t >= event
    outside = np.flatnonzero(after & (np.abs(difference - final) > step / 4))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise ValueError("the trim voltage ends outside a quarter step")
    return float(t[last + 1] - event)


def read_settle(table, entries):
    """Settling time (s) of each slicer of a settle run, with its differential trim voltage's sign checked."""
    supply(table)
    times = []
    for index, (_, sign, magnitude) in enumerate(entries):
        difference = table[f"v(x{index}.vtb)"] - table[f"v(x{index}.vta)"]
        final = float(difference[-1])
        want = np.sign(code_value(sign, magnitude))
        if want != 0 and np.sign(final) != want:
            raise spice.SpiceError(f"slicer {index} at code {code_value(sign, magnitude):+d} ends at "
                                   f"{final * 1e3:+.1f} mV, the wrong sign")
        times.append(settle_time(table["time"], difference, SETTLE_PD))
    return times


# figures
def seed_figures(trips, final_code, residual):
    """Figures of one seed from its trip points (V) at TRIP_CODES and at its final code."""
    for code in TRIP_CODES:
        if code not in trips or not np.isfinite(trips[code]):
            raise ValueError(f"no trip point at code {code:+d}")
    if not np.isfinite(residual):
        raise ValueError("no residual")
    positive = trips[31] - trips[0]
    negative = trips[0] - trips[-31]
    segments = ((0, 16), (16, 31), (0, -16), (-16, -31))
    steps = [(trips[high] - trips[low]) / (high - low) for low, high in segments]
    if not (positive > 0 and negative > 0):
        raise ValueError("a code +-31 moves the trip point the wrong way")
    middle = [(trips[16] - trips[0]) / positive, (trips[0] - trips[-16]) / negative]
    if not all(np.isfinite(middle)):
        raise ValueError("no share of the range at code 16")
    return {
        "before": trips[0],
        "residual": residual,
        "final_code": final_code,
        "range_positive": positive,
        "range_negative": negative,
        "asymmetry": positive - negative,
        "step_min": min(steps),
        "midscale": min((share - MIDDLE_SHARE) * 31 for share in middle),
    }


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(values[np.argmax(np.abs(values))])


def summary(per_seed):
    """Bench figures (mV) over the seeds."""
    if len(per_seed) < 2:
        raise ValueError("need two or more seeds")
    before = np.array([entry["before"] for entry in per_seed])
    return {
        "samples": len(per_seed),
        "residual_mv": max(abs(entry["residual"]) for entry in per_seed) * 1e3,
        "residual_worst_mv": worst([entry["residual"] for entry in per_seed]) * 1e3,
        "trim_range_mv": min(min(entry["range_positive"], entry["range_negative"]) for entry in per_seed) * 1e3,
        "before_sigma_mv": float(before.std(ddof=1)) * 1e3,
        "before_worst_mv": worst(before) * 1e3,
        "step_min_mv": min(entry["step_min"] for entry in per_seed) * 1e3,
        "range_asymmetry_mv": worst([entry["asymmetry"] for entry in per_seed]) * 1e3,
        "midscale_lsb": worst([entry["midscale"] for entry in per_seed]),
        "midscale_low_lsb": min(entry["midscale"] for entry in per_seed),
    }


def untrimmable(before, range_positive, range_negative):
    """Probability that an offset before trim lies beyond the trim range in its direction.

    Normals are fitted to the offsets before trim and to each direction's
    range (magnitudes). A positive offset, a trip point above zero, needs a
    negative code, so it is covered by range_negative, and a negative offset
    by range_positive. Returns the probability and the coverage of positive
    and negative offsets in sigma.
    """
    fits = []
    for values in (before, range_positive, range_negative):
        values = np.asarray(values, dtype=float).ravel()
        if values.size < 3 or not np.all(np.isfinite(values)):
            raise ValueError("need three or more finite values for each fit")
        fits.append((float(values.mean()), float(values.std(ddof=1))))
    if fits[1][0] <= 0 or fits[2][0] <= 0:
        raise ValueError("a mean range is not positive")
    (mean, sigma), (mean_pos, sigma_pos), (mean_neg, sigma_neg) = fits
    cover_positive = (mean_neg - mean) / np.hypot(sigma, sigma_neg)
    cover_negative = (mean_pos + mean) / np.hypot(sigma, sigma_pos)
    probability = float(norm.sf(cover_positive) + norm.sf(cover_negative))
    return probability, float(cover_positive), float(cover_negative)
