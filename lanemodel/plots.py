"""Plots of the model's runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

from lanemodel import scenarios  # noqa: E402
from lanemodel.params import PERIOD, assumption, load  # noqa: E402

STEP_PS = PERIOD / 256 * 1e12
SIZE = (6, 3.5)
DPI = 100

# Gaussian noise alone gives an error rate of about 1e-12 at 7.03 sigma
SIGMAS_AT_1E12 = 7.03


def training_trace(trace, path, title, after_lock_s=0.5e-6):
    """Data code (unwrapped) and trims against time from lane_en, with the states shaded."""
    if not trace:
        raise ValueError("empty training trace")
    locked = next((entry[0] for entry in trace if entry[6] == "locked"), trace[-1][0])
    trace = [entry for entry in trace if entry[0] <= locked + after_lock_s]
    times = [entry[0] * 1e6 for entry in trace]
    codes = np.unwrap(np.array([entry[1] for entry in trace], dtype=float), period=256)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    top.step(times, codes, where="post", color="black", linewidth=0.8)
    top.set_ylabel("data code\n(unwrapped)", fontsize=8)
    for slicer, name in enumerate(("D0", "D1", "E0", "E1")):
        bottom.step(times, [entry[2 + slicer] for entry in trace], where="post", label=name, linewidth=1)
    bottom.set_ylabel("trim code", fontsize=8)
    bottom.set_xlabel("time from lane_en rising (us)", fontsize=8)
    bottom.legend(loc="upper right", ncol=4, fontsize=7)

    # shade the states
    colours = {"start-up": "0.92", "calibration": "#fde9c9", "acquisition": "#dbe9f6", "locked": "#e2f2df"}
    start = 0
    for index in range(1, len(trace) + 1):
        if index == len(trace) or trace[index][6] != trace[start][6]:
            end = times[index] if index < len(trace) else times[-1]
            colour = colours.get(trace[start][6])
            if colour:
                for axis in (top, bottom):
                    axis.axvspan(times[start], end, color=colour, linewidth=0)
            start = index
    patches = [Patch(color=colour, label=state) for state, colour in colours.items()]
    figure.legend(handles=patches, loc="lower center", ncol=4, fontsize=7, frameon=False)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)
    top.set_title(title, fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def _finish_scan(figure, axis, path, title):
    """Label a margin-scan axis in codes and ps, then write and close the figure."""
    axis.set_xlabel("phase offset from the lane code (codes)", fontsize=8)
    axis.set_ylabel("smallest a_n (v_n - trip) (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    top = axis.secondary_xaxis("top", functions=(lambda c: c * STEP_PS, lambda p: p / STEP_PS))
    top.set_xlabel("(ps)", fontsize=8)
    top.tick_params(labelsize=7)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def margin_scan(scan, path, title, noise_rms_v=None):
    """Signed margin at the data decisions against the phase offset from the lock point."""
    if not scan:
        raise ValueError("empty margin scan")
    offsets = [entry[0] for entry in scan]
    margins = [entry[1] * 1e3 for entry in scan]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(offsets, margins, marker=".", color="black", linewidth=0.8)
    axis.set_ylim(bottom=min(-20, min(margins)))
    axis.axhline(0, color="0.5", linewidth=0.6)
    if noise_rms_v is not None:
        level = SIGMAS_AT_1E12 * noise_rms_v * 1e3
        axis.axhline(level, color="tab:red", linewidth=0.8, linestyle="--",
                     label=f"{SIGMAS_AT_1E12:g} x {noise_rms_v * 1e3:.2f} mV rms noise")
        axis.legend(loc="lower center", fontsize=7)
    _finish_scan(figure, axis, path, title)


def margin_scan_corners(scans, path, title):
    """Margin scans of several corners on one plot, each against its own lane code."""
    if not scans or any(not scan for scan in scans.values()):
        raise ValueError("need a non-empty margin scan for every corner")
    figure, axis = plt.subplots(figsize=SIZE)
    lowest = -20.0
    for corner, scan in scans.items():
        offsets = [entry[0] for entry in scan]
        margins = [entry[1] * 1e3 for entry in scan]
        lowest = min(lowest, min(margins))
        axis.plot(offsets, margins, marker=".", markersize=3, linewidth=0.8, label=corner)
    axis.set_ylim(bottom=lowest)
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.legend(loc="lower center", fontsize=7, ncol=len(scans))
    _finish_scan(figure, axis, path, title)


def corners_main(files, folder):
    """Margin scan about each corner's lane code, all corners on one plot."""
    scans = {}
    for name in files:
        params = load(Path(name))
        lane = scenarios.train_for_lane(params)
        scan = scenarios.margin_scan(params, lane["code"], lane["trims"])
        low, high = open_span(scan)
        print(f"{params.corner} ({name}): lane code {lane['code']}, margin {dict(scan)[0] * 1e3:.1f} mV, "
              f"positive from {low:+d} to {high:+d} codes", flush=True)
        scans[params.corner] = scan
    path = folder / "model_margin_scan_corners.png"
    margin_scan_corners(scans, path, "Model: margin about each corner's lane code, noise and jitter off")
    print(f"wrote {path}", flush=True)
    print(f"cpu_s = {scenarios.cpu_seconds():.1f}", flush=True)
    return 0


def open_span(scan):
    """Offsets on either side of zero out to which the margin stays positive."""
    margins = dict(scan)
    if margins.get(0, 0.0) <= 0:
        raise ValueError("no positive margin at the lane code")
    offsets = sorted(margins)
    centre = offsets.index(0)
    low = high = centre
    while low > 0 and margins[offsets[low - 1]] > 0:
        low -= 1
    while high < len(offsets) - 1 and margins[offsets[high + 1]] > 0:
        high += 1
    return offsets[low], offsets[high]


def main(argv=None):
    parser = argparse.ArgumentParser(description="training trace and margin scan of the model at one corner")
    parser.add_argument("params", nargs="+", help="model parameters of one corner (JSON), or of several "
                                                   "with --corners")
    parser.add_argument("--corners", action="store_true",
                        help="draw the margin scans of every file given on one plot")
    parser.add_argument("--out", default="doc/img", help="folder for the two PNGs")
    parser.add_argument("--seed", type=int, default=1, help="seed of the cold training")
    parser.add_argument("--ppm", type=float, default=0.0, help="frequency offset of the cold training")
    args = parser.parse_args(argv)

    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    if args.corners:
        return corners_main(args.params, folder)
    if len(args.params) != 1:
        parser.error("give one parameter file, or several with --corners")
    params = load(Path(args.params[0]))
    name = args.params[0]
    offset = f"{args.ppm:+g} ppm" if args.ppm else "0 ppm"
    print(f"model plots of {name} at {params.corner}", flush=True)
    print(f"assumed: jitter TX {assumption('tx_jitter_rms_s') * 1e12:g}, reference "
          f"{assumption('reference_jitter_rms_s') * 1e12:g}, clock path "
          f"{assumption('clock_jitter_rms_s') * 1e12:g} ps rms; noise {params.noise_rms_v * 1e3:.3g} mV rms; "
          f"slicer offsets before trim {assumption('offset_before_trim_rms_v') * 1e3:g} mV rms", flush=True)

    # trace one cold training
    result = scenarios.cold_training(params, args.ppm, args.seed, trace=True)
    if not result["locked"]:
        print(f"cold training at {offset} seed {args.seed} did not lock", flush=True)
        return 1
    trace = scenarios.training_trace(result)
    print(f"cold training {offset} seed {args.seed}: locked after {result['train_s'] * 1e6:.3f} us "
          f"at code {result['code']}, trims D0 D1 E0 E1 {result['trims']}, thresholds after calibration "
          f"{[round(value * 1e3, 2) for value in result.get('thresholds_v', [])]} mV, "
          f"{result.get('check_errors', '-')} errors in {result.get('check_bits', 0)} bits after lock, "
          f"{result['cpu_s']:.1f} CPU s", flush=True)
    path = folder / f"model_training_{params.corner}.png"
    training_trace(trace, path, f"Model, {name}: cold training at {offset}, seed {args.seed}, "
                                f"noise and jitter on")
    print(f"wrote {path}", flush=True)

    # scan the margin about the lane code
    lane = scenarios.train_for_lane(params)
    print(f"lane code {lane['code']}, trims {lane['trims']}, {lane['cpu_s']:.1f} CPU s", flush=True)
    scan = scenarios.margin_scan(params, lane["code"], lane["trims"])
    low, high = open_span(scan)
    print(f"margin at the lane code {dict(scan)[0] * 1e3:.1f} mV, positive from {low:+d} to {high:+d} codes "
          f"({low * STEP_PS:+.1f} to {high * STEP_PS:+.1f} ps)", flush=True)
    path = folder / f"model_margin_scan_{params.corner}.png"
    margin_scan(scan, path, f"Model, {name}: margin about the lane code {lane['code']}, "
                            "noise and jitter off", noise_rms_v=params.noise_rms_v)
    print(f"wrote {path}", flush=True)
    print(f"cpu_s = {scenarios.cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
