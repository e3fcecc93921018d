#!/usr/bin/env python3
"""Timing bench: setup and hold time left at the first demux flip-flops."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imphase import demux_timing, lane, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="header parameter outside signoff, such as wire_scale=2")
    parser.add_argument("--out", help="run folder")
    args = parser.parse_args(argv)

    header_file, netlist_file = lane.signoff_files()
    if header_file and args.set:
        raise SystemExit("--set is never used in a signoff run")
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR")
                  or spice.ROOT / "build" / "run" / f"timing-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    if header_file is None:
        overrides = dict(item.split("=", 1) for item in args.set)
        header_file = folder / "header.spice"
        header_file.write_text(spice.header(args.corner, overrides))
    print(f"timing at {args.corner}, setup input {demux_timing.SETUP_INPUT * 1e3:g} mV, "
          f"hold input {demux_timing.HOLD_INPUT * 1e3:g} mV, in {folder}", flush=True)

    figures = demux_timing.measure(folder, header_file=header_file, netlist_file=netlist_file,
                                   corner=args.corner)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as exc:
        print(f"timing failed: {exc}", file=sys.stderr)
        sys.exit(1)
