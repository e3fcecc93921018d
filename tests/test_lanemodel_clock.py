"""Phase code to clock delay: interpolation law, fit and pin decode."""

from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from imphase import parameters
from imphase.code import decode
from imphase.parameters import CLOCK_CODES
from lanemodel.params import ClockDelays
from lanemodel.clock import (EDGE_OFFSET, FINS, PERIOD, CodeError, CodeMap, Law, decode_pins,
                             encode, fit_pin, fit_pins, interpolator_phase, weights)

PLANTED = {"offset": 37.3e-12, "gain": 1.06, "skew": -0.035, "steps": (0.47e-12, 1.01e-12, 1.52e-12)}
CODES = np.array([2, 19, 40, 61, 71, 90, 113, 130, 151, 172, 197, 214, 233, 251])

# a law like the one measured at ff, with an I/Q error on top
LAW = Law(gain_q=1.03, skew_rad=0.02, shape=0.12, power=0.89, ramp_s=-1.4e-12, tilt=0.009)
OFFSETS = {"dp": 63.6e-12, "dn": 1.1e-12, "ep": 63.1e-12, "en": 0.7e-12}
STEPS = {"dp": (0.51e-12, 1.01e-12, 1.51e-12), "dn": (0.52e-12, 1.00e-12, 1.52e-12),
         "ep": (0.55e-12, 1.04e-12, 1.54e-12), "en": (0.49e-12, 0.98e-12, 1.49e-12)}


def planted_delays(codes):
    steps = np.array((0.0,) + PLANTED["steps"])
    value = PLANTED["offset"] + PERIOD * interpolator_phase(codes, PLANTED["gain"], PLANTED["skew"]) \
        + steps[codes & 3]
    return value % PERIOD


def path_codes(pin, codes):
    return (np.asarray(codes) + (EDGE_OFFSET if pin in ("ep", "en") else 0)) % 256


def planted_pin(pin, codes, law=LAW):
    codes = path_codes(pin, codes)
    steps = np.array((0.0,) + STEPS[pin])
    return (OFFSETS[pin] + law.delay(codes) + steps[codes & 3]) % PERIOD


def planted_clock(codes, law=LAW):
    codes = np.asarray(codes)
    return SimpleNamespace(codes=codes, delays_s={pin: planted_pin(pin, codes, law) for pin in OFFSETS})


def phasor_phase(code, gain, skew):
    """The tangent law with Q gain and skew, written as the phase of a phasor."""
    quadrant = np.asarray(code) >> 6
    w_i, w_q = weights(code)
    s_i = np.where((quadrant == 1) | (quadrant == 2), -1.0, 1.0)
    s_q = np.where(quadrant >= 2, -1.0, 1.0)
    phasor = s_i * w_i + s_q * gain * w_q * np.exp(-1j * (np.pi / 2 + skew))
    return (-np.angle(phasor) / (2 * np.pi)) % 1.0


def circular(delta):
    return (np.asarray(delta) + 0.5) % 1.0 - 0.5


def test_cells_are_read_from_the_netlist():
    print("cell fins", FINS.tolist())
    assert FINS.size == 16 and FINS.sum() == 104
    assert FINS[0] == 9 and FINS[6] == 5


def test_tangent_law_known_points():
    print("quadrant starts and mid-quadrant under the tangent law")
    assert interpolator_phase(0) == pytest.approx(0.0)
    assert interpolator_phase(64) == pytest.approx(0.25)
    assert interpolator_phase(128) == pytest.approx(0.5)
    assert interpolator_phase(192) == pytest.approx(0.75)
    # level 8 puts half of the current on Q
    assert interpolator_phase(32) == pytest.approx(0.125)
    assert interpolator_phase(96) == pytest.approx(0.375)
    w_i, w_q = weights(4 * 3)
    assert (w_i, w_q) == (104 - 24, 24)
    assert interpolator_phase(12) == pytest.approx(np.arctan(24 / 80) / (2 * np.pi))


@pytest.mark.parametrize("gain, skew", [(1.0, 0.0), (1.06, -0.035), (0.93, 0.05)])
def test_sinusoidal_inputs_give_the_tangent_law(gain, skew):
    print(f"third harmonic 0 and current exponent 1, g = {gain}, skew = {skew} rad: the phasor's phase")
    codes = np.arange(256)
    law = interpolator_phase(codes, gain, skew, shape=0.0, power=1.0)
    assert np.max(np.abs(circular(law - phasor_phase(codes, gain, skew)))) < 1e-12


def test_current_exponent_bends_the_weights():
    print("sinusoids with power p: atan((w_Q / w_I)^p) within quadrant 0")
    codes = np.arange(0, 64, 4)
    w_i, w_q = weights(codes)
    for power in (0.7, 1.3):
        expected = np.arctan2(w_q ** power, w_i ** power) / (2 * np.pi)
        assert np.allclose(interpolator_phase(codes, power=power), expected, atol=1e-12)
    # a compressed current gives the small side more weight, so level 3 comes later
    assert interpolator_phase(12, power=0.7) > interpolator_phase(12) + 0.005


def test_shape_keeps_the_quadrant_ends_and_the_middle():
    print("level 0 and level 8 do not move with the third harmonic; level 3 moves against its sign")
    for shape in (-0.1, 0.15):
        for quadrant in range(4):
            assert interpolator_phase(64 * quadrant, shape=shape) == pytest.approx(0.25 * quadrant, abs=1e-12)
            assert interpolator_phase(64 * quadrant + 32, shape=shape) == pytest.approx(
                0.25 * quadrant + 0.125, abs=1e-12)
    tangent = interpolator_phase(12)
    # a squarer wave keeps the output near the leading input, a triangular one spreads it out
    assert interpolator_phase(12, shape=0.15) < tangent - 0.003
    assert interpolator_phase(12, shape=-0.1) > tangent + 0.003


@pytest.mark.parametrize("code", [4, 23, 44, 60, 77, 101, 140, 171, 206, 250])
def test_crossing_solves_the_law(code):
    print(f"code {code}: the law's root against an independent root finder")
    gain, skew, shape, power, tilt = 1.04, -0.03, 0.14, 0.8, -0.02
    quadrant = code >> 6
    w_i, w_q = weights(code)
    drive_i, drive_q = w_i ** power, gain * w_q ** power
    lead, trail = (drive_i, drive_q) if quadrant % 2 == 0 else (drive_q, drive_i)
    start = quadrant * np.pi / 2 + (skew if quadrant % 2 else 0.0)
    span = np.pi / 2 + (skew if quadrant % 2 == 0 else -skew)

    def wave(x):
        return np.sin(x) + shape * np.sin(3 * x) + tilt * (np.cos(3 * x) - np.cos(x))

    root = brentq(lambda x: lead * wave(x) + trail * wave(x - span), 0.0, span, xtol=1e-15)
    expected = ((start + root) / (2 * np.pi)) % 1.0
    found = interpolator_phase(code, gain, skew, shape, power, tilt)
    assert abs(circular(found - expected)) < 1e-12


def test_tilt_moves_the_middle_but_not_the_ends():
    print("a third harmonic in quadrature moves level 8 and leaves level 0")
    assert interpolator_phase(64, tilt=0.05) == pytest.approx(0.25, abs=1e-12)
    moved = interpolator_phase(96, tilt=0.05) - 0.375
    print(f"level 8 moves {moved * 125:+.3f} ps for k = 0.05")
    assert abs(moved) * 125e-12 > 0.1e-12
    assert interpolator_phase(96, tilt=-0.05) - 0.375 == pytest.approx(-moved, rel=0.2)


def test_phase_rises_through_the_period():
    for shape, power, tilt in ((0.0, 1.0, 0.0), (0.15, 0.73, 0.0), (-0.1, 0.82, -0.01), (0.3, 0.5, 0.02)):
        levels = interpolator_phase(np.arange(0, 256, 4), shape=shape, power=power, tilt=tilt)
        assert np.all(np.diff(levels) > 0)


def test_ramp_adds_a_sawtooth_over_each_quadrant():
    print("ramp of -1 ps: level 8 of a quadrant 0.5 ps early, level 0 untouched")
    law = Law(ramp_s=-1e-12)
    assert law.delay(64) == pytest.approx(Law().delay(64), abs=1e-18)
    assert law.delay(96) - Law().delay(96) == pytest.approx(-0.5e-12, abs=1e-18)
    assert law.delay(60) - Law().delay(60) == pytest.approx(-15 / 16 * 1e-12, abs=1e-18)


@pytest.mark.parametrize("bad", [{"shape": 0.4}, {"shape": -0.31}, {"power": 0.0}, {"power": 2.5},
                                 {"gain_q": 0.0}, {"gain_q": 2.1}, {"skew_rad": 0.6},
                                 {"shape": float("nan")}, {"tilt": 0.35}])
def test_law_out_of_range_raises(bad):
    with pytest.raises(CodeError):
        interpolator_phase(np.arange(4), **bad)


@pytest.mark.parametrize("bad", [-1, 256, [3.0], True])
def test_bad_phase_code_raises(bad):
    with pytest.raises(CodeError):
        interpolator_phase(bad)


def test_fit_recovers_planted_parameters():
    delays = planted_delays(CODES)
    fit = fit_pin("dp", CODES, delays)
    law = fit.law
    print(f"fit: {fit.offset_s * 1e12:.3f} ps, {law.describe()}, "
          f"steps {fit.steps_s * 1e12}, residual {fit.worst_s() * 1e15:.3f} fs, free {fit.free}")
    assert fit.offset_s == pytest.approx(PLANTED["offset"], abs=1e-15)
    assert law.gain_q == pytest.approx(PLANTED["gain"], abs=1e-6)
    assert law.skew_rad == pytest.approx(PLANTED["skew"], abs=1e-6)
    assert law.shape == pytest.approx(0.0, abs=1e-6)
    assert law.power == pytest.approx(1.0, abs=1e-6)
    assert law.ramp_s == pytest.approx(0.0, abs=1e-16)
    assert law.tilt == pytest.approx(0.0, abs=1e-6)
    assert fit.steps_s == pytest.approx(PLANTED["steps"], abs=1e-16)
    assert fit.worst_s() < 1e-15
    assert np.allclose(fit.table()[CODES], delays, atol=1e-15)


def test_joint_fit_recovers_a_planted_law_from_the_parameter_run_codes():
    codes = np.array(CLOCK_CODES)
    print(f"planted {LAW.describe()} on the four pins at codes {codes.tolist()}")
    fits = fit_pins({pin: (path_codes(pin, codes), planted_pin(pin, codes)) for pin in OFFSETS})
    law = fits["dp"].law
    print(f"found   {law.describe()}, free {fits['dp'].free}")
    assert set(("shape", "power", "ramp", "gain", "skew", "tilt")) <= set(fits["dp"].free)
    assert law.gain_q == pytest.approx(LAW.gain_q, abs=1e-6)
    assert law.skew_rad == pytest.approx(LAW.skew_rad, abs=1e-6)
    assert law.shape == pytest.approx(LAW.shape, abs=1e-6)
    assert law.power == pytest.approx(LAW.power, abs=1e-6)
    assert law.ramp_s == pytest.approx(LAW.ramp_s, abs=1e-16)
    assert law.tilt == pytest.approx(LAW.tilt, abs=1e-6)
    for pin, fit in fits.items():
        assert fit.law is law
        assert fit.offset_s == pytest.approx(OFFSETS[pin], abs=1e-15)
        assert fit.steps_s == pytest.approx(STEPS[pin], abs=1e-16)


def test_code_map_tables_follow_the_planted_law_at_every_code():
    print("the code map of the parameter run's codes against the planted law at all 256 codes")
    table = CodeMap(planted_clock(CLOCK_CODES))
    every = np.arange(256)
    for row, pin in enumerate(OFFSETS):
        data_codes = (every - (EDGE_OFFSET if pin in ("ep", "en") else 0)) % 256
        expected = planted_pin(pin, data_codes)
        assert np.max(np.abs(circular((table.tables[row] - expected) / PERIOD))) * PERIOD < 1e-15
    print(table.report())


def trapezoid(t, rise, low=0.0, high=0.7, edge=10e-12):
    phase = np.mod(t - rise + edge / 2, PERIOD)
    return low + (high - low) * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))


@pytest.mark.parametrize("codes", [(30, 5), (5, 30)])
def test_parameter_run_lists_its_codes_rising(codes):
    print(f"a run through codes {codes}: the table lists 5 and 30 with their own delays")
    t = np.arange(0.0, 1.4e-9, 0.25e-12)
    table = {"time": t, "v(ri_p)": trapezoid(t, 16.7e-12, low=0.325, high=0.575)}
    delay = {5: 40e-12, 30: 90e-12}
    # the first code up to the first half of the split jump at 912.5 ps, the second after
    wave = np.where(t < 915e-12, trapezoid(t, 16.7e-12 + delay[codes[0]]), trapezoid(t, 16.7e-12 + delay[codes[1]]))
    for _, pin in parameters.CLOCK_PINS:
        table[f"v({pin})"] = wave
    result, _ = parameters.read_clock(table, 0.7, codes=codes, settle=600.0, periods=3)
    assert result["codes"] == [5, 30]
    assert result["dp_s"] == pytest.approx([40e-12, 90e-12], abs=0.01e-12)
    assert result["en_s"] == pytest.approx([40e-12, 90e-12], abs=0.01e-12)
    loaded = ClockDelays.from_dict(result, "clock")
    assert loaded.codes.tolist() == [5, 30]


def test_law_parameters_stay_fixed_where_the_codes_cannot_tell_them():
    print("every step at one level and one other level: no law parameter is freed")
    codes = np.array([40, 41, 42, 43, 96])
    fit = fit_pin("dp", codes, planted_delays(codes))
    print(f"free {fit.free}")
    assert not set(("shape", "power", "ramp", "gain", "skew", "tilt")) & set(fit.free)
    assert fit.law == Law()


def test_fit_reports_the_residual_of_a_bad_point():
    delays = planted_delays(CODES)
    delays[5] = (delays[5] + 3e-12) % PERIOD
    fit = fit_pin("dp", CODES, delays)
    print(f"residual with one point 3 ps off: worst {fit.worst_s() * 1e12:.2f} ps")
    assert 0.5e-12 < fit.worst_s() < 3.5e-12


def test_fit_wraps_around_the_period():
    delays = planted_delays(CODES)
    shifted = (delays + 100e-12) % PERIOD
    fit = fit_pin("dp", CODES, shifted)
    assert fit.worst_s() < 1e-15
    assert fit.offset_s == pytest.approx((PLANTED["offset"] + 100e-12) % PERIOD, abs=1e-15)


def test_too_few_codes_raise():
    with pytest.raises(CodeError):
        fit_pin("dp", np.array([1, 2, 3]), planted_delays(np.array([1, 2, 3])))


@pytest.mark.parametrize("case", ["short", "nan", "negative", "period", "twice", "float", "range", "empty"])
def test_bad_measurements_raise(case):
    codes = CODES.copy()
    delays = planted_delays(codes)
    if case == "short":
        delays = delays[:-1]
    elif case == "nan":
        delays[3] = np.nan
    elif case == "negative":
        delays[3] = -1e-12
    elif case == "period":
        delays[3] = PERIOD
    elif case == "twice":
        codes[4] = codes[3]
    elif case == "float":
        codes = codes.astype(float)
    elif case == "range":
        codes[0] = 256
    elif case == "empty":
        codes, delays = codes[:0], delays[:0]
    with pytest.raises(CodeError):
        fit_pin("dp", codes, delays)
    with pytest.raises(CodeError):
        fit_pins({})


def test_pins_decode_back_to_every_code():
    print("all 256 codes through encode, the project's decode and back")
    for code in range(256):
        sgn_i, sgn_q, th, dl = decode(code)
        th_bits = sum(bit << k for k, bit in enumerate(th))
        dl_bits = sum(bit << k for k, bit in enumerate(dl))
        assert encode(code) == (sgn_i, sgn_q, th_bits, dl_bits)
        assert decode_pins(sgn_i, sgn_q, th_bits, dl_bits) == code


@pytest.mark.parametrize("pins", [
    (0, 0, 0b0101, 0b111),       # th not a thermometer
    (0, 0, 0x8000, 0b111),       # th from the wrong end
    (0, 0, 0x0003, 0b101),       # dl not a thermometer
    (0, 0, 0xFFFF, 0b111),       # 16 cells on Q in an even quadrant
    (1, 0, 0x0000, 0b111),       # no cell on Q in an odd quadrant
    (2, 0, 0x0001, 0b111),       # sign bit not a level
    (0, 0, 0x1FFFF, 0b111),      # th wider than 16 pins
    (0, 0, 0x0001, 0b1111),      # dl wider than 3 pins
])
def test_illegal_pins_raise(pins):
    with pytest.raises(CodeError):
        decode_pins(*pins)


@pytest.mark.parametrize("bad", [-1, 256, 3.0, True])
def test_bad_code_raises(bad):
    with pytest.raises(CodeError):
        encode(bad)
