#!/usr/bin/env python3
"""CTLE eye at one corner: run the PRBS7 deck, then measure and draw the eye."""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from imphase import eye, prbs, spice  # noqa: E402

DECK = Path(__file__).with_name("ctle_eye.sp")
SETTLE = 1.5e-9
LEAD = 3 * eye.UI_PS * 1e-12


def bit_to_eye(t, v, lock_phase, most=16):
    """Delay from the start of a sent bit to the lock point where it is decided."""
    ui = eye.UI_PS * 1e-12
    bits = np.array(prbs.prbs7(int((t[-1] - LEAD) / ui)))
    index = np.arange(bits.size)
    for lag in range(most):
        delay = np.mod(lock_phase - LEAD, ui) + lag * ui
        when = LEAD + index * ui + delay
        kept = (when > SETTLE) & (when < t[-1])
        decided = np.interp(when[kept], t, v) > 0
        if kept.any() and np.array_equal(decided, bits[kept] == 1):
            return delay
    raise ValueError(f"no lag up to {most} UI decodes the sent bits")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--png", help="eye diagram to write")
    parser.add_argument("--reuse", action="store_true", help="measure the last run's waveform")
    args = parser.parse_args()
    folder = Path(args.out or ROOT / "build" / "run" / f"ctle-eye-{args.corner}")

    # run the deck
    if not args.reuse:
        print(f"running {DECK.name} at {args.corner} in {folder}", flush=True)
        log = spice.run([DECK], folder, spice.header(args.corner))
        for key, value in spice.measures(log).items():
            print(f"{key} = {value:.6g}")
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    # measure output and pad eyes
    table = np.loadtxt(folder / "ctle_eye.txt")

    # drop the repeated time points that ngspice writes at breakpoints
    table = table[np.diff(table[:, 0], append=np.inf) > 0]
    t = table[:, 0]
    for name, column in (("pad", 3), ("out", 1)):
        result = eye.measure(t, table[:, column], settle=SETTLE)
        print(f"{name}_eye_height_mv = {result.height * 1e3:.1f}")
        print(f"{name}_eye_width_ui = {result.width_ui:.3f}")
        print(f"{name}_half_opening_mv = {result.half_opening * 1e3:.1f}")
        print(f"{name}_lock_phase_ps = {result.lock_phase * 1e12:.2f}")
    swing = np.percentile(np.abs(table[t >= SETTLE, 1]), 99.9)
    print(f"out_peak_mv = {swing * 1e3:.1f}")

    # find the whole-UI lag at which every decided bit matches the sent one
    delay = bit_to_eye(t, table[:, 1], result.lock_phase)
    print(f"bit_to_eye_ps = {delay * 1e12:.2f}")
    if args.png:
        eye.plot(t, table[:, 1], args.png, settle=SETTLE,
                 title=f"CTLE output, {args.corner}, PRBS7, "
                       f"{result.height * 1e3:.0f} mV, {result.width_ui:.2f} UI")
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
