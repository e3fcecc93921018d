#!/usr/bin/env python3
"""Phase bench: all 256 codes of both phase paths."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# keep numpy on one thread, as ngspice is
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from imphase import lane, spice  # noqa: E402
from imphase import phase_sweep as sweep  # noqa: E402

WAVEFORM = "phase.txt"
TABLE = "phase_delays.txt"
PROBE_CODE = 0
PROBE_STOP_PS = 1000.0
TIMEOUT_S = 3600


class SweepError(RuntimeError):
    pass


def run_deck(folder, text, header_text, header_file):
    """One ngspice run in its own folder; returns its waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    deck = folder / "phase.sp"
    deck.write_text(text)
    spice.run([deck], folder, header_text=header_text, header_file=header_file, timeout=TIMEOUT_S)
    return spice.read_table(waveform, names=("time",) + sweep.PROBES)


def probe_phases(table, vdd):
    """Instant (ps, modulo the period) of the last rise of each path's clock."""
    t = table["time"] * 1e12
    phases = {}
    for path in sweep.PATHS:
        rises = sweep.crossings(t, table[f"v(ck_{path}p)"], vdd / 2, "rise")
        if rises.size < 2 or abs(rises[-1] - rises[-2] - sweep.PERIOD_PS) > sweep.PERIOD_PS / 4:
            raise SweepError(f"the probe run gives no steady {path} clock")
        phases[path] = float(np.mod(rises[-1], sweep.PERIOD_PS))
    return phases


def segment_deck(netlist_file, codes, phases, step, **options):
    """Deck text and read windows of one segment.

    Both paths take each code at one instant, the lag after the edge clock's
    expected rise at the code before, so that each clock is read with both
    paths at the codes of its window. The edge clock rises about a quarter
    period after the data clock.
    """
    spacing = np.mod(phases["e"] - phases["d"], sweep.PERIOD_PS)
    phase = np.mod(phases["d"] + (codes[0] - PROBE_CODE) * sweep.PERIOD_PS / sweep.CODES, sweep.PERIOD_PS)
    schedule, windows, stop = sweep.tracked_schedule(codes, phase, lag=sweep.CHANGE_LAG_PS + spacing,
                                                     holds=sweep.holds(codes[1:]))
    text = sweep.deck_text(netlist_file, WAVEFORM, schedule=schedule, stop=stop, step_ps=step, **options)
    return text, {path: windows for path in sweep.PATHS}


def read_segment(table, windows, vdd):
    """Delay, high time, lag and drift of each path's clock in each window of a segment."""
    t = table["time"] * 1e12
    result = {}
    for path in sweep.PATHS:
        result[path] = sweep.tracked_timing(t, table["v(ri_p)"], table[f"v(ck_{path}p)"], vdd, windows[path])
    return result


def fail(message, codes=0):
    print(message, flush=True)
    print(f"codes = {codes}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 1


def trial(folder, codes, periods, netlist_file, header_file, vdd, step, phases, options=None):
    """Delay, high time and drift of both clocks at each code of one run."""
    options = options or {}
    if periods:
        settle = sweep.SEGMENT_SETTLE_PS
        text = sweep.deck_text(netlist_file, WAVEFORM, codes=codes, settle=settle, periods=periods,
                               step_ps=step, **options)
        windows = sweep.spans(len(codes), settle=settle, periods=periods)
    else:
        text, windows = segment_deck(netlist_file, codes, phases, step, **options)
    table = run_deck(folder, text, None, header_file)
    t = table["time"] * 1e12
    result = {}
    for path in sweep.PATHS:
        if periods:
            result[path] = sweep.clock_timing(t, table["v(ri_p)"], table[f"v(ck_{path}p)"], vdd, windows,
                                              skip=(periods - 1) * sweep.PERIOD_PS)
        else:
            delay, high, _, drift = sweep.tracked_timing(t, table["v(ri_p)"], table[f"v(ck_{path}p)"], vdd,
                                                         windows[path])
            result[path] = (delay, high, drift)
    return result


def print_trial(codes, result):
    print("code delay_d_ps delay_e_ps high_d_ps high_e_ps drift_d_ps drift_e_ps")
    for index, value in enumerate(codes):
        print(f"{value:3d} " + " ".join(f"{result[path][k][index]:8.3f}" for k in (0, 1, 2) for path in sweep.PATHS))


def trials(folder, args, netlist_file, header_file, vdd, phases):
    """Short runs outside signoff: one run of a few codes, or the check of the demux clock load."""
    first, last = (int(value) for value in args.codes.split("-"))
    codes = [value % sweep.CODES for value in range(first, last + 1 if last >= first else last + sweep.CODES + 1)]
    if not args.check_demux:
        result = trial(folder / "trial", codes, args.periods, netlist_file, header_file, vdd, args.step, phases)
        print_trial(codes, result)
        return 0 if all(np.all(np.isfinite(result[path][0])) for path in sweep.PATHS) else 1

    # The operating point with whole demuxes and parked slicers does not converge,
    # so both decks of the check tie the slicers' park low, which their clock pins do not see.
    runs = {"whole": {"full_demux": True, "slicer_park": "0"}, "part": {"slicer_park": "0"}}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(trial, folder / f"demux-{name}", codes, args.periods, netlist_file,
                                     header_file, vdd, args.step, phases, options)
                   for name, options in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    worst = 0.0
    for name, result in results.items():
        print(f"demux {name}:")
        print_trial(codes, result)
    print("code part less whole: delay_d_ps delay_e_ps high_d_ps high_e_ps")
    for index, value in enumerate(codes):
        differences = [results["part"][path][k][index] - results["whole"][path][k][index]
                       for k in (0, 1) for path in sweep.PATHS]
        worst = max(worst, max(abs(x) for x in differences[:2]))
        print(f"{value:3d} " + " ".join(f"{x:+8.4f}" for x in differences))
    print(f"demux_load_error_ps = {worst:.4f}")
    return 0 if np.isfinite(worst) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a header parameter outside signoff")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--jobs", type=int, default=sweep.SEGMENTS, help="ngspice runs side by side")
    group = parser.add_argument_group("timing trials outside signoff")
    group.add_argument("--step", type=float, default=sweep.SWEEP_STEP_PS, help="largest transient step in ps")
    group.add_argument("--codes", metavar="FIRST-LAST", help="one run of these codes only, no figures")
    group.add_argument("--periods", type=int, default=0,
                        help="with --codes, hold each code this many periods from fixed instants")
    group.add_argument("--check-demux", action="store_true",
                        help="with --codes, compare the demux clock load part with whole demuxes")
    args = parser.parse_args(argv)

    header_file, netlist_file = lane.signoff_files()
    if header_file and (args.set or args.step != sweep.SWEEP_STEP_PS or args.codes):
        raise SystemExit("--set, --step and --codes are never used in a signoff run")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"phase-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    overrides = dict(item.split("=", 1) for item in args.set)
    vdd = float(os.environ.get("SIGNOFF_VDD") or overrides.get("vdd") or spice.corners()[args.corner]["vdd"])
    header_text = None
    if header_file is None:
        header_file = folder / "header.spice"
        header_file.write_text(spice.header(args.corner, overrides))

    # collect the leaf netlists
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text(leaves=sweep.LEAVES))
    netlist_file = Path(netlist_file).resolve()
    segments = sweep.segment_codes()
    print(f"phase sweep at {args.corner}, vdd {vdd} V, {len(segments)} segments, "
          f"step {args.step:g} ps, in {folder}", flush=True)

    # find where each clock rises at the probe code
    try:
        probe = sweep.deck_text(netlist_file, WAVEFORM, schedule=[(0.0, PROBE_CODE)],
                                stop=PROBE_STOP_PS, step_ps=args.step)
        phases = probe_phases(run_deck(folder / "probe", probe, header_text, header_file), vdd)
    except (spice.SpiceError, SweepError) as exc:
        return fail(f"probe run failed: {exc}")
    for path in sweep.PATHS:
        print(f"probe: {path} clock rises at {phases[path]:.2f} ps modulo the period at code {PROBE_CODE}",
              flush=True)
    if args.codes:
        try:
            code = trials(folder, args, netlist_file, header_file, vdd, phases)
        except (spice.SpiceError, ValueError) as exc:
            return fail(f"trial run failed: {exc}")
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return code

    # run the segments side by side
    try:
        decks = [segment_deck(netlist_file, codes, phases, args.step) for codes in segments]
    except ValueError as exc:
        return fail(f"no schedule for the segments: {exc}")

    def segment(index):
        text, windows = decks[index]
        table = run_deck(folder / f"segment{index}", text, header_text, header_file)
        print(f"segment {index} done, {table['time'].size} time points", flush=True)
        return read_segment(table, windows, vdd)

    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            timing = list(pool.map(segment, range(len(segments))))
    except spice.SpiceError as exc:
        return fail(f"segment failed: {exc}")

    # every window must hold one clean rise of each clock
    measured = np.zeros(sweep.CODES, dtype=bool)
    failed = []
    for codes, result in zip(segments, timing):
        clean = np.all([np.isfinite(result[path][0]) & np.isfinite(result[path][1]) for path in sweep.PATHS],
                       axis=0)
        measured[np.array(codes)[1:][clean[1:]]] = True
        failed += [value for value, ok in zip(codes, clean) if not ok]
    if failed:
        return fail(f"no clean clock crossing at windows of codes {failed}", int(np.count_nonzero(measured)))

    # join the segments and write the table
    delays, joins = {}, []
    for path in sweep.PATHS:
        delays[path], errors = sweep.join_segments(segments, [result[path][0] for result in timing])
        joins.append(errors)
    read = {path: sweep.spread_segments(segments, [result[path][0] for result in timing])
            for path in sweep.PATHS}
    high = {path: sweep.spread_segments(segments, [result[path][1] for result in timing])
            for path in sweep.PATHS}
    lags = np.concatenate([result[path][2] for result in timing for path in sweep.PATHS])
    # settling shows where a code is held three periods or more: the first code and each quadrant boundary
    long = [np.array([True] + [hold >= 3 for hold in sweep.holds(codes[1:])]) for codes in segments]
    drift = np.concatenate([result[path][3][held] for result, held in zip(timing, long) for path in sweep.PATHS])
    codes = list(range(sweep.CODES)) + [0]
    np.savetxt(folder / TABLE,
               np.column_stack([codes, read["d"], read["e"], high["d"], high["e"]]),
               header="code delay_d_ps delay_e_ps high_d_ps high_e_ps",
               fmt=["%d"] + ["%.4f"] * 4)

    # the edge delays keep the spacing that each window read
    spacing = sweep.wrap(read["e"] - read["d"], sweep.PERIOD_PS)
    result = sweep.figures(delays["d"], delays["d"] + spacing, high["d"])
    result["duty_error_edge_ps"] = float(np.max(np.abs(high["e"] - sweep.HIGH_PS)))
    result["settle_ps"] = float(np.nanmax(np.abs(drift)))
    result["join_ps"] = float(np.max(np.abs(np.concatenate(joins))))
    result["lag_min_ps"] = float(np.min(lags))
    result["delay_0_ps"] = float(read["d"][0])
    for key, value in result.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
