#!/usr/bin/env python3
"""Lane bench: PRBS7 through the channel into the transistor lane, at the codes trained on the model."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imphase import code, edge_pairing, eye, lane, parameters, spice, training  # noqa: E402
from lanemodel.params import load  # noqa: E402


def run_segment(vdd, setup, folder, files, standins, params, index, start_file):
    """One lane transient carrying its own stretch of the PRBS7 sequence, and the model over its bits."""
    segment = folder / f"lane{index}"
    table = lane.run(setup, segment, *files, standins=standins, start_file=start_file)
    errors, bits, window, shift = lane.compare(table, vdd)
    instants, crossings = lane.data_samples(table, vdd, window, params.sample_delay_s)
    model = training.model_segment(params, setup.code_d, setup.trims, instants, crossings,
                                   setup.offset % 127)
    result = {
        "table": table,
        "errors": errors,
        "bits": bits,
        "energy": lane.supply_energy(table, vdd, window),
        "current": lane.supply_current(table, window),
        "duration": window[1] - window[0],
        "margin": lane.margin(table, vdd, window, params.sample_delay_s),
        "crossings": crossings,
        "model": model,
    }
    print(f"segment {index}: {errors} errors in {bits} bits from {window[0] * 1e9:.3f} to "
          f"{window[1] * 1e9:.3f} ns at pattern shift {shift}; margin {result['margin'] * 1e3:.2f} mV on "
          f"transistors, {model['margin_v'] * 1e3:.2f} mV on the model over its {model['bits']} bits; "
          f"ck_dp model less transistors {model['differences_s'].min() * 1e12:+.3f} to "
          f"{model['differences_s'].max() * 1e12:+.3f} ps", flush=True)

    # demux outputs replayed into the shipped deserialiser and phase detector
    strays, words, _ = edge_pairing.count_strays(table, vdd, segment / "edge_pairing")
    result["edge_strays"], result["edge_words"] = strays, words
    print(f"segment {index}: {strays} stray edge samples in {words} words through rtl/deser.sv and "
          f"rtl/bang_bang.sv", flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, help="data phase code with nominal trims; skips the training")
    parser.add_argument("--bits", type=int, default=88, help="bits simulated after settling in each segment")
    parser.add_argument("--segments", type=int, default=3, help="lane transients run side by side")
    parser.add_argument("--standin", default="",
                        help="comma-separated blocks to replace by stand-ins (the model keeps the real blocks)")
    parser.add_argument("--start", choices=("shared", "own"), default="shared",
                        help="transient start: one operating point with the behavioural demux shared by "
                             "the segments, or each deck's own operating point")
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

    # model parameters of this corner, from transistor runs on the same netlist
    table = parameters.measure(folder / "params", header_file=header_file, header_text=header_text,
                               netlist_file=netlist_file, corner=args.corner)
    params = load(table)
    sample_delay = params.sample_delay_s
    print(f"slicer samples {sample_delay * 1e12:+.2f} ps after its clock crossing", flush=True)

    # codes that the logic finds on the model
    if args.code is None:
        trained = training.train(params)
        code_d, trims = trained["code"], trained["trims"]
    else:
        code_d, trims = args.code, {name: 0 for name in lane.SLICERS}
    print(f"lane run: data code {code_d}, edge code {code.edge_code(code_d)}, trims {trims}, "
          f"{args.segments} segments of {args.bits} bits", flush=True)

    # one start for every segment
    setups = [lane.Setup(code_d=code_d, bits=args.bits, offset=index * args.bits, trims=dict(trims))
              for index in range(args.segments)]
    start_file = None
    if args.start == "shared":
        print(f"lane start: operating point with the behavioural demux, then the transistor demuxes "
              f"settled from 0 V over {lane.DEMUX_SETTLE * 1e12:g} ps with every source held; each of the "
              f"{args.segments} segments holds these node voltages through its own operating point",
              flush=True)
        start_file = lane.take_start(setups[0], folder / "start", *files, standins=standins)
        print(f"lane start: {start_file.name} in {start_file.parent} at {lane.cpu_seconds():.1f} CPU s",
              flush=True)
    else:
        print("lane start: each segment's own operating point", flush=True)

    # segments side by side, each its own ngspice run with one thread
    with ThreadPoolExecutor(args.segments) as pool:
        futures = [pool.submit(run_segment, vdd, setup, folder, files, standins, params, index, start_file)
                   for index, setup in enumerate(setups)]
    results = [future.result() for future in futures]

    errors = sum(result["errors"] for result in results)
    bits = sum(result["bits"] for result in results)
    energy = sum(result["energy"] * result["bits"] for result in results) / bits
    active = (sum(result["current"] * result["duration"] for result in results)
              / sum(result["duration"] for result in results))
    table = results[0]["table"]
    offset = lane.eye_centre_offset(table, vdd, sample_delay, start=lane.SETTLE)
    agreement = training.agreement([result["model"] for result in results],
                                   [result["margin"] for result in results],
                                   [result["crossings"] for result in results])

    if args.plot:
        t, v = lane.differential(table)
        eye.plot(t, v, args.plot, ui=lane.UI, settle=lane.SETTLE,
                 title=f"CTLE output, lane at {args.corner}, code {code_d}")

    print(f"code_d = {code_d}")
    print(f"code_e = {code.edge_code(code_d)}")
    for name in lane.SLICERS:
        print(f"trim_{name} = {trims[name]}")
    print(f"code_offset_ps = {offset * 1e12:.3f}")
    print(f"bits = {bits}")
    print(f"errors = {errors}")
    print(f"edge_strays = {sum(result['edge_strays'] for result in results)}")
    print(f"edge_words = {sum(result['edge_words'] for result in results)}")
    print(f"energy_pj = {energy * 1e12:.4f}")
    print(f"margin_mv = {agreement['margin_mv']:.2f}")
    print(f"margin_model_mv = {agreement['margin_model_mv']:.2f}")
    print(f"margin_error_pct = {agreement['margin_error_pct']:.2f}")
    print(f"crossing_lane_ps = {agreement['crossing_lane_ps']:.3f}")
    print(f"crossing_model_ps = {agreement['crossing_model_ps']:.3f}")
    print(f"crossing_error_ps = {agreement['crossing_error_ps']:.3f}")
    print(f"active_ua = {active * 1e6:.1f}", flush=True)

    # idle lane: bias off, paths parked, dividers held
    idle_setup = lane.Setup(code_d=code_d, trims=dict(trims))
    if args.start == "shared":
        print(f"idle lane: pd, park and div_rst high and every source held, from the lane start with pd "
              f"rising at 0 s; supply current over the last {lane.IDLE_READ * 1e9:g} ns of "
              f"{lane.IDLE_STOP * 1e9:g} ns", flush=True)
        idle, before = lane.run_idle_transient(idle_setup, folder / "idle", start_file, *files,
                                               standins=standins)
        print(f"idle_before_ua = {before * 1e6:.2f}")
        if abs(idle - before) > lane.IDLE_SETTLED * active:
            raise SystemExit(f"idle current has not settled: {before * 1e6:.2f} then {idle * 1e6:.2f} uA")
    else:
        print("idle lane: operating point with pd, park and div_rst high", flush=True)
        idle = lane.run_idle(idle_setup, folder / "idle", *files, standins=standins)
    print(f"idle_ua = {idle * 1e6:.2f}")
    print(f"idle_pct = {100 * idle / active:.3f}")
    # the reference current that pd shunts to vss comes from the bench's vbench, not from vdd
    reference = lane.reference_current(Path(header_file).read_text() if header_file else header_text)
    print(f"idle_ibias_ua = {(idle + reference) * 1e6:.2f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
