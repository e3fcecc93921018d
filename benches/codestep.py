#!/usr/bin/env python3
"""Code-step bench: the phase code stepped from its register while the clocks run."""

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

from imphase import lane, spice, start  # noqa: E402
from imphase import codestep as bench  # noqa: E402
from imphase.measure import crossings  # noqa: E402

WAVEFORM = "codestep.txt"
TABLE = "codestep_steps.txt"


def run_walk(folder, netlist_file, kit_file, header_text, header_file, first_load, step_ps):
    """Write and run the walk's deck in folder; return its waveform table."""
    codes = bench.walk(bench.START)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waveform = folder / WAVEFORM
    if waveform.exists():
        waveform.unlink()

    # The operating point of the whole circuit finds no answer among the register's
    # flip-flops at ff, so it is taken with the pins on their drivers alone, the
    # moving bits' flip-flops apart, and the run starts from those node voltages.
    # D0's storage nodes give it none either, so it is taken with the behavioural
    # demux, and D0's transistors start from 0 V with its reset held.
    op_cells = folder / "op_cells.spice"
    op_cells.write_text(lane.start_netlist(netlist_file))
    nodes = start.take("\n".join(bench.circuit_lines(codes, op_cells.resolve(), kit_file, first_load, held=True)),
                       folder / "op", header_text=header_text, header_file=header_file,
                       required=["ck_dp", "pid_p", "sgn_i_d"])
    nodes = start.without(nodes, ["xmd0"])
    register = start.take("\n".join(bench.register_lines(codes, kit_file)), folder / "op_register",
                          header_text=header_text, header_file=header_file,
                          required=[pin.lower() for pin in bench.toggling(codes)])
    nodes.update(start.within(register, bench.register_instances(codes)))
    start_file = start.write_ic(nodes, folder / "start.ic").resolve()

    deck = folder / "codestep.sp"
    deck.write_text(bench.deck_text(codes, netlist_file, kit_file, WAVEFORM, first_load, start_file, step_ps))
    spice.run([deck], folder, header_text=header_text, header_file=header_file, timeout=4 * 3600)
    return spice.read_table(waveform, ["time"] + bench.probes(codes))


def measure_walk(table, vdd, first_load, folder):
    """Figures of the walk, with the register's own timing."""
    codes = bench.walk(bench.START)
    count = len(codes) - 1
    t = table["time"] * 1e12
    stop = float(t[-1])
    rclk = crossings(t, table["v(rclk)"], vdd / 2, "rise")
    loads = bench.register_loads(rclk, bench.data_times(first_load, count))

    # every pin at the decoded code once settled
    moving = bench.toggling(codes)
    settled = np.append(loads[1:], stop) - 1.0
    found = bench.pins_at(table, vdd, moving, np.concatenate(([loads[0] - 1.0], settled)))
    for path in bench.PATHS:
        expected = bench.pin_levels(path, codes)
        for pin in moving:
            if pin in expected and found[pin] != expected[pin]:
                raise ValueError(f"pin {pin} holds {found[pin]} against the decoded {expected[pin]}")

    rises, falls = bench.clock_edges(table, vdd)
    pairs = list(zip(codes[:-1], codes[1:]))
    result = bench.figures(pairs, rises, falls, loads, stop)
    rows, _, _ = bench.step_edges(rises, loads, stop)
    np.savetxt(folder / TABLE, rows, fmt=["%d", "%d", "%.3f", "%.4f"],
               header=f"codes {codes}, loads {np.round(loads, 1).tolist()} ps\n"
                      f"step clock({','.join(bench.CLOCKS)}) time_ps distance_ps")

    # rclk against ck2g_d and against the rise of ck_dp before it
    ck2g = crossings(t, table["v(ck2g_d)"], vdd / 2, "rise")
    before = [ck2g[ck2g < load][-1] for load in loads]
    result["rclk_delay_ps"] = float(np.max(loads - np.array(before)))
    data_rises = rises["ck_dp"]
    result["rclk_after_ck_dp_ps"] = float(loads[0] - data_rises[data_rises < loads[0]][-1])
    result["pin_delay_ps"], result["pin_skew_ps"] = bench.pin_timing(table, vdd, moving, loads)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override a header parameter outside signoff")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--first-load", type=float, help="an rclk edge in ps, for timing trials outside signoff")
    args = parser.parse_args(argv)

    header_file, netlist_file = lane.signoff_files()
    if header_file and (args.set or args.first_load):
        raise SystemExit("--set and --first-load are never used in a signoff run")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / f"codestep-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    overrides = dict(item.split("=", 1) for item in args.set)
    vdd = float(os.environ.get("SIGNOFF_VDD") or overrides.get("vdd") or spice.corners()[args.corner]["vdd"])
    header_text = None if header_file else spice.header(args.corner, overrides)
    first_load = args.first_load or bench.first_load(args.corner)
    codes = bench.walk(bench.START)

    # collect the leaf netlists and the kit's register cells
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text(leaves=bench.LEAVES))
    netlist_file = Path(netlist_file).resolve()
    kit_file = folder / "kit_cells.sp"
    kit_file.write_text(bench.kit_cells_text())
    print(f"code steps at {args.corner}, vdd {vdd} V, in {folder}", flush=True)
    print(f"data codes {' '.join(str(value) for value in codes)}", flush=True)

    # run the walk
    try:
        table = run_walk(folder / "walk", netlist_file, kit_file.resolve(), header_text, header_file,
                         first_load, bench.STEP_PS)
    except spice.SpiceError as exc:
        print(f"simulation failed: {exc}", flush=True)
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 1
    print(f"walk done, {table['time'].size} time points", flush=True)

    # measure it
    try:
        result = measure_walk(table, vdd, first_load, folder / "walk")
    except ValueError as exc:
        print(f"measurement failed: {exc}", flush=True)
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 1

    for key in ("edge_distance", "half_step_distance"):
        print(f"{key}: {result[f'{key}_ps']:.3f} ps on {result[f'{key}_clock']} at "
              f"{result[f'{key}_at_ps']:.1f} ps, step {result[f'{key}_from']} to {result[f'{key}_to']}",
              flush=True)
    for level in ("high", "low"):
        print(f"narrowest {level} pulse: {result[f'runt_{level}_ps']:.2f} ps on {result[f'runt_{level}_clock']} "
              f"at {result[f'runt_{level}_at_ps']:.1f} ps", flush=True)
    for key, value in result.items():
        if isinstance(value, str) or key.endswith("_at_ps"):
            continue
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
