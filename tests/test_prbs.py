import re

import pytest

from imphase import prbs


def test_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert bits[127:254] == bits[:127]
    assert bits[254:] == bits[:127]
    assert sum(bits[:127]) == 64
    # 127 is prime, so only a constant run could repeat sooner
    assert bits[1:128] != bits[:127]


def test_first_run_from_all_ones():
    bits = prbs.prbs7(21, seed=0x7F)
    assert "".join(map(str, bits)) == "000000100000110000101"


def test_recurrence_holds_for_another_seed():
    bits = prbs.prbs7(200, seed=0x15)
    for index in range(7, 200):
        assert bits[index] == bits[index - 7] ^ bits[index - 6]


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


def crossing(points, level, rising, after=0.0):
    """Time at which a PWL wave first crosses level in the given direction."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 <= after:
            continue
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError("no crossing")


def test_ramp_is_15ps_from_20_to_80():
    high, low = 0.3, -0.1
    points = prbs.pwl_points([0, 1, 1, 0], 100e-12, high, low)
    span = high - low
    rise = crossing(points, low + 0.8 * span, True) - crossing(points, low + 0.2 * span, True)
    after = 200e-12
    fall = crossing(points, low + 0.2 * span, False, after) - crossing(points, low + 0.8 * span, False, after)
    assert rise == pytest.approx(15e-12, abs=0.01e-12)
    assert fall == pytest.approx(15e-12, abs=0.01e-12)


def test_edges_cross_at_bit_boundaries():
    points = prbs.pwl_points([0, 1, 1, 0], 100e-12, 0.3, -0.1)
    middle = 0.1
    assert crossing(points, middle, True) == pytest.approx(100e-12 + 62.5e-12, abs=1e-15)
    assert crossing(points, middle, False, 200e-12) == pytest.approx(100e-12 + 3 * 62.5e-12, abs=1e-15)


def test_wave_rests_at_middle_and_times_rise():
    points = prbs.pwl_points([1, 0], 50e-12, 0.2, 0.0)
    assert points[0] == (0.0, pytest.approx(0.1))
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[-1] == (pytest.approx(50e-12 + 2 * 62.5e-12), 0.0)


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        prbs.pwl_points([], 100e-12, 1, 0)
    with pytest.raises(ValueError):
        prbs.pwl_points([1], 5e-12, 1, 0)


def pwl_values(text, name):
    line = re.search(rf"^{name} .*?\)", text, re.MULTILINE | re.DOTALL).group(0)
    pairs = re.findall(r"(\d\.\d+e[-+]\d+) ([-+]?[\d.e-]+)", line)
    return [float(value) for _, value in pairs]


def test_tx_levels_and_parts():
    text = prbs.tx_lines([1, 1, 0, 1], 100e-12, "tx", "chp", "chn")
    true = pwl_values(text, "Vtx_p")
    complement = pwl_values(text, "Vtx_n")
    # open-circuit source swings the full 0.45 V, half of it reaches a 50 Ohm load
    assert max(true) == pytest.approx(0.225)
    assert min(true) == pytest.approx(-0.225)
    assert complement == [-value for value in true]
    # a 1 drives the true side high
    assert true[2] == pytest.approx(0.225)
    assert re.search(r"^Rtx_p tx_src_p tx_pad_p 50$", text, re.MULTILINE)
    assert re.search(r"^Ctx_pad_n tx_pad_n 0 150f$", text, re.MULTILINE)
    assert re.search(r"^Ctx_ac_p tx_pad_p chp 100n$", text, re.MULTILINE)
    assert re.search(r"^Ctx_ac_n tx_pad_n chn 100n$", text, re.MULTILINE)
