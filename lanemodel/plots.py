"""Plots of the model's runs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lanemodel.params import PERIOD  # noqa: E402

STEP_PS = PERIOD / 256 * 1e12


def training_trace(trace, path, title, after_lock_s=0.5e-6):
    """Data code (unwrapped) and trims against time from lane_en, with the states shaded."""
    if not trace:
        raise ValueError("empty training trace")
    locked = next((entry[0] for entry in trace if entry[6] == "locked"), trace[-1][0])
    trace = [entry for entry in trace if entry[0] <= locked + after_lock_s]
    times = [entry[0] * 1e6 for entry in trace]
    codes = np.unwrap(np.array([entry[1] for entry in trace], dtype=float), period=256)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5))
    top.step(times, codes, where="post", color="black", linewidth=0.8)
    top.set_ylabel("data code, unwrapped")
    for slicer, name in enumerate(("D0", "D1", "E0", "E1")):
        bottom.step(times, [entry[2 + slicer] for entry in trace], where="post", label=name)
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time from lane_en rising (us)")
    bottom.legend(loc="upper right", ncol=4, fontsize=8)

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
    top.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def margin_scan(scan, path, title):
    """Signed margin at the data decisions against the phase offset from the lock point."""
    if not scan:
        raise ValueError("empty margin scan")
    offsets = [entry[0] for entry in scan]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.plot(offsets, [entry[1] * 1e3 for entry in scan], marker=".", color="black")
    axis.set_ylim(bottom=min(-20, min(entry[1] * 1e3 for entry in scan)))
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("phase offset from the lock point (codes)")
    axis.set_ylabel("smallest a_n (v_n - trip) (mV)")
    top = axis.secondary_xaxis("top", functions=(lambda c: c * STEP_PS, lambda p: p / STEP_PS))
    top.set_xlabel("(ps)")
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
