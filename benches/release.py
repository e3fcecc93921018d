#!/usr/bin/env python3
"""Release bench: the divider release chain of the four demuxes on both phase paths."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imphase import dividers, lane, release, spice  # noqa: E402
from imphase.bitmap import BITMAP  # noqa: E402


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
                  or spice.ROOT / "build" / "run" / f"release-{args.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    if header_file is None:
        overrides = dict(item.split("=", 1) for item in args.set)
        header_file = folder / "header.spice"
        header_file.write_text(spice.header(args.corner, overrides))
    if netlist_file is None:
        netlist_file = folder / "cells.spice"
        netlist_file.write_text(lane.netlist_text(leaves=release.CELLS))
    netlist_file = Path(netlist_file).resolve()
    print(f"release chain at {args.corner}, code {release.CODE}, release source at {release.RELEASE_PS:g} ps, "
          f"stop {release.STOP_PS:g} ps, step {release.STEP_PS:g} ps, in {folder}", flush=True)

    try:
        table = release.run(folder, header_file, netlist_file)
        print(f"chain run done, {table['time'].size} time points", flush=True)
        figures, found = release.figures(table)
    except (spice.SpiceError, release.ReleaseError, ValueError) as exc:
        print(f"release failed: {exc}", flush=True)
        print(f"cpu_s = {lane.cpu_seconds():.1f}")
        return 1

    print("bit map (output:offset/lag): " + dividers.format_map(found))
    wrong = [name for name in BITMAP if found[name] != BITMAP[name]]
    if wrong:
        print("outputs off imphase/bitmap.py: " + ", ".join(f"{name} {found[name]} for {BITMAP[name]}"
                                                         for name in wrong))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.1f}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
