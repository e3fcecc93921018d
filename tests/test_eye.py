"""Eye measurement on synthetic NRZ waveforms."""

import numpy as np
import pytest

from imphase import eye

UI = 62.5e-12
STEP = 0.1e-12


def trapezoid(bits, high, low, edge, delay=0.0, ui=UI, step=STEP):
    """NRZ wave with linear edges centred on the bit boundaries, shifted by delay."""
    t = np.arange(0.0, len(bits) * ui, step)
    levels = np.where(np.asarray(bits) > 0, high, low)
    boundaries = np.arange(len(bits)) * ui + delay
    v = np.full_like(t, levels[0])
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            ramp = np.clip((t - boundaries[index]) / edge + 0.5, 0.0, 1.0)
            v = np.where(t >= boundaries[index] - edge / 2,
                         levels[index - 1] + (levels[index] - levels[index - 1]) * ramp, v)
    return t, v


def pattern(count=200, seed=3):
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, count)
    bits[:4] = [0, 1, 0, 1]
    return bits


def test_height_width_and_phases():
    print("trapezoid eye, +120/-80 mV, 20 ps edges, boundaries at 10 ps")
    t, v = trapezoid(pattern(), 0.12, -0.08, 20e-12, delay=10e-12)
    result = eye.measure(t, v, ui=UI, settle=0.5e-9)

    # flat tops span UI - edge, so the height is the full step
    assert result.height == pytest.approx(0.20, abs=1e-3)
    assert np.mod(result.height_phase - 10e-12, UI) > 10e-12
    assert np.mod(result.height_phase - 10e-12, UI) < UI - 10e-12

    # crossing of a -80/+120 edge sits 0.4 of the edge from its centre
    rise = 10e-12 + (0.08 / 0.20 - 0.5) * 20e-12
    fall = 10e-12 + (0.12 / 0.20 - 0.5) * 20e-12
    assert result.width_ui == pytest.approx(1 - (fall - rise) / UI, abs=0.01)
    assert rise - 0.1e-12 <= result.crossing_phase <= fall + 0.1e-12
    assert result.lock_phase == pytest.approx(result.crossing_phase + UI / 2, abs=1e-15)

    # the window reaches 12.2 ps out, inside the flat top, so the smaller level wins
    assert result.half_opening == pytest.approx(0.08, abs=1e-3)


def test_phase_follows_delay():
    print("symmetric eye delayed by 20 ps")
    t, v = trapezoid(pattern(), 0.1, -0.1, 15e-12, delay=20e-12)
    result = eye.measure(t, v, settle=0.5e-9)
    assert result.crossing_phase == pytest.approx(20e-12, abs=0.2e-12)
    assert result.lock_phase == pytest.approx(20e-12 + UI / 2, abs=0.2e-12)
    assert np.mod(result.height_phase - 20e-12, UI) > 7.5e-12
    assert np.mod(result.height_phase - 20e-12, UI) < UI - 7.5e-12


def test_sign_and_asymmetry_both_ways():
    print("swapped levels pick the other smaller side")
    t, v = trapezoid(pattern(), 0.08, -0.12, 20e-12)
    assert eye.measure(t, v, settle=0.5e-9).half_opening == pytest.approx(0.08, abs=1e-3)
    assert eye.measure(t, -v, settle=0.5e-9).half_opening == pytest.approx(0.08, abs=1e-3)


def test_slow_edges_close_the_window():
    print("50 ps edges reach into the 12.2 ps window")
    t, v = trapezoid(pattern(), 0.1, -0.1, 50e-12)
    result = eye.measure(t, v, settle=0.5e-9)

    # at 12.2 ps from the lock point the ramp is 31.25 - 12.2 ps from its centre
    assert result.half_opening == pytest.approx(0.1 * (31.25 - 12.2) / 25, abs=2e-3)
    assert result.height == pytest.approx(0.2, abs=1e-3)
    assert result.width_ui == pytest.approx(1.0, abs=0.01)


def test_jitter_narrows_width():
    print("two bit boundaries 10 ps apart give a 0.84 UI eye")
    bits = pattern()
    t, v = trapezoid(bits, 0.1, -0.1, 10e-12)
    _, late = trapezoid(bits, 0.1, -0.1, 10e-12, delay=10e-12)
    mixed = np.where((t // (8 * UI)) % 2 == 0, v, late)
    result = eye.measure(t, mixed, settle=0.5e-9)
    assert result.width_ui == pytest.approx(1 - 10e-12 / UI, abs=0.01)


def test_plot_writes_png(tmp_path):
    print("eye diagram to PNG")
    t, v = trapezoid(pattern(), 0.1, -0.1, 15e-12)
    path = tmp_path / "eye.png"
    eye.plot(t, v, path, settle=0.5e-9)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("case", ["decreasing", "empty", "nan", "short"])
def test_bad_input_raises(case):
    print(f"bad input: {case}")
    t, v = trapezoid(pattern(40), 0.1, -0.1, 15e-12)
    if case == "decreasing":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    elif case == "empty":
        t, v = np.array([]), np.array([])
    elif case == "nan":
        v = v.copy()
        v[50] = np.nan
    elif case == "short":
        t, v = t[:10], v[:10]
    with pytest.raises(ValueError):
        eye.measure(t, v, settle=0.0)


def test_constant_signal_raises():
    print("no crossings to fold")
    t = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(ValueError):
        eye.measure(t, np.full_like(t, 0.1))


def test_widened_window_with_mismatch():
    print("50 ps edges reach further into the 16.2 ps window")
    t, v = trapezoid(pattern(), 0.1, -0.1, 50e-12)
    result = eye.measure(t, v, settle=0.5e-9, half_width=eye.MASK_HALF_WIDTH_MISMATCH_PS * 1e-12)
    assert result.half_opening == pytest.approx(0.1 * (31.25 - 16.2) / 25, abs=2e-3)
