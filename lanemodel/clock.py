"""Phase code to clock delay."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from lanemodel.params import CODES, PERIOD, PINS

ROOT = Path(__file__).resolve().parent.parent
EDGE_OFFSET = 64
STEP_S = PERIOD / CODES
EDGE_PINS = ("ep", "en")
LEVELS = 16

# bounds of the law, far beyond the fits of every corner
SHAPE_LIMIT = 0.3
POWER_RANGE = (0.25, 2.0)
GAIN_RANGE = (0.5, 2.0)
SKEW_LIMIT = 0.5
RAMP_LIMIT_S = 20e-12

# A law parameter is freed only where, with it, the measured codes still fix
# the delay at every code to within this many times the error of one
# measurement. A code list without level 0 leaves the ramp near 9 times.
LEVERAGE_LIMIT = 3.0
NEWTON_STEPS = 24


class CodeError(ValueError):
    pass


def cell_fins(path=ROOT / "spice" / "pi.sp"):
    """Fins of the 16 interpolator cells, cell 0 first, read from the netlist."""
    text = Path(path).read_text()
    found = dict((int(k), int(n)) for k, n in re.findall(r"^Ncell(\d+)\s.*?\bnfin=(\d+)", text, re.M))
    if sorted(found) != list(range(16)):
        raise CodeError(f"{path} does not hold the 16 cells Ncell0..Ncell15")
    fins = np.array([found[k] for k in range(16)], dtype=float)
    if np.any(fins[::-1] != fins):
        raise CodeError("the cell sizes are not symmetric, which the odd quadrants rely on")
    return fins


FINS = cell_fins()


def code_fields(code):
    code = np.asarray(code)
    if code.dtype == bool or not np.issubdtype(code.dtype, np.integer):
        raise CodeError(f"phase code {code!r} is not an integer")
    code = code.astype(np.int64)
    if np.any(code < 0) or np.any(code >= CODES):
        raise CodeError(f"phase code outside 0..255: {code}")
    return code >> 6, (code >> 2) & 0xF, code & 0x3


def weights(code, fins=FINS):
    """Current on I and on Q, as fins, for an interpolator code.

    Cells k < n are on Q, where n is the level in even quadrants and
    16 - level in odd ones.
    """
    quadrant, level, _ = code_fields(code)
    on_q = np.where(quadrant % 2 == 0, level, 16 - level)
    cumulative = np.concatenate(([0.0], np.cumsum(fins)))
    w_q = cumulative[on_q]
    return fins.sum() - w_q, w_q


def pair_wave(x, shape, tilt=0.0):
    """Output of one pair against the phase of its input, rising through zero at x = 0."""
    return np.sin(x) + shape * np.sin(3 * x) + tilt * (np.cos(3 * x) - np.cos(x))


def pair_slope(x, shape, tilt=0.0):
    return np.cos(x) + 3 * shape * np.cos(3 * x) - tilt * (3 * np.sin(3 * x) - np.sin(x))


def check_law(gain_q, skew_rad, shape, power, tilt=0.0):
    if not GAIN_RANGE[0] <= gain_q <= GAIN_RANGE[1]:
        raise CodeError(f"Q to I gain {gain_q} is outside {GAIN_RANGE}")
    if not abs(skew_rad) <= SKEW_LIMIT:
        raise CodeError(f"quadrature skew {skew_rad} rad is beyond {SKEW_LIMIT}")
    if not (abs(shape) <= SHAPE_LIMIT and abs(tilt) <= SHAPE_LIMIT):
        raise CodeError(f"third harmonic {shape}, {tilt} is beyond {SHAPE_LIMIT}")
    if not POWER_RANGE[0] <= power <= POWER_RANGE[1]:
        raise CodeError(f"current exponent {power} is outside {POWER_RANGE}")


def interpolator_phase(code, gain_q=1.0, skew_rad=0.0, shape=0.0, power=1.0, tilt=0.0, fins=FINS):
    """Delay of the interpolator output as a fraction of the period.

    I rises at phase 0 and Q, of amplitude g, at pi/2 + skew; the sign bits
    give the falling edges half a period later. Each quadrant runs from the
    edge of the input that leads it to the edge of the one that trails it,
    and the output crosses where

        a_lead p(x) + a_trail p(x - span) = 0,
        p(x) = sin x + h sin 3x + k (cos 3x - cos x),

    with a = amplitude * fins^power for the fins on each input. The third
    harmonic h squares the wave (h > 0) or makes it triangular (h < 0), and
    k, its part in quadrature, moves the crest of each half-cycle off its
    middle (later for k > 0).
    With h = k = 0, power = 1, g = 1 and no skew this is the tangent law
    atan(w_Q / w_I).
    """
    check_law(gain_q, skew_rad, shape, power, tilt)
    quadrant, _, _ = code_fields(code)
    w_i, w_q = weights(code, fins)
    even = quadrant % 2 == 0
    drive_i = w_i ** power
    drive_q = gain_q * w_q ** power
    lead = np.where(even, drive_i, drive_q)
    trail = np.where(even, drive_q, drive_i)
    start = quadrant * np.pi / 2 + np.where(even, 0.0, skew_rad)
    span = np.pi / 2 + np.where(even, skew_rad, -skew_rad)

    return ((start + crossing(lead, trail, span, shape, tilt)) / (2 * np.pi)) % 1.0


def crossing(lead, trail, span, shape, tilt=0.0):
    """Root in [0, span] of lead p(x) + trail p(x - span), from the sinusoid's root.

    Newton steps that leave the bracket are replaced by bisection, because the
    wave flattens near its crest when h > 1/9.
    """
    lead, trail, span = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (lead, trail, span)))
    x = np.arctan2(trail * np.sin(span), lead + trail * np.cos(span))
    low, high = np.zeros(x.shape), span.copy()
    for _ in range(NEWTON_STEPS):
        value = lead * pair_wave(x, shape, tilt) + trail * pair_wave(x - span, shape, tilt)
        slope = lead * pair_slope(x, shape, tilt) + trail * pair_slope(x - span, shape, tilt)
        low = np.where(value < 0, x, low)
        high = np.where(value < 0, high, x)
        with np.errstate(divide="ignore", invalid="ignore"):
            step = x - value / slope
        inside = np.isfinite(step) & (step >= low) & (step <= high)
        moved = np.where(inside, step, (low + high) / 2)
        if np.all(np.abs(moved - x) <= 1e-15):
            return moved
        x = moved
    return x


@dataclass(frozen=True)
class Law:
    """Interpolation law shared by the four clock pins.

    gain_q and skew_rad place Q against I, shape and tilt are the third
    harmonic of a pair's output in phase and in quadrature with its
    fundamental, power the exponent of a pair's cell current in its drive,
    and ramp_s the delay gained from level 0 to level 16 of a quadrant.
    """

    gain_q: float = 1.0
    skew_rad: float = 0.0
    shape: float = 0.0
    power: float = 1.0
    ramp_s: float = 0.0
    tilt: float = 0.0

    def delay(self, code):
        """Delay (s) of the interpolator and reference lines, without the pin's offset and steps."""
        _, level, _ = code_fields(code)
        phase = interpolator_phase(code, self.gain_q, self.skew_rad, self.shape, self.power, self.tilt)
        return PERIOD * phase + self.ramp_s * level / LEVELS

    def describe(self):
        return (f"g = {self.gain_q:.4f}, skew = {np.degrees(self.skew_rad):+.2f} deg, "
                f"h = {self.shape:+.4f}, k = {self.tilt:+.4f}, power = {self.power:.4f}, "
                f"ramp = {self.ramp_s * 1e12:+.3f} ps")


@dataclass
class PinFit:
    """delay(c) = t_pin + law(c) + b[c mod 4], modulo T, with b[0] = 0."""

    pin: str
    offset_s: float
    law: Law
    steps_s: np.ndarray
    codes: np.ndarray
    residual_s: np.ndarray
    free: tuple

    def delay(self, code):
        _, _, step = code_fields(code)
        buffer = np.concatenate(([0.0], self.steps_s))[step]
        return (self.offset_s + self.law.delay(code) + buffer) % PERIOD

    def table(self):
        return self.delay(np.arange(CODES))

    def rms_s(self):
        return float(np.sqrt(np.mean(self.residual_s ** 2)))

    def worst_s(self):
        return float(np.max(np.abs(self.residual_s)))


def wrap(delta):
    """Time difference folded into [-T/2, T/2)."""
    return (np.asarray(delta) + PERIOD / 2) % PERIOD - PERIOD / 2


# law parameters in the order in which they are freed, with start and bounds (ps for ramp)
LAW_PARAMETERS = {
    "gain": (1.0, *GAIN_RANGE),
    "skew": (0.0, -SKEW_LIMIT, SKEW_LIMIT),
    "shape": (0.0, -SHAPE_LIMIT, SHAPE_LIMIT),
    "power": (1.0, *POWER_RANGE),
    "ramp": (0.0, -RAMP_LIMIT_S * 1e12, RAMP_LIMIT_S * 1e12),
    "tilt": (0.0, -SHAPE_LIMIT, SHAPE_LIMIT),
}


def _checked(pin, codes, delays):
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    code_fields(codes)
    codes = codes.astype(np.int64)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 1:
        raise CodeError(f"{pin}: {codes.size} codes against {delays.size} delays")
    if np.unique(codes).size != codes.size:
        raise CodeError(f"{pin}: a code is measured twice")
    if not np.all(np.isfinite(delays)) or np.any(delays < 0) or np.any(delays >= PERIOD):
        raise CodeError(f"{pin}: a delay is not a finite number in [0, 125 ps)")
    return codes, delays


def _law_of(values):
    """Law from fitted values by name, ramp in ps, the start value for any not given."""
    law = {name: values.get(name, value) for name, (value, _, _) in LAW_PARAMETERS.items()}
    return Law(law["gain"], law["skew"], law["shape"], law["power"], law["ramp"] * 1e-12, law["tilt"])


def _law_slopes(values, codes, names):
    """Change of the law's delay (ps) at each code for a unit change of each named parameter."""
    slopes = []
    for name in names:
        low, high = LAW_PARAMETERS[name][1:]
        step = 1e-6 * max(1.0, abs(values[name]))
        up, down = dict(values), dict(values)
        up[name] = min(values[name] + step, high)
        down[name] = max(values[name] - step, low)
        change = _law_of(up).delay(codes) - _law_of(down).delay(codes)
        slopes.append(change * 1e12 / (up[name] - down[name]))
    return np.array(slopes).reshape(len(names), np.size(codes)).T


def fit_pins(measured):
    """Least-squares fit of one law, and each pin's offset and buffer steps, to measured delays.

    measured maps each pin to (codes of its own path, delays in s). A buffer
    step is fitted only where a measured code has that value of code[1:0],
    otherwise it keeps its nominal T/256 per step. The law's parameters are
    freed in the order of LAW_PARAMETERS, each only where the measured codes
    still fix the delay at every code with it (LEVERAGE_LIMIT).
    """
    if not measured:
        raise CodeError("no pin to fit")
    pins = list(measured)
    data = {pin: _checked(pin, *measured[pin]) for pin in pins}
    codes = np.concatenate([data[pin][0] for pin in pins])
    delays = np.concatenate([data[pin][1] for pin in pins])
    owner = np.concatenate([np.full(data[pin][0].size, k) for k, pin in enumerate(pins)])

    # each pin's offset and measured steps, in ps, start at the circular mean and T/256 a step
    own, start = [], []
    for k, pin in enumerate(pins):
        mine = owner == k
        nominal = PERIOD * interpolator_phase(codes[mine]) + (codes[mine] & 3) * STEP_S
        angle = 2 * np.pi * (delays[mine] - nominal) / PERIOD
        own.append((k, 0))
        start.append((np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * PERIOD) % PERIOD * 1e12)
        for step in sorted(set(int(s) for s in codes[mine] & 3) - {0}):
            own.append((k, step))
            start.append(step * STEP_S * 1e12)

    def own_slopes(at, at_owner):
        return np.array([(at_owner == k) & ((step == 0) | (at & 3 == step)) for k, step in own], dtype=float).T

    linear = own_slopes(codes, owner)
    if len(own) > codes.size or np.linalg.matrix_rank(linear) < len(own):
        raise CodeError(f"{codes.size} delays cannot fix the {len(own)} offsets and steps of {', '.join(pins)}")

    def residuals(x, names):
        law = _law_of(dict(zip(names, x[len(own):])))
        return wrap((linear @ x[:len(own)] + law.delay(codes) * 1e12) * 1e-12 - delays) * 1e12

    def jacobian(x, names):
        return np.hstack((linear, _law_slopes(dict(zip(names, x[len(own):])), codes, names)))

    # slopes at the tangent law, at the measured codes and at every code of every pin
    every = list(LAW_PARAMETERS)
    tangent = {name: value for name, (value, _, _) in LAW_PARAMETERS.items()}
    all_codes = np.tile(np.arange(CODES), len(pins))
    all_owner = np.repeat(np.arange(len(pins)), CODES)
    slopes = np.hstack((linear, _law_slopes(tangent, codes, every)))
    all_slopes = np.hstack((own_slopes(all_codes, all_owner), _law_slopes(tangent, all_codes, every)))

    def leverage(names):
        """Largest error of a predicted delay against the error of one measured delay."""
        columns = list(range(len(own))) + [len(own) + every.index(name) for name in names]
        scale = np.linalg.norm(slopes[:, columns], axis=0)
        if np.any(scale == 0):
            return np.inf
        _, singular, basis = np.linalg.svd(slopes[:, columns] / scale, full_matrices=False)
        if singular[-1] < 1e-9 * singular[0]:
            return np.inf
        spread = (all_slopes[:, columns] / scale) @ basis.T / singular
        return float(np.sqrt(np.max(np.sum(spread ** 2, axis=1))))

    # Each group of pins that sees the same interpolator settings spends one
    # of them on its offset, and the law must leave one setting over.
    groups = set(frozenset((data[pin][0] >> 2).tolist()) for pin in pins)
    spare = sum(len(group) - 1 for group in groups)
    chosen = []
    for name in every:
        if len(chosen) + 1 < spare and leverage(chosen + [name]) <= LEVERAGE_LIMIT:
            chosen.append(name)

    x0 = np.concatenate((start, [tangent[name] for name in chosen]))
    lower = np.array([-np.inf] * len(own) + [LAW_PARAMETERS[name][1] for name in chosen])
    upper = np.array([np.inf] * len(own) + [LAW_PARAMETERS[name][2] for name in chosen])
    result = least_squares(residuals, x0, jac=jacobian, bounds=(lower, upper), args=(chosen,),
                           x_scale=np.where(np.isfinite(lower), 0.1, 1.0), xtol=1e-14, ftol=1e-14, gtol=1e-14)
    law = _law_of(dict(zip(chosen, result.x[len(own):])))
    values = dict(zip(own, result.x[:len(own)]))
    residual = residuals(result.x, chosen) * 1e-12
    fits = {}
    for k, pin in enumerate(pins):
        steps = np.array([values.get((k, s), s * STEP_S * 1e12) for s in (1, 2, 3)]) * 1e-12
        free = ("offset",) + tuple(f"step{s}" for j, s in own if j == k and s) + tuple(chosen)
        fits[pin] = PinFit(pin, values[(k, 0)] * 1e-12 % PERIOD, law, steps, data[pin][0].copy(),
                           residual[owner == k], free)
    return fits


def fit_pin(pin, codes, delays):
    """The fit of one pin on its own."""
    return fit_pins({pin: (codes, delays)})[pin]


# Fits are kept by their measured delays, because a model run builds many
# links on one parameter set.
_FITTED = {}


class CodeMap:
    """Delays of the four clock pins against the phase code of their own path."""

    def __init__(self, clock):
        measured = {}
        for pin in PINS:
            codes = np.asarray(clock.codes)
            if pin in EDGE_PINS:
                codes = (codes + EDGE_OFFSET) % CODES
            order = np.argsort(codes)
            measured[pin] = (codes[order], np.asarray(clock.delays_s[pin], dtype=float)[order])
        key = tuple((pin, codes.tobytes(), delays.tobytes()) for pin, (codes, delays) in measured.items())
        if key not in _FITTED:
            _FITTED[key] = fit_pins(measured)
        self.fits = _FITTED[key]
        self.law = self.fits[PINS[0]].law
        self.tables = np.array([self.fits[pin].table() for pin in PINS])

    def delay(self, pin, code):
        return self.fits[pin].delay(code)

    def residuals(self):
        """Fit residual at the measured codes, rms and worst, for each pin."""
        return {pin: (fit.rms_s(), fit.worst_s()) for pin, fit in self.fits.items()}

    def report(self):
        free = sorted(set(name for fit in self.fits.values() for name in fit.free
                          if name in LAW_PARAMETERS), key=list(LAW_PARAMETERS).index)
        lines = [f"code map law: {self.law.describe()} (fitted: {', '.join(free) or 'none'})"]
        for pin, fit in self.fits.items():
            lines.append(
                f"ck_{pin}: t = {fit.offset_s * 1e12:7.2f} ps, steps = "
                + " ".join(f"{s * 1e12:.3f}" for s in fit.steps_s)
                + f" ps, residual rms {fit.rms_s() * 1e12:.3f} ps, worst {fit.worst_s() * 1e12:.3f} ps"
                + f" at {fit.codes.size} codes"
            )
        return "\n".join(lines)


def encode(code):
    """Pins (sgn_i, sgn_q, th, dl) of a code, th and dl as integers with bit k for pin k."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise CodeError(f"phase code {code!r} is not an integer in 0..255")
    quadrant, level, step = int(code) >> 6, (int(code) >> 2) & 0xF, int(code) & 3
    on_q = level if quadrant % 2 == 0 else 16 - level
    legs = 3 - step
    return (int(quadrant in (1, 2)), int(quadrant in (2, 3)), (1 << on_q) - 1, (1 << legs) - 1)


def decode_pins(sgn_i, sgn_q, th, dl):
    """Code of one phase path from its pins; raises unless they form a legal code."""
    quadrants = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}
    if (sgn_i, sgn_q) not in quadrants:
        raise CodeError(f"sign bits {sgn_i!r}, {sgn_q!r} are not logic levels")
    quadrant = quadrants[(sgn_i, sgn_q)]
    if not 0 <= th < 1 << 16 or th & (th + 1):
        raise CodeError(f"th = {th:#06x} is not a thermometer code")
    if not 0 <= dl < 1 << 3 or dl & (dl + 1):
        raise CodeError(f"dl = {dl:#x} is not a thermometer code")
    on_q = bin(th).count("1")
    legs = bin(dl).count("1")
    level = on_q if quadrant % 2 == 0 else 16 - on_q
    if not 0 <= level <= 15:
        raise CodeError(f"{on_q} cells on Q is no level of quadrant {quadrant}")
    return (quadrant << 6) | (level << 2) | (3 - legs)
