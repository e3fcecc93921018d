"""Phase code to clock delay: tangent law, fit and pin decode."""

import numpy as np
import pytest

from imphase.code import decode
from lanemodel.clock import (FINS, PERIOD, CodeError, fit_pin, decode_pins, encode,
                             interpolator_phase, weights)

PLANTED = {"offset": 37.3e-12, "gain": 1.06, "skew": -0.035, "steps": (0.47e-12, 1.01e-12, 1.52e-12)}
CODES = np.array([2, 19, 40, 61, 71, 90, 113, 130, 151, 172, 197, 214, 233, 251])


def planted_delays(codes):
    steps = np.array((0.0,) + PLANTED["steps"])
    value = PLANTED["offset"] + PERIOD * interpolator_phase(codes, PLANTED["gain"], PLANTED["skew"]) \
        + steps[codes & 3]
    return value % PERIOD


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


def test_phase_rises_through_the_period():
    levels = interpolator_phase(np.arange(0, 256, 4))
    assert np.all(np.diff(levels) > 0)


def test_fit_recovers_planted_parameters():
    delays = planted_delays(CODES)
    fit = fit_pin("dp", CODES, delays)
    print(f"fit: {fit.offset_s * 1e12:.3f} ps, g {fit.gain_q:.4f}, skew {fit.skew_rad:.4f}, "
          f"steps {fit.steps_s * 1e12}, residual {fit.worst_s() * 1e15:.3f} fs")
    assert fit.offset_s == pytest.approx(PLANTED["offset"], abs=1e-15)
    assert fit.gain_q == pytest.approx(PLANTED["gain"], abs=1e-6)
    assert fit.skew_rad == pytest.approx(PLANTED["skew"], abs=1e-6)
    assert fit.steps_s == pytest.approx(PLANTED["steps"], abs=1e-16)
    assert fit.worst_s() < 1e-15
    assert np.allclose(fit.table()[CODES], delays, atol=1e-15)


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
