"""Model parameters of one corner."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI = 62.5e-12
PERIOD = 2 * UI
CODES = 256
TRIM_LIMIT = 31
PINS = ("dp", "dn", "ep", "en")
SLICERS = ("d0", "d1", "e0", "e1")
EDGE_DEMUXES = ("E0", "E1")
LAUNCH_LIMIT = 500e-12

# stated assumptions of the model, each with its source
ASSUMPTIONS = {
    "tx_jitter_rms_s": (0.3e-12, "random jitter of the transmitter in the slicer mask budget"),
    "reference_jitter_rms_s": (0.2e-12, "random jitter of the reference in the slicer mask budget"),
    "clock_jitter_rms_s": (0.2e-12, "random jitter of each clock path in the slicer mask budget"),
    "residual_v": (12e-3, "the specification's limit on the slicer residual after trim, for a lock run "
                          "given no residual; the model bench takes each corner's worst measured residual "
                          "from the slicer bench's table"),
    "offset_before_trim_rms_v": (26.6e-3, "spread of the slicer offsets that calibration starts from, drawn "
                                          "unclipped so that an offset beyond its trim range ends in cal_fail, "
                                          "and held by row model_offset_sigma at or above the sample sigma of "
                                          "bench slicer's 20 seeds in the same run at every corner (25.05, 26.48 "
                                          "and 25.17 mV at tt, ss and ff on the resistor-referenced trim, "
                                          "doc/notes/slicer_bench.rst)"),
    "spacing_error_s": (4.0e-12, "data-to-edge spacing error of the clock paths at 3 sigma that the slicer "
                                 "mask allows for path mismatch, applied to both edge clocks with either sign "
                                 "in the lock runs and held by row model_spacing at or above the larger pair "
                                 "of the 12-seed mismatch run of refbuf and both paths at tt in the same run "
                                 "(3.96 ps D1 to E1 and 3.49 ps D0 to E0 in the clean-clone CI run at e82cb49)"),
    "duty_error_s": (3.7e-12, "duty error of the clocks, as the rise of each complement clock (D1, E1) "
                              "against half a period after its true clock, applied with either sign in the "
                              "lock runs and held by row model_duty at or above the larger path of the 12-seed "
                              "mismatch run of refbuf and both paths at tt in the same run (3.66 ps at 3 sigma "
                              "in the clean-clone CI run at e82cb49), more than the 2.0 ps that the mask's "
                              "1.0 ps duty row bears (the loop splits a duty error between D0 and D1)"),
    "code_latency_s": (100e-12, "a new phase code reaches the clock pins after the CMOS part "
                                "of the clock path, about 100 ps at tt"),
    "ck2g_after_clock_s": (90e-12, "ck2g rises after the falling edge of its 8 GHz clock "
                                   "through the demux counter"),
    "dq_after_ck2g_d_s": (40e-12, "dq settles 31 to 77 ps after ck2g rises in the demux bench"),
}

# frequency offset, noise and divider release phase are not constants:
# ppm is the transmitter's offset from the reference, applied as a phase ramp
# of its bit boundaries; noise_rms_v comes from the parameters; the divider
# release phase is drawn uniformly over one reference period at every start.


def assumption(name):
    return ASSUMPTIONS[name][0]


class ParameterError(ValueError):
    pass


def _field(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    if key not in table:
        raise ParameterError(f"{where} has no '{key}'")
    return table[key]


def _number(table, key, where):
    value = _field(table, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}.{key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where}.{key} is not finite: {value!r}")
    return float(value)


def _array(table, key, where, minimum=1):
    value = _field(table, key, where)
    if not isinstance(value, (list, tuple)) or len(value) < minimum:
        raise ParameterError(f"{where}.{key} is not a list of at least {minimum} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise ParameterError(f"{where}.{key} holds {item!r}, not a number")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{where}.{key} holds NaN or infinite values")
    return array


def _codes(table, key, where, low, high, minimum=2):
    value = _field(table, key, where)
    if not isinstance(value, (list, tuple)) or len(value) < minimum:
        raise ParameterError(f"{where}.{key} is not a list of at least {minimum} codes")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, int):
            raise ParameterError(f"{where}.{key} holds {item!r}, not an integer code")
        if not low <= item <= high:
            raise ParameterError(f"{where}.{key} holds {item}, outside {low}..{high}")
    codes = np.asarray(value, dtype=np.int64)
    if np.any(np.diff(codes) <= 0):
        raise ParameterError(f"{where}.{key} is not strictly increasing")
    return codes


def _no_extra(table, known, where):
    extra = sorted(set(table) - set(known))
    if extra:
        raise ParameterError(f"{where} has unknown fields {extra}")


@dataclass(frozen=True)
class Pulse:
    """CTLE output for bits a_n sent at t_n: v(t) = dc + sum_n a_n h(t - t_n)."""

    t0_s: float
    dt_s: float
    h_v: np.ndarray
    dc_v: float

    @classmethod
    def from_dict(cls, table, where):
        _no_extra(table, ("t0_s", "dt_s", "h_v", "dc_v"), where)
        t0 = _number(table, "t0_s", where)
        dt = _number(table, "dt_s", where)
        h = _array(table, "h_v", where, minimum=4)
        dc = _number(table, "dc_v", where)
        if not 0 < dt <= UI / 8:
            raise ParameterError(f"{where}.dt_s of {dt:g} s is not a sample time in (0, UI/8]")
        if (h.size - 1) * dt < 2 * UI:
            raise ParameterError(f"{where} spans {(h.size - 1) * dt:g} s, less than two UI")
        if not -UI <= t0 <= 2e-9:
            raise ParameterError(f"{where}.t0_s of {t0:g} s is not a delay from the bit boundary")
        return cls(t0, dt, h, dc)

    def to_dict(self):
        return {"t0_s": self.t0_s, "dt_s": self.dt_s, "h_v": [float(x) for x in self.h_v],
                "dc_v": self.dc_v}

    def times(self):
        return self.t0_s + self.dt_s * np.arange(self.h_v.size)

    def at(self, t):
        """h(t) by linear interpolation, zero outside the sampled span."""
        return np.interp(t, self.times(), self.h_v, left=0.0, right=0.0)

    def largest_v(self):
        """Largest |v - dc| of any pattern: the sum over n of |h(t + n UI)| at its worst phase t."""
        # a grid of at least 125 phases that holds every sample of h
        per_ui = max(1, int(round(UI / self.dt_s)))
        points = per_ui * math.ceil(125 / per_ui)
        phase = UI * np.arange(points) / points
        taps = np.arange(int(np.ceil(self.h_v.size * self.dt_s / UI)) + 1)
        times = self.t0_s + phase[None, :] + taps[:, None] * UI
        return float(np.abs(self.at(times)).sum(axis=0).max())

    def peak_s(self):
        """Delay from the bit boundary to the main cursor, the largest |h|."""
        index = int(np.argmax(np.abs(self.h_v)))
        if 0 < index < self.h_v.size - 1:
            left, centre, right = np.abs(self.h_v[index - 1:index + 2])
            curve = left - 2 * centre + right
            shift = 0.5 * (left - right) / curve if curve < 0 else 0.0
        else:
            shift = 0.0
        return self.t0_s + (index + shift) * self.dt_s


@dataclass(frozen=True)
class Trim:
    """Trip point of a nominal slicer against its signed trim code."""

    codes: np.ndarray
    trip_v: np.ndarray

    @classmethod
    def from_dict(cls, table, where):
        _no_extra(table, ("codes", "trip_v"), where)
        codes = _codes(table, "codes", where, -TRIM_LIMIT, TRIM_LIMIT)
        trip = _array(table, "trip_v", where, minimum=2)
        if trip.size != codes.size:
            raise ParameterError(f"{where} has {codes.size} codes and {trip.size} trip points")
        if codes[0] != -TRIM_LIMIT or codes[-1] != TRIM_LIMIT:
            raise ParameterError(f"{where}.codes must reach both ends, -31 and +31")
        # Keep a table that falls with the code, a trim DAC with its sign
        # swapped, so that the calibration on the model shows the fault.
        steps = np.diff(trip)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise ParameterError(f"{where}.trip_v does not move one way with the code")
        return cls(codes, trip)

    def to_dict(self):
        return {"codes": [int(c) for c in self.codes], "trip_v": [float(v) for v in self.trip_v]}

    @property
    def swapped(self):
        """True when the trip point falls as the code rises."""
        return bool(self.trip_v[-1] < self.trip_v[0])

    @property
    def range_v(self):
        """Lowest and highest offset that a trim code can cancel, the trip points of codes -31 and +31."""
        return float(min(self.trip_v[0], self.trip_v[-1])), float(max(self.trip_v[0], self.trip_v[-1]))

    def trip(self, code):
        """Trip point at a trim code, by linear interpolation of the measured points."""
        return np.interp(code, self.codes, self.trip_v)

    def table(self):
        """Trip points of every code from -31 to +31."""
        return self.trip(np.arange(-TRIM_LIMIT, TRIM_LIMIT + 1))


@dataclass(frozen=True)
class ClockDelays:
    """Delay from a rising reference crossing to the next rising crossing of each clock pin."""

    codes: np.ndarray
    delays_s: dict

    @classmethod
    def from_dict(cls, table, where):
        _no_extra(table, ("codes",) + tuple(f"{pin}_s" for pin in PINS), where)
        codes = _codes(table, "codes", where, 0, CODES - 1)
        delays = {}
        for pin in PINS:
            values = _array(table, f"{pin}_s", where, minimum=2)
            if values.size != codes.size:
                raise ParameterError(f"{where}.{pin}_s has {values.size} delays for {codes.size} codes")
            if np.any(values < 0) or np.any(values >= PERIOD):
                raise ParameterError(f"{where}.{pin}_s holds a delay outside [0, 125 ps)")
            delays[pin] = values
        return cls(codes, delays)

    def to_dict(self):
        table = {"codes": [int(c) for c in self.codes]}
        table.update({f"{pin}_s": [float(v) for v in self.delays_s[pin]] for pin in PINS})
        return table


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    temp: float
    pulse: Pulse
    pulse_cal: Pulse
    sample_delay_s: float
    noise_rms_v: float
    trim: Trim
    clock: ClockDelays
    divider_latency_s: float
    bias_startup_s: float
    eq_after_ck2g_e_s: tuple
    source: str = ""

    @classmethod
    def from_dict(cls, table):
        where = "parameters"
        if not isinstance(table, dict):
            raise ParameterError("parameters are not a table")
        known = ("corner", "vdd", "temp", "pulse", "pulse_cal", "sample_delay_s", "noise_rms_v",
                 "trim", "clock", "divider_latency_s", "bias_startup_s", "eq_after_ck2g_e_s", "source")
        _no_extra(table, known, where)

        corner = _field(table, "corner", where)
        if not isinstance(corner, str) or not corner:
            raise ParameterError(f"parameters.corner is not a name: {corner!r}")
        source = table.get("source", "")
        if not isinstance(source, str):
            raise ParameterError("parameters.source is not text")
        vdd = _number(table, "vdd", where)
        if not 0.3 < vdd < 1.2:
            raise ParameterError(f"parameters.vdd of {vdd:g} V is not a supply of this lane")
        temp = _number(table, "temp", where)
        if not -60 <= temp <= 150:
            raise ParameterError(f"parameters.temp of {temp:g} C is out of range")

        sample_delay = _number(table, "sample_delay_s", where)
        if not -UI / 2 < sample_delay < UI / 2:
            raise ParameterError(f"parameters.sample_delay_s of {sample_delay:g} s is not within half a UI")
        noise = _number(table, "noise_rms_v", where)
        if not 0 <= noise < 0.05:
            raise ParameterError(f"parameters.noise_rms_v of {noise:g} V is out of range")
        latency = _number(table, "divider_latency_s", where)
        if not 0 < latency < 100e-9:
            raise ParameterError(f"parameters.divider_latency_s of {latency:g} s is out of range")
        startup = _number(table, "bias_startup_s", where)
        if not 0 <= startup < 10e-6:
            raise ParameterError(f"parameters.bias_startup_s of {startup:g} s is out of range")
        launch = _array(table, "eq_after_ck2g_e_s", where, minimum=len(EDGE_DEMUXES))
        if launch.size != len(EDGE_DEMUXES):
            raise ParameterError(f"parameters.eq_after_ck2g_e_s holds {launch.size} delays, not one for E0 and E1")
        if np.any(launch <= 0) or np.any(launch >= LAUNCH_LIMIT):
            raise ParameterError(f"parameters.eq_after_ck2g_e_s holds a delay outside (0, 500 ps): "
                                 f"{launch.tolist()}")

        return cls(
            corner=corner, vdd=vdd, temp=temp,
            pulse=Pulse.from_dict(_field(table, "pulse", where), "parameters.pulse"),
            pulse_cal=Pulse.from_dict(_field(table, "pulse_cal", where), "parameters.pulse_cal"),
            sample_delay_s=sample_delay, noise_rms_v=noise,
            trim=Trim.from_dict(_field(table, "trim", where), "parameters.trim"),
            clock=ClockDelays.from_dict(_field(table, "clock", where), "parameters.clock"),
            divider_latency_s=latency, bias_startup_s=startup,
            eq_after_ck2g_e_s=tuple(float(x) for x in launch), source=source,
        )

    def to_dict(self):
        table = {
            "corner": self.corner, "vdd": self.vdd, "temp": self.temp,
            "pulse": self.pulse.to_dict(), "pulse_cal": self.pulse_cal.to_dict(),
            "sample_delay_s": self.sample_delay_s, "noise_rms_v": self.noise_rms_v,
            "trim": self.trim.to_dict(), "clock": self.clock.to_dict(),
            "divider_latency_s": self.divider_latency_s, "bias_startup_s": self.bias_startup_s,
            "eq_after_ck2g_e_s": list(self.eq_after_ck2g_e_s),
        }
        if self.source:
            table["source"] = self.source
        return table


# worst slicer residual after trim at each corner, written by the slicer bench
RESIDUAL_TABLE = Path(__file__).resolve().parent / "corners" / "slicer_residual.json"
RESIDUAL_SEEDS = 20


def slicer_residual(corner, path=RESIDUAL_TABLE):
    """Worst |residual| after trim at a corner in volts, and the table's source, from the slicer bench's table.

    The table is a JSON object whose first key is "source", then for each
    corner {"residual_mv": worst |residual| over the seeds, "seeds": 20}.
    A missing file, corner or field, or a value that is not a finite
    residual, is refused, so that no run falls back to the specification's
    12 mV without saying so.
    """
    path = Path(path)
    where = f"slicer residual table {path}"
    if not path.is_file():
        raise ParameterError(f"no {where}; the slicer bench writes it")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{where} is not JSON: {error}") from None
    if not isinstance(table, dict) or not table or next(iter(table)) != "source":
        raise ParameterError(f"{where} does not start with its source")
    if not isinstance(table["source"], str) or not table["source"].strip():
        raise ParameterError(f"{where} has no source text")
    if corner not in table or corner == "source":
        raise ParameterError(f"{where} has no corner '{corner}'")
    entry = table[corner]
    where = f"{where}, corner {corner}"
    residual = _number(entry, "residual_mv", where)
    seeds = _field(entry, "seeds", where)
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < RESIDUAL_SEEDS:
        raise ParameterError(f"{where} has seeds {seeds!r}, not an integer of at least {RESIDUAL_SEEDS}")
    if not 0 <= residual < 100:
        raise ParameterError(f"{where} has residual_mv {residual:g}, not a residual in [0, 100) mV")
    return residual * 1e-3, table["source"]


def load(source):
    """Parameters from a dict, a JSON text or a JSON file."""
    if isinstance(source, Parameters):
        return source
    if isinstance(source, dict):
        return Parameters.from_dict(source)
    if isinstance(source, Path) or (isinstance(source, str) and not source.lstrip().startswith("{")):
        path = Path(source)
        if not path.is_file():
            raise ParameterError(f"no parameter file at {path}")
        source = path.read_text()
    try:
        table = json.loads(source)
    except json.JSONDecodeError as error:
        raise ParameterError(f"parameters are not JSON: {error}") from None
    return Parameters.from_dict(table)


# the model's constants against what the benches measure
def excess(name, measured, unit):
    """An assumption less the figure that a bench measures for it, in the figure's unit.

    unit is the figure's unit in the assumption's own (1e-12 for ps against
    seconds, 1e-3 for mV against volts). The model covers the circuit while
    the result is not negative.
    """
    value = assumption(name)
    if isinstance(unit, bool) or not isinstance(unit, (int, float)) or not unit > 0:
        raise ParameterError(f"unit {unit!r} is not a positive scale")
    if isinstance(measured, bool) or not isinstance(measured, (int, float, np.floating)):
        raise ParameterError(f"measured {name} is {measured!r}, not a number")
    if not math.isfinite(measured) or measured < 0:
        raise ParameterError(f"measured {name} is {measured!r}, not a finite spread")
    return value / unit - float(measured)


def _flat(table, prefix=""):
    """Every entry of a parameter dict by its dotted name, source and corner left out."""
    entries = {}
    for key, value in table.items():
        if key in ("source", "corner"):
            continue
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            entries.update(_flat(value, f"{name}."))
        else:
            entries[name] = value
    return entries


def relative_differences(measured, committed):
    """|measured - committed| / the larger magnitude of the two, for every entry of two parameter sets.

    A list is judged as a whole, by its largest difference over its largest
    magnitude, so that a sample near zero does not swell the figure. Code grids
    must be equal, because the two sets would otherwise sample different points.
    """
    measured = _flat(load(measured).to_dict())
    committed = _flat(load(committed).to_dict())
    if set(measured) != set(committed):
        raise ParameterError(f"the sets differ in entries {sorted(set(measured) ^ set(committed))}")
    differences = {}
    for name in committed:
        new = np.atleast_1d(np.asarray(measured[name], dtype=float))
        old = np.atleast_1d(np.asarray(committed[name], dtype=float))
        if new.shape != old.shape:
            raise ParameterError(f"{name} holds {new.size} values against {old.size}")
        if name.endswith("codes"):
            if not np.array_equal(new, old):
                raise ParameterError(f"{name} is another grid of codes")
            continue
        scale = max(np.abs(new).max(), np.abs(old).max())
        differences[name] = float(np.abs(new - old).max() / scale) if scale > 0 else 0.0
    return differences


def largest_difference(measured, committed):
    """Name and value of the largest relative difference between two parameter sets."""
    differences = relative_differences(measured, committed)
    name = max(differences, key=differences.get)
    return name, differences[name]
