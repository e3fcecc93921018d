#!/usr/bin/env python3
"""Second lane: coupled supply noise between two lanes' clock paths."""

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

from imphase import lane, spice  # noqa: E402
from imphase import phase_sweep as sweep  # noqa: E402
from imphase import second_lane as bench  # noqa: E402

WAVEFORM = "second_lane.txt"
ACTIVE = ("step", "held")
QUIET = ("parked", "off")
TIMEOUT_S = 4 * 3600


def run_case(folder, case, codes, netlist_file, header_file, step):
    """One ngspice run of a case in its own folder; returns its waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    deck = folder / "second_lane.sp"
    deck.write_text(bench.deck_text(netlist_file, WAVEFORM, case, codes, step_ps=step))
    spice.run([deck], folder, header_file=header_file, timeout=TIMEOUT_S)
    return spice.read_table(waveform, names=["time"] + bench.probes())


def fail(message):
    print(message, flush=True)
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 1


def show(prefix, figures):
    for key, value in figures.items():
        if isinstance(value, str):
            print(f"{prefix}{key} = {value}")
        else:
            print(f"{prefix}{key} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a header parameter")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--cases", default="step,parked",
                        help=f"comma-separated cases of lane A, from {', '.join(bench.CASES)}")
    parser.add_argument("--span", type=int, default=bench.SPAN, help="codes that lane A walks either side of lane B's")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side")
    parser.add_argument("--step", type=float, default=bench.STEP_PS, help="largest transient step in ps")
    parser.add_argument("--read", action="store_true", help="measure the waveforms already in the run folder")
    args = parser.parse_args(argv)

    cases = [case.strip() for case in args.cases.split(",") if case.strip()]
    unknown = [case for case in cases if case not in bench.CASES]
    if unknown or len(set(cases)) != len(cases):
        raise SystemExit(f"cases must be distinct names from {', '.join(bench.CASES)}")
    if not any(case in QUIET for case in cases) or not any(case in ACTIVE for case in cases):
        raise SystemExit("the cases need lane A active (step or held) and quiet (parked or off)")

    header_file, netlist_file = lane.signoff_files()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"second-lane-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    overrides = dict(item.split("=", 1) for item in args.set)
    vdd = float(os.environ.get("SIGNOFF_VDD") or overrides.get("vdd") or spice.corners()[args.corner]["vdd"])
    # write the header and collect the leaf netlists, unless the runs are only read again
    if header_file is None:
        header_file = folder / "header.spice"
        if not args.read:
            header_file.write_text(spice.header(args.corner, overrides))
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        if not args.read:
            netlist_file.write_text(lane.netlist_text(leaves=sweep.LEAVES))
    netlist_file = Path(netlist_file).resolve()
    header_file = Path(header_file).resolve()
    codes = bench.walk(bench.CODE_B, args.span)
    start, stop = bench.SETTLE_PS, bench.stop_time(codes)
    print(f"second lane at {args.corner}, vdd {vdd} V, cases {', '.join(cases)}, step {args.step:g} ps, "
          f"in {folder}", flush=True)
    print(f"lane B at code {bench.CODE_B}; lane A holds code {codes[0]}"
          + (f" or walks {' '.join(str(value) for value in codes)}, a code every {bench.STEP_EVERY_PS:g} ps"
             if "step" in cases else "")
          + f"; read from {start:g} to {stop:g} ps", flush=True)

    # run the cases side by side
    def case_run(case):
        table = run_case(folder / case, case, codes, netlist_file, header_file, args.step)
        print(f"case {case} done, {table['time'].size} time points", flush=True)
        return table

    try:
        if args.read:
            names = ["time"] + bench.probes()
            tables = {case: spice.read_table(folder / case / WAVEFORM, names=names) for case in cases}
        else:
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                tables = dict(zip(cases, pool.map(case_run, cases)))
    except spice.SpiceError as exc:
        return fail(f"run failed: {exc}")

    # measure each case alone, then each active case against each quiet one
    try:
        for case in cases:
            show(f"{case}_", bench.case_figures(tables[case], vdd, start, stop))
        for active in (case for case in cases if case in ACTIVE):
            for quiet in (case for case in cases if case in QUIET):
                show(f"{active}_{quiet}_", bench.coupled_figures(tables[active], tables[quiet], vdd, start, stop))
    except ValueError as exc:
        return fail(f"measurement failed: {exc}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
