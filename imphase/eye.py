"""Eye measurements on a differential waveform."""

from dataclasses import dataclass

import numpy as np

from imphase.measure import checked_waveform, crossings

UI_PS = 62.5
MASK_HALF_WIDTH_PS = 12.2

# nominal half width plus the 4 ps of data-to-edge spacing error at 3 sigma
# that the clock paths are sized for
MASK_HALF_WIDTH_MISMATCH_PS = 16.2


@dataclass
class Eye:
    height: float
    height_phase: float
    width_ui: float
    crossing_phase: float
    lock_phase: float
    half_opening: float
    bits: int


def zero_crossings(t, v):
    """Times where v changes sign, by linear interpolation."""
    return crossings(t, v, 0.0, "both")


def _crossing_cluster(phases, ui):
    """Largest empty gap on the phase circle, and the crossing phases unwrapped after it."""
    ordered = np.sort(np.mod(phases, ui))
    gaps = np.diff(np.append(ordered, ordered[0] + ui))
    widest = int(np.argmax(gaps))
    start = ordered[(widest + 1) % ordered.size]
    unwrapped = np.mod(ordered - start, ui) + start
    return gaps[widest], unwrapped


def traces(t, v, ui, settle, centre, span=0.5, points=251):
    """Waveform resampled on every whole UI after settle, offsets from -span to +span UI about centre."""
    t, v = checked_waveform(t, v)
    offsets = np.linspace(-span * ui, span * ui, points)
    first = int(np.ceil((settle - centre + span * ui) / ui))
    last = int(np.floor((t[-1] - centre - span * ui) / ui))
    if last < first:
        raise ValueError("no whole UI after the settling time")
    starts = centre + ui * np.arange(first, last + 1)
    return offsets, np.interp(starts[:, None] + offsets[None, :], t, v)


def measure(t, v, ui=UI_PS * 1e-12, settle=0.0, half_width=MASK_HALF_WIDTH_PS * 1e-12):
    """Eye height, width, crossing and lock phases, and the half opening about the lock point."""
    t, v = checked_waveform(t, v)
    if ui <= 0 or half_width < 0 or half_width >= ui / 2:
        raise ValueError("UI must be positive and the window inside half a UI")
    kept = t >= settle
    if np.count_nonzero(kept) < 2:
        raise ValueError("no samples after the settling time")

    # fold zero crossings on the UI
    crossings = zero_crossings(t[kept], v[kept])
    if crossings.size < 2:
        raise ValueError("too few zero crossings to fold")
    gap, unwrapped = _crossing_cluster(crossings, ui)
    crossing_phase = float(np.mod(np.median(unwrapped), ui))
    lock_phase = float(np.mod(crossing_phase + ui / 2, ui))

    # decide every bit at the lock point
    offsets, folded = traces(t, v, ui, settle, lock_phase)
    centre = offsets.size // 2
    ones = folded[:, centre] > 0
    if ones.all() or not ones.any():
        raise ValueError("every bit has the same sign at the lock point")

    # scan the vertical opening over phase
    opening = folded[ones].min(axis=0) - folded[~ones].max(axis=0)
    best = int(np.argmax(opening))

    # smallest magnitude over the mask window, every bit
    window = np.linspace(-half_width, half_width, 2 * int(np.ceil(half_width / ui * 400)) + 1)
    _, inside = traces(t, v, ui, settle, lock_phase, span=half_width / ui, points=window.size)

    return Eye(
        height=float(max(opening[best], 0.0)),
        height_phase=float(np.mod(lock_phase + offsets[best], ui)),
        width_ui=float(gap / ui),
        crossing_phase=crossing_phase,
        lock_phase=lock_phase,
        half_opening=float(np.abs(inside).min()),
        bits=int(folded.shape[0]),
    )


def plot(t, v, path, ui=UI_PS * 1e-12, settle=0.0, title=None, eye=None):
    """Eye diagram over two UI about the lock point, about 600 by 400 pixels."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    eye = eye or measure(t, v, ui, settle)
    offsets, folded = traces(t, v, ui, settle, eye.lock_phase, span=1.0, points=501)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(offsets * 1e12, folded.T * 1e3, color="tab:blue", alpha=0.15, linewidth=0.7)
    half = MASK_HALF_WIDTH_PS
    axes.axvspan(-half, half, color="tab:orange", alpha=0.15, label=f"±{half} ps about lock")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time from lock point (ps)")
    axes.set_ylabel("differential (mV)")
    axes.set_title(title or f"height {eye.height * 1e3:.0f} mV, width {eye.width_ui:.2f} UI")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return eye
