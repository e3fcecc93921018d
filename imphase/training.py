"""Lane codes trained on the model, and the model against the transistor lane."""

import numpy as np

from imphase import lane, measure
from lanemodel import scenarios
from lanemodel.params import load

UI = lane.UI
PERIOD = lane.PERIOD

# lane deck timing: TX bit n starts at 50 ps + n UI, the reference source crosses rising at 16.7 ps + k T
TX_START = lane.TX_START
REFERENCE_START = scenarios.LANE_REFERENCE_S

# a model crossing further than this from a transistor crossing belongs to another cycle
MATCH_LIMIT = PERIOD / 4


def train(params, pattern_offset=0):
    """Data code and trims that the logic finds on the model, nominal slicers at 0 ppm."""
    result = scenarios.train_for_lane(load(params), TX_START, pattern_offset)
    print(f"model training on the lane's timing: code {result['code']} (dither {result['code_low']} to "
          f"{result['code_high']}), trims {result['trims']}, locked after {result['train_s'] * 1e6:.3f} us, "
          f"{result['errors']} errors in {result['bits']} bits after lock, {result['cpu_s']:.1f} CPU s",
          flush=True)
    return result


def sampled_bits(instants, eye_delay, tx_start=TX_START):
    """TX bit whose eye centre is nearest each data sampling instant; each bit at most once."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("no sampling instants")
    if not np.all(np.isfinite(instants)) or not np.isfinite(eye_delay):
        raise ValueError("sampling instants or eye delay hold NaN or infinite values")
    bits = np.floor((instants - tx_start - eye_delay) / UI + 0.5).astype(np.int64)
    if bits.min() < 0:
        raise ValueError("a sampling instant comes before the eye of TX bit 0")
    values, counts = np.unique(bits, return_counts=True)
    if np.any(counts > 1):
        raise ValueError(f"two data samples take TX bit {int(values[counts > 1][0])}")
    return bits


def reference_delays(crossings, reference_start=REFERENCE_START):
    """Delay of each crossing from the latest reference crossing before it, in [0, T)."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0 or not np.all(np.isfinite(crossings)):
        raise ValueError("no crossings, or crossings that are not finite")
    return (crossings - reference_start) % PERIOD


def mean_delay(crossings, reference_start=REFERENCE_START):
    """Circular mean of the crossings' delays from the reference, in [0, T)."""
    return float(measure.phase_mod(reference_delays(crossings, reference_start), PERIOD))


def crossing_differences(model, lane):
    """Model less transistor time of each transistor crossing and the model crossing nearest it."""
    model = np.sort(np.asarray(model, dtype=float))
    lane = np.asarray(lane, dtype=float)
    if model.size == 0 or lane.size == 0:
        raise ValueError("no crossings to compare")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(lane))):
        raise ValueError("crossings hold NaN or infinite values")
    index = np.clip(np.searchsorted(model, lane), 1, model.size) - 1
    nearer = np.where(index + 1 < model.size, index + 1, index)
    before = model[index] - lane
    after = model[nearer] - lane
    differences = np.where(np.abs(before) <= np.abs(after), before, after)
    if np.any(np.abs(differences) > MATCH_LIMIT):
        worst = lane[np.argmax(np.abs(differences))]
        raise ValueError(f"the transistor crossing at {worst * 1e12:.1f} ps has no model crossing "
                         f"within {MATCH_LIMIT * 1e12:g} ps")
    return differences


def margin_error_pct(model_v, lane_v):
    """100 |model - transistors| / transistors."""
    if not (np.isfinite(model_v) and np.isfinite(lane_v)):
        raise ValueError("margins must be finite")
    if lane_v <= 0:
        raise ValueError(f"transistor margin of {lane_v * 1e3:g} mV leaves no relative error")
    return 100.0 * abs(model_v - lane_v) / lane_v


def model_segment(params, code, trims, instants, lane_crossings, pattern_offset):
    """The model at the lane's codes over the bits that one transistor segment sampled.

    instants are the transistor data sampling instants in the compared window,
    lane_crossings the rising ck_dp crossings among them. The model gives its
    own instants for the same TX bits, so its margin is read where it would
    decide them.
    """
    params = load(params)
    bits = sampled_bits(instants, params.pulse.peak_s())
    result = scenarios.margin(params, code, trims, bits, TX_START, pattern_offset)
    if result["bits"] != bits.size:
        raise ValueError(f"the model decided {result['bits']} of {bits.size} bits")
    differences = crossing_differences(result["ck_dp_rise_s"], lane_crossings)
    matched = np.asarray(lane_crossings, dtype=float) + differences
    return {
        "bits": int(bits.size),
        "margin_v": result["margin_v"],
        "errors": result["errors"],
        "crossings_s": matched,
        "differences_s": differences,
    }


def agreement(segments, lane_margins, lane_crossings):
    """Figures of the model against the transistors over every segment."""
    if not segments or len(segments) != len(lane_margins) or len(segments) != len(lane_crossings):
        raise ValueError("need one model result, margin and crossing set for every segment")
    model_margin = min(segment["margin_v"] for segment in segments)
    lane_margin = min(lane_margins)
    model_times = np.concatenate([segment["crossings_s"] for segment in segments])
    lane_times = np.concatenate([np.asarray(times, dtype=float) for times in lane_crossings])
    differences = np.concatenate([segment["differences_s"] for segment in segments])
    if differences.size != lane_times.size:
        raise ValueError("the model crossings do not pair with the transistor crossings")
    return {
        "margin_mv": lane_margin * 1e3,
        "margin_model_mv": model_margin * 1e3,
        "margin_error_pct": margin_error_pct(model_margin, lane_margin),
        "crossing_model_ps": mean_delay(model_times) * 1e12,
        "crossing_lane_ps": mean_delay(lane_times) * 1e12,
        "crossing_error_ps": float(np.max(np.abs(differences))) * 1e12,
        "crossings": int(lane_times.size),
    }
