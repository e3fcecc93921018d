"""Interpolator level sweep: deck, delays, steps and INL."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from imphase import spice
from imphase.code import EDGE_OFFSET, decode
from imphase.measure import crossings

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "design" / "phase_sweep.sp"
PERIOD_PS = 125.0
LEVELS = 64
SETTLE_PS = 1000.0
WINDOW_PS = 500.0
MEASURED_PERIODS = 1
EDGE_PS = 10.0


def level_pins(level):
    """sgn_i, sgn_q and th[0..15] of a path at interpolator level 0..63."""
    if not isinstance(level, (int, np.integer)) or not 0 <= level < LEVELS:
        raise ValueError(f"level {level!r} is not an integer in 0..63")
    sgn_i, sgn_q, th, _ = decode(4 * int(level))
    return sgn_i, sgn_q, th


def windows(levels=LEVELS, settle=SETTLE_PS, window=WINDOW_PS):
    """Start and end (ps) of the window that holds each level in turn."""
    starts = settle + window * np.arange(levels)
    return np.stack([starts, starts + window], axis=1)


def _pwl(bits, settle, window):
    # hold the first bit through the settling time, then step at each window
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = settle + window * index
            points += [(at, bits[index - 1]), (at + EDGE_PS, bits[index])]
    return " ".join(f"{t:g}p {{{b}*vdd}}" for t, b in points)


def code_sources(path, offset, levels, settle, window):
    """Level sources of one path, each through 1 kOhm."""
    order = [(level + offset) % LEVELS for level in range(levels)]
    pins = [level_pins(level) for level in order]
    lines = []
    named = [("sgn_i", [p[0] for p in pins]), ("sgn_q", [p[1] for p in pins])]
    named += [(f"th{k}", [p[2][k] for p in pins]) for k in range(16)]
    for name, bits in named:
        lines.append(f"V{name}_{path} s{name}_{path} 0 pwl({_pwl(bits, settle, window)})")
        lines.append(f"R{name}_{path} s{name}_{path} {name}_{path} 1k")
    return lines


def deck_text(levels=LEVELS, settle=SETTLE_PS, window=WINDOW_PS):
    stop = settle + window * levels
    th = lambda path: " ".join(f"th{k}_{path}" for k in range(15, -1, -1))
    lines = [
        "* Phase sweep, refbuf with both interpolator paths and converters",
        "* Written by python3 -m imphase.phase --deck; regenerate it there rather than editing.",
        "",
        ".include ../../spice/refbuf.sp",
        ".include ../../spice/pi.sp",
        ".include ../../spice/cml2cmos.sp",
        ".include ../../spice/dcdb.sp",
        ".include ../parts/refclk.sp",
        "",
        "* supplies, one a block for its current",
        "Vref vdd_ref 0 {vdd}",
        "Vpid vdd_pid 0 {vdd}",
        "Vpie vdd_pie 0 {vdd}",
        "Vccd vdd_ccd 0 {vdd}",
        "Vcce vdd_cce 0 {vdd}",
        "Vdl vdd_dl 0 {vdd}",
        "Vbias vdd_bias 0 {vdd}",
        "",
        "* reference, four phases of 8 GHz, Q lagging I",
        "Xclk ri_p ri_n rq_p rq_n refclk",
    ]
    for name in ("ri_p", "ri_n", "rq_p", "rq_n"):
        lines.append(f"Cw_{name} {name} 0 {{15f*cap_scale*wire_scale}}")
    lines += [
        "",
        "* bias lines, a diode each as the bias block has",
        "Iref vdd_bias nb_ref {20u/res_scale}",
        "Nbref nb_ref nb_ref 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
        "Cw_nb_ref nb_ref 0 {5f*cap_scale*wire_scale}",
        "Ipi vdd_bias nb_pi {20u/res_scale}",
        "Nbpi nb_pi nb_pi 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
        "Cw_nb_pi nb_pi 0 {5f*cap_scale*wire_scale}",
        "Idl vdd_bias nb_dl {20u/res_scale}",
        "Ndl nb_dl nb_dl 0 0 nmos_lvt l=20n nfin=2 asej={2*27n*34n} adej={2*27n*34n} psej={2*(2*27n+34n)} pdej={2*(2*27n+34n)}",
        "Cw_nb_dl nb_dl 0 {5f*cap_scale*wire_scale}",
        "",
        "* park released at the start, after an operating point with the paths parked",
        "Vpark spark 0 pulse({vdd} 0 0 20p 20p 1 2)",
        "Rpark spark park 1k",
        "",
        "* reference buffer",
        "Xref ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd_ref 0 refbuf",
        "Cw_oi_p oi_p 0 {12f*cap_scale*wire_scale}",
        "Cw_oi_n oi_n 0 {12f*cap_scale*wire_scale}",
        "Cw_oq_p oq_p 0 {12f*cap_scale*wire_scale}",
        "Cw_oq_n oq_n 0 {12f*cap_scale*wire_scale}",
        "",
    ]
    for path, offset in (("d", 0), ("e", EDGE_OFFSET // 4)):
        lines.append(f"* {'data' if path == 'd' else 'edge'} path, level + {offset}")
        lines += code_sources(path, offset, levels, settle, window)
        lines.append(
            f"Xpi{path} oi_p oi_n oq_p oq_n sgn_i_{path} sgn_q_{path} {th(path)} "
            f"pi{path}_p pi{path}_n nb_pi vdd_pi{path} 0 pi"
        )
        lines.append(f"Cw_pi{path}_p pi{path}_p 0 {{2f*cap_scale*wire_scale}}")
        lines.append(f"Cw_pi{path}_n pi{path}_n 0 {{2f*cap_scale*wire_scale}}")
        lines.append(f"Xcc{path} pi{path}_p pi{path}_n cm{path}_p cm{path}_n park vdd_cc{path} 0 cml2cmos")
        lines.append(f"Cw_cm{path}_p cm{path}_p 0 {{0.15f*cap_scale*wire_scale}}")
        lines.append(f"Cw_cm{path}_n cm{path}_n 0 {{0.15f*cap_scale*wire_scale}}")
        lines.append(f"Vdl{path} sdl{path} 0 {{vdd}}")
        lines.append(f"Rdl{path} sdl{path} dl{path} 1k")
        lines.append(
            f"Xdl{path} cm{path}_p cm{path}_n dl{path} dl{path} dl{path} "
            f"ck{path}_p ck{path}_n park nb_dl vdd_dl 0 dcdb"
        )
        lines.append(f"Cw_ck{path}_p ck{path}_p 0 {{10f*cap_scale*wire_scale}}")
        lines.append(f"Cw_ck{path}_n ck{path}_n 0 {{10f*cap_scale*wire_scale}}")
        lines.append("")
    lines += [
        ".options method=gear",
        ".control",
        "save v(ri_p) v(ri_n) v(oi_p) v(oi_n) v(oq_p) v(oq_n) v(pid_p) v(pid_n) "
        "v(cmd_p) v(cmd_n) v(cme_p) v(cme_n) "
        "i(vref) i(vpid) i(vpie) i(vccd) i(vcce)",
        f"tran 0.5p {stop:g}p 0 1p",
        "wrdata phase_sweep.txt v(ri_p) v(ri_n) v(cmd_p) v(cmd_n) v(cme_p) v(cme_n) "
        "i(vref) i(vpid) i(vpie) i(vccd) i(vcce) v(oi_p) v(oi_n) v(oq_p) v(oq_n) v(pid_p) v(pid_n)",
        "print vdd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


COLUMNS = ["ri_p", "ri_n", "cmd_p", "cmd_n", "cme_p", "cme_n",
           "i_ref", "i_pid", "i_pie", "i_ccd", "i_cce",
           "oi_p", "oi_n", "oq_p", "oq_n", "pid_p", "pid_n"]


def read_wrdata(path, columns=COLUMNS):
    """Waveforms of a wrdata file, as a dict of arrays with 't' in ps."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * len(columns):
        raise ValueError(f"{path} does not hold {len(columns)} vectors")
    waves = {"t": table[:, 0] * 1e12}
    for index, name in enumerate(columns):
        waves[name] = table[:, 2 * index + 1]
    return waves


def level_delays(t, ref, out, spans, period=PERIOD_PS, periods=MEASURED_PERIODS):
    """Delay from each reference rise to the next output rise, one per span.

    ref and out are differential waveforms; each span is judged on its last
    `periods` output rises, taken modulo the period.
    """
    ref_times = crossings(t, ref, 0.0, "rise")
    out_times = crossings(t, out, 0.0, "rise")
    if ref_times.size < 2:
        raise ValueError("reference has fewer than two rising crossings")
    delays = []
    for start, end in spans:
        inside = out_times[(out_times > start) & (out_times <= end)]
        if inside.size < periods:
            raise ValueError(f"fewer than {periods} output rises in {start:g}..{end:g} ps")
        inside = inside[-periods:]
        index = np.searchsorted(ref_times, inside) - 1
        if np.any(index < 0):
            raise ValueError("output rise before the first reference rise")
        each = inside - ref_times[index]
        each = each[0] + (each - each[0] + period / 2) % period - period / 2
        delays.append(np.mean(each))
    return np.array(delays)


def unwrap(delays, period=PERIOD_PS):
    """Delays made to rise from level to level, each step in [0, period)."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise ValueError("need the delays of at least two levels")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    steps = np.mod(np.diff(delays), period)
    return delays[0] + np.concatenate(([0.0], np.cumsum(steps)))


def steps(delays, period=PERIOD_PS):
    """Steps between adjacent levels, the last one the wrap back to level 0."""
    rising = unwrap(delays, period)
    return np.append(np.diff(rising), rising[0] + period - rising[-1])


def worst_steps(values):
    """Smallest step, its level, largest step, its level."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no steps to judge")
    return float(values.min()), int(values.argmin()), float(values.max()), int(values.argmax())


def inl_deg(delays, period=PERIOD_PS):
    """Integral nonlinearity in degrees against the line of slope period/N.

    Over one period the levels must advance by exactly one period, so the
    line's slope is fixed and only its offset is fitted.
    """
    rising = unwrap(delays, period)
    ideal = np.arange(rising.size) * period / rising.size
    error = rising - ideal
    error -= error.mean()
    return error * 360.0 / period


def duty_errors(t, v, level, spans, period=PERIOD_PS):
    """High time less half the period, in ps, for each span."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    errors = []
    for start, end in spans:
        inside = rises[(rises > start) & (rises <= end - period)]
        if inside.size == 0:
            raise ValueError(f"no full period in {start:g}..{end:g} ps")
        rise = inside[-1]
        fall = falls[falls > rise]
        if fall.size == 0:
            raise ValueError("no fall after the last rise")
        errors.append(fall[0] - rise - period / 2)
    return np.array(errors)


def mean_current(t, i, start, end):
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        raise ValueError("current window holds fewer than two points")
    return -np.trapezoid(i[inside], t[inside]) / (t[inside][-1] - t[inside][0])


def analyse(waves, levels=LEVELS, settle=SETTLE_PS, window=WINDOW_PS, vdd=0.7):
    spans = windows(levels, settle, window)
    ref = waves["ri_p"] - waves["ri_n"]
    t = waves["t"]
    report = {}
    delays = {}
    measured = {}
    for path, offset in (("d", 0), ("e", EDGE_OFFSET // 4)):
        out = waves[f"cm{path}_p"] - waves[f"cm{path}_n"]
        measured[path] = level_delays(t, ref, out, spans)
        delays[path] = np.roll(measured[path], offset)
        duty = np.concatenate([
            duty_errors(t, out, 0.0, spans),
            duty_errors(t, waves[f"cm{path}_p"], vdd / 2, spans),
            duty_errors(t, waves[f"cm{path}_n"], vdd / 2, spans),
        ])
        report[f"duty_{path}_ps"] = float(np.max(np.abs(duty)))
    for path in ("d", "e"):
        step = steps(delays[path])
        inl = inl_deg(delays[path])
        low, low_at, high, high_at = worst_steps(step)
        report[f"step_min_{path}_ps"] = low
        report[f"step_max_{path}_ps"] = high
        report[f"step_min_level_{path}"] = low_at
        report[f"step_max_level_{path}"] = high_at
        report[f"inl_{path}_deg"] = float(np.max(np.abs(inl)))
    spacing = np.mod(measured["e"] - measured["d"], PERIOD_PS)
    report["spacing_min_ps"] = float(spacing.min())
    report["spacing_max_ps"] = float(spacing.max())
    start, end = spans[0][0], spans[-1][1]
    for name in ("ref", "pid", "pie", "ccd", "cce"):
        report[f"i_{name}_ma"] = float(mean_current(t, waves[f"i_{name}"], start, end) * 1e3)
    return report, delays


def write_deck(path=DECK, levels=LEVELS):
    Path(path).write_text(deck_text(levels))
    print(f"wrote {path}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="interpolator level sweep")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out")
    parser.add_argument("--deck", action="store_true", help="write the deck and stop")
    args = parser.parse_args(argv)
    if args.deck:
        write_deck()
        return 0

    overrides = dict(item.split("=", 1) for item in args.set)
    folder = Path(args.out or ROOT / "build" / "run" / f"phase_sweep-{args.corner}")
    print(f"running phase_sweep at {args.corner} in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    spice.run([DECK], folder, spice.header(args.corner, overrides))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"ngspice cpu {cpu:.1f} s, wall {time.time() - wall:.1f} s", flush=True)

    vdd = spice.corners()[args.corner]["vdd"]
    waves = read_wrdata(folder / "phase_sweep.txt")
    report, delays = analyse(waves, vdd=vdd)
    np.savetxt(folder / "delays.txt", np.stack([delays["d"], delays["e"]], axis=1),
               header="level delay_d_ps delay_e_ps", fmt="%.4f")
    report["cpu_s"] = cpu
    for key, value in report.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
