#!/usr/bin/env python3
"""Lane bench: PRBS7 through the channel into the transistor lane."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imphase import code, eye, lane, slicer_timing, spice  # noqa: E402


def place_code(vdd, folder, files, standins, sample_delay):
    """Stand-in for training: put the data sampling instants at the eye centre.

    One short transistor run of the whole lane at code 0 locates the eye at the
    CTLE output and the data-clock crossings, and the code moves by the offset
    between them in nominal steps; the lane run reports what is left. The
    dividers stay in reset in this run, because only the CTLE output and the
    clocks at the slicer pins are read.
    """
    setup = lane.Setup(code_d=0, bits=20, release=False)
    table = lane.run(setup, folder / "place0", *files, standins=standins)
    offset = lane.eye_centre_offset(table, vdd, sample_delay, start=lane.PLACE_SETTLE)
    print(f"placing code: code 0 leaves the eye centre {offset * 1e12:+.2f} ps away", flush=True)
    return round(offset / (code.STEP_PS * 1e-12)) % code.CODES


def run_segment(args, vdd, code_d, folder, files, standins, sample_delay, index):
    """One lane transient carrying its own stretch of the PRBS7 sequence."""
    setup = lane.Setup(code_d=code_d, bits=args.bits, offset=index * args.bits)
    table = lane.run(setup, folder / f"lane{index}", *files, standins=standins)
    errors, bits, window, shift = lane.compare(table, vdd)
    result = {
        "table": table,
        "errors": errors,
        "bits": bits,
        "energy": lane.supply_energy(table, vdd, window),
        "current": lane.supply_current(table, window),
        "duration": window[1] - window[0],
        "margin": lane.margin(table, vdd, window, sample_delay),
    }
    print(f"segment {index}: {errors} errors in {bits} bits from {window[0] * 1e9:.3f} to "
          f"{window[1] * 1e9:.3f} ns at pattern shift {shift}", flush=True)
    return result


def run_segments(args, vdd, code_d, folder, files, standins, sample_delay):
    """Segments side by side, each its own ngspice run with one thread."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(args.segments) as pool:
        futures = [pool.submit(run_segment, args, vdd, code_d, folder, files, standins, sample_delay, index)
                   for index in range(args.segments)]
    return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, help="data phase code; skips the placement runs")
    parser.add_argument("--bits", type=int, default=88, help="bits simulated after settling in each segment")
    parser.add_argument("--segments", type=int, default=3, help="lane transients run side by side")
    parser.add_argument("--standin", default="", help="comma-separated blocks to replace by stand-ins")
    parser.add_argument("--plot", help="write the eye at the CTLE output to this PNG")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    header_file, netlist_file = lane.signoff_files()
    standins = tuple(name for name in args.standin.split(",") if name)
    if header_file and standins:
        raise SystemExit("stand-ins are never used in a signoff run")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or lane.ROOT / "build" / "run" / f"lane-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or spice.corners()[args.corner]["vdd"])
    header_text = None if header_file else spice.header(args.corner)
    files = (header_file, header_text, netlist_file)
    print(f"lane at {args.corner}, vdd {vdd} V, in {folder}", flush=True)

    # measure the slicer's sampling instant at this corner
    if "slicer" in standins:
        sample_delay = 0.0
    else:
        sample_delay = slicer_timing.sampling_delay(folder / "sampling", *files)
    print(f"slicer samples {sample_delay * 1e12:+.2f} ps after its clock crossing", flush=True)

    if args.code is None:
        code_d = place_code(vdd, folder, files, standins, sample_delay)
    else:
        code_d = args.code
    print(f"lane run: data code {code_d}, edge code {code.edge_code(code_d)}, "
          f"{args.segments} segments of {args.bits} bits", flush=True)

    results = run_segments(args, vdd, code_d, folder, files, standins, sample_delay)
    errors = sum(result["errors"] for result in results)
    bits = sum(result["bits"] for result in results)
    energy = sum(result["energy"] * result["bits"] for result in results) / bits
    margin = min(result["margin"] for result in results)
    active = (sum(result["current"] * result["duration"] for result in results)
              / sum(result["duration"] for result in results))
    table = results[0]["table"]
    offset = lane.eye_centre_offset(table, vdd, sample_delay, start=lane.SETTLE)

    if args.plot:
        t, v = lane.differential(table)
        eye.plot(t, v, args.plot, ui=lane.UI, settle=lane.SETTLE,
                 title=f"CTLE output, lane at {args.corner}, code {code_d}")

    print(f"sample_delay_ps = {sample_delay * 1e12:.3f}")
    print(f"code_d = {code_d}")
    print(f"code_e = {code.edge_code(code_d)}")
    print(f"code_offset_ps = {offset * 1e12:.3f}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"energy_pj = {energy * 1e12:.4f}")
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"active_ua = {active * 1e6:.1f}", flush=True)

    # idle operating point: bias off, paths parked, dividers held
    print("idle lane: operating point with pd, park and div_rst high", flush=True)
    idle = lane.run_idle(lane.Setup(code_d=code_d), folder / "idle", *files, standins=standins)
    print(f"idle_ua = {idle * 1e6:.2f}")
    print(f"idle_pct = {100 * idle / active:.3f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
