#!/usr/bin/env python3
"""Path mismatch bench: refbuf and both phase paths over fixed seeds."""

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
from imphase import mismatch  # noqa: E402
from imphase import phase_sweep as sweep  # noqa: E402
from lanemodel.params import assumption, excess  # noqa: E402

CODES = (0, 34, 64, 128, 161, 192)
SEEDS = 12

# signoff holds one core for the bench, so two runs side by side at most
JOBS = 2

# the converter re-biases its coupled inverters within four periods of a jump of 64 codes
PERIODS = 5
SETTLE_PS = 600.0

# Twice the phase deck's step moves the nominal figures by at most 0.06 ps and
# saves a third of the CPU time. A 3 ps step moves the mismatch part by 0.2 ps.
STEP_PS = 2.0

# The slicer and demux clock load parts load the clocks, nominal, as in the
# phase deck, which includes them from benches/parts.
LOAD_LEAVES = ()
CLOCK_LOAD_PARTS = {cell: ROOT / "benches" / "parts" / f"{cell}.sp" for cell in mismatch.LOAD_CELLS}
WAVEFORM = "clocks.txt"
PROBES = ("v(ri_p)", "v(ck_dp)", "v(ck_dn)", "v(ck_ep)", "v(ck_en)")


def log(text):
    print(text, flush=True)


class Setup:
    """What every run of one bench call shares."""

    def __init__(self, blocks_text, header_text, header_file, vdd, codes, step_ps):
        self.blocks_text = blocks_text
        self.header_text = header_text
        self.header_file = header_file
        self.vdd = vdd
        self.codes = list(codes)
        self.step_ps = step_ps


def seed_table(table, setup):
    """Columns of mismatch.COLUMNS for each code from one run's clock waveforms."""
    t = table["time"] * 1e12
    windows = mismatch.windows(len(setup.codes), SETTLE_PS, PERIODS)
    timing = {}
    for name in ("dp", "dn", "ep", "en"):
        # judge only rises in the last period of each code, after the converter has settled
        timing[name] = mismatch.clock_timing(t, table["v(ri_p)"], table[f"v(ck_{name})"], setup.vdd,
                                             windows, skip=(PERIODS - 1) * sweep.PERIOD_PS)
    rows = {}
    for side in ("p", "n"):
        figures = mismatch.clock_figures(timing[f"d{side}"][0], timing[f"e{side}"][0],
                                         timing[f"d{side}"][1], timing[f"e{side}"][1])
        rows[f"spacing_{side}"] = figures["spacing"]
        rows[f"high_d{side}"] = figures["duty_d"]
        rows[f"high_e{side}"] = figures["duty_e"]
    for path in ("d", "e"):
        rows[f"duty_{path}"] = mismatch.complement_offset(timing[f"{path}p"][0], timing[f"{path}n"][0])
    return np.column_stack([rows[name] for name in mismatch.COLUMNS])


def run_once(folder, setup, shifts, active, load_values=None):
    """One transient of every code; the seed's table, or an exception on a failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    loads = [setup.blocks_text[leaf] for leaf in LOAD_LEAVES]
    cells.write_text(mismatch.netlist(setup.blocks_text, shifts, active, loads, load_values))
    text = sweep.deck_text(cells.resolve(), WAVEFORM, codes=setup.codes, settle=SETTLE_PS,
                           periods=PERIODS, step_ps=setup.step_ps)
    deck = folder / "mismatch.sp"
    deck.write_text(mismatch.retarget(text, PROBES, load_copies=load_values is not None))
    waveform = folder / WAVEFORM
    if waveform.exists():
        waveform.unlink()
    spice.run([deck], folder, header_text=setup.header_text, header_file=setup.header_file)
    return seed_table(spice.read_table(waveform, PROBES + ("time",)), setup)


def print_codes(label, rows, codes):
    log(f"{label}, ps")
    log("code  " + " ".join(f"{name:>9s}" for name in mismatch.COLUMNS))
    for index, value in enumerate(codes):
        log(f"{value:4d}  " + " ".join(f"{rows[index, column]:9.3f}"
                                     for column in range(len(mismatch.COLUMNS))))


def blocks_from(netlist_file):
    """Text of each block and load leaf, from the netlist that signoff gives or from spice/."""
    blocks_text = {}
    for block in mismatch.BLOCKS + LOAD_LEAVES:
        source = Path(netlist_file) if netlist_file else ROOT / "spice" / f"{block}.sp"
        blocks_text[block] = mismatch.subckt_text(source.read_text(), block)
    for cell, part in CLOCK_LOAD_PARTS.items():
        blocks_text[cell] = mismatch.subckt_text(part.read_text(), cell)
    return blocks_text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=SEEDS,
                        help="seeds after the nominal run; 0 reports the nominal paths alone")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--blocks", default=",".join(mismatch.BLOCKS),
                        help="blocks given mismatch, comma separated")
    parser.add_argument("--codes", default=",".join(str(value) for value in CODES),
                        help="data codes, comma separated")
    parser.add_argument("--load-mismatch", action="store_true",
                        help="give the slicers and demux clock loads their own shifts too")
    parser.add_argument("--step", type=float, default=STEP_PS, help="largest time step, ps")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs side by side")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="corner parameter, outside signoff")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)
    if args.seeds < 0 or args.seeds == 1 or args.jobs < 1 or args.step <= 0:
        parser.error("--seeds must be 0 or at least 2, --jobs at least 1, --step positive")

    codes = [int(value) for value in args.codes.split(",")]
    active = tuple(name for name in args.blocks.split(",") if name)
    if set(active) - set(mismatch.BLOCKS):
        parser.error(f"--blocks takes only {','.join(mismatch.BLOCKS)}")
    header_file, netlist_file = lane.signoff_files()
    if header_file and args.set:
        parser.error("a signoff run takes its corner from signoff, so --set is refused")
    overrides = dict(item.split("=", 1) for item in args.set)
    header_text = None if header_file else spice.header(args.corner, overrides)
    vdd = float(overrides.get("vdd") or os.environ.get("SIGNOFF_VDD")
                or spice.corners()[args.corner]["vdd"])
    tag = "all" if set(active) == set(mismatch.BLOCKS) else "-".join(active)
    tag += "-loads" if args.load_mismatch else ""
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR")
                  or ROOT / "build" / "run" / f"mismatch-{args.corner}-{tag}")
    folder.mkdir(parents=True, exist_ok=True)

    setup = Setup(blocks_from(netlist_file), header_text, header_file, vdd, codes, args.step)
    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    span = f"seeds {seeds[0]} to {seeds[-1]}" if seeds else "nominal only"
    loads = "mismatched" if args.load_mismatch else "nominal"
    log(f"path mismatch at {args.corner}, vdd {vdd} V, blocks {','.join(active)}, clock loads {loads}, "
        f"{span}, codes {codes}, "
        f"{PERIODS} periods a code, step {args.step:g} ps, {args.jobs} runs side by side, in {folder}")

    # run the nominal deck and every seed side by side
    blocks_text = setup.blocks_text
    runs = [(0, folder / "nominal", mismatch.seed_shifts(blocks_text, 0), ())]
    runs += [(seed, folder / f"seed{seed:02d}", mismatch.seed_shifts(blocks_text, seed), active)
             for seed in seeds]

    def load_values(seed):
        if not args.load_mismatch:
            return None
        values = mismatch.load_shifts(blocks_text, seed)
        return values if seed else {copy: np.zeros(len(shift)) for copy, shift in values.items()}

    results = {}
    failed = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {seed: pool.submit(run_once, path, setup, shifts, blocks, load_values(seed))
                   for seed, path, shifts, blocks in runs}
        for seed, future in futures.items():
            name = f"seed {seed}" if seed else "nominal"
            try:
                results[seed] = future.result()
            except (spice.SpiceError, ValueError) as exc:
                log(f"{name} failed: {exc}")
                failed.append(seed)
                continue
            log(f"{name}: spacing {np.round(results[seed][:, 0], 3)} and "
                f"{np.round(results[seed][:, 1], 3)} ps, duty {np.round(results[seed][:, 2], 3)} and "
                f"{np.round(results[seed][:, 3], 3)} ps, cpu {lane.cpu_seconds():.0f} s")

    done = [seed for seed in seeds if seed in results]
    log(f"seeds = {len(done)}")
    log(f"failed = {len(failed)}")
    if 0 in results:
        nominal = results[0]
        print_codes("--- nominal paths", nominal, codes)
        for group, names in mismatch.GROUPS.items():
            columns = [mismatch.COLUMNS.index(name) for name in names]
            log(f"nominal_{group}_ps = {mismatch.signed_worst(nominal[:, columns])[1]:.4f}")

    # the spread over the seeds, less the nominal run
    if 0 in results and len(done) >= 2:
        table = np.array([results[seed] for seed in done])
        flat = [[seed, value] + list(results[seed][index])
                for seed in [0] + done for index, value in enumerate(codes)]
        np.savetxt(folder / "mismatch.txt", np.array(flat), fmt=["%d", "%d"] + ["%.4f"] * len(mismatch.COLUMNS),
                   header="generated by benches/mismatch.py; seed code "
                   + " ".join(f"{name}_ps" for name in mismatch.COLUMNS) + " (seed 0 is nominal)")
        print_codes(f"--- sigma over {len(done)} seeds, less nominal", table.std(axis=0, ddof=1), codes)
        values = mismatch.summary(table, nominal, done, codes)

        # the model's duty and spacing errors against the larger path
        for group, name in (("duty", "duty_error_s"), ("spacing", "spacing_error_s")):
            values[f"model_{group}_excess_ps"] = excess(name, values[f"{group}_3sigma_ps"], 1e-12)
            log(f"model {group} error {assumption(name) * 1e12:g} ps (lanemodel/params.py) against "
                f"{values[f'{group}_3sigma_ps']:.4f} ps at 3 sigma here")
        for group in mismatch.GROUPS:
            log(f"worst {group} of any seed: {values[f'worst_{group}_ps']:+.3f} ps, seed "
                f"{values[f'worst_{group}_seed']}, code {values[f'worst_{group}_code']}")
        for name, value in values.items():
            if name.startswith("nominal_"):
                continue
            log(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    log(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
