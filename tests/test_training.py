from pathlib import Path

import numpy as np
import pytest

from imphase import training
from lanemodel import logic, scenarios
from lanemodel.params import load

CASE = Path(__file__).parent / "cases" / "lanemodel_synthetic_tt.json"
UI = training.UI
PERIOD = training.PERIOD
NOMINAL = {"d0": 0, "d1": 0, "e0": 0, "e1": 0}


@pytest.fixture(scope="module")
def params():
    print("building (or reusing) the Verilator library of rtl/")
    logic.build()
    return load(CASE)


def test_sampled_bits_known_answer():
    eye = 255e-12
    n = np.arange(10, 20)
    instants = training.TX_START + eye + n * UI + np.where(n % 2, 20e-12, -20e-12)
    assert np.array_equal(training.sampled_bits(instants, eye), n)


def test_sampled_bits_refuses_bad_instants():
    eye = 255e-12
    with pytest.raises(ValueError, match="two data samples"):
        training.sampled_bits(training.TX_START + eye + np.array([3 * UI, 3.2 * UI]), eye)
    with pytest.raises(ValueError):
        training.sampled_bits([], eye)
    with pytest.raises(ValueError):
        training.sampled_bits([np.nan, 1e-9], eye)
    with pytest.raises(ValueError):
        training.sampled_bits([0.0], eye)


def test_reference_delays_and_their_mean():
    k = np.arange(5)
    crossings = training.REFERENCE_START + k * PERIOD + 91.4e-12
    assert training.reference_delays(crossings) == pytest.approx(np.full(5, 91.4e-12))
    assert training.mean_delay(crossings) == pytest.approx(91.4e-12)

    # delays either side of the period's end average across the wrap
    spread = training.REFERENCE_START + k * PERIOD + np.array([124e-12, 1e-12, 124e-12, 1e-12, 124.5e-12])
    mean = training.mean_delay(spread)
    assert min(mean, PERIOD - mean) < 1e-12
    with pytest.raises(ValueError):
        training.reference_delays([])


@pytest.mark.parametrize("shift", [1.3e-12, -1.3e-12])
def test_crossing_differences_carry_the_sign(shift):
    lane = 1e-9 + np.arange(8) * PERIOD
    model = (lane + shift)[::-1]
    assert training.crossing_differences(model, lane) == pytest.approx(np.full(8, shift))


def test_crossing_differences_pair_each_with_the_nearest():
    model = 1e-9 + np.arange(20) * PERIOD
    lane = model[5:9] - np.array([0.4e-12, -2.5e-12, 3.0e-12, 0.0])
    assert training.crossing_differences(model, lane) == pytest.approx([0.4e-12, -2.5e-12, 3.0e-12, 0.0])


def test_crossing_differences_refuse_unmatched_or_garbled():
    model = 1e-9 + np.arange(4) * PERIOD
    with pytest.raises(ValueError, match="no model crossing"):
        training.crossing_differences(model, [1e-9 + PERIOD / 2])
    with pytest.raises(ValueError):
        training.crossing_differences([], [1e-9])
    with pytest.raises(ValueError):
        training.crossing_differences(model, [np.inf])


@pytest.mark.parametrize("model, lane, expected", [(120e-3, 100e-3, 20.0), (80e-3, 100e-3, 20.0),
                                                   (150e-3, 150e-3, 0.0)])
def test_margin_error_known_answers(model, lane, expected):
    assert training.margin_error_pct(model, lane) == pytest.approx(expected)


def test_margin_error_refuses_a_closed_eye():
    with pytest.raises(ValueError):
        training.margin_error_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        training.margin_error_pct(np.nan, 0.1)


def segment(margin, differences, start=1e-9):
    differences = np.asarray(differences, dtype=float)
    lane = start + np.arange(differences.size) * PERIOD
    return {"margin_v": margin, "crossings_s": lane + differences, "differences_s": differences}, lane


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_smallest_margins_and_the_largest_difference(order):
    first, lane_first = segment(0.140, [0.5e-12, -1.9e-12])
    second, lane_second = segment(0.120, [0.2e-12, 0.1e-12], start=5e-9)
    segments = [first, second][::order]
    lanes = [lane_first, lane_second][::order]
    margins = [0.150, 0.100][::order]
    result = training.agreement(segments, margins, lanes)
    print(result)
    assert result["margin_mv"] == pytest.approx(100.0)
    assert result["margin_model_mv"] == pytest.approx(120.0)
    assert result["margin_error_pct"] == pytest.approx(20.0)
    assert result["crossing_error_ps"] == pytest.approx(1.9)
    assert result["crossings"] == 4


def test_agreement_refuses_missing_segments():
    first, lane = segment(0.14, [0.5e-12])
    with pytest.raises(ValueError):
        training.agreement([], [], [])
    with pytest.raises(ValueError):
        training.agreement([first], [0.1, 0.2], [lane])


def test_model_against_itself_agrees_exactly(params):
    code = 246
    own = scenarios.margin(params, code, NOMINAL, 127)
    data = own["pins"] == 0
    instants = own["instants_s"]
    lane_crossings = instants[data] - params.sample_delay_s
    result = training.model_segment(params, code, NOMINAL, instants, lane_crossings, 0)
    print(f"model against itself: {result['bits']} bits, {result['margin_v'] * 1e3:.2f} mV")
    assert result["bits"] == 127
    assert result["margin_v"] == pytest.approx(own["margin_v"])
    assert np.max(np.abs(result["differences_s"])) < 1e-15


def test_model_segment_sees_a_late_transistor_clock(params):
    code = 246
    own = scenarios.margin(params, code, NOMINAL, 64)
    lane_crossings = own["instants_s"][own["pins"] == 0] - params.sample_delay_s + 1.5e-12
    result = training.model_segment(params, code, NOMINAL, own["instants_s"] + 1.5e-12, lane_crossings, 0)
    assert result["differences_s"] == pytest.approx(np.full(lane_crossings.size, -1.5e-12), abs=1e-15)


def test_training_finds_the_synthetic_lane_code(params):
    result = training.train(params)
    assert abs((result["code"] - 246 + 128) % 256 - 128) <= 2
    assert result["errors"] == 0
    assert set(result["trims"]) == set(NOMINAL)
