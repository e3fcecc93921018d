"""Model parameters: loading and refusal of bad input."""

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from lanemodel.params import (ASSUMPTIONS, UI, ParameterError, Parameters, Pulse, excess, largest_difference,
                              load, relative_differences, slicer_residual)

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
    assert again.eq_after_ck2g_e_s == params.eq_after_ck2g_e_s


@pytest.mark.parametrize("delays", [(50e-12, 215e-12), (215e-12, 50e-12)])
def test_launch_delays_keep_their_order(table, delays):
    print(f"E0 {delays[0] * 1e12:g} ps, E1 {delays[1] * 1e12:g} ps after ck2g_e rises")
    params = load(dict(table, eq_after_ck2g_e_s=list(delays)))
    assert params.eq_after_ck2g_e_s == delays
    assert load(params.to_dict()).to_dict()["eq_after_ck2g_e_s"] == list(delays)


def test_launch_delays_are_measured_not_assumed():
    assert "eq_after_ck2g_e_s" not in ASSUMPTIONS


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
    (("eq_after_ck2g_e_s",), KeyError),
    (("eq_after_ck2g_e_s",), [50e-12]),
    (("eq_after_ck2g_e_s",), [50e-12, 215e-12, 215e-12]),
    (("eq_after_ck2g_e_s",), 50e-12),
    (("eq_after_ck2g_e_s",), [50e-12, float("nan")]),
    (("eq_after_ck2g_e_s",), [50e-12, float("inf")]),
    (("eq_after_ck2g_e_s",), [0.0, 215e-12]),
    (("eq_after_ck2g_e_s",), [-50e-12, 215e-12]),
    (("eq_after_ck2g_e_s",), [50e-12, 500e-12]),
    (("eq_after_ck2g_e_s",), [50e-12, "215p"]),
    (("eq_after_ck2g_e_s",), [True, 215e-12]),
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


@pytest.mark.parametrize("name, measured, unit, left", [
    ("duty_error_s", 3.66, 1e-12, 0.04),
    ("spacing_error_s", 3.96, 1e-12, 0.04),
    ("spacing_error_s", 4.5, 1e-12, -0.5),
    ("offset_before_trim_rms_v", 26.48, 1e-3, 0.12),
    ("offset_before_trim_rms_v", 30.0, 1e-3, -3.4),
])
def test_excess_is_the_constant_less_the_measurement(name, measured, unit, left):
    print(f"{name} less {measured:g} measured: {left:+g}")
    assert excess(name, measured, unit) == pytest.approx(left, abs=1e-9)


@pytest.mark.parametrize("measured, unit", [
    (float("nan"), 1e-12), (float("inf"), 1e-12), (-0.1, 1e-12), ("3.66", 1e-12), (None, 1e-12), (True, 1e-12),
    (3.66, 0.0), (3.66, -1e-12), (3.66, "ps"),
])
def test_excess_refuses_a_garbled_measurement(measured, unit):
    print(f"refused: measured {measured!r} in unit {unit!r}")
    with pytest.raises(ParameterError):
        excess("duty_error_s", measured, unit)


def test_excess_of_an_unknown_constant_is_refused():
    with pytest.raises(KeyError):
        excess("duty_error", 3.66, 1e-12)


def changed(table, **entries):
    """A copy of the set with entries (pulse__h_v for pulse.h_v) replaced, each by a function of its value."""
    table = copy.deepcopy(table)
    for name, change in entries.items():
        node = table
        *path, last = name.split("__")
        for key in path:
            node = node[key]
        node[last] = change(node[last])
    return table


def test_equal_sets_differ_by_nothing(table):
    differences = relative_differences(table, load(CASE))
    print(f"{len(differences)} entries compared")
    assert set(differences) >= {"pulse.h_v", "pulse_cal.dc_v", "trim.trip_v", "clock.en_s", "sample_delay_s",
                                "noise_rms_v", "divider_latency_s", "bias_startup_s", "eq_after_ck2g_e_s", "vdd"}
    assert not any(name.endswith("codes") for name in differences)
    assert max(differences.values()) == 0.0


def test_relative_difference_known_answers(table):
    print("pulse 2 % larger: 0.02/1.02; sample delay with its sign swapped: 2")
    larger = changed(table, pulse__h_v=lambda values: [1.02 * value for value in values])
    name, value = largest_difference(larger, table)
    assert name == "pulse.h_v" and value == pytest.approx(0.02 / 1.02)
    swapped = changed(table, sample_delay_s=lambda value: -value)
    assert largest_difference(swapped, table) == ("sample_delay_s", pytest.approx(2.0))
    doubled = changed(table, bias_startup_s=lambda value: 2 * value)
    assert largest_difference(doubled, table) == ("bias_startup_s", pytest.approx(0.5))
    later = changed(table, eq_after_ck2g_e_s=lambda values: [values[0] + 4.3e-12, values[1]])
    assert largest_difference(later, table) == ("eq_after_ck2g_e_s", pytest.approx(4.3 / 215))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(table, order):
    print("noise 1 % and divider latency 3 % off, then the other way round, and the sets swapped")
    noise, latency = (1.01, 1.03)[::order]
    other = changed(table, noise_rms_v=lambda value: noise * value,
                    divider_latency_s=lambda value: latency * value)
    expected = "divider_latency_s" if order == 1 else "noise_rms_v"
    for pair in ((other, table), (table, other)):
        name, value = largest_difference(*pair)
        assert name == expected and value == pytest.approx(0.03 / 1.03)


def other_trim_grid(table):
    table["trim"]["codes"][1] = -20


def shorter_pulse(table):
    table["pulse"]["h_v"] = table["pulse"]["h_v"][:-8]


def fewer_clock_codes(table):
    for key in ("codes", "dp_s", "dn_s", "ep_s", "en_s"):
        table["clock"][key] = table["clock"][key][:-1]


@pytest.mark.parametrize("change", [other_trim_grid, shorter_pulse, fewer_clock_codes])
def test_sets_on_other_grids_are_refused(table, change):
    print(f"refused: {change.__name__.replace('_', ' ')}")
    other = copy.deepcopy(table)
    change(other)
    load(other)
    with pytest.raises(ParameterError):
        relative_differences(other, table)


def test_missing_or_garbled_committed_set_is_refused(table, tmp_path):
    with pytest.raises(ParameterError):
        relative_differences(table, tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(table)[:-40])
    with pytest.raises(ParameterError):
        relative_differences(table, garbled)


@pytest.mark.parametrize("name, row", [
    ("duty_error_s", "model_duty"),
    ("spacing_error_s", "model_spacing"),
    ("offset_before_trim_rms_v", "model_offset_sigma"),
])
def test_measured_constants_name_the_row_that_holds_them(name, row):
    print(f"{name} is held by row {row}")
    assert f"held by row {row} at or above" in ASSUMPTIONS[name][1]
