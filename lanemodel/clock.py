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
    code = np.asarray(code, dtype=np.int64)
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


def interpolator_phase(code, gain_q=1.0, skew_rad=0.0, fins=FINS):
    """Delay of the interpolator output as a fraction of the period.

    The output is the phasor s_I w_I + s_Q g w_Q exp(-j(pi/2 + skew)), with
    Q lagging I by a quarter period plus skew and g the ratio of Q to I
    amplitude. The sign bits invert I in quadrants 1 and 2 and Q in 2 and 3.
    With g = 1 and no skew the phase within a quadrant is atan(w_Q / w_I),
    the tangent law.
    """
    quadrant, _, _ = code_fields(code)
    w_i, w_q = weights(code, fins)
    s_i = np.where((quadrant == 1) | (quadrant == 2), -1.0, 1.0)
    s_q = np.where(quadrant >= 2, -1.0, 1.0)
    phasor = s_i * w_i + s_q * gain_q * w_q * np.exp(-1j * (np.pi / 2 + skew_rad))
    return (-np.angle(phasor) / (2 * np.pi)) % 1.0


@dataclass
class PinFit:
    """delay(c) = t_pin + T phi(c; g, skew) + b[c mod 4], modulo T, with b[0] = 0."""

    pin: str
    offset_s: float
    gain_q: float
    skew_rad: float
    steps_s: np.ndarray
    codes: np.ndarray
    residual_s: np.ndarray
    free: tuple

    def delay(self, code):
        _, _, step = code_fields(code)
        phase = interpolator_phase(code, self.gain_q, self.skew_rad)
        buffer = np.concatenate(([0.0], self.steps_s))[step]
        return (self.offset_s + PERIOD * phase + buffer) % PERIOD

    def table(self):
        return self.delay(np.arange(CODES))

    def rms_s(self):
        return float(np.sqrt(np.mean(self.residual_s ** 2)))

    def worst_s(self):
        return float(np.max(np.abs(self.residual_s)))


def wrap(delta):
    """Time difference folded into [-T/2, T/2)."""
    return (np.asarray(delta) + PERIOD / 2) % PERIOD - PERIOD / 2


def fit_pin(pin, codes, delays):
    """Least-squares fit of the tangent law and the delay-buffer steps to measured delays.

    A buffer step is fitted only where a measured code has that value of
    code[1:0], otherwise it keeps its nominal T/256 per step. The Q gain and the
    quadrature skew are fitted when the codes outnumber the free parameters,
    the skew first to go when they do not.
    """
    codes = np.asarray(codes, dtype=np.int64)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size or codes.size < 1:
        raise CodeError(f"{pin}: {codes.size} codes against {delays.size} delays")
    present = sorted(set(int(s) for s in codes & 3) - {0})
    names = ["offset"] + [f"step{s}" for s in present]
    for extra in ("gain", "skew"):
        if codes.size > len(names) + 1 and len(set((codes >> 2).tolist())) >= 3:
            names.append(extra)
    if codes.size < len(names):
        raise CodeError(f"{pin}: {codes.size} codes cannot fix {len(names)} parameters")

    def unpack(x):
        values = dict(zip(names, x))
        steps = np.array([values.get(f"step{s}", s * STEP_S * 1e12) for s in (1, 2, 3)]) * 1e-12
        return (values["offset"] * 1e-12, values.get("gain", 1.0), values.get("skew", 0.0), steps)

    def model(x, at):
        offset, gain, skew, steps = unpack(x)
        buffer = np.concatenate(([0.0], steps))[at & 3]
        return offset + PERIOD * interpolator_phase(at, gain, skew) + buffer

    # start from the nominal law with the offset at the circular mean
    nominal = PERIOD * interpolator_phase(codes) + (codes & 3) * STEP_S
    angle = 2 * np.pi * (delays - nominal) / PERIOD
    offset = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * PERIOD) % PERIOD
    start = {"offset": offset * 1e12, "gain": 1.0, "skew": 0.0}
    start.update({f"step{s}": s * STEP_S * 1e12 for s in (1, 2, 3)})
    x0 = np.array([start[name] for name in names])

    # residuals in ps so that the solver's tolerances suit the problem
    result = least_squares(lambda x: wrap(model(x, codes) - delays) * 1e12, x0, method="lm")
    offset, gain, skew, steps = unpack(result.x)
    residual = wrap(model(result.x, codes) - delays)
    return PinFit(pin, offset % PERIOD, float(gain), float(skew), steps, codes.copy(),
                  residual, tuple(names))


class CodeMap:
    """Delays of the four clock pins against the phase code of their own path."""

    def __init__(self, clock):
        self.fits = {}
        for pin in PINS:
            codes = clock.codes
            if pin in EDGE_PINS:
                codes = (codes + EDGE_OFFSET) % CODES
            order = np.argsort(codes)
            self.fits[pin] = fit_pin(pin, codes[order], clock.delays_s[pin][order])
        self.tables = np.array([self.fits[pin].table() for pin in PINS])

    def delay(self, pin, code):
        return self.fits[pin].delay(code)

    def residuals(self):
        """Fit residual at the measured codes, rms and worst, for each pin."""
        return {pin: (fit.rms_s(), fit.worst_s()) for pin, fit in self.fits.items()}

    def report(self):
        lines = []
        for pin, fit in self.fits.items():
            lines.append(
                f"ck_{pin}: t = {fit.offset_s * 1e12:7.2f} ps, g = {fit.gain_q:.4f}, "
                f"skew = {np.degrees(fit.skew_rad):+.2f} deg, steps = "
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
