#!/usr/bin/env python3
"""CTLE bench: PRBS7 through the channel, the eye at the CTLE output."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imphase import eye, lane, prbs, spice  # noqa: E402
from imphase.measure import crossings  # noqa: E402

UI = lane.UI
PERIOD = lane.PERIOD
TX_START = 50e-12
SETTLE = 2.0e-9

# Print every picosecond but let the solver take up to 2 ps between breakpoints.
# A slicer latch regenerates with a 2.0 ps time constant at ff, and a
# trapezoidal step of twice that leaves its differential mode without a pivot,
# so a 4 ps step ended the ff run. Against a 1 ps step at ss a 4 ps step read
# the half opening 1.8 mV low and the crossing 0.3 ps late.
STEP = 1e-12
MAX_STEP = 2e-12

# three PRBS7 periods for the eye, one for the calibration run
EYE_BITS = 3 * 127
CAL_BITS = 127

# the channel and the CTLE delay the last bit by about 220 ps
TAIL = 4 * UI

# The clock source is delayed so that, after its 33 ps inverter chain, the
# rising edges land near the lock point of the tt eye, where the data slicers
# sample. A slicer's kickback then falls where the eye is judged.
CLOCK_DELAY = 15e-12
CLOCK_EDGE = 10e-12

# slicer name and the clock that fires it
SLICERS = (("d0", "ck_p"), ("e0", "ck_p"), ("d1", "ck_n"), ("e1", "ck_n"))

CLOCK_CHAIN = spice.BENCH_CLOCK


def stop_time(bits):
    return TX_START + bits * UI + TAIL


def deck_text(cal, bits, netlist_file, waveform_file):
    """Bench deck: transmitter, channel, rx_term, ctle, four slicers, bias and clock."""
    tstop = stop_time(bits)
    if tstop < SETTLE + 16 * UI:
        raise ValueError(f"{bits} bits end before the settling time")
    pattern = prbs.prbs7(bits + int(math.ceil(TAIL / UI)) + 1)

    pins = [("pd", 0), ("cal", 1 if cal else 0)]
    for slicer, _ in SLICERS:
        pins += lane._trim_pins(slicer, 0)

    lines = [
        "* imphase ctle bench, PRBS7 through the channel" + (", cal high" if cal else ""),
        f".include {netlist_file}",
        f".include {spice.ROOT / 'benches' / 'parts' / 'channel.sp'}",
        "",
        "* supplies, the CTLE on its own source",
        "Vlane vdd 0 {vdd}",
        "Vctle vdd_ctle 0 {vdd}",
        "Vclock vclk 0 {vdd}",
        *lane.source_lines(pattern, TX_START),
        "",
        f"Vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} "
        f"{PERIOD / 2 - CLOCK_EDGE:.4e} {PERIOD:.4e})",
        CLOCK_CHAIN,
        "* static controls",
    ]
    lines += [lane._pin(name, level) for name, level in pins]
    lines += [
        "",
        "* termination, CTLE and bias",
        "Xterm padp padn inp inn vcm_in vdd 0 rx_term",
        "Xctle inp inn dp dn vcm_in nb_ctle cal vdd_ctle 0 ctle",
        "Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd 0 bias",
        "",
        "* four slicers on the CTLE output",
    ]
    for slicer, clock in SLICERS:
        trims = " ".join(name for name, _ in lane._trim_pins(slicer, 0))
        lines.append(f"Xs{slicer} dp dn {clock} q{slicer} qb{slicer} {trims} nb_trim 0 vdd 0 slicer")

    lines += ["", "* wire loads"]
    loads = [("inp", 8), ("inn", 8), ("dp", 12), ("dn", 12), ("ck_p", 10), ("ck_n", 10)]
    loads += [(line, 5) for line in ("nb_ctle", "nb_ref", "nb_pi", "nb_dl", "nb_trim")]
    loads += [(f"q{slicer}", 3) for slicer, _ in SLICERS]
    loads += [(f"qb{slicer}", 0.15) for slicer, _ in SLICERS]
    loads += [("vcm_in", 0.15)]
    lines += [f"Cw_{net} {net} 0 {{{size}f*cap_scale*wire_scale}}" for net, size in loads]

    probes = ["v(dp)", "v(dn)", "i(vctle)", "v(ck_p)", "v(ck_n)"]
    if cal:
        probes += ["v(xctle.gp)", "v(xctle.gn)", "v(vcm_in)"]
    lines += [
        "",
        "* Nodes between off devices leave the operating point singular at ss and",
        "* without a solution at ff. 1 GOhm on every node gives each a path to ground",
        "* and draws under 1 nA.",
        ".option rshunt=1e9",
    ]
    lines += spice.transient_lines(STEP, tstop, probes, waveform_file, MAX_STEP)
    return "\n".join(lines) + "\n"


def boundary_delay(crossing_phase, t_start, ui=UI):
    """Delay from the transmitter's bit boundary to the eye crossing, modulo one UI."""
    if not (ui > 0 and math.isfinite(crossing_phase) and math.isfinite(t_start)):
        raise ValueError("crossing phase, start and UI must be finite, UI positive")
    return float(np.mod(crossing_phase - t_start, ui))


def _after(t, v, start):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value arrays differ in shape")
    kept = t >= start
    if np.count_nonzero(kept) < 2:
        raise ValueError("fewer than two samples after the settling time")
    if not np.all(np.isfinite(v[kept])):
        raise ValueError("waveform holds NaN or infinite values")
    return t[kept], v[kept]


def time_average(t, v, start):
    """Mean of v over time from start to the end, by the trapezoid rule."""
    t, v = _after(t, v, start)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def largest_offset(t, signals, reference, start):
    """Largest |signal - reference| over the signals from start to the end."""
    if not signals:
        raise ValueError("no signal to compare")
    return max(float(np.max(np.abs(_after(t, np.asarray(s) - np.asarray(reference), start)[1])))
               for s in signals)


def check_clock(t, v, vdd, start):
    """Raise unless the clock swings within 10 % of both rails after start."""
    _, v = _after(t, v, start)
    if v.min() > 0.1 * vdd or v.max() < 0.9 * vdd:
        raise ValueError(f"clock swings {v.min():.3f} to {v.max():.3f} V, not rail to rail")


def _spans(starts, ends):
    """Time from each start to the first end after it, where no later start comes first."""
    spans = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        if later.size and (index + 1 == starts.size or later[0] < starts[index + 1]):
            spans.append(later[0] - start)
    return np.asarray(spans)


def clock_edges(t, v, vdd, start):
    """Median 20 to 80 % rise and fall times of a clock after start."""
    t, v = _after(t, v, start)
    low, high = 0.2 * vdd, 0.8 * vdd
    rises = _spans(crossings(t, v, low, "rise"), crossings(t, v, high, "rise"))
    falls = _spans(crossings(t, v, high, "fall"), crossings(t, v, low, "fall"))
    if rises.size == 0 or falls.size == 0:
        raise ValueError("clock does not pass both 20 % and 80 % of the supply")
    return float(np.median(rises)), float(np.median(falls))


def slowest_edges(t, clocks, vdd, start):
    """Slowest median rise and slowest median fall over the clocks."""
    if not clocks:
        raise ValueError("no clock to measure")
    edges = [clock_edges(t, clock, vdd, start) for clock in clocks]
    return max(rise for rise, _ in edges), max(fall for _, fall in edges)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cal", action="store_true", help="hold cal high and check the CTLE gates")
    parser.add_argument("--bits", type=int, help="PRBS7 bits sent (default three periods, one with --cal)")
    parser.add_argument("--plot", help="write the eye at the CTLE output to this PNG")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    header_file, netlist_file = lane.signoff_files()
    name = "ctle-cal" if args.cal else "ctle"
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR")
                  or spice.ROOT / "build" / "run" / f"{name}-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[args.corner]["vdd"])
    header_text = None if header_file else spice.header(args.corner)
    bits = args.bits or (CAL_BITS if args.cal else EYE_BITS)
    print(f"{name} at {args.corner}, vdd {vdd} V, {bits} bits sent, settling {SETTLE * 1e9:g} ns, in {folder}",
          flush=True)

    # build and run the deck
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text())
    waveform = folder / f"{name}.txt"
    if waveform.exists():
        waveform.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(args.cal, bits, Path(netlist_file).resolve(), waveform.name))
    spice.run([deck], folder, header_text=header_text, header_file=header_file)
    table = spice.read_table(waveform)
    t = table["time"]
    if t[-1] < stop_time(bits) - STEP:
        raise spice.SpiceError(f"run stopped at {t[-1] * 1e9:.3f} ns")
    print(f"ran to {t[-1] * 1e9:.3f} ns, cpu {lane.cpu_seconds():.1f} s", flush=True)

    check_clock(t, table["v(ck_p)"], vdd, SETTLE)
    check_clock(t, table["v(ck_n)"], vdd, SETTLE)
    rise, fall = slowest_edges(t, [table["v(ck_p)"], table["v(ck_n)"]], vdd, SETTLE)
    v = table["v(dp)"] - table["v(dn)"]
    common = (table["v(dp)"] + table["v(dn)"]) / 2
    current = -table["i(vctle)"]

    if args.cal:
        gates = [table["v(xctle.gp)"], table["v(xctle.gn)"]]
        offset = largest_offset(t, gates, table["v(vcm_in)"], SETTLE)
        output = largest_offset(t, [v], np.zeros_like(v), SETTLE)
        mean = max(abs(time_average(t, gate - table["v(vcm_in)"], SETTLE)) for gate in gates)
        print(f"cal_gate_offset_mv = {offset * 1e3:.4f}")
        print(f"cal_gate_mean_mv = {mean * 1e3:.4f}")
        print(f"cal_output_mv = {output * 1e3:.4f}")
        print(f"cal_output_mean_mv = {time_average(t, v, SETTLE) * 1e3:.4f}")
        print(f"vcm_in_mv = {time_average(t, table['v(vcm_in)'], SETTLE) * 1e3:.2f}")
    else:
        result = eye.measure(t, v, ui=UI, settle=SETTLE)
        if args.plot:
            eye.plot(t, v, args.plot, ui=UI, settle=SETTLE, eye=result,
                     title=f"CTLE output, {args.corner}, PRBS7 through the channel, "
                           f"{result.height * 1e3:.0f} mV, {result.width_ui:.2f} UI")
            print(f"wrote {args.plot}", flush=True)
        print(f"eye_height_mv = {result.height * 1e3:.2f}")
        print(f"eye_width_ui = {result.width_ui:.4f}")
        print(f"half_opening_mv = {result.half_opening * 1e3:.2f}")
        widened = eye.measure(t, v, ui=UI, settle=SETTLE, half_width=eye.MASK_HALF_WIDTH_MISMATCH_PS * 1e-12)
        print(f"half_opening_mismatch_mv = {widened.half_opening * 1e3:.2f}")
        print(f"crossing_ps = {boundary_delay(result.crossing_phase, TX_START) * 1e12:.2f}")
        print(f"bits = {result.bits}")

    print(f"clock_rise_ps = {rise * 1e12:.2f}")
    print(f"clock_fall_ps = {fall * 1e12:.2f}")
    print(f"vcm_out_mv = {time_average(t, common, SETTLE) * 1e3:.2f}")
    print(f"ctle_ma = {time_average(t, current, SETTLE) * 1e3:.4f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
