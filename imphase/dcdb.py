"""Delay steps of the delay buffer from its design bench."""

import argparse
import math
import sys
from pathlib import Path

from imphase import spice

STEP_PS = 125.0 / 256
EDGES = ("pr", "pf", "nr", "nf")
EDGE_NAMES = {"pr": "outp rise", "pf": "outp fall", "nr": "outn rise", "nf": "outn fall"}


def code_steps(delays):
    """Steps between codes 0 to 3 and their mean, from four delays in code order."""
    delays = [float(value) for value in delays]
    if len(delays) != 4:
        raise ValueError(f"need a delay for each of the four codes, got {len(delays)}")
    if not all(math.isfinite(value) for value in delays):
        raise ValueError("delay is NaN or infinite")
    steps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    return steps, (delays[3] - delays[0]) / 3


def summary(found):
    """Steps of every output edge, in ps, from the bench's dXXc measures in seconds."""
    edges = {}
    for edge in EDGES:
        keys = [f"d{edge}{code}" for code in range(4)]
        missing = [key for key in keys if key not in found]
        if missing:
            raise KeyError(f"bench gave no {', '.join(missing)}")
        delays = [found[key] * 1e12 for key in keys]
        steps, mean = code_steps(delays)
        edges[edge] = {"delays": delays, "steps": steps, "mean": mean}
    every = [step for edge in edges.values() for step in edge["steps"]]
    return {
        "edges": edges,
        "mean": sum(edge["mean"] for edge in edges.values()) / len(edges),
        "smallest": min(every),
        "largest": max(every),
        "later_always": min(every) > 0,
    }


def report(result, corner):
    lines = [f"{corner}: mean step {result['mean']:.3f} ps "
             f"({(result['mean'] / STEP_PS - 1) * 100:+.1f} % from {STEP_PS:.3f}), "
             f"steps {result['smallest']:.3f} to {result['largest']:.3f} ps"]
    for edge, values in result["edges"].items():
        delays = " ".join(f"{value:7.3f}" for value in values["delays"])
        steps = " ".join(f"{value:6.3f}" for value in values["steps"])
        lines.append(f"  {EDGE_NAMES[edge]:9s}  delay {delays}  steps {steps}")
    if not result["later_always"]:
        lines.append("  a higher code is not always later")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="delay steps of dcdb at each corner")
    parser.add_argument("deck", nargs="?", default="benches/design/dcdb_steps.sp")
    parser.add_argument("--corner", action="append", default=[])
    args = parser.parse_args(argv)
    for corner in args.corner or ["tt", "ss", "ff"]:
        folder = spice.ROOT / "build" / "run" / f"{Path(args.deck).stem}-{corner}"
        print(f"running {args.deck} at {corner}", flush=True)
        log = spice.run([args.deck], folder, spice.header(corner))
        print(report(summary(spice.measures(log)), corner), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
