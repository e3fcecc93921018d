import numpy as np
import pytest

from imphase import phase

PERIOD = phase.PERIOD_PS


def sine(t, delay=0.0):
    return np.sin(2 * np.pi * (t - delay) / PERIOD)


def test_level_delays_known_answer():
    # output lags the reference by a different delay in each span
    print("level delays from sine waveforms")
    t = np.arange(0.0, 1500.0, 0.25)
    spans = np.array([[250.0, 750.0], [750.0, 1250.0]])
    out = np.where(t < 750.0, sine(t, 17.0), sine(t, 40.0))
    delays = phase.level_delays(t, sine(t), out, spans)
    assert delays == pytest.approx([17.0, 40.0], abs=0.02)

    # the inverted output is half a period away, not the same edge
    inverted = phase.level_delays(t, sine(t), -out, spans)
    assert inverted == pytest.approx([17.0 + PERIOD / 2, 40.0 + PERIOD / 2], abs=0.02)


def test_level_delays_near_the_wrap():
    print("delay close to a whole period")
    t = np.arange(0.0, 1000.0, 0.25)
    delays = phase.level_delays(t, sine(t), sine(t, 124.6), [[300.0, 1000.0]], periods=2)
    assert delays[0] % PERIOD == pytest.approx(124.6, abs=0.02)


def test_steps_with_the_wrap():
    print("steps over one period, the last back to level 0")
    delays = np.array([100.0, 110.0, 5.0, 60.0])
    steps = phase.steps(delays)
    assert steps == pytest.approx([10.0, 20.0, 55.0, 40.0])
    assert steps.sum() == pytest.approx(PERIOD)


def test_inl_known_answer():
    print("INL of a sine bow on a straight line")
    levels = np.arange(64)
    bow = 0.5 * np.sin(2 * np.pi * levels / 64)
    delays = (30.0 + levels * PERIOD / 64 + bow) % PERIOD
    inl = phase.inl_deg(delays)
    assert inl == pytest.approx(bow * 360.0 / PERIOD, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(1.44, abs=0.01)


def test_worst_steps_in_both_orders():
    print("smallest and largest steps wherever they lie")
    assert phase.worst_steps([2.0, 1.5, 3.0]) == (1.5, 1, 3.0, 2)
    assert phase.worst_steps([3.0, 1.5, 2.0]) == (1.5, 1, 3.0, 0)


def test_duty_error_sign_and_size():
    print("duty-cycle error of a clock with a long high time")
    t = np.arange(0.0, 1000.0, 0.25)
    clock = np.where((t % PERIOD) < PERIOD / 2 + 3.0, 0.7, 0.0)
    errors = phase.duty_errors(t, clock, 0.35, [[250.0, 750.0]])
    assert errors[0] == pytest.approx(3.0, abs=0.3)
    errors = phase.duty_errors(t, 0.7 - clock, 0.35, [[250.0, 750.0]])
    assert errors[0] == pytest.approx(-3.0, abs=0.3)


def test_level_pins_follow_the_code_table():
    print("pins of the four quadrants")
    assert phase.level_pins(0) == (0, 0, [0] * 16)
    sgn_i, sgn_q, th = phase.level_pins(5)
    assert (sgn_i, sgn_q, th[:6]) == (0, 0, [1, 1, 1, 1, 1, 0])
    assert phase.level_pins(16) == (1, 0, [1] * 16)
    assert sum(phase.level_pins(21)[2]) == 11
    assert phase.level_pins(32)[:2] == (1, 1)
    assert phase.level_pins(48)[:2] == (0, 1)


def test_deck_has_both_paths():
    print("deck text")
    text = phase.deck_text(levels=4)
    assert text.startswith("* ")
    assert "Xpid " in text and "Xpie " in text
    assert text.count("pwl(") == 2 * 18


@pytest.mark.parametrize("bad", [[], [1.0], [1.0, np.nan, 2.0]])
def test_missing_delays_raise(bad):
    print("refuses", bad)
    with pytest.raises(ValueError):
        phase.steps(bad)
    with pytest.raises(ValueError):
        phase.inl_deg(bad)


def test_missing_waveform_raises():
    print("refuses waveforms without edges or points")
    t = np.arange(0.0, 1000.0, 0.5)
    with pytest.raises(ValueError):
        phase.level_delays(t, sine(t), np.zeros_like(t), [[250.0, 750.0]])
    with pytest.raises(ValueError):
        phase.level_delays(t[:1], sine(t[:1]), sine(t[:1]), [[0.0, 1.0]])
    with pytest.raises(ValueError):
        phase.level_pins(64)
    with pytest.raises(ValueError):
        phase.worst_steps([])


def test_garbled_wrdata_raises(tmp_path):
    print("refuses a wrdata file of the wrong width")
    path = tmp_path / "short.txt"
    np.savetxt(path, np.zeros((4, 3)))
    with pytest.raises(ValueError):
        phase.read_wrdata(path)
