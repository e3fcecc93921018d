#!/usr/bin/env python3
"""PRBS7 transmitter for the CTLE eye bench."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from imphase import prbs  # noqa: E402

LEAD = 3 * prbs.UI
BITS = 254


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--out", default=Path(__file__).with_name("ctle_prbs7.inc"))
    args = parser.parse_args()

    # write the transmitter onto the channel inputs
    text = prbs.tx_lines(prbs.prbs7(args.bits), LEAD, "tx", "chp", "chn")
    Path(args.out).write_text(text)
    print(f"wrote {args.bits} bits to {args.out}")


if __name__ == "__main__":
    main()
