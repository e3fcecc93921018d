#!/usr/bin/env python3
"""Generates doc/img/flow_layout.png, the routed lane logic, from the flow's GDS with KLayout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "work" / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "flow_layout.png"))
    parser.add_argument("--size", type=int, default=900, help="width and height in pixels")
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        print(f"no GDS {args.gds}: run make flow-image", file=sys.stderr)
        return 1
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    # draw every level of the hierarchy with the kit's layer colours
    print(f"drawing {args.gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # solid fill on the routing layers, the cell layers left as outlines
    routing = {"M2", "M3", "M4", "M5", "M6", "M7"}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        words = properties.name.split()
        if len(words) >= 2 and words[-2] in routing and words[-1] == "drawing":
            properties.dither_pattern = 0
        else:
            properties.visible = False
        layer.next()

    view.save_image(args.out, args.size, args.size)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
