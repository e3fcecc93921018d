#!/usr/bin/env python3
"""Phase bench: all 256 codes of both phase paths."""

import argparse
import os
import sys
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a header parameter outside signoff")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--step", type=float, default=sweep.STEP_PS,
                        help="largest transient step in ps, for timing trials outside signoff")
    args = parser.parse_args(argv)

    header_file, netlist_file = lane.signoff_files()
    if header_file and (args.set or args.step != sweep.STEP_PS):
        raise SystemExit("--set and --step are never used in a signoff run")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"phase-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    overrides = dict(item.split("=", 1) for item in args.set)
    vdd = float(os.environ.get("SIGNOFF_VDD") or overrides.get("vdd") or spice.corners()[args.corner]["vdd"])
    header_text = None if header_file else spice.header(args.corner, overrides)

    # collect the leaf netlists
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text(leaves=sweep.LEAVES))
    waveform = folder / WAVEFORM
    if waveform.exists():
        waveform.unlink()
    deck = folder / "phase.sp"
    deck.write_text(sweep.deck_text(Path(netlist_file).resolve(), WAVEFORM, step_ps=args.step))
    codes = sweep.sweep_codes()
    print(f"phase sweep at {args.corner}, vdd {vdd} V, {len(codes)} windows, "
          f"step {args.step:g} ps, in {folder}", flush=True)

    # run the sweep
    try:
        # a whole sweep runs for over an hour at a 1 ps step
        spice.run([deck], folder, header_text=header_text, header_file=header_file,
                  timeout=5 * 3600)
        table = spice.read_table(waveform)
    except spice.SpiceError as exc:
        print(f"simulation failed: {exc}", flush=True)
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 1
    print(f"ngspice done, {table['time'].size} time points", flush=True)

    # measure each window
    t = table["time"] * 1e12
    windows = sweep.spans(len(codes))
    delay_d, high_d, drift_d = sweep.clock_timing(t, table["v(ri_p)"], table["v(ck_dp)"], vdd, windows)
    delay_e, high_e, drift_e = sweep.clock_timing(t, table["v(ri_p)"], table["v(ck_ep)"], vdd, windows)
    np.savetxt(folder / TABLE,
               np.column_stack([codes, delay_d, delay_e, high_d, high_e, drift_d, drift_e]),
               header="code delay_d_ps delay_e_ps high_d_ps high_e_ps drift_d_ps drift_e_ps",
               fmt=["%d"] + ["%.4f"] * 6)

    measured = np.isfinite(delay_d) & np.isfinite(delay_e) & np.isfinite(high_d)
    if not np.all(measured):
        failed = [codes[index] for index in np.nonzero(~measured)[0]]
        print(f"no clean clock crossing at windows of codes {failed}", flush=True)
        print(f"codes = {int(np.count_nonzero(measured[:sweep.CODES]))}")
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 1

    result = sweep.figures(delay_d, delay_e, high_d)
    result["duty_error_edge_ps"] = float(np.max(np.abs(high_e - sweep.HIGH_PS)))
    drift = np.abs(np.concatenate((drift_d, drift_e)))
    if np.any(np.isfinite(drift)):
        result["settle_ps"] = float(np.nanmax(drift))
    result["delay_0_ps"] = float(delay_d[0])
    for key, value in result.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
