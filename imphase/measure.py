"""Measurements on lane waveforms."""

import numpy as np

UI_PS = 62.5


def checked_waveform(t, v):
    """Time and value arrays, refused unless finite, equal and increasing in time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time axis is not increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation."""
    t, v = checked_waveform(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif edge == "both":
        index = np.nonzero(above[:-1] != above[1:])[0]
    else:
        raise ValueError(f"unknown edge '{edge}'")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def sample(t, v, times):
    """Values of v at the given times, by linear interpolation."""
    t, v = checked_waveform(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError("sampling time outside the waveform")
    return np.interp(times, t, v)


def phase_mod(times, period):
    """Circular mean of times modulo period, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no times to average")
    angle = 2 * np.pi * times / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean / (2 * np.pi) * period) % period


def wrap(delta, period):
    """Delta folded into [-period/2, period/2)."""
    return (np.asarray(delta) + period / 2) % period - period / 2


def serialize(words, offsets, lags=None):
    """Serial bits from captured words.

    Bit j of capture c belongs to word c - lags[j], at UI offset offsets[j]
    within it. Only words that every output covers are returned.
    """
    words = np.asarray(words, dtype=int)
    offsets = list(offsets)
    width = len(offsets)
    lags = [0] * width if lags is None else list(lags)
    if sorted(offsets) != list(range(width)) or len(lags) != width:
        raise ValueError("bit offsets must cover 0..width-1 once each, with one lag a bit")
    if words.ndim != 2 or words.shape[1] != width:
        raise ValueError(f"words must be N x {width}")
    first = max(-lag for lag in lags)
    last = min(words.shape[0] - 1 - lag for lag in lags)
    if last < first:
        raise ValueError("too few captures for one whole word")
    count = last - first + 1
    stream = np.empty(count * width, dtype=int)
    for j, (offset, lag) in enumerate(zip(offsets, lags)):
        stream[offset::width] = words[first + lag:first + lag + count, j]
    return stream


def pattern_errors(stream, pattern):
    """Errors of stream against a repeating pattern at its best alignment.

    Returns (errors, shift), where stream[i] is compared with
    pattern[(i + shift) % len(pattern)].
    """
    stream = np.asarray(stream, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if stream.size == 0 or pattern.size == 0:
        raise ValueError("nothing to compare")
    if not np.all(np.isin(stream, (0, 1))):
        raise ValueError("stream holds values other than 0 and 1")
    period = pattern.size
    index = np.arange(stream.size)
    best = None
    for shift in range(period):
        errors = int(np.count_nonzero(stream != pattern[(index + shift) % period]))
        if best is None or errors < best[0]:
            best = (errors, shift)
    return best


def energy_per_bit(t, current, vdd, start, stop, ui):
    """Supply energy per bit over [start, stop]; current is drawn from the supply."""
    t, current = checked_waveform(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("energy window outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(grid, t, current)
    charge = np.trapezoid(values, grid)
    if charge < 0:
        raise ValueError("supply delivers negative charge; check the current's sign")
    return vdd * charge / ((stop - start) / ui)


def logic_level(values, vdd):
    """0 or 1 from node voltages, refusing levels between 30 and 70 % of vdd."""
    values = np.asarray(values, dtype=float)
    undecided = (values > 0.3 * vdd) & (values < 0.7 * vdd)
    if np.any(undecided):
        raise ValueError(f"{int(undecided.sum())} samples lie between logic levels")
    return (values > 0.5 * vdd).astype(int)
