#!/usr/bin/env python3
"""Slicer trim screen: trip points at codes 0, +31 and -31 over the seeds of bench slicer."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from imphase import lane, mismatch, spice  # noqa: E402
from imphase import slicer_offset as offset  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", default=str(spice.ROOT / "spice" / "slicer.sp"))
    parser.add_argument("--shift", default="", help="shift only the devices whose names match this regex")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(args.netlist).read_text()
    netlist = folder / "slicer.sp"
    netlist.write_text(text)

    # seed copies, every device shifted or only the named group
    subckt = mismatch.subckt_text(text, "slicer")
    names = [name for name, _ in mismatch.devices(subckt)]
    keep = re.compile(args.shift) if args.shift else None
    copies = []
    for seed in offset.SEEDS:
        _, shifts = offset.seed_copy(text, seed)
        if keep:
            shifts = [shift if keep.search(name) else 0.0 for name, shift in zip(names, shifts)]
        copies.append(mismatch.shifted(subckt, f"slicer_s{seed}", shifts))
    (folder / "copies.spice").write_text("\n".join(copies))
    copies_text = f".include {folder / 'copies.spice'}"
    print(f"screen at {args.corner} of {args.netlist}, shifted devices: {args.shift or 'all'}", flush=True)

    # trip points at codes 0, +31 and -31
    entries = [(f"slicer_s{seed}", sign, magnitude) for seed in offset.SEEDS
               for sign, magnitude in ((0, 0), (0, 31), (1, 31))]
    parts = [entries[start:start + offset.CHUNK] for start in range(0, len(entries), offset.CHUNK)]

    def trip_run(number):
        run = folder / f"range{number}"
        run.mkdir(exist_ok=True)
        deck = run / "trip.sp"
        deck.write_text(offset.trip_deck(netlist, copies_text, parts[number], "trip.txt", offset.RANGE))
        spice.run([deck], run, header_text=spice.header(args.corner))
        return offset.read_trips(spice.read_table(run / "trip.txt"), len(parts[number]), offset.RANGE)[0]

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        trips = [trip for found in pool.map(trip_run, range(len(parts))) for trip in found]
    trips = np.array(trips).reshape(-1, 3) * 1e3
    before = trips[:, 0]
    positive = trips[:, 1] - trips[:, 0]
    negative = trips[:, 0] - trips[:, 2]
    probability, cover_positive, cover_negative = offset.untrimmable(before, positive, negative)

    # figures
    for label, values in (("before", before), ("range_pos", positive), ("range_neg", negative)):
        print(f"{label}_mean_mv = {values.mean():.2f}")
        print(f"{label}_sigma_mv = {values.std(ddof=1):.2f}")
    print(f"range_min_mv = {min(positive.min(), negative.min()):.2f}")
    print(f"coverage_positive_sigma = {cover_positive:.3f}")
    print(f"coverage_negative_sigma = {cover_negative:.3f}")
    print(f"untrimmable = {probability:.3e}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
