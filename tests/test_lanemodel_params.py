"""Model parameters: loading and refusal of bad input."""

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from lanemodel.params import ASSUMPTIONS, UI, ParameterError, Parameters, Pulse, load, slicer_residual

CASE = Path(__file__).parent / "cases" / "lanemodel_synthetic_tt.json"


@pytest.fixture(scope="module")
def table():
    return json.loads(CASE.read_text())


def test_synthetic_set_loads_and_says_so(table):
    print("synthetic parameters load")
    params = load(CASE)
    assert params.corner == "tt"
    assert "synthetic" in params.source
    assert params.pulse.h_v.size == len(table["pulse"]["h_v"])
    assert params.trim.trip(0) == pytest.approx(0.0)
    assert params.trim.trip(10) == pytest.approx(18e-3)


def test_round_trip_through_dict(table):
    params = load(table)
    again = load(params.to_dict())
    assert np.array_equal(again.pulse.h_v, params.pulse.h_v)
    assert again.clock.delays_s["en"].tolist() == params.clock.delays_s["en"].tolist()


def test_peak_of_the_pulse_is_the_main_cursor(table):
    print("main cursor about 255 ps after the bit boundary")
    params = load(table)
    assert params.pulse.peak_s() == pytest.approx(255e-12, abs=0.5e-12)


def test_assumptions_carry_values_and_sources():
    for name in ("tx_jitter_rms_s", "reference_jitter_rms_s", "clock_jitter_rms_s", "residual_v"):
        value, source = ASSUMPTIONS[name]
        assert value > 0 and len(source) > 20
    assert ASSUMPTIONS["tx_jitter_rms_s"][0] == 0.3e-12
    assert ASSUMPTIONS["residual_v"][0] == 12e-3


def test_spacing_error_is_the_mismatch_run_at_three_sigma():
    value, source = ASSUMPTIONS["spacing_error_s"]
    print(f"spacing error {value * 1e12:g} ps: {source}")
    assert value == 4.0e-12
    assert "mismatch run" in source and "3 sigma" in source and "12-seed" in source


def broken(table, path, value):
    changed = copy.deepcopy(table)
    node = changed
    for key in path[:-1]:
        node = node[key]
    if value is KeyError:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return changed


@pytest.mark.parametrize("path, value", [
    (("pulse",), KeyError),
    (("clock", "ep_s"), KeyError),
    (("bias_startup_s",), KeyError),
    (("pulse", "dt_s"), 0.0),
    (("pulse", "dt_s"), -0.5e-12),
    (("pulse", "dt_s"), 20e-12),
    (("pulse_cal", "dt_s"), float("nan")),
    (("noise_rms_v",), float("inf")),
    (("sample_delay_s",), 40e-12),
    (("sample_delay_s",), "2p"),
    (("vdd",), True),
    (("trim", "codes"), [-31, -24, -16, -8, 0, 8, 16, 24, 32]),
    (("trim", "codes"), [-31, -16, -24, -8, 0, 8, 16, 24, 31]),
    (("trim", "codes"), [-24, -16, -8, 0, 8, 16, 24, 31, 30]),
    (("trim", "codes"), [-30, -24, -16, -8, 0, 8, 16, 24, 31]),
    (("trim", "codes"), [-31.0, -24, -16, -8, 0, 8, 16, 24, 31]),
    (("trim", "trip_v"), [0.0] * 9),
    (("trim", "trip_v"), [-0.05, -0.04, -0.03, -0.01, 0.0, 0.01, 0.005, 0.03, 0.05]),
    (("clock", "codes"), [0, 21, 42, 63, 85, 106, 127, 149, 170, 191, 213, 256]),
    (("clock", "codes"), [21, 0, 42, 63, 85, 106, 127, 149, 170, 191, 213, 234]),
    (("clock", "codes"), [0, 21, 21, 63, 85, 106, 127, 149, 170, 191, 213, 234]),
    (("clock", "dp_s"), [130e-12] * 12),
    (("clock", "dn_s"), [10e-12] * 11),
    (("divider_latency_s",), 0.0),
    (("corner",), ""),
    (("extra_field",), 1.0),
])
def test_bad_parameters_raise(table, path, value):
    print(f"refused: {'.'.join(path)} = {value!r}")
    with pytest.raises(ParameterError):
        Parameters.from_dict(broken(table, path, value))


def test_largest_output_sums_one_phase():
    print("taps +100, -50 and +20 mV one UI apart at one phase give 170 mV")
    h = [0.0] * 32
    h[3], h[11], h[19], h[6] = 0.1, -0.05, 0.02, 0.04
    pulse = Pulse.from_dict({"t0_s": 10e-12, "dt_s": UI / 8, "h_v": h, "dc_v": 0.003}, "pulse")
    assert pulse.largest_v() == pytest.approx(0.17)


def test_falling_trim_table_is_kept_as_a_swapped_sign(table):
    falling = copy.deepcopy(table)
    falling["trim"]["trip_v"] = [-value for value in table["trim"]["trip_v"]]
    params = load(falling)
    print("trip at +10:", params.trim.trip(10), "swapped:", params.trim.swapped)
    assert params.trim.swapped and not load(table).trim.swapped
    assert params.trim.trip(10) == pytest.approx(-18e-3)


def test_pulse_samples_must_be_finite(table):
    changed = copy.deepcopy(table)
    changed["pulse"]["h_v"][100] = float("nan")
    with pytest.raises(ParameterError):
        load(changed)


def test_missing_file_and_garbled_text_raise(tmp_path):
    with pytest.raises(ParameterError):
        load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": 0.7,')
    with pytest.raises(ParameterError):
        load(garbled)
    with pytest.raises(ParameterError):
        load("[1, 2, 3]")


RESIDUALS = Path(__file__).parent / "cases" / "slicer_residual.json"


@pytest.mark.parametrize("corner, millivolts", [("tt", 7.5), ("ss", 10.25), ("ff", 6.0)])
def test_slicer_residual_of_each_corner(corner, millivolts):
    print(f"residual at {corner}: {millivolts} mV from the case table")
    residual, source = slicer_residual(corner, RESIDUALS)
    assert residual == pytest.approx(millivolts * 1e-3, abs=1e-12)
    assert "nothing in it is measured" in source


def residual_file(tmp_path, text):
    path = tmp_path / "slicer_residual.json"
    path.write_text(text if isinstance(text, str) else json.dumps(text))
    return path


GOOD = {"source": "test", "tt": {"residual_mv": 5.0, "seeds": 20}}


@pytest.mark.parametrize("table", [
    '{"source": "test", "tt": {"residual_mv": 5.0, ',
    [GOOD],
    {"tt": {"residual_mv": 5.0, "seeds": 20}, "source": "test"},
    {"source": "", "tt": {"residual_mv": 5.0, "seeds": 20}},
    {"source": "test", "ss": {"residual_mv": 5.0, "seeds": 20}},
    {"source": "test", "tt": 5.0},
    {"source": "test", "tt": {"seeds": 20}},
    {"source": "test", "tt": {"residual_mv": 5.0}},
    {"source": "test", "tt": {"residual_mv": "5.0", "seeds": 20}},
    {"source": "test", "tt": {"residual_mv": float("nan"), "seeds": 20}},
    {"source": "test", "tt": {"residual_mv": -1.0, "seeds": 20}},
    {"source": "test", "tt": {"residual_mv": 5000.0, "seeds": 20}},
    {"source": "test", "tt": {"residual_mv": 5.0, "seeds": 12}},
    {"source": "test", "tt": {"residual_mv": 5.0, "seeds": 20.0}},
    {"source": "test", "tt": {"residual_mv": True, "seeds": 20}},
])
def test_garbled_residual_table_is_refused(tmp_path, table):
    print(f"refused: {str(table)[:70]}")
    with pytest.raises(ParameterError):
        slicer_residual("tt", residual_file(tmp_path, table))


def test_missing_residual_table_or_corner_is_refused(tmp_path):
    print("no table, or no entry for the corner: no fallback to 12 mV")
    assert slicer_residual("tt", residual_file(tmp_path, GOOD)) == (pytest.approx(5e-3), "test")
    with pytest.raises(ParameterError, match="no slicer residual table"):
        slicer_residual("tt", tmp_path / "none.json")
    with pytest.raises(ParameterError, match="no corner 'ff'"):
        slicer_residual("ff", residual_file(tmp_path, GOOD))
    with pytest.raises(ParameterError):
        slicer_residual("source", RESIDUALS)


def test_duty_error_covers_the_measured_mismatch_with_its_source():
    value, source = ASSUMPTIONS["duty_error_s"]
    print(f"duty error {value * 1e12:g} ps: {source}")
    assert value == 3.7e-12
    assert "3.66 ps" in source and "complement" in source and "mask" in source
