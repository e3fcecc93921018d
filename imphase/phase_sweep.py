"""Phase-code sweep of both phase paths: deck, clock crossings and figures."""

from pathlib import Path

import numpy as np

from imphase import code
from imphase.measure import crossings, wrap

PERIOD_PS = code.PERIOD_PS
CODES = code.CODES
SPACING_PS = PERIOD_PS * code.EDGE_OFFSET / CODES
HIGH_PS = PERIOD_PS / 2
REF_LEVEL = 0.45

# sweep timing, ps
SETTLE_PS = 1000.0
WINDOW_PERIODS = 2
EDGE_PS = 10.0
PARK_EDGE_PS = 20.0
STEP_PS = 1.0

# segmented sweep timing, ps
SEGMENTS = 4
SWEEP_STEP_PS = 2.0
SEGMENT_SETTLE_PS = 1000.0
CHANGE_LAG_PS = 8.0
LAG_MIN_PS = 2.0
PITCH_PS = PERIOD_PS + PERIOD_PS / CODES

LEAVES = ["refbuf", "pi", "cml2cmos", "dcdb", "slicer", "demux"]
PATHS = ("d", "e")
BIAS_LINES = ("nb_ref", "nb_pi", "nb_dl", "nb_trim")
PROBES = ("v(ri_p)", "v(ck_dp)", "v(ck_ep)")


def sweep_codes():
    """Data codes in sweep order: 0 to 255 and back to 0."""
    return list(range(CODES)) + [0]


def path_code(path, value):
    return value if path == "d" else code.edge_code(value)


def pin_names(path):
    names = [f"sgn_i_{path}", f"sgn_q_{path}"]
    names += [f"th_{path}{k}" for k in range(15, -1, -1)]
    names += [f"dl_{path}{k}" for k in range(2, -1, -1)]
    return names


def pin_levels(path, codes):
    """Level of each code pin of a path, one entry per code in order."""
    levels = {name: [] for name in pin_names(path)}
    for value in codes:
        sgn_i, sgn_q, th, dl = code.decode(path_code(path, value))
        levels[f"sgn_i_{path}"].append(sgn_i)
        levels[f"sgn_q_{path}"].append(sgn_q)
        for k in range(16):
            levels[f"th_{path}{k}"].append(th[k])
        for k in range(3):
            levels[f"dl_{path}{k}"].append(dl[k])
    return levels


def spans(count, settle=SETTLE_PS, periods=WINDOW_PERIODS):
    """Start and end (ps) of the window that holds each code in turn."""
    window = periods * PERIOD_PS
    starts = settle + window * np.arange(count)
    return np.stack([starts, starts + window], axis=1)


def pwl(levels, settle=SETTLE_PS, periods=WINDOW_PERIODS, edge=EDGE_PS, times=None):
    """PWL points of a pin that takes levels[k] in window k, held before window 0.

    With times, level k is applied at times[k] (ps) instead, and times[0] is
    not used.
    """
    if times is None:
        window = periods * PERIOD_PS
        times = [settle + window * index for index in range(len(levels))]
    if len(times) != len(levels):
        raise ValueError("need one time for each level")
    value = lambda level: "{vdd}" if level else "0"
    points = [f"0 {value(levels[0])}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = times[index]
            points.append(f"{at:g}p {value(levels[index - 1])}")
            points.append(f"{at + edge:g}p {value(levels[index])}")
    return " ".join(points)


def uniform_schedule(codes, settle=SETTLE_PS, periods=WINDOW_PERIODS):
    """Times (ps) and data codes of a run that holds each code for the same periods."""
    window = periods * PERIOD_PS
    return [(0.0 if index == 0 else settle + window * index, value) for index, value in enumerate(codes)]


def _device(name, drain, gate, source, model, fins):
    body = "0" if model.startswith("n") else "vdd"
    area = f"{fins}*27n*34n"
    perimeter = f"2*({fins}*27n+34n)"
    return (f"{name} {drain} {gate} {source} {body} {model} l=20n nfin={fins} "
            f"asej={{{area}}} adej={{{area}}} psej={{{perimeter}}} pdej={{{perimeter}}}")


def _wire(node, femto):
    return f"Cw_{node} {node} 0 {{{femto}f*cap_scale*wire_scale}}"


def deck_text(netlist_file, waveform_file, codes=None, settle=SETTLE_PS,
              periods=WINDOW_PERIODS, step_ps=STEP_PS, schedule=None, stop=None,
              probes=PROBES, full_demux=False, slicer_park="park", full_slicer=False):
    """Bench deck of refbuf and both phase paths with their lane loads.

    Each path takes its data codes (the edge path adds 64) from schedule, a
    list of (time in ps, code) from time 0 or a dict of one list a path. By
    default every code in codes is held for periods after settle. Each clock
    drives the slicer clock load part and the demux clock load part, or with
    full_slicer a whole slicer and with full_demux a whole demux held in
    reset. The whole slicers' park input is on slicer_park.
    """
    if schedule is None:
        codes = sweep_codes() if codes is None else list(codes)
        schedule = uniform_schedule(codes, settle, periods)
        if stop is None:
            stop = settle + periods * PERIOD_PS * len(codes)
    if stop is None:
        raise ValueError("a deck with a schedule needs its stop time")
    lines = ["* Phase sweep of both phase paths with their slicer and demux loads"]
    lines += path_lines(netlist_file, schedule, stop, "whole" if full_demux else "load", slicer_park,
                        "whole" if full_slicer else "load")
    lines += transient_lines(probes, waveform_file, step_ps, stop)
    return "\n".join(lines) + "\n"


def path_lines(netlist_file, schedule, stop, demux="load", slicer_park="park", slicer="whole"):
    """Deck body of refbuf and both phase paths with their lane loads, without title or transient.

    schedule is as deck_text takes it. demux is "load" for the demux clock
    load part at each clock, "whole" for a whole demux held in reset, or
    None when the caller places its own demuxes on ck_dp, ck_dn, ck_ep and
    ck_en. slicer is "whole" for a whole slicer with its park input on
    slicer_park, or "load" for the slicer clock load part at each clock,
    which deck_text places. A whole demux behind a slicer clock load part
    takes its data held low.
    """
    if demux not in ("load", "whole", None):
        raise ValueError(f"unknown demux placement {demux!r}")
    if slicer not in ("load", "whole"):
        raise ValueError(f"unknown slicer placement {slicer!r}")
    if not isinstance(schedule, dict):
        schedule = {path: schedule for path in PATHS}
    for path in PATHS:
        times = [at for at, _ in schedule[path]]
        if times[0] != 0 or np.any(np.diff(times) <= EDGE_PS) or times[-1] >= stop:
            raise ValueError(f"{path} path schedule must start at 0, rise in time and end before the stop")

    parts = Path(__file__).resolve().parent.parent / "benches" / "parts"
    lines = [
        f".include {netlist_file}",
        f".include {parts / 'refclk.sp'}",
        f".include {parts / 'demux_clock_load.sp'}",
        f".include {parts / 'slicer_clock_load.sp'}",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "",
        "* bias lines, a diode each as the bias block has",
    ]
    for line in BIAS_LINES:
        lines.append(f"I{line} vbench {line} {{20u/res_scale}}")
        lines.append(_device(f"N{line}", line, line, "0", "nmos_lvt", 2))
        lines.append(_wire(line, 5))

    lines += ["", "* reference and its buffer", "Xrefclk ri_p ri_n rq_p rq_n refclk"]
    lines += [_wire(node, 15) for node in ("ri_p", "ri_n", "rq_p", "rq_n")]
    lines.append("Xref ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd 0 refbuf")
    lines += [_wire(node, 12) for node in ("oi_p", "oi_n", "oq_p", "oq_n")]

    lines += ["", "* park released at the start, after an operating point with the paths parked",
              f"Vpark s_park 0 pwl(0 {{vdd}} {PARK_EDGE_PS:g}p 0)", "Rpark s_park park 1k"]

    lines += ["", "* CTLE output as the slicers see it, 20 mV apart",
              "Vdp sdp 0 0.51", "Rdp sdp dp 200", "Vdn sdn 0 0.49", "Rdn sdn dn 200",
              _wire("dp", 12), _wire("dn", 12)]

    for path in PATHS:
        times = [at for at, _ in schedule[path]]
        pins = pin_levels(path, [value for _, value in schedule[path]])
        th = " ".join(f"th_{path}{k}" for k in range(15, -1, -1))
        dl = " ".join(f"dl_{path}{k}" for k in range(2, -1, -1))
        lines += ["", f"* {'data' if path == 'd' else 'edge'} path code pins"]
        for name in pin_names(path):
            lines.append(f"V{name} s_{name} 0 pwl({pwl(pins[name], times=times)})")
            lines.append(f"R{name} s_{name} {name} 1k")

        lines += ["", f"* {'data' if path == 'd' else 'edge'} path"]
        lines.append(f"Xpi{path} oi_p oi_n oq_p oq_n sgn_i_{path} sgn_q_{path} {th} "
                     f"pi{path}_p pi{path}_n nb_pi vdd 0 pi")
        lines += [_wire(f"pi{path}_p", 2), _wire(f"pi{path}_n", 2)]
        lines.append(f"Xcc{path} pi{path}_p pi{path}_n cm{path}_p cm{path}_n park vdd 0 cml2cmos")
        lines += [_wire(f"cm{path}_p", 0.15), _wire(f"cm{path}_n", 0.15)]
        lines.append(f"Xdl{path} cm{path}_p cm{path}_n {dl} ck_{path}p ck_{path}n park nb_dl "
                     "vdd 0 dcdb")
        lines += [_wire(f"ck_{path}p", 10), _wire(f"ck_{path}n", 10)]

        # true clock drives slicer and demux 0, complement slicer and demux 1
        for index, clock in ((0, f"ck_{path}p"), (1, f"ck_{path}n")):
            name = f"{path}{index}"
            if slicer == "whole":
                trims = " ".join(f"trim_{name}_{k}" for k in range(5, -1, -1))
                lines.append(f"Xs{name} dp dn {clock} q{name} qb{name} {trims} nb_trim {slicer_park} vdd 0 slicer")
                lines += [f"Rtrim_{name}_{k} trim_{name}_{k} lo 1k" for k in range(5, -1, -1)]
                lines += [_wire(f"q{name}", 3), _wire(f"qb{name}", 0.15)]
            else:
                lines.append(f"Xs{name} dp dn {clock} vdd 0 slicer_clock_load")
                if demux == "whole":
                    lines += [f"Rq{name} q{name} lo 1k", _wire(f"q{name}", 3)]
            if demux == "whole":
                outputs = [f"m{name}_q{k}" for k in range(3, -1, -1)] + [f"m{name}_ck2g"]
                lines.append(f"Xm{name} q{name} {clock} rst_{name} next_{name} "
                             f"{' '.join(outputs)} vdd 0 demux")
                lines.append(f"Rrst_{name} rst_{name} hi 1k")
                lines.append(_wire(f"next_{name}", 0.15))
                lines += [_wire(node, 5) for node in outputs]
            elif demux == "load":
                lines.append(f"Xm{name} {clock} vdd 0 demux_clock_load")
    return lines


def transient_lines(probes, waveform_file, step_ps, stop, uic=False):
    """Deck tail of a clock-path transient: Gear, KLU, a largest step of step_ps, the probes written out.

    With uic the transient starts from the deck's initial conditions, not an operating point.
    """
    return [
        "",
        ".options method=gear klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(probes),
        f"tran {step_ps:g}p {stop:g}p 0 {step_ps:g}p" + (" uic" if uic else ""),
        f"wrdata {waveform_file} " + " ".join(probes),
        ".endc",
        ".end",
    ]


def segment_codes(count=SEGMENTS):
    """Codes of each segment of the sweep, each from the last code of the segment before."""
    if count < 1 or CODES % count:
        raise ValueError(f"the sweep splits into a divisor of {CODES} segments")
    size = CODES // count
    return [[(start - 1) % CODES] + list(range(start, start + size)) for start in range(0, CODES, size)]


def holds(codes):
    """Periods that each code is held in a tracked run.

    A code that moves an interpolator cell (a level boundary) is held for
    two periods and a quadrant boundary for six, because the interpolator
    and the kick of three delay legs on nb_dl settle over more than a period,
    and a pair that carries no current at level 0 settles slowest. A code
    that moves one delay leg is held for one.
    """
    return [6 if value % 64 == 0 else 2 if value % 4 == 0 else 1 for value in codes]


def tracked_schedule(codes, phase, settle=SEGMENT_SETTLE_PS, lag=CHANGE_LAG_PS, holds=None):
    """Schedule, windows and stop (ps) of one path through rising codes.

    phase is the instant (ps, modulo the period) at which the path's clock is
    expected to rise at codes[0]. The first code is held until lag after the
    first expected rise past settle, and every later code is applied lag after
    the expected rise at the code before, which moves on by one code step
    from one code to the next. Each later code is held for its count of
    periods in holds (one by default), and its window ends where the next
    code would be applied.
    """
    codes = list(codes)
    if len(codes) < 2 or any((b - a) % CODES != 1 for a, b in zip(codes, codes[1:])):
        raise ValueError("a tracked run needs two or more codes rising by one")
    if not 0 < lag < PERIOD_PS / 2:
        raise ValueError("the lag must lie within the first half period")
    holds = [1] * (len(codes) - 1) if holds is None else list(holds)
    if len(holds) != len(codes) - 1 or min(holds) < 1:
        raise ValueError("need a hold of one or more periods for every code after the first")
    first = phase + lag + PERIOD_PS * np.ceil((settle - phase - lag) / PERIOD_PS)
    ends = first + np.cumsum(np.array(holds) * PERIOD_PS + PERIOD_PS / CODES)
    starts = np.concatenate(([first], ends[:-1]))
    schedule = [(0.0, codes[0])] + [(float(at), value) for at, value in zip(starts, codes[1:])]
    windows = np.stack([np.concatenate(([0.0], starts)), np.concatenate(([first], ends))], axis=1)
    return schedule, windows, float(ends[-1])


def tracked_timing(t, ref, clock, vdd, windows, lag_min=LAG_MIN_PS):
    """Delay, high time, lag and drift of the last clock rise of each window, in ps.

    The rise must be the only one in the last period of the window, at least
    half a period into it and at least lag_min before its end, where the next
    code comes. The lag is the time from that rise to the end. The high time
    is the period less the low time before the rise. A window that breaks any
    of these gives NaN. The drift is the change of the delay from the rise a
    period earlier, where that rise lies half a period or more into the
    window, and NaN elsewhere.
    """
    ref_rises = crossings(t, ref, REF_LEVEL, "rise")
    rises = crossings(t, clock, vdd / 2, "rise")
    falls = crossings(t, clock, vdd / 2, "fall")
    if ref_rises.size < 2:
        raise ValueError("reference has fewer than two rising crossings")
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2:
        raise ValueError("windows must be N x 2")

    def delay_of(rise):
        before = ref_rises[ref_rises <= rise]
        return rise - before[-1] if before.size else np.nan

    delay, high, lag, drift = (np.full(len(windows), np.nan) for _ in range(4))
    for index, (start, end) in enumerate(windows):
        last = max(start, end - PITCH_PS)
        inside = rises[(rises >= last) & (rises < end)]
        if inside.size != 1 or inside[0] < last + PERIOD_PS / 2 or inside[0] > end - lag_min:
            continue
        rise = inside[0]
        low = falls[(falls > rise - 3 * PERIOD_PS / 4) & (falls < rise)]
        if low.size == 0:
            continue
        width = PERIOD_PS - (rise - low[-1])
        if not PERIOD_PS / 4 < width < 3 * PERIOD_PS / 4:
            continue
        delay[index] = delay_of(rise)
        high[index] = width
        lag[index] = end - rise
        earlier = rises[(rises >= start + PERIOD_PS / 2) & (np.abs(rises - (rise - PERIOD_PS)) < PERIOD_PS / 4)]
        if earlier.size == 1:
            drift[index] = wrap(delay[index] - delay_of(earlier[0]), PERIOD_PS)
    return delay, high, lag, drift


def clock_timing(t, ref, clock, vdd, windows, skip=PERIOD_PS):
    """Delay and high time of a clock in each window, in ps, with the drift.

    The delay runs from the latest rising reference crossing to the last
    rising clock crossing (vdd/2) of the window, and the high time is read
    from the fall next to that rise. Only edges later than skip into the
    window count. The drift is the change of the delay from the rise a period
    earlier, where the window holds one. A window with no settled rise, no
    settled fall or a rise out of step with the period gives NaN.
    """
    ref_rises = crossings(t, ref, REF_LEVEL, "rise")
    rises = crossings(t, clock, vdd / 2, "rise")
    falls = crossings(t, clock, vdd / 2, "fall")
    if ref_rises.size < 2:
        raise ValueError("reference has fewer than two rising crossings")
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 2 or windows.shape[1] != 2:
        raise ValueError("windows must be N x 2")

    delay = np.full(len(windows), np.nan)
    high = np.full(len(windows), np.nan)
    drift = np.full(len(windows), np.nan)
    for index, (start, end) in enumerate(windows):
        # every rise from half the skip on a period from the one before
        late = rises[(rises >= start + skip / 2) & (rises < end)]
        if np.any(np.abs(np.diff(late) - PERIOD_PS) > PERIOD_PS / 4):
            continue
        settled = late[late >= start + skip]
        near = falls[(falls >= start + skip) & (falls < end)]
        if settled.size == 0 or near.size == 0:
            continue
        rise = settled[-1]
        before = np.searchsorted(ref_rises, settled, side="right") - 1
        if before[-1] < 0:
            continue

        # high time from the fall after the rise, or from the low time before it
        after = near[near > rise]
        if after.size:
            width = after[0] - rise
        else:
            width = PERIOD_PS - (rise - near[-1])
        if not PERIOD_PS / 4 < width < 3 * PERIOD_PS / 4:
            continue
        delay[index] = rise - ref_rises[before[-1]]
        high[index] = width
        if settled.size > 1 and before[-2] >= 0:
            drift[index] = wrap(delay[index] - (settled[-2] - ref_rises[before[-2]]), PERIOD_PS)
    return delay, high, drift


def join_segments(segments, delays):
    """Delays of codes 0..255 and code 0 again, joined from segments of the sweep.

    segments holds each segment's codes as segment_codes gives them, and
    delays one array of delays (ps) for each. Every segment but the first is
    shifted so that its first code meets the delay that the segment before
    read there, so every step of the result comes from within one segment.
    Also returns the join errors, each segment's reading of its first code
    less the reading of the segment before.
    """
    segments = [list(codes) for codes in segments]
    if len(segments) != len(delays) or not segments:
        raise ValueError("need one delay array for each segment")
    if sum((codes[1:] for codes in segments), []) != list(range(CODES)):
        raise ValueError("segments must cover codes 0..255 in order")
    if any(codes[0] != before[-1] for codes, before in zip(segments, segments[-1:] + segments[:-1])):
        raise ValueError("each segment must begin with the last code of the one before")
    values = []
    for index, (codes, series) in enumerate(zip(segments, delays)):
        series = np.asarray(series, dtype=float)
        if series.shape != (len(codes),) or not np.all(np.isfinite(series)):
            raise ValueError(f"segment {index} needs {len(codes)} finite delays")
        values.append(series)

    joined = {}
    for index, (codes, series) in enumerate(zip(segments, values)):
        shift = 0.0 if index == 0 else wrap(joined[codes[0]] - series[0], PERIOD_PS)
        for value, delay in zip(codes[1:], series[1:]):
            joined[value] = float(np.mod(delay + shift, PERIOD_PS))
    result = np.array([joined[value] for value in range(CODES)])
    again = np.mod(result[-1] + wrap(values[0][1] - values[0][0], PERIOD_PS), PERIOD_PS)
    errors = np.array([wrap(series[0] - before[-1], PERIOD_PS)
                       for series, before in zip(values, values[-1:] + values[:-1])])
    return np.append(result, again), errors


def spread_segments(segments, values):
    """Values of codes 0..255 and code 0 again from the segments, each code where it is not first."""
    table = {}
    for codes, series in zip(segments, values):
        for value, item in zip(list(codes)[1:], list(series)[1:]):
            table[value] = float(item)
    if sorted(table) != list(range(CODES)):
        raise ValueError("segments must cover codes 0..255")
    result = np.array([table[value] for value in range(CODES)])
    return np.append(result, result[0])


def steps_into(delays):
    """Step into each code 0..255 from the code below, the wrap into code 0 included.

    delays holds the sweep 0..255 and then code 0 again, each step folded
    into half a period either side.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES + 1,):
        raise ValueError(f"need {CODES + 1} delays, codes 0..255 and 0 again")
    if not np.all(np.isfinite(delays)):
        raise ValueError("delays hold NaN or infinite values")
    folded = wrap(np.diff(delays), PERIOD_PS)
    return np.concatenate(([folded[-1]], folded[:-1]))


def unwrapped(delays):
    """Delays of the sweep made continuous, code 0 again at the end."""
    delays = np.asarray(delays, dtype=float)
    folded = wrap(np.diff(delays), PERIOD_PS)
    return delays[0] + np.concatenate(([0.0], np.cumsum(folded)))


def inl_deg(delays):
    """INL of codes 0..255 in degrees, against a line of 360/256 deg a code with fitted offset."""
    rising = unwrapped(delays)[:CODES]
    error = rising - np.arange(CODES) * PERIOD_PS / CODES
    return (error - error.mean()) * 360.0 / PERIOD_PS


def figures(delay_d, delay_e, high_d):
    """Bench figures from the sweep's data and edge delays and data high times."""
    delay_d = np.asarray(delay_d, dtype=float)
    delay_e = np.asarray(delay_e, dtype=float)
    high_d = np.asarray(high_d, dtype=float)
    for name, values in (("edge delays", delay_e), ("data high times", high_d)):
        if values.shape != (CODES + 1,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{name} need {CODES + 1} finite values")
    step = steps_into(delay_d)
    rising = unwrapped(delay_d)
    level_step = np.arange(CODES) % 4
    spacing = wrap(delay_e - delay_d, PERIOD_PS)

    result = {
        "codes": CODES,
        "turns": (rising[-1] - rising[0]) / PERIOD_PS,
        "step_ps": float(np.max(np.abs(step))),
        "inl_deg": float(np.max(np.abs(inl_deg(delay_d)))),
        "step_min_ps": float(step.min()),
    }
    for value in range(4):
        result[f"mean_step_c{value}_ps"] = float(step[level_step == value].mean())
    result["boundary_step_max_ps"] = float(step[level_step == 0].max())
    result["boundary_step_min_ps"] = float(step[level_step == 0].min())
    for value in (0, 64, 128, 192):
        result[f"spacing_{value}_ps"] = float(spacing[value])
    result["spacing_error_ps"] = float(np.max(np.abs(spacing - SPACING_PS)))
    result["duty_error_ps"] = float(np.max(np.abs(high_d - HIGH_PS)))
    return result
