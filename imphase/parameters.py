"""Model parameters of one corner from short transistor runs."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from imphase import bias_startup, lane, measure as wave, phase_sweep, prbs, release as chain, spice

ROOT = spice.ROOT
UI = 62.5e-12
PERIOD = 2 * UI
PARTS = ROOT / "benches" / "parts"
MASK_HALF_WIDTH = 12.2e-12

# pulse runs
TX_START = 50e-12
PULSE_T0 = 150e-12
PULSE_TAPS = 16
PULSE_ROWS = 36
PULSE_GRID = 0.5e-12
PULSE_STEP = 1e-12
PULSE_SLICERS = (("d0", "ck_p"), ("e0", "ck_p"), ("d1", "ck_n"), ("e1", "ck_n"))

# The four clocked slicers load each CTLE output like 1.5 fF: that value
# matched the clocked run at tt within 0.2 mV rms away from the clock edges.
SLICER_LOAD = 1.5e-15

# noise band at the slicer input
NOISE_START = 1e6
NOISE_STOP = 100e9
NOISE_POINTS = 50

# Successive approximation takes one decision a clock period. The slicer
# clocks rise 40 ps (tt) to 54 ps (ss) into each period, q is read 134 ps into
# it and the update pulse follows, 10 ps into the next period.
CLOCK_DELAY = 20e-12
SAR_READ = 134e-12
SAR_WINDOW = 135e-12
SAR_FLAT = 10e-12
SAR_RAMP = 1e-12

# trim search
TRIM_CODES = (-31, -16, -1, 0, 1, 16, 31)
TRIM_FIRST = 128e-3
TRIM_STEPS = 11
TRIM_WARMUP = 1
TRIM_PRESET = -25e-3
TRIM_STEP = 2e-12
SOURCE_OHM = 160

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

# clock run
# Levels 15, 12, 10, 8, 5, 2 and 0 of quadrant 1, with every delay step at
# level 10, going down so that no sign bit changes. The code map needs level 0
# and levels near both ends of a quadrant (lanemodel/clock.py). A code before
# a split jump is read half a period early, so it is held for four periods,
# as is level 0, which alone fixes the map's ramp. Codes one step on are held
# for two periods and code 107 for three. The run starts at level 15, because
# the operating point at ff failed at code 64, where one pair of each
# interpolator carries no current.
CLOCK_CODES = (124, 112, 107, 106, 105, 104, 96, 84, 72, 64)
CLOCK_PERIODS = (4, 4, 3, 2, 2, 4, 4, 4, 4, 4)
CLOCK_SETTLE_PS = 600.0
CLOCK_SPLIT = 4
CLOCK_STEP = 1e-12
CLOCK_PINS = (("dp", "ck_dp"), ("dn", "ck_dn"), ("ep", "ck_ep"), ("en", "ck_en"))

# The reference source (benches/parts/refclk.sp, tdel=0) crosses 0.45 V rising
# at 16.7 ps + k T with nothing on its pins. Delays are read from these
# instants, as the model and the lane deck place the reference, so the 0.8 ps
# (tt) to 0.95 ps (ss) that the refbuf and wire load add at ri_p belong to the
# clock path. A pin further than 5 ps from them is not that source.
REFERENCE_START = 16.7e-12
REFERENCE_LAG = 5e-12

# divider release, halfway between two rising clock edges at tt
DIVIDER_RELEASE = 622.5e-12
DIVIDER_STOP = 1.2e-9
DIVIDER_STEP = 1e-12

# edge word launch
# The four clocks keep the lane's order, each source offset from ck_dp's. Each
# demux input is a 1 ns square wave, so every output changes at every capture
# once the first word after the release has gone. Its edges come about 45 ps
# after its own clock rises at tt, clear of the first stage's sampling edges at
# every corner. Started from zero, E0 runs freely until the reset reaches it,
# so div_rst falls four periods in, after its last free-running ck2g_e rise.
# E1's third launch changes its outputs 2.60 ns into the run at ss.
LAUNCH_CLOCKS = (("dp", 0.0), ("dn", 62.5e-12), ("ep", 31.25e-12), ("en", 93.75e-12))
LAUNCH_INPUTS = (("d0", "dp"), ("d1", "dn"), ("e0", "ep"), ("e1", "en"))
LAUNCH_DATA_DELAY = 55e-12
LAUNCH_RELEASE = 497.5e-12
LAUNCH_STOP = 2.68e-9
LAUNCH_STEP = 1e-12
LAUNCH_GROUPS = (("E0", ("eq0", "eq1", "eq2", "eq3")), ("E1", ("eq4", "eq5", "eq6", "eq7")))
LAUNCH_CAPTURES = 3
LAUNCH_SPREAD = 5e-12


INVERTER = """\
.subckt ckinv a y vdd vss nn=2 np=3
Nn y a vss vss nmos_lvt l=20n nfin={nn} asej={nn*27n*34n} adej={nn*27n*34n} psej={2*(nn*27n+34n)} pdej={2*(nn*27n+34n)}
Np y a vdd vdd pmos_lvt l=20n nfin={np} asej={np*27n*34n} adej={np*27n*34n} psej={2*(np*27n+34n)} pdej={2*(np*27n+34n)}
.ends ckinv
"""

# bench clock of benches/ctle.py
CTLE_CLOCK = spice.BENCH_CLOCK + """\
Vclock vclk 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 15p 10p 10p 52.5p 125p)
"""


def wire(node, femto):
    return f"Cw_{node} {node} 0 {{{femto:g}f*cap_scale*wire_scale}}"


def bias_block():
    """Bias block with its line loads, pd held low."""
    lines = ["Iref vbench ibias {20u/res_scale}", "Rpd pd lo 1k",
             "Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd 0 bias"]
    return lines + [wire(line, 5) for line in ("nb_ctle", "nb_ref", "nb_pi", "nb_dl", "nb_trim")]


def supplies():
    return ["Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0"]


def clock_driver(index, load, source="ck0", output=None):
    """Clock at a slicer pin through a chain sized as the delay buffer's driver."""
    output = output or f"clk{index}"
    lines = [
        f"Rck{index} {source} cka{index} 1k",
        f"Xck1_{index} cka{index} ckb{index} vdd 0 ckinv nn=2 np=3",
        f"Xck2_{index} ckb{index} ckc{index} vdd 0 ckinv nn=5 np=6",
        f"Xck3_{index} ckc{index} {output} vdd 0 ckinv nn=20 np=25",
        wire(output, 10),
    ]
    if load:
        lines.append(f"Xdm{index} {output} vdd 0 demux_clock_load")
    return lines


def clock_source(node="ck0", delay=0.0, name="Vclk"):
    """8 GHz source; the slicer clocks rise 40 ps (tt) to 54 ps (ss) into each period, plus delay."""
    start = (CLOCK_DELAY + delay) * 1e12
    return f"{name} {node} 0 pulse({{vdd}} 0 {start:g}p 10p 10p 52.5p 125p)"


def sar_pwl(sizes, warmup):
    """Update pulses of the search, each of area one step, one a period after warm-up."""
    points = ["0 0"]
    for index, size in enumerate(sizes):
        start = (warmup + index) * PERIOD + SAR_WINDOW
        height = size / (SAR_FLAT + SAR_RAMP)
        corners = [(start, 0), (start + SAR_RAMP, height), (start + SAR_RAMP + SAR_FLAT, height),
                   (start + 2 * SAR_RAMP + SAR_FLAT, 0)]
        points += [f"{time * 1e12:.3f}p {value:.6g}" for time, value in corners]
    return "pwl(" + " ".join(points) + ")"


def sar_steps(first, count):
    return [first / 2 ** k for k in range(count)]


def sar_stop(warmup, steps):
    return (warmup + steps) * PERIOD + SAR_READ + 2e-12


# runs
@dataclass
class Run:
    name: str
    deck: str
    waveform: str = ""
    cpu_s: float = 0.0
    log: str = ""
    table: dict = field(default_factory=dict)
    plan: dict = field(default_factory=dict)


def run_deck(run, folder, header_file):
    """One ngspice run in its own folder; its log is checked and its CPU kept."""
    work = Path(folder) / run.name
    work.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(work)
    if run.waveform:
        (work / run.waveform).unlink(missing_ok=True)
    deck = work / f"{run.name}.sp"
    deck.write_text(run.deck)
    log_path = work / "ngspice.log"
    with open(log_path, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(Path(header_file).resolve()), str(deck.resolve())],
                                   cwd=work, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu_s = usage.ru_utime + usage.ru_stime
    run.log = log_path.read_text()
    if process.returncode != 0:
        raise spice.SpiceError(f"{run.name}: ngspice exited {process.returncode}; see {log_path}")
    try:
        spice.check_log(run.log)
    except spice.SpiceError as exc:
        raise spice.SpiceError(f"{run.name}: {exc}") from exc
    if run.waveform:
        run.table = spice.read_table(work / run.waveform)
    return run


def run_all(runs, folder, header_file, jobs=2):
    """Runs up to jobs at a time, in the order given; stops at the first failure."""
    if jobs < 1:
        raise ValueError("jobs must be at least 1")
    done = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_deck, run, folder, header_file): run for run in runs}
        try:
            for future in as_completed(futures):
                run = future.result()
                done[run.name] = run
                print(f"run {run.name}: {run.cpu_s:.1f} CPU s", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return done


# pulse response
def symbols(bits, count):
    """Symbols +1/-1 of the first count bits; bits must cover them."""
    if count > len(bits):
        raise ValueError(f"{len(bits)} bits do not cover {count} symbols")
    values = np.asarray(bits[:count])
    if not np.all(np.isin(values, (0, 1))):
        raise ValueError("bits hold values other than 0 and 1")
    return 2.0 * values - 1.0


def fit_pulse(t, v, bits, t_start, t0=PULSE_T0, taps=PULSE_TAPS, dt=PULSE_GRID, ui=UI):
    """Linear pulse response of one symbol, by least squares over a run from rest.

    The run is modelled as v(t) = dc + sum_n a_n h(t - t_start - n ui), with
    a_n = +1/-1 for bit n and h zero outside [t0, t0 + taps ui). Each sample
    time t_start + t0 + p dt + m ui gives one equation, so every phase p has
    the same symbol matrix, and the dc term is shared by all phases. Returns
    the pulse as the parameter dict holds it and the fit's error: rms and worst
    over the run, and over the phases within the mask half width of the most
    open phase.
    """
    t, v = wave.checked_waveform(t, v)
    phases = int(round(ui / dt))
    if abs(phases * dt - ui) > 1e-6 * ui:
        raise ValueError(f"grid step {dt:g} s does not divide the UI")

    # every phase of every UI inside the run
    first = int(np.ceil((t[0] - t_start - t0) / ui))
    last = int(np.floor((t[-1] - t_start - t0 - (phases - 1) * dt) / ui))
    rows = np.arange(first, last + 1)
    if rows.size < 2 * (taps + 1):
        raise ValueError(f"{rows.size} UI of run are too few for {taps} taps")
    times = t_start + t0 + rows[:, None] * ui + np.arange(phases)[None, :] * dt
    samples = np.interp(times, t, v)

    # a_(m-k) in column k, zero before bit 0
    a = symbols(bits, rows[-1] + 1)
    index = rows[:, None] - np.arange(taps)[None, :]
    matrix = np.where(index >= 0, a[np.clip(index, 0, None)], 0.0)
    if np.linalg.matrix_rank(matrix) < taps:
        raise ValueError("the bit pattern does not determine every tap")

    # dc from what the taps cannot explain, then the taps of each phase
    basis, _ = np.linalg.qr(matrix)
    ones = np.ones(rows.size)
    alone = ones - basis @ (basis.T @ ones)
    if alone @ alone < 1e-9 * rows.size:
        raise ValueError("the bit pattern cannot tell the dc term from the taps")
    dc = float(alone @ samples.sum(axis=1) / (phases * (alone @ alone)))
    solution, *_ = np.linalg.lstsq(matrix, samples - dc, rcond=None)
    error = samples - dc - matrix @ solution

    # residual near the most open phase
    opening = np.abs(samples[rows >= taps]).mean(axis=0)
    centre = int(np.argmax(opening))
    span = int(MASK_HALF_WIDTH / dt)
    near = np.abs((np.arange(phases) - centre + phases // 2) % phases - phases // 2) <= span

    pulse = {"t0_s": float(t0), "dt_s": float(dt),
             "h_v": [float(x) for x in solution.reshape(-1)], "dc_v": dc}
    residual = {
        "rms_v": float(np.sqrt(np.mean(error ** 2))),
        "worst_v": float(np.max(np.abs(error))),
        "centre_s": float(t0 + centre * dt),
        "centre_rms_v": float(np.sqrt(np.mean(error[:, near] ** 2))),
        "centre_worst_v": float(np.max(np.abs(error[:, near]))),
    }
    return pulse, residual


def pulse_wave(pulse, bits, t_start, t, ui=UI):
    """Waveform that a pulse dict predicts for bits sent from t_start, from rest."""
    h = np.asarray(pulse["h_v"], dtype=float)
    grid = pulse["t0_s"] + pulse["dt_s"] * np.arange(h.size)
    t = np.asarray(t, dtype=float)
    result = np.full(t.shape, float(pulse["dc_v"]))
    for n, symbol in enumerate(symbols(bits, len(bits))):
        result += symbol * np.interp(t - t_start - n * ui, grid, h, left=0.0, right=0.0)
    return result


def pulse_stop(rows=PULSE_ROWS, t0=PULSE_T0):
    return TX_START + t0 + rows * UI


def pulse_deck(netlist_file, waveform_file, cal=False, slicers=True, rows=PULSE_ROWS,
               step=PULSE_STEP):
    """CTLE from rest, PRBS7 from the bench transmitter through the channel.

    With slicers the CTLE drives four slicers clocked as in benches/ctle.py,
    otherwise their measured load. Returns the deck and the bits sent.
    """
    tstop = pulse_stop(rows)
    pattern = prbs.prbs7(int(np.ceil(tstop / UI)) + 2)
    pins = [("cal", 1 if cal else 0)]
    lines = [
        "* CTLE pulse run, PRBS7 from rest" + (" with cal high" if cal else ""),
        f".include {netlist_file}",
        f".include {PARTS / 'channel.sp'}",
        "",
        "* supplies, transmitter and channel",
        "Vlane vdd 0 {vdd}",
        *lane.source_lines(pattern, TX_START),
        "",
        "* termination, CTLE and bias",
        "Xterm padp padn inp inn vcm_in vdd 0 rx_term",
        "Xctle inp inn dp dn vcm_in nb_ctle cal vdd 0 ctle",
        "Rpd pd lo 1k",
        "Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd 0 bias",
    ]
    loads = [("inp", 8), ("inn", 8), ("dp", 12), ("dn", 12), ("vcm_in", 0.15)]
    loads += [(line, 5) for line in ("nb_ctle", "nb_ref", "nb_pi", "nb_dl", "nb_trim")]
    if slicers:
        lines += ["", "* slicer clocks", CTLE_CLOCK, "* four slicers on the CTLE output"]
        for name, clock in PULSE_SLICERS:
            trims = lane._trim_pins(name, 0)
            pins += trims
            lines.append(f"Xs{name} dp dn {clock} q{name} qb{name} "
                         f"{' '.join(pin for pin, _ in trims)} nb_trim 0 vdd 0 slicer")
            loads += [(f"q{name}", 3), (f"qb{name}", 0.15)]
        loads += [("ck_p", 10), ("ck_n", 10)]
    else:
        lines += ["", "* the four slicers' input load",
                  f"Cs_dp dp 0 {SLICER_LOAD:.3e}", f"Cs_dn dn 0 {SLICER_LOAD:.3e}"]
    lines += ["", "* static controls"] + [lane._pin(name, level) for name, level in pins]
    lines += ["", "* wire loads"] + [wire(net, size) for net, size in loads]
    lines += [
        "",
        "* 1 GOhm on every node, as benches/ctle.py needs for an operating point at ff",
        ".option rshunt=1e9",
    ]
    lines += spice.transient_lines(step / 2, tstop, ["v(dp)", "v(dn)"], waveform_file, step)
    return "\n".join(lines) + "\n", pattern


def read_pulse(table, bits):
    t = table["time"]
    return fit_pulse(t, table["v(dp)"] - table["v(dn)"], bits, TX_START)


# noise
def transmitter_pads():
    """The bench transmitter's 50 Ohm a side, pad capacitance and AC coupling, from tx_src to txp and txn."""
    return [
        "Rtx_p tx_src_p tx_pad_p 50",
        "Rtx_n tx_src_n tx_pad_n 50",
        "Ctx_pad_p tx_pad_p 0 150f",
        "Ctx_pad_n tx_pad_n 0 150f",
        "Ctx_ac_p tx_pad_p txp 100n",
        "Ctx_ac_n tx_pad_n txn 100n",
    ]


def noise_deck(netlist_file):
    """Termination and CTLE with the transmitter's source impedance and the channel."""
    lines = [
        "* CTLE output noise",
        f".include {netlist_file}",
        f".include {PARTS / 'channel.sp'}",
        "",
        "* supplies",
        *supplies(),
        "",
        "* transmitter at rest, 50 Ohm a side, pad and coupling capacitors",
        "Vtx_p tx_src_p 0 dc 0 ac 0.5",
        "Vtx_n tx_src_n 0 dc 0 ac -0.5",
        *transmitter_pads(),
        "Xchan txp txn padp padn channel",
        "",
        "* termination, CTLE with the slicers' load, bias",
        "Xterm padp padn inp inn vcm_in vdd 0 rx_term",
        "Xctle inp inn dp dn vcm_in nb_ctle cal vdd 0 ctle",
        "Rcal cal lo 1k",
        f"Cs_dp dp 0 {SLICER_LOAD:.3e}",
        f"Cs_dn dn 0 {SLICER_LOAD:.3e}",
        *bias_block(),
        *[wire(net, size) for net, size in (("inp", 8), ("inn", 8), ("dp", 12), ("dn", 12), ("vcm_in", 0.15))],
        "",
        "* KLU gives wrong noise, so this deck uses the sparse solver",
        ".options sparse",
        ".control",
        f"noise v(dp,dn) vtx_p dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "let noise_out_v = onoise_total",
        "print noise_out_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(log, name):
    """The value printed as 'name = number'; raises if it is missing or not finite."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise spice.SpiceError(f"the log holds no {name}")
    try:
        value = float(found[-1])
    except ValueError as exc:
        raise spice.SpiceError(f"{name} is not a number: {found[-1]!r}") from exc
    if not np.isfinite(value):
        raise spice.SpiceError(f"{name} is {value}")
    return value


def read_noise(log):
    value = printed(log, "noise_out_v")
    if not 0 < value < 0.1:
        raise spice.SpiceError(f"integrated output noise of {value:g} V is not plausible")
    return value


# trim
def trim_deck(netlist_file, waveform_file, codes=TRIM_CODES, step=TRIM_STEP):
    """Slicers side by side, each finding its trip point by successive approximation.

    Each slicer's differential input is the voltage on a 1 pF bench capacitor,
    which an update pulse once a period moves by one step, down when q is high
    and up when it is low. The first clock edge sees a negative preset, so that
    every search starts from q low.
    """
    lines = [
        "* slicer trip points by successive approximation",
        f".include {netlist_file}",
        "",
        INVERTER,
        "* CTLE common mode, 0.47 V at ss to 0.53 V at ff",
        ".param vcm={0.5 + (vdd - 0.7)*0.857}",
        "",
        "* supplies and bias",
        *supplies(),
        *bias_block(),
        "",
        "* clock, search steps and the preset of the first edge",
        clock_source(),
        f"Vwin win 0 {sar_pwl(sar_steps(TRIM_FIRST, TRIM_STEPS), TRIM_WARMUP)}",
        f"Vpre pre 0 pwl(0 {TRIM_PRESET:g} {TRIM_WARMUP * PERIOD * 1e12 - 5:g}p {TRIM_PRESET:g} "
        f"{TRIM_WARMUP * PERIOD * 1e12:g}p 0)",
    ]
    for index, value in enumerate(codes):
        trims = lane._trim_pins(f"t{index}", value)
        lines += ["", f"* slicer {index} at trim code {value:+d}"]
        lines += [f"R{pin} {pin} {'hi' if level else 'lo'} 1k" for pin, level in trims]
        lines += clock_driver(index, load=False)
        lines += [
            f"Cacc{index} acc{index} 0 1p",
            f"Racc{index} acc{index} 0 1e12",
            f"Bacc{index} 0 acc{index} I=-1p*v(win)*tanh(20*(v(q{index})/v(vdd) - 0.5))",
            f"Ep{index} srcp{index} 0 vol='vcm + 0.5*(v(acc{index}) + v(pre))'",
            f"En{index} srcn{index} 0 vol='vcm - 0.5*(v(acc{index}) + v(pre))'",
            f"Rp{index} srcp{index} inp{index} {SOURCE_OHM}",
            f"Rn{index} srcn{index} inn{index} {SOURCE_OHM}",
            wire(f"inp{index}", 12),
            wire(f"inn{index}", 12),
            f"X{index} inp{index} inn{index} clk{index} q{index} qb{index} "
            f"{' '.join(pin for pin, _ in trims)} nb_trim 0 vdd 0 slicer",
            wire(f"q{index}", 4),
            wire(f"qb{index}", 0.15),
        ]
    probes = ["v(vdd)"] + [f"v(acc{k})" for k in range(len(codes))]
    probes += [f"v(q{k})" for k in range(len(codes))]
    lines += [""] + spice.transient_lines(step / 2, sar_stop(TRIM_WARMUP, TRIM_STEPS), probes,
                                          waveform_file, step)
    return "\n".join(lines) + "\n"


def sar_trace(t, acc, q, vdd, warmup, steps):
    """Searched value before each decision and the level of q (in vdd) at each read.

    The last entries are those of the final decision, which moves nothing.
    """
    reads = (warmup + np.arange(steps + 1)) * PERIOD + SAR_READ
    if reads[-1] > t[-1]:
        raise spice.SpiceError("the run stopped before the last decision")
    return wave.sample(t, acc, reads), wave.sample(t, q, reads) / vdd


def sar_result(values, levels, sizes, upward):
    """Searched value at which the decision flips.

    Every step must move the value by at most its size (a step that meets a
    slow decision moves it less). The final decision halves the last step, or
    leaves the value where it is when q is still between 20 and 80 % of vdd,
    because the input then sits on the trip point. upward says whether a high
    q moved the value up.
    """
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if values.shape != (len(sizes) + 1,) or levels.shape != values.shape:
        raise ValueError(f"need {len(sizes) + 1} values and levels")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(levels))):
        raise ValueError("search trace holds NaN or infinite values")
    moves = np.abs(np.diff(values))
    if np.any(moves > 1.02 * np.asarray(sizes)):
        raise ValueError("a search step moved further than its size")
    if levels[-1] > 0.8:
        half = sizes[-1] / 2
    elif levels[-1] < 0.2:
        half = -sizes[-1] / 2
    else:
        half = 0.0
    return float(values[-1] + (half if upward else -half))


def read_trim(table, codes=TRIM_CODES):
    """Trip point (V) of each slicer of the trim run."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    sizes = sar_steps(TRIM_FIRST, TRIM_STEPS)
    reach = 2 * TRIM_FIRST - sizes[-1]
    trips = []
    for index, value in enumerate(codes):
        values, levels = sar_trace(t, table[f"v(acc{index})"], table[f"v(q{index})"], vdd,
                                      TRIM_WARMUP, TRIM_STEPS)
        trip = sar_result(values, levels, sizes, upward=False)
        if abs(trip) > reach - sizes[-1]:
            raise spice.SpiceError(f"trip point of code {value:+d} lies outside the search, "
                                   f"{trip * 1e3:+.2f} mV")
        trips.append(float(trip))
    return trips


def trim_slope(codes, trips):
    """Least-squares trip step per code (V); negative when the sign is swapped."""
    codes = np.asarray(codes, dtype=float)
    trips = np.asarray(trips, dtype=float)
    if codes.shape != trips.shape or codes.size < 2 or np.ptp(codes) == 0:
        raise ValueError("need two or more distinct codes with one trip point each")
    if not np.all(np.isfinite(trips)):
        raise ValueError("trip points hold NaN or infinite values")
    return float(np.polyfit(codes, trips, 1)[0])


# sampling instant
def sampling_deck(netlist_file, waveform_file, step=SAMPLE_STEP):
    """One slicer and a differential step that a search moves across its clock edge.

    The step rises at SAMPLE_REF plus the offset on node acc (1 V a ps) in
    every period and falls 35 ps later. A high q, the step seen, moves the
    next step later.
    """
    period = f"(time - 125p*floor(time/125p))"
    centre = f"({SAMPLE_REF * 1e12:g}p + v(acc)*1p)"
    edge = f"{SAMPLE_EDGE * 1e12:g}p"
    rise = f"min(max(({period} - {centre} + {edge}/2)/{edge}, 0), 1)"
    fall = f"min(max(({period} - {centre} - {SAMPLE_HOLD * 1e12:g}p + {edge}/2)/{edge}, 0), 1)"
    lines = [
        "* slicer sampling instant, a step searched across the clock edge",
        f".include {netlist_file}",
        f".include {PARTS / 'demux_clock_load.sp'}",
        "",
        INVERTER,
        "* CTLE common mode, 0.47 V at ss to 0.53 V at ff",
        ".param vcm={0.5 + (vdd - 0.7)*0.857}",
        "",
        "* supplies and bias",
        *supplies(),
        *bias_block(),
        "",
        "* clock through the driver chain, with a demux clock pin",
        clock_source(),
        *clock_driver(0, load=True),
        "",
        "* search",
        f"Vwin win 0 {sar_pwl(sar_steps(SAMPLE_FIRST, SAMPLE_STEPS), SAMPLE_WARMUP)}",
        "Cacc acc 0 1p",
        "Racc acc 0 1e12",
        "Bacc 0 acc I=1p*v(win)*tanh(20*(v(q0)/v(vdd) - 0.5))",
        f"Bstep step 0 V=-1 + 2*{rise} - 2*{fall}",
        "",
        "* slicer at trim code 0 behind the CTLE's output resistance",
        f"Ep srcp 0 vol='vcm + {SAMPLE_AMPLITUDE:g}*v(step)'",
        f"En srcn 0 vol='vcm - {SAMPLE_AMPLITUDE:g}*v(step)'",
        f"Rp srcp inp {SOURCE_OHM}",
        f"Rn srcn inn {SOURCE_OHM}",
        wire("inp", 12),
        wire("inn", 12),
    ]
    trims = lane._trim_pins("s", 0)
    lines += [f"R{pin} {pin} lo 1k" for pin, _ in trims]
    lines += [
        f"X0 inp inn clk0 q0 qb0 {' '.join(pin for pin, _ in trims)} nb_trim 0 vdd 0 slicer",
        wire("q0", 4),
        wire("qb0", 0.15),
    ]
    probes = ["v(vdd)", "v(acc)", "v(q0)", "v(clk0)", "v(inp)", "v(inn)"]
    lines += [""] + spice.transient_lines(step / 2, sar_stop(SAMPLE_WARMUP, SAMPLE_STEPS), probes,
                                          waveform_file, step)
    return "\n".join(lines) + "\n"


def read_sampling(table):
    """Delay (s) from the clock crossing at vdd/2 to the step at the pins that is decided half-way."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    sizes = sar_steps(SAMPLE_FIRST, SAMPLE_STEPS)
    values, levels = sar_trace(t, table["v(acc)"], table["v(q0)"], vdd, SAMPLE_WARMUP, SAMPLE_STEPS)
    offset = sar_result(values, levels, sizes, upward=True)
    if abs(offset) > SAMPLE_RANGE:
        raise spice.SpiceError(f"the decision flips {offset:+.2f} ps from the step's reference, "
                               "outside the search")

    # the last period's clock crossing and the step at the pins
    start = (SAMPLE_WARMUP + SAMPLE_STEPS) * PERIOD
    clock = wave.crossings(t, table["v(clk0)"], vdd / 2, "rise")
    clock = clock[(clock > start) & (clock < start + PERIOD)]
    pins = wave.crossings(t, table["v(inp)"] - table["v(inn)"], 0.0, "rise")
    pins = pins[(pins > start) & (pins < start + PERIOD)]
    if clock.size != 1 or pins.size != 1:
        raise spice.SpiceError("the last period holds no single clock rise and step")
    lag = pins[0] - (start + SAMPLE_REF + values[-1] * 1e-12)
    return float(start + SAMPLE_REF + offset * 1e-12 + lag - clock[0])


# clock delays
def clock_windows(codes, settle=CLOCK_SETTLE_PS, periods=CLOCK_PERIODS):
    """Start and end (ps) of the window of each code; periods is a count or one count a code."""
    counts = [periods] * len(codes) if isinstance(periods, int) else list(periods)
    if len(counts) != len(codes) or min(counts) < 2:
        raise ValueError("need two or more periods for every code")
    ends = settle + phase_sweep.PERIOD_PS * np.cumsum(counts)
    starts = np.concatenate(([settle], ends[:-1]))
    return np.stack([starts, ends], axis=1)


def split_jump(old, new):
    return abs(new - old) > CLOCK_SPLIT


def jump_steps(old, new, at):
    """Codes and times (ps) that take one path from code old to code new, arriving at at.

    A jump of more than CLOCK_SPLIT codes is split in two halves half a period
    apart, so that one half stretches a high half-cycle and the other a low
    one. A single jump stretches only one, which moves the converter's AC
    coupling off its operating point for several periods. A jump into another
    quadrant goes through the last code before the boundary and the boundary
    code, so that the sign bit flips while one cell moves, not while the
    flipped pair carries many cells.
    """
    half = phase_sweep.PERIOD_PS / 2
    if old >> 6 != new >> 6:
        boundary = (new >> 6) << 6
        middle = [value for value in (boundary - 1, boundary) if min(old, new) < value < max(old, new)]
        times = [at - half, at - half / 2][-len(middle):] if middle else []
        return list(zip(times, middle)) + [(at, new)]
    if split_jump(old, new):
        return [(at - half, (old + new) // 2), (at, new)]
    return [(at, new)]


def code_steps(codes, settle=CLOCK_SETTLE_PS, periods=CLOCK_PERIODS):
    """Times (ps) and data codes of the clock run."""
    windows = clock_windows(codes, settle, periods)
    steps = [(0.0, codes[0])]
    for index in range(1, len(codes)):
        steps += jump_steps(codes[index - 1], codes[index], float(windows[index, 0]))
    return steps


def clock_deck(netlist_file, waveform_file, codes=CLOCK_CODES, full_demux=False,
               settle=CLOCK_SETTLE_PS, periods=CLOCK_PERIODS, step=CLOCK_STEP, slicer_park="park",
               full_slicer=False):
    """refbuf and both phase paths with their slicers and demux clock loads, code by code.

    The deck is the phase bench's (imphase/phase_sweep.py), with the same
    loads and park release, on the schedule of code_steps.
    """
    codes = list(codes)
    stop = clock_windows(codes, settle, periods)[-1, 1]
    probes = ["v(ri_p)"] + [f"v({pin})" for _, pin in CLOCK_PINS]
    return phase_sweep.deck_text(netlist_file, waveform_file, schedule=code_steps(codes, settle, periods),
                                 stop=float(stop), step_ps=step * 1e12, probes=probes,
                                 full_demux=full_demux, slicer_park=slicer_park, full_slicer=full_slicer)


def reference_instants(t, ref):
    """Nominal rising crossings of the reference source for each rising crossing of ri_p."""
    pins = wave.crossings(t, ref, phase_sweep.REF_LEVEL, "rise")
    if pins.size == 0:
        raise spice.SpiceError("ri_p never rises through 0.45 V")
    nominal = REFERENCE_START + np.floor((pins - REFERENCE_START + PERIOD / 2) / PERIOD) * PERIOD
    lag = pins - nominal
    if np.any(lag < -0.1e-12) or np.any(lag > REFERENCE_LAG):
        raise spice.SpiceError(f"ri_p crosses {lag.min() * 1e12:+.2f} to {lag.max() * 1e12:+.2f} ps from "
                               "the reference source's instants")
    return nominal


def clock_delays(t, ref, clock, vdd, windows):
    """Delay (s) of the last clock rise in each window, and its change from the rise before.

    The rise is the last rising crossing of vdd/2 in the window and the
    reference the latest nominal instant of the source before it, so every
    delay lies in [0, 125 ps). The change is NaN when the window holds one
    rise only. A window without a rise raises.
    """
    t, ref = wave.checked_waveform(t, ref)
    references = reference_instants(t, ref)
    rises = wave.crossings(t, clock, vdd / 2, "rise")

    def delay(rise):
        before = references[references <= rise]
        if before.size == 0:
            raise spice.SpiceError("a clock rise has no reference crossing before it")
        return rise - before[-1]

    delays, changes = [], []
    for start, end in windows:
        inside = rises[(rises >= start) & (rises < end)]
        if inside.size == 0:
            raise spice.SpiceError(f"no clock rise between {start * 1e12:.1f} and {end * 1e12:.1f} ps")
        last = delay(inside[-1])
        if not 0 <= last < PERIOD:
            raise spice.SpiceError(f"delay of {last * 1e12:.2f} ps is not within one period")
        delays.append(float(last))
        changes.append(float(wave.wrap(last - delay(inside[-2]), PERIOD)) if inside.size > 1 else float("nan"))
    return delays, changes


def read_windows(codes, settle=CLOCK_SETTLE_PS, periods=CLOCK_PERIODS):
    """Spans (s) in which each code's clock rises are read.

    A span starts a period after its code is applied, when the new code has
    reached the pins, and ends when the next code, or the first half of a
    split jump, is applied.
    """
    windows = clock_windows(codes, settle, periods) * 1e-12
    spans = windows.copy()
    spans[:, 0] += PERIOD
    for index in range(len(codes) - 1):
        first = jump_steps(codes[index], codes[index + 1], 0.0)[0][0]
        spans[index, 1] += first * 1e-12
    if np.any(spans[:, 1] - spans[:, 0] < PERIOD - 1e-15):
        raise ValueError("a code is held too briefly to hold a settled rise")
    return spans


def read_clock(table, vdd, codes=CLOCK_CODES, settle=CLOCK_SETTLE_PS, periods=CLOCK_PERIODS):
    """Delays of the four slicer clocks at each code, from the last rise before the next code.

    Also returns the largest change of a delay from the rise before, which
    shows how far the clocks still moved when they were read.
    """
    spans = read_windows(codes, settle, periods)

    # the table lists the codes rising, whatever order the run takes them in
    order = np.argsort(codes, kind="stable")
    result = {"codes": [int(codes[k]) for k in order]}
    drift = 0.0
    for key, pin in CLOCK_PINS:
        delays, changes = clock_delays(table["time"], table["v(ri_p)"], table[f"v({pin})"], vdd, spans)
        result[f"{key}_s"] = [delays[k] for k in order]
        drift = max(drift, float(np.nanmax(np.abs(changes), initial=0.0)))
    return result, drift


# divider release
def divider_deck(netlist_file, waveform_file, release=DIVIDER_RELEASE, step=DIVIDER_STEP):
    """The D0 demux on a clock driven like the delay buffer's, div_rst released once."""
    lines = [
        "* divider release, div_rst falling to the first rise of ck2g",
        f".include {netlist_file}",
        "",
        INVERTER,
        "* supplies",
        *supplies(),
        "",
        "* clock through the driver chain",
        clock_source(),
        *clock_driver(0, load=False),
        "",
        "* slicer output held low, div_rst from a logic register through 1 kOhm",
        "Rd d lo 1k",
        wire("d", 3),
        f"Vrst s_rst 0 pwl(0 {{vdd}} {release * 1e12:g}p {{vdd}} {release * 1e12 + 20:g}p 0)",
        "Rrst s_rst div_rst 1k",
        wire("div_rst", 0.15),
        "",
        "Xd0 d clk0 div_rst rst_next q3 q2 q1 q0 ck2g vdd 0 demux",
        wire("rst_next", 0.15),
        *[wire(node, 5.5) for node in ("q3", "q2", "q1", "q0", "ck2g")],
        "",
        "* start from zero, because the flip-flops give no unique operating point at ff",
    ]
    text = "\n".join(lines) + "\n"
    probes = ["v(vdd)", "v(div_rst)", "v(clk0)", "v(ck2g)"]
    tail = spice.transient_lines(step / 2, DIVIDER_STOP, probes, waveform_file, step)
    tail[0] += " uic"
    return text + "\n".join(tail) + "\n"


def read_divider(table, release=DIVIDER_RELEASE):
    """Latency (s) from div_rst falling through vdd/2 to the first rise of ck2g, and the clock phase."""
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    falls = wave.crossings(t, table["v(div_rst)"], vdd / 2, "fall")
    falls = falls[falls > release - PERIOD]
    if falls.size != 1:
        raise spice.SpiceError(f"div_rst falls {falls.size} times after its release")
    rises = wave.crossings(t, table["v(ck2g)"], vdd / 2, "rise")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise spice.SpiceError("ck2g does not rise after the release")
    edges = wave.crossings(t, table["v(clk0)"], vdd / 2, "rise")
    edges = edges[edges < falls[0]]
    if edges.size == 0:
        raise spice.SpiceError("no clock edge before the release")
    return float(rises[0] - falls[0]), float(falls[0] - edges[-1])


# edge word launch
def launch_deck(netlist_file, waveform_file, release=LAUNCH_RELEASE, stop=LAUNCH_STOP, step=LAUNCH_STEP):
    """The lane's four demuxes and release latch on four driven clocks, div_rst released once."""
    lines = [
        "* edge word launch, the outputs of E0 and E1 after ck2g_e rises",
        f".include {netlist_file}",
        f".include {PARTS / 'slicer_clock_load.sp'}",
        "",
        INVERTER,
        "* supplies",
        *supplies(),
        "",
        "* CTLE output as the slicers see it, 20 mV apart",
        "Vdp sdp 0 0.51", "Rdp sdp dp 200", "Vdn sdn 0 0.49", "Rdn sdn dn 200",
        wire("dp", 12), wire("dn", 12),
    ]
    for name, delay in LAUNCH_CLOCKS:
        lines += ["", f"* ck_{name} through the driver chain, with its slicer's clock pin",
                  clock_source(f"src_{name}", delay, f"Vsrc_{name}"),
                  *clock_driver(name, load=False, source=f"src_{name}", output=f"ck_{name}"),
                  f"Xs{name} dp dn ck_{name} vdd 0 slicer_clock_load"]

    # Each input is a slicer output: a 1 kOhm source with 10 ps edges.
    lines += ["", "* demux inputs, 1 ns square waves"]
    for name, clock in LAUNCH_INPUTS:
        delay = dict(LAUNCH_CLOCKS)[clock] + CLOCK_DELAY + LAUNCH_DATA_DELAY
        lines += [f"Vpat_{name} src_pat_{name} 0 pulse(0 {{vdd}} {delay * 1e12:g}p 10p 10p 490p 1000p)",
                  f"Rpat_{name} src_pat_{name} pat_{name} 1k", wire(f"pat_{name}", 3)]
    lines += [
        "",
        "* div_rst from a logic register through 1 kOhm",
        f"Vrst s_rst 0 pwl(0 {{vdd}} {release * 1e12:g}p {{vdd}} {release * 1e12 + 20:g}p 0)",
        "Rrst s_rst div_rst 1k",
        wire("div_rst", 0.15),
        "",
        "* demuxes and release latch as the lane wires them",
        *chain.chain_lines(),
        "",
        "* demux outputs to the logic, 5 fF of wire and an input",
    ]
    for name in lane.OUTPUTS:
        lines += [wire(name, 5), f"Cl_{name} {name} 0 {lane.LOGIC_LOAD:.3e}"]
    lines += ["", "* start from zero, because the flip-flops give no unique operating point at ff"]
    text = "\n".join(lines) + "\n"
    probes = ["v(vdd)", "v(div_rst)", "v(ck2g_e)"] + [f"v({name})" for _, group in LAUNCH_GROUPS
                                                     for name in group]
    tail = spice.transient_lines(step / 2, stop, probes, waveform_file, step)
    tail[0] += " uic"
    return text + "\n".join(tail) + "\n"


def read_launch(table, spread=LAUNCH_SPREAD, captures=LAUNCH_CAPTURES):
    """Delay (s) from ck2g_e rising through vdd/2 to the outputs of E0 and of E1 changing.

    Each change of an output after the first ck2g_e rise that follows the
    release is read from the last ck2g_e rise before it. A group's delay is
    the mean of its rising and its falling changes, so that the mix of the two
    does not move it. An output that never changes, a group that changes
    after fewer than captures rises of ck2g_e or in one direction only, or
    one whose changes spread by more than spread, is refused.
    """
    needed = ["time", "v(vdd)", "v(div_rst)", "v(ck2g_e)"]
    needed += [f"v({name})" for _, group in LAUNCH_GROUPS for name in group]
    missing = [name for name in needed if name not in table]
    if missing:
        raise spice.SpiceError(f"the launch waveform lacks {', '.join(missing)}")
    t = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    falls = wave.crossings(t, table["v(div_rst)"], vdd / 2, "fall")
    if falls.size != 1:
        raise spice.SpiceError(f"div_rst falls {falls.size} times, not once")
    rises = wave.crossings(t, table["v(ck2g_e)"], vdd / 2, "rise")
    rises = rises[rises > falls[0]]
    if rises.size == 0:
        raise spice.SpiceError("ck2g_e does not rise after the release")

    delays = []
    for group, names in LAUNCH_GROUPS:
        changes = {"rise": [], "fall": []}
        launches = set()
        for name in names:
            if not np.any(wave.crossings(t, table[f"v({name})"], vdd / 2, "both") > rises[0]):
                raise spice.SpiceError(f"{name} of {group} never changes after ck2g_e rises")
            for direction, found in changes.items():
                moves = wave.crossings(t, table[f"v({name})"], vdd / 2, direction)
                moves = moves[moves > rises[0]]
                before = np.searchsorted(rises, moves) - 1
                launches.update(before.tolist())
                found.extend(moves - rises[before])
        if len(launches) < captures:
            raise spice.SpiceError(f"the outputs of {group} change after {len(launches)} rises of ck2g_e, "
                                   f"fewer than {captures}")
        if not changes["rise"] or not changes["fall"]:
            raise spice.SpiceError(f"the outputs of {group} change in one direction only")
        every = np.concatenate([changes["rise"], changes["fall"]])
        if np.ptp(every) > spread:
            raise spice.SpiceError(f"the outputs of {group} change {every.min() * 1e12:.1f} to "
                                   f"{every.max() * 1e12:.1f} ps after ck2g_e rises, more than "
                                   f"{spread * 1e12:g} ps apart")
        delays.append(float(np.mean(changes["rise"]) + np.mean(changes["fall"])) / 2)
    return delays


# bias start-up
def bias_deck(netlist_file, waveform_file=bias_startup.WAVEFORM, lane_netlist=bias_startup.LANE_NETLIST):
    """The start-up deck of the lane's bias tree on the netlist given, and its plan."""
    return bias_startup.deck(netlist_file, waveform_file, lane_netlist)


def read_bias(table, plan):
    """Start-up (s) from pd falling to every consumer within 1 % and every trim within a quarter step."""
    return bias_startup.read(table, plan)


# all runs of a corner
def corner_values(corner):
    """Supply and temperature of a corner, as signoff gives them or as the limits hold them."""
    table = spice.corners()
    if corner not in table:
        raise spice.SpiceError(f"no corner '{corner}'")
    vdd = float(os.environ.get("SIGNOFF_VDD") or table[corner]["vdd"])
    temp = float(os.environ.get("SIGNOFF_TEMP") or table[corner]["temp"])
    return vdd, temp


RUNS = ("launch", "clock", "bias", "pulse", "trim", "divider", "sampling", "pulse_cal", "noise")


def build_runs(netlist, names=RUNS):
    """Decks of the named runs, costliest first, and the bits of the pulse runs."""
    netlist = Path(netlist).resolve()
    runs, bits = [], {}
    for name in RUNS:
        if name not in names:
            continue
        if name == "clock":
            runs.append(Run(name, clock_deck(netlist, "clock.txt"), "clock.txt"))
        elif name in ("pulse", "pulse_cal"):
            cal = name == "pulse_cal"
            deck, bits[name] = pulse_deck(netlist, f"{name}.txt", cal=cal, slicers=not cal)
            runs.append(Run(name, deck, f"{name}.txt"))
        elif name == "trim":
            runs.append(Run(name, trim_deck(netlist, "trim.txt"), "trim.txt"))
        elif name == "divider":
            runs.append(Run(name, divider_deck(netlist, "divider.txt"), "divider.txt"))
        elif name == "launch":
            runs.append(Run(name, launch_deck(netlist, "launch.txt"), "launch.txt"))
        elif name == "sampling":
            runs.append(Run(name, sampling_deck(netlist, "sampling.txt"), "sampling.txt"))
        elif name == "bias":
            deck, plan = bias_deck(netlist, "bias.txt")
            runs.append(Run(name, deck, "bias.txt", plan=plan))
        elif name == "noise":
            runs.append(Run(name, noise_deck(netlist)))
    unknown = set(names) - set(RUNS)
    if unknown:
        raise ValueError(f"unknown runs: {', '.join(sorted(unknown))}")
    return runs, bits


def measure(folder, header_file=None, header_text=None, netlist_file=None, corner="tt", jobs=2,
            names=RUNS):
    """Run the decks of one corner and return the model's parameter dict.

    Prints each figure and each run's CPU seconds. With names, only those runs
    are made and only their entries are returned.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, temp = corner_values(corner)
    if header_file is None:
        if header_text is None:
            header_text = spice.header(corner)
        header_file = folder / "header.spice"
        header_file.write_text(header_text)
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text())
    runs, bits = build_runs(netlist_file, names)
    print(f"model parameters at {corner}, vdd {vdd} V, {temp} C: {len(runs)} runs, "
          f"{jobs} at a time, in {folder}", flush=True)
    done = run_all(runs, folder, header_file, jobs)

    params = {"corner": corner, "vdd": vdd, "temp": temp,
              "source": f"imphase.parameters, transistor runs of the schematic at {corner}; "
                        f"noise_rms_v is the CTLE output noise from {NOISE_START:g} to {NOISE_STOP:g} Hz "
                        "without the slicer's own noise"}
    for name in ("pulse", "pulse_cal"):
        if name in done:
            params[name], residual = read_pulse(done[name].table, bits[name])
            h = np.asarray(params[name]["h_v"])
            peak = int(np.argmax(np.abs(h)))
            worst = np.abs(h.reshape(PULSE_TAPS, -1)).sum(axis=0).max()
            print(f"{name}: peak {h[peak] * 1e3:.4g} mV at {(params[name]['t0_s'] + peak * PULSE_GRID) * 1e12:.1f} ps, "
                  f"sum of |h| at its worst phase {worst * 1e3:.4g} mV, dc {params[name]['dc_v'] * 1e3:+.4g} mV", flush=True)
            print(f"{name} fit error: rms {residual['rms_v'] * 1e3:.3g} mV, worst {residual['worst_v'] * 1e3:.3g} mV; "
                  f"within {MASK_HALF_WIDTH * 1e12:g} ps of the most open phase "
                  f"({residual['centre_s'] * 1e12:.1f} ps) rms {residual['centre_rms_v'] * 1e3:.3g} mV, "
                  f"worst {residual['centre_worst_v'] * 1e3:.3g} mV", flush=True)
    if "sampling" in done:
        params["sample_delay_s"] = read_sampling(done["sampling"].table)
        print(f"sample_delay_ps = {params['sample_delay_s'] * 1e12:.3f}")
    if "noise" in done:
        params["noise_rms_v"] = read_noise(done["noise"].log)
        print(f"noise_rms_mv = {params['noise_rms_v'] * 1e3:.4f} "
              f"(CTLE output, {NOISE_START:g} to {NOISE_STOP:g} Hz, slicer's own noise not included)")
    if "trim" in done:
        trips = read_trim(done["trim"].table)
        params["trim"] = {"codes": list(TRIM_CODES), "trip_v": trips}
        print("trim trip_mv = " + ", ".join(f"{value:+d}: {trip * 1e3:+.2f}"
                                            for value, trip in zip(TRIM_CODES, trips)))
        print(f"trim_step_mv = {trim_slope(TRIM_CODES, trips) * 1e3:.4f}")
    if "clock" in done:
        params["clock"], drift = read_clock(done["clock"].table, vdd)
        for index, value in enumerate(params["clock"]["codes"]):
            print(f"clock code {value:3d}: " + ", ".join(
                f"{key} {params['clock'][f'{key}_s'][index] * 1e12:7.2f}" for key, _ in CLOCK_PINS) + " ps")
        print(f"clock_drift_ps = {drift * 1e12:.3f} (largest change from the period before)")
    if "divider" in done:
        params["divider_latency_s"], phase = read_divider(done["divider"].table)
        print(f"divider_latency_ps = {params['divider_latency_s'] * 1e12:.1f} "
              f"(release {phase * 1e12:.1f} ps after a rising clock edge)")
    if "launch" in done:
        params["eq_after_ck2g_e_s"] = read_launch(done["launch"].table)
        for (group, names), delay in zip(LAUNCH_GROUPS, params["eq_after_ck2g_e_s"]):
            print(f"{group.lower()}_after_ck2g_e_ps = {delay * 1e12:.2f} ({names[0]}..{names[-1]} after ck2g_e rises, "
                  "mean of rising and falling changes)")
    if "bias" in done:
        startup = read_bias(done["bias"].table, done["bias"].plan)
        params["bias_startup_s"] = startup["startup"]
        for line in bias_startup.LINES + ("trim",):
            print(f"bias_{line}_ns = {startup[line] * 1e9:.3f}")
        print(f"bias_trim_voltage_step_mv = {startup['trim_step_v'] * startup['trim_polarity'] * 1e3:+.4f}")
        print(f"bias_startup_ns = {params['bias_startup_s'] * 1e9:.3f}")
    total = sum(run.cpu_s for run in done.values())
    print(f"params_cpu_s = {total:.1f}", flush=True)
    return params


def check_files(folder, corner):
    """Run folder, supply, header and leaf netlists of a load check at a corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, _ = corner_values(corner)
    header_file = folder / "header.spice"
    header_file.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(lane.netlist_text())
    return folder, vdd, header_file, netlist


def check_demux_load(folder, corner, codes=(5, 110, 236), periods=3, jobs=2):
    """Clock delays with the demux clock load and with whole demuxes, at a few codes."""
    folder, vdd, header_file, netlist = check_files(folder, corner)
    # whole demuxes give no operating point with parked slicers, so both decks tie the slicers' park low
    # both decks keep whole slicers, as in the recorded check
    runs = [Run(name, clock_deck(netlist.resolve(), "clock.txt", codes=codes, full_demux=name == "full",
                                 settle=600.0, periods=periods, slicer_park="0", full_slicer=True), "clock.txt")
            for name in ("full", "reduced")]
    done = run_all(runs, folder, header_file, jobs)
    worst = load_error(done["full"].table, done["reduced"].table, vdd, codes, periods)
    print(f"demux_load_error_ps = {worst * 1e12:.3f}")
    return worst


def load_error(full_table, reduced_table, vdd, codes, periods, settle=600.0):
    """Largest difference (s) of any clock pin's delay between a reduced deck and the full one, printed by code."""
    full, _ = read_clock(full_table, vdd, codes, settle, periods)
    reduced, _ = read_clock(reduced_table, vdd, codes, settle, periods)
    worst = 0.0
    for index, value in enumerate(codes):
        differences = [reduced[f"{key}_s"][index] - full[f"{key}_s"][index] for key, _ in CLOCK_PINS]
        if not all(np.isfinite(differences)):
            raise spice.SpiceError(f"code {value} has no delay at some clock pin")
        worst = max(worst, max(abs(x) for x in differences))
        print(f"code {value:3d}: reduced less full " +
              ", ".join(f"{key} {x * 1e12:+.3f}" for (key, _), x in zip(CLOCK_PINS, differences)) + " ps")
    return worst


# largest clock delay error that the slicer clock load part may add
SLICER_LOAD_LIMIT = 0.1e-12


def check_slicer_load(folder, corner, codes=(5, 110, 236), periods=3, jobs=2):
    """Clock delays with the slicer clock load and with whole slicers, at a few codes."""
    folder, vdd, header_file, netlist = check_files(folder, corner)
    # both decks park the paths through the operating point, as the phase bench does
    runs = [Run(name, clock_deck(netlist.resolve(), "clock.txt", codes=codes, settle=600.0, periods=periods,
                                 full_slicer=name == "full"), "clock.txt")
            for name in ("full", "reduced")]
    done = run_all(runs, folder, header_file, jobs)
    worst = load_error(done["full"].table, done["reduced"].table, vdd, codes, periods)
    print(f"slicer_load_error_ps = {worst * 1e12:.4f}")
    for name in ("full", "reduced"):
        print(f"{name} deck: {done[name].cpu_s:.1f} CPU s")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters of one corner from transistor runs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder; the parameters go to parameters-CORNER.json in it")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--runs", help=f"comma-separated subset of {','.join(RUNS)}; writes no JSON")
    parser.add_argument("--netlist", help="leaf netlists to use outside signoff (default: spice/*.sp now)")
    parser.add_argument("--check-demux-load", action="store_true",
                        help="compare the clock delays with whole demuxes and with the clock load part")
    parser.add_argument("--check-slicer-load", action="store_true",
                        help="compare the clock delays with whole slicers and with the slicer clock load part")
    args = parser.parse_args(argv)

    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "params" / args.corner)
    if args.check_demux_load:
        check_demux_load(folder / "demux-load", args.corner, jobs=args.jobs)
        return 0
    if args.check_slicer_load:
        worst = check_slicer_load(folder / "slicer-load", args.corner, jobs=args.jobs)
        if not worst <= SLICER_LOAD_LIMIT:
            print(f"the slicer clock load part is more than {SLICER_LOAD_LIMIT * 1e12:g} ps off the whole slicers")
            return 1
        return 0
    header_file, netlist_file = lane.signoff_files()
    if args.netlist:
        if netlist_file:
            raise SystemExit("--netlist is never used in a signoff run")
        netlist_file = Path(args.netlist).resolve()
    names = tuple(args.runs.split(",")) if args.runs else RUNS
    params = measure(folder, header_file=header_file, netlist_file=netlist_file, corner=args.corner,
                     jobs=args.jobs, names=names)
    if names == RUNS:
        from lanemodel.params import load

        load(params)
        path = folder / f"parameters-{args.corner}.json"
        path.write_text(json.dumps(params, indent=1) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
