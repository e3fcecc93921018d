#!/usr/bin/env python3
"""Synthetic model parameters for the lane model's tests.

This writes tests/cases/lanemodel_synthetic_tt.json, in which nothing is
measured: a Gaussian main cursor of 0.15 V 255 ps after the bit boundary with
4 % of it one UI either side and a -3 % tail, clock delays on the tangent law
of the interpolator's cells, 1.8 mV a trim code, and E0 and E1 launching 50
and 215 ps after ck2g_e rises.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from lanemodel.clock import EDGE_OFFSET, interpolator_phase  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
OUT = Path(__file__).with_name("lanemodel_synthetic_tt.json")

# pulse response
PEAK = 255e-12
MAIN = 0.15
SIGMA = UI / np.sqrt(2 * np.log(25.0))
T0 = 100e-12
DT = 0.5e-12
SAMPLES = 2000

# clock paths
CODES = [0, 21, 42, 63, 85, 106, 127, 149, 170, 191, 213, 234]
GAIN_Q = 1.03
SKEW = 0.02
STEPS = np.array([0.0, 0.50e-12, 1.00e-12, 1.49e-12])


def pulse(scale):
    t = T0 + DT * np.arange(SAMPLES)
    main = np.exp(-((t - PEAK) ** 2) / (2 * SIGMA ** 2))
    tail = np.exp(-((t - PEAK - 2 * UI) ** 2) / (2 * (1.5 * SIGMA) ** 2))
    h = scale * (main - 0.03 * tail)
    return {"t0_s": T0, "dt_s": DT, "h_v": [round(float(x), 9) for x in h], "dc_v": 0.0}


def delays(offset, codes):
    codes = np.asarray(codes)
    value = offset + PERIOD * interpolator_phase(codes, GAIN_Q, SKEW) + STEPS[codes & 3]
    return value % PERIOD


def main():
    data = np.array(CODES)
    edge = (data + EDGE_OFFSET) % 256
    trims = [-31, -24, -16, -8, 0, 8, 16, 24, 31]
    table = {
        "corner": "tt", "vdd": 0.7, "temp": 25.0,
        "source": "synthetic test set of tests/cases/lanemodel_synthetic.py, not measured",
        "pulse": pulse(MAIN),
        "pulse_cal": pulse(0.015 * MAIN),
        "sample_delay_s": 2e-12,
        "noise_rms_v": 1e-3,
        "trim": {"codes": trims, "trip_v": [round(1.8e-3 * c, 9) for c in trims]},
        "clock": {
            "codes": CODES,
            "dp_s": [float(x) for x in delays(40e-12, data)],
            "dn_s": [float(x) for x in delays(40e-12 + UI + 0.6e-12, data)],
            "ep_s": [float(x) for x in delays(40.8e-12, edge)],
            "en_s": [float(x) for x in delays(40.8e-12 + UI - 0.4e-12, edge)],
        },
        "divider_latency_s": 1.5e-9,
        "bias_startup_s": 1.9e-9,
        "eq_after_ck2g_e_s": [50e-12, 215e-12],
    }
    OUT.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
