import numpy as np
import pytest

from imphase import measure


def ramp_clock(period=125.0, edge=10.0, cycles=4, vdd=0.7, step=0.05):
    # trapezoid clock rising at 0, period, ...; falling half a period later
    t = np.arange(0, period * cycles, step)
    phase = t % period
    v = np.clip(phase / edge, 0, 1)
    v = np.where(phase >= period / 2, np.clip(1 - (phase - period / 2) / edge, 0, 1), v)
    return t, v * vdd


def test_crossings_find_midpoints_of_edges():
    t, v = ramp_clock()
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert np.allclose(rise, [5, 125 + 5, 250 + 5, 375 + 5], atol=1e-6)
    assert np.allclose(fall[:3], [62.5 + 5, 187.5 + 5, 312.5 + 5], atol=1e-6)


def test_crossings_reject_bad_waveforms():
    with pytest.raises(ValueError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0, 1], [0, 1], 0.5, "sideways")


def test_phase_mod_wraps_round_the_period():
    times = np.array([124.0, 126.0, 249.0, 251.0])
    assert measure.phase_mod(times, 125.0) == pytest.approx(0.0, abs=1e-9) or \
        measure.phase_mod(times, 125.0) == pytest.approx(125.0, abs=1e-9)
    assert measure.phase_mod([10.0, 135.0], 125.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        measure.phase_mod([], 125.0)


def test_wrap_keeps_sign():
    assert measure.wrap(70.0, 125.0) == pytest.approx(-55.0)
    assert measure.wrap(-70.0, 125.0) == pytest.approx(55.0)
    assert measure.wrap(10.0, 125.0) == pytest.approx(10.0)


def test_serialize_places_each_bit_at_its_offset():
    words = [[1, 0, 0], [0, 0, 1]]
    assert list(measure.serialize(words, [2, 0, 1])) == [0, 0, 1, 0, 1, 0]
    with pytest.raises(ValueError):
        measure.serialize(words, [0, 0, 1])
    with pytest.raises(ValueError):
        measure.serialize([[1, 0]], [0, 1, 2])


def test_serialize_takes_lagging_bits_from_the_next_capture():
    # bit 1 of each word arrives one capture early
    words = [[1, 0], [0, 1], [1, 1]]
    assert list(measure.serialize(words, [0, 1], [0, -1])) == [0, 0, 1, 1]
    assert list(measure.serialize(words, [0, 1], [-1, 0])) == [1, 1, 0, 1]
    with pytest.raises(ValueError):
        measure.serialize([[1, 0]], [0, 1], [0, -1])


def test_pattern_errors_finds_shift_and_counts():
    pattern = np.array([1, 1, 0, 1, 0, 0, 0])
    stream = np.roll(np.tile(pattern, 3), -3)
    assert measure.pattern_errors(stream, pattern) == (0, 3)
    stream = stream.copy()
    stream[[4, 10]] ^= 1
    assert measure.pattern_errors(stream, pattern) == (2, 3)
    # an inverted stream must not pass
    assert measure.pattern_errors(1 - np.tile(pattern, 3), pattern)[0] > 0
    with pytest.raises(ValueError):
        measure.pattern_errors([0, 2, 1], pattern)
    with pytest.raises(ValueError):
        measure.pattern_errors([], pattern)


def test_energy_per_bit_of_a_constant_current():
    t = np.linspace(0, 1e-9, 1001)
    current = np.full_like(t, 2e-3)
    # 2 mA at 0.7 V is 1.4 mW, 87.5 fJ in 62.5 ps
    energy = measure.energy_per_bit(t, current, 0.7, 0.2e-9, 0.8e-9, 62.5e-12)
    assert energy == pytest.approx(87.5e-15, rel=1e-6)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, -current, 0.7, 0.2e-9, 0.8e-9, 62.5e-12)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 0.8e-9, 0.2e-9, 62.5e-12)
    with pytest.raises(ValueError):
        measure.energy_per_bit(t, current, 0.7, 0.0, 2e-9, 62.5e-12)


def test_energy_per_bit_sees_a_pulse():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where((t > 0.4e-9) & (t < 0.5e-9), 1e-3, 0.0)
    low = measure.energy_per_bit(t, current, 0.7, 0.0, 1e-9, 62.5e-12)
    assert low == pytest.approx(0.7 * 1e-3 * 0.1e-9 / 16, rel=0.02)


def test_logic_level_refuses_midrail():
    assert list(measure.logic_level([0.0, 0.69, 0.1], 0.7)) == [0, 1, 0]
    with pytest.raises(ValueError):
        measure.logic_level([0.0, 0.35], 0.7)


def test_sample_outside_raises():
    with pytest.raises(ValueError):
        measure.sample([0, 1, 2], [0, 1, 2], [3.0])
    assert measure.sample([0, 1, 2], [0, 1, 4], [1.5])[0] == pytest.approx(2.5)
