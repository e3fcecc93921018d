#!/usr/bin/env python3
"""Phase mismatch design runs: the mismatch bench at the 1 ps step of the recorded runs."""

import importlib.util
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parents[1] / "mismatch.py"


def main(argv=None):
    spec = importlib.util.spec_from_file_location("mismatch_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.main(["--step", "1"] + list(sys.argv[1:] if argv is None else argv))


if __name__ == "__main__":
    sys.exit(main())
