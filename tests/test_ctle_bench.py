"""Glue of the CTLE bench: deck, crossing delay, averages and offsets."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from imphase import eye, prbs

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "ctle.py"
spec = importlib.util.spec_from_file_location("ctle_bench", SCRIPT)
ctle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctle)

UI = ctle.UI


def received(delay, bits=254, step=0.5e-12):
    """Bench transmitter's PRBS7 wave, delayed by delay, on a fine grid."""
    points = prbs.pwl_points(prbs.prbs7(bits), ctle.TX_START, 0.1, -0.1)
    times, values = np.array(points).T
    t = np.arange(0.0, times[-1] + delay, step)
    return t, np.interp(t - delay, times, values)


@pytest.mark.parametrize("delay", [215.0e-12, 262.3e-12, 301.7e-12])
def test_crossing_follows_planted_delay(delay):
    print(f"PRBS7 wave delayed by {delay * 1e12:.1f} ps")
    t, v = received(delay)
    result = eye.measure(t, v, ui=UI, settle=1.0e-9)
    found = ctle.boundary_delay(result.crossing_phase, ctle.TX_START)
    assert found == pytest.approx(np.mod(delay, UI), abs=0.3e-12)


def test_boundary_delay_arithmetic():
    print("crossing at 5 ps, bits start at 50 ps")
    assert ctle.boundary_delay(5e-12, 50e-12) == pytest.approx(17.5e-12, abs=1e-18)
    assert ctle.boundary_delay(60e-12, 50e-12) == pytest.approx(10e-12, abs=1e-18)
    with pytest.raises(ValueError):
        ctle.boundary_delay(float("nan"), 50e-12)
    with pytest.raises(ValueError):
        ctle.boundary_delay(5e-12, 50e-12, ui=0.0)


def test_time_average_weights_by_time():
    print("ramp sampled unevenly, averaged from its middle")
    t = np.concatenate((np.linspace(0.0, 0.9, 901), [1.0]))
    # a plain mean of the samples would be near 0.70, the time average is 0.75
    assert ctle.time_average(t, t, 0.5) == pytest.approx(0.75, abs=1e-6)
    assert ctle.time_average(t, -2 * t, 0.5) == pytest.approx(-1.5, abs=1e-6)
    with pytest.raises(ValueError):
        ctle.time_average(t, t, 2.0)
    with pytest.raises(ValueError):
        ctle.time_average(t, t[:-1], 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_offset_picks_worst_gate(order):
    print(f"gates 3 mV and -7 mV off, order {order}")
    t = np.linspace(0.0, 1.0, 101)
    reference = np.full_like(t, 0.6)
    gates = [reference + 3e-3, reference - 7e-3][::order]
    assert ctle.largest_offset(t, gates, reference, 0.5) == pytest.approx(7e-3, abs=1e-12)


def test_largest_offset_ignores_settling_and_refuses_empty():
    print("a spike before settling is not counted")
    t = np.linspace(0.0, 1.0, 101)
    gate = np.where(t < 0.3, 0.1, 0.001)
    assert ctle.largest_offset(t, [gate], np.zeros_like(t), 0.5) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        ctle.largest_offset(t, [], np.zeros_like(t), 0.5)
    with pytest.raises(ValueError):
        ctle.largest_offset(t, [gate], np.zeros_like(t), 1.5)
    with pytest.raises(ValueError):
        ctle.largest_offset(t, [gate * np.nan], np.zeros_like(t), 0.5)


def test_check_clock():
    print("rail-to-rail clock passes, half swing fails")
    t = np.linspace(0.0, 1e-9, 1001)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 8e9 * t))
    ctle.check_clock(t, clock, 0.7, 0.2e-9)
    with pytest.raises(ValueError):
        ctle.check_clock(t, 0.35 + clock / 2, 0.7, 0.2e-9)


def test_deck_connects_the_bench():
    print("eye deck and calibration deck")
    deck = ctle.deck_text(False, 381, Path("cells.spice"), "ctle.txt")
    assert "Xsd0 dp dn ck_p qd0 qbd0 " in deck
    assert "Xse0 dp dn ck_p qe0 qbe0 " in deck
    assert "Xsd1 dp dn ck_n qd1 qbd1 " in deck
    assert "Xse1 dp dn ck_n qe1 qbe1 " in deck
    assert "Xctle inp inn dp dn vcm_in nb_ctle cal vdd_ctle 0 ctle" in deck
    assert "Rcal cal lo 1k" in deck
    assert "Rtrim_d0_5 trim_d0_5 lo 1k" in deck
    assert "Iref vbench ibias {20u/res_scale}" in deck
    assert "xctle.gp" not in deck

    # transmitter sends at least three periods, and the run is bounded
    sent = int(re.search(r"transmitter tx, (\d+) bits", deck).group(1))
    assert sent >= 381
    stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.MULTILINE).group(1))
    assert stop == pytest.approx(ctle.TX_START + 381 * UI + ctle.TAIL)

    cal = ctle.deck_text(True, 127, Path("cells.spice"), "ctle-cal.txt")
    assert "Rcal cal hi 1k" in cal
    assert "v(xctle.gp) v(xctle.gn) v(vcm_in)" in cal

    # both runs bound the solver's step at 2 ps, half the step that ended the ff run
    for text in (deck, cal):
        step = float(re.search(r"^\.tran \S+ \S+ 0 (\S+)$", text, re.MULTILINE).group(1))
        assert 1e-12 <= step <= 2e-12

    with pytest.raises(ValueError):
        ctle.deck_text(False, 20, Path("cells.spice"), "ctle.txt")


def trapezoid_clock(rise, fall, vdd=0.7, period=125e-12, step=0.25e-12, stop=1e-9):
    """8 GHz clock whose linear edges take rise and fall from 0 to vdd."""
    t = np.arange(0.0, stop, step)
    corners = [0.0, rise, period / 2, period / 2 + fall, period]
    phase = np.mod(t, period)
    return t, np.interp(phase, corners, [0.0, vdd, vdd, 0.0, 0.0])


def test_clock_edges_read_rise_and_fall_apart():
    print("clock with 15 ps rising and 9 ps falling ramps, 20 to 80 % is 60 % of each")
    t, clock = trapezoid_clock(15e-12, 9e-12)
    rise, fall = ctle.clock_edges(t, clock, 0.7, 0.2e-9)
    assert rise == pytest.approx(9e-12, abs=0.05e-12)
    assert fall == pytest.approx(5.4e-12, abs=0.05e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_edges_pick_the_slower_clock(order):
    print(f"clocks of 10/20 ps and 30/6 ps ramps, order {order}")
    t, first = trapezoid_clock(10e-12, 20e-12)
    _, second = trapezoid_clock(30e-12, 6e-12)
    rise, fall = ctle.slowest_edges(t, [first, second][::order], 0.7, 0.2e-9)
    assert rise == pytest.approx(18e-12, abs=0.05e-12)
    assert fall == pytest.approx(12e-12, abs=0.05e-12)


def test_clock_edges_refuse_a_weak_or_garbled_clock():
    print("a clock that stops at 70 % of the supply, one with a NaN, and no clock at all")
    t, clock = trapezoid_clock(10e-12, 10e-12)
    with pytest.raises(ValueError):
        ctle.clock_edges(t, 0.7 * clock, 0.7, 0.2e-9)
    garbled = clock.copy()
    garbled[-10] = np.nan
    with pytest.raises(ValueError):
        ctle.clock_edges(t, garbled, 0.7, 0.2e-9)
    with pytest.raises(ValueError):
        ctle.slowest_edges(t, [], 0.7, 0.2e-9)
