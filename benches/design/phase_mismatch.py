#!/usr/bin/env python3
"""Phase mismatch bench: refbuf and both phase paths over fixed seeds."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# keep numpy on one thread, as ngspice is
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from imphase import lane, spice  # noqa: E402
from imphase import mismatch  # noqa: E402
from imphase import phase_sweep as sweep  # noqa: E402

CODES = (0, 34, 64, 128, 161, 192)

# the converter's AC coupling settles within four periods of a jump of 64 codes
PERIODS = 5
SETTLE_PS = 600.0

# measured clock pin loads, slicer 1.5 fF and demux 2 fF (dcdb notes)
PIN_LOAD = "3.5f"
WAVEFORM = "clocks.txt"
PROBES = ("v(ri_p)", "v(ck_dp)", "v(ck_dn)", "v(ck_ep)", "v(ck_en)")
COLUMNS = ("spacing_p", "spacing_n", "duty_dp", "duty_dn", "duty_ep", "duty_en")


def run_once(folder, blocks_text, shifts, active, corner, overrides, vdd, codes=CODES):
    """One transient of every code; figures per code, or None on a failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(mismatch.netlist(blocks_text, shifts, active))
    deck = folder / "phase_mismatch.sp"
    text = sweep.deck_text(cells.resolve(), WAVEFORM, codes=codes, settle=SETTLE_PS,
                           periods=PERIODS)
    deck.write_text(mismatch.retarget(text, PROBES, PIN_LOAD))
    waveform = folder / WAVEFORM
    if waveform.exists():
        waveform.unlink()
    spice.run([deck], folder, header_text=spice.header(corner, overrides))
    table = spice.read_table(waveform)

    # time each clock in each code window
    t = table["time"] * 1e12
    windows = sweep.spans(len(codes), settle=SETTLE_PS, periods=PERIODS)
    timing = {}
    for name in ("dp", "dn", "ep", "en"):
        # judge only rises two periods after the code change, since a quarter-period
        # jump at ss breaks the step check of the first period
        timing[name] = sweep.clock_timing(t, table["v(ri_p)"], table[f"v(ck_{name})"], vdd,
                                          windows, skip=(PERIODS - 1) * sweep.PERIOD_PS)
    drift = np.abs(np.concatenate([timing[name][2] for name in timing]))
    drift = float(np.nanmax(drift)) if np.any(np.isfinite(drift)) else float("nan")
    rows = {}
    for side in ("p", "n"):
        figures = mismatch.clock_figures(timing[f"d{side}"][0], timing[f"e{side}"][0],
                                         timing[f"d{side}"][1], timing[f"e{side}"][1])
        rows[f"spacing_{side}"] = figures["spacing"]
        rows[f"duty_d{side}"] = figures["duty_d"]
        rows[f"duty_e{side}"] = figures["duty_e"]
    return np.column_stack([rows[name] for name in COLUMNS]), drift


def report(label, table, nominal, codes=CODES):
    """Print mean, sigma and worst over seeds for each code and figure."""
    print(f"--- {label}: {table.shape[0]} seeds, ps", flush=True)
    print("code  figure      nominal    mean   sigma   worst  worst-nominal")
    for index, value in enumerate(codes):
        for column, name in enumerate(COLUMNS):
            mean, sigma, worst = mismatch.spread(table[:, index, column])
            base = nominal[index, column]
            print(f"{value:4d}  {name:10s} {base:7.3f} {mean:7.3f} {sigma:7.3f} {worst:7.3f} "
                  f"{worst - base:7.3f}")
    for column, name in enumerate(COLUMNS):
        delta = table[:, :, column] - nominal[None, :, column]
        _, sigma, worst = mismatch.spread(delta)
        print(f"{name}_mismatch_sigma_ps = {sigma:.4f}")
        print(f"{name}_mismatch_worst_ps = {worst:.4f}")
        print(f"{name}_worst_ps = {mismatch.spread(table[:, :, column])[2]:.4f}")


def report_nominal(nominal, codes=CODES):
    """Print the nominal figures of each code and the worst of each figure."""
    print("--- nominal paths, ps", flush=True)
    print("code  " + " ".join(f"{name:>10s}" for name in COLUMNS))
    for index, value in enumerate(codes):
        print(f"{value:4d}  " + " ".join(f"{nominal[index, column]:10.3f}"
                                         for column in range(len(COLUMNS))))
    for column, name in enumerate(COLUMNS):
        values = nominal[:, column]
        print(f"nominal_{name}_worst_ps = {values[np.argmax(np.abs(values))]:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=20,
                        help="seeds after the nominal run; 0 reports the nominal paths alone")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--blocks", default=",".join(mismatch.BLOCKS),
                        help="blocks given mismatch, comma separated")
    parser.add_argument("--codes", default=",".join(str(value) for value in CODES),
                        help="data codes, comma separated")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    codes = [int(value) for value in args.codes.split(",")]
    active = tuple(name for name in args.blocks.split(",") if name)
    overrides = dict(item.split("=", 1) for item in args.set)
    vdd = float(overrides.get("vdd") or spice.corners()[args.corner]["vdd"])
    tag = "all" if set(active) == set(mismatch.BLOCKS) else "-".join(active)
    folder = Path(args.out or ROOT / "build" / "run" / f"phase_mismatch-{args.corner}-{tag}")
    folder.mkdir(parents=True, exist_ok=True)

    # read the nominal blocks and loads
    blocks_text = {}
    for block in mismatch.BLOCKS:
        blocks_text[block] = mismatch.subckt_text((ROOT / "spice" / f"{block}.sp").read_text(), block)
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    span = f"seeds {seeds[0]}..{seeds[-1]}" if seeds else "nominal only"
    print(f"phase mismatch at {args.corner}, vdd {vdd} V, blocks {','.join(active)}, "
          f"{span}, codes {codes}, in {folder}", flush=True)

    # run the nominal deck, then each seed
    zero = mismatch.seed_shifts(blocks_text, 0)
    try:
        nominal, drift = run_once(folder / "nominal", blocks_text, zero, (),
                                  args.corner, overrides, vdd, codes)
    except (spice.SpiceError, ValueError) as exc:
        print(f"nominal run failed: {exc}", flush=True)
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 1
    print(f"nominal done, spacing_p {np.round(nominal[:, 0], 3)} ps, drift {drift:.3f} ps, "
          f"cpu {lane.cpu_seconds():.0f} s", flush=True)

    # with no seeds, report the nominal paths alone
    if not seeds:
        report_nominal(nominal, codes)
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 0

    results = []
    failed = []
    for seed in seeds:
        shifts = mismatch.seed_shifts(blocks_text, seed)
        try:
            figures, drift = run_once(folder / f"seed{seed:02d}", blocks_text, shifts,
                                      active, args.corner, overrides, vdd, codes)
        except (spice.SpiceError, ValueError) as exc:
            print(f"seed {seed} failed: {exc}", flush=True)
            failed.append(seed)
            continue
        results.append(figures)
        print(f"seed {seed}: spacing_p {np.round(figures[:, 0], 3)} ps, "
              f"drift {drift:.3f} ps, cpu {lane.cpu_seconds():.0f} s", flush=True)

    # save and summarize
    done = [seed for seed in seeds if seed not in failed]
    table = np.array(results)
    if len(results) >= 2:
        flat = [[seed, value] + list(table[row, index])
                for row, seed in enumerate(done) for index, value in enumerate(codes)]
        flat += [[0, value] + list(nominal[index]) for index, value in enumerate(codes)]
        np.savetxt(folder / "mismatch.txt", np.array(flat), fmt=["%d", "%d"] + ["%.4f"] * 6,
                   header="seed code " + " ".join(f"{name}_ps" for name in COLUMNS)
                   + " (seed 0 is nominal)")
        report(f"{args.corner}, blocks {','.join(active)}", table, nominal, codes)
    print(f"seeds = {len(results)}")
    print(f"failed = {len(failed)}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 1 if failed or len(results) < 2 else 0


if __name__ == "__main__":
    sys.exit(main())
