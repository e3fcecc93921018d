"""The model closed around the RTL: training, lock, resume, lane codes and margin."""

import copy
from pathlib import Path

import numpy as np
import pytest

from lanemodel import logic, scenarios
from lanemodel.clock import EDGE_OFFSET, STEP_S
from lanemodel.loop import ModelError
from lanemodel.params import UI, load

CASE = Path(__file__).parent / "cases" / "lanemodel_synthetic_tt.json"


@pytest.fixture(scope="module")
def params():
    print("building (or reusing) the Verilator library of rtl/")
    logic.build()
    return load(CASE)


def shifted_dc(params, dc):
    table = copy.deepcopy(params.to_dict())
    table["pulse"]["dc_v"] = dc
    return load(table)


@pytest.fixture(scope="module")
def trained(params):
    return scenarios.cold_training(params, 300.0, seed=1, check_words_count=1024, trace=True)


def test_cold_training_locks_error_free(trained):
    print(f"cold training: {trained['train_s'] * 1e6:.3f} us, {trained['check_errors']} errors in "
          f"{trained['check_bits']} bits, trims {trained['trims']}")
    assert trained["locked"] and trained["train_s"] < 5e-6
    assert trained["check_errors"] == 0 and trained["check_bits"] == 16384
    assert trained["cal_fail"] == 0


def test_calibration_leaves_the_leak_as_residual(trained, params):
    print("with the far end's leak (2.25 mV peak) the residual stays within a step plus the leak")
    offsets = scenarios.before_trim_offsets(1)
    residual = offsets - params.trim.trip(np.array(trained["trims"]))
    print("offsets (mV)", np.round(offsets * 1e3, 1), "trims", trained["trims"],
          "residual (mV)", np.round(residual * 1e3, 2))
    assert np.all(np.abs(residual) <= 1.8e-3 + 2.25e-3)


def test_thresholds_are_trip_less_offset(trained, params):
    expected = params.trim.trip(np.array(trained["trims"])) - scenarios.before_trim_offsets(1)
    print("thresholds after trim (mV)", np.round(np.array(trained["thresholds_v"]) * 1e3, 2))
    assert trained["thresholds_v"] == pytest.approx(expected.tolist(), abs=1e-12)


def test_swapped_trim_sign_fails_calibration(params):
    table = copy.deepcopy(params.to_dict())
    table["trim"]["trip_v"] = [-value for value in table["trim"]["trip_v"]]
    result = scenarios.cold_training(load(table), 0.0, seed=1, check_words_count=64, limit_s=5e-6)
    print(f"swapped trim sign: trims {result['trims']}, cal_fail {result['cal_fail']}, thresholds (mV) "
          f"{np.round(np.array(result['thresholds_v']) * 1e3, 1)}")
    assert result["cal_fail"] == 1
    assert all(abs(value) == 31 for value in result["trims"])
    assert min(abs(value) for value in result["thresholds_v"]) > 40e-3


def test_offsets_before_trim_are_not_clipped(params):
    print("seed 2 draws +79.1 mV on d0, beyond the synthetic set's 55.8 mV trim range")
    offsets = scenarios.before_trim_offsets(2)
    assert offsets[0] == pytest.approx(79.10e-3, abs=0.01e-3)
    assert scenarios.before_trim_offsets(2).tolist() == offsets.tolist()
    assert scenarios.beyond_range(params, offsets) == ["d0"]
    assert scenarios.beyond_range(params, scenarios.before_trim_offsets(1)) == []


def test_range_check_known_answers(params):
    print("the synthetic trim reaches -55.8 and +55.8 mV")
    assert scenarios.beyond_range(params, [55.7e-3, -55.7e-3, 0.0, 0.0]) == []
    assert scenarios.beyond_range(params, [0.0, 55.9e-3, -55.9e-3, 0.0]) == ["d1", "e0"]
    assert scenarios.beyond_range(params, [0.0, 0.0, 0.0, -0.1]) == ["e1"]
    table = copy.deepcopy(params.to_dict())
    table["trim"]["trip_v"] = [-value for value in table["trim"]["trip_v"]]
    assert scenarios.beyond_range(load(table), [0.0, 55.9e-3, 0.0, 0.0]) == ["d1"]
    for garbled in ([0.0, 0.0, 0.0], [0.0, np.nan, 0.0, 0.0]):
        with pytest.raises(scenarios.ModelError):
            scenarios.beyond_range(params, garbled)


@pytest.mark.parametrize("slicer, offset", [(1, 70e-3), (2, -70e-3)])
def test_offset_beyond_range_reports_cal_fail(params, slicer, offset):
    offsets = [5e-3, -5e-3, 5e-3, -5e-3]
    offsets[slicer] = offset
    result = scenarios.cold_training(params, 0.0, seed=1, check_words_count=64, offsets=offsets)
    left = np.array(result["thresholds_v"])
    print(f"{scenarios.SLICERS[slicer]} at {offset * 1e3:+g} mV: cal_fail {result['cal_fail']}, trims "
          f"{result['trims']}, thresholds (mV) {np.round(left * 1e3, 1)}")
    assert result["cal_fail"] == 1
    assert result["beyond_range"] == [scenarios.SLICERS[slicer]]
    assert result["trims"][slicer] == (31 if offset > 0 else -31)
    assert abs(left[slicer]) == pytest.approx(70e-3 - 55.8e-3, abs=1e-6)
    assert np.all(np.abs(np.delete(left, slicer)) < 4e-3)


# Seed 1 draws -36.10 mV on e1 at 26.6 mV rms, 0.1 mV beyond the trip point of
# code -20, and the search ends at -19, 1.90 mV from the offset.
@pytest.mark.xfail(strict=True, reason="seed 1 ends e1 at -1.90 mV, 1.06 steps, with the 26.6 mV offset spread")
def test_calibration_without_leak_ends_within_a_step(params):
    table = copy.deepcopy(params.to_dict())
    table["pulse_cal"]["h_v"] = [0.0] * len(table["pulse_cal"]["h_v"])
    result = scenarios.cold_training(load(table), 0.0, seed=1, check_words_count=64)
    offsets = scenarios.before_trim_offsets(1)
    residual = offsets - params.trim.trip(np.array(result["trims"]))
    print("no leak: residual (mV)", np.round(residual * 1e3, 2))
    assert np.all(np.abs(residual) <= 1.8e-3)


@pytest.mark.parametrize("shift", [-1, 1])
def test_edge_word_a_sample_off_never_locks(params, shift):
    result = scenarios.cold_training(params, 300.0, seed=1, edge_shift=shift, limit_s=5e-6)
    print(f"edge word {shift:+d} UI: locked {result['locked']} within 5 us")
    assert not result["locked"]


def test_slip_at_the_first_release_locks_after_one_retry(params):
    result = scenarios.cold_training(params, 300.0, seed=1, check_words_count=256, slips=(1, 0), limit_s=5e-6)
    print(f"edge word one capture late at the first release: locked {result['locked']} after "
          f"{result['train_s'] * 1e6:.3f} us, {result['releases']} releases with slips {result['release_slips']}")
    assert result["locked"] and result["train_s"] < 5e-6
    assert result["releases"] == 2 and result["release_slips"] == [1, 0]
    assert result["check_errors"] == 0


def test_persistent_slip_stops_after_the_retry_limit(params):
    result = scenarios.cold_training(params, 300.0, seed=1, slips=(1,), limit_s=8e-6)
    lane = result["lane"]
    print(f"edge word one capture late at every release: locked {result['locked']}, "
          f"{result['releases']} releases, pd {lane.state['pd']} at {lane.t * 1e6:.2f} us")
    assert not result["locked"]
    assert result["releases"] == 3
    assert lane.state["pd"] == lane.state["park"] == lane.state["div_rst"] == 1


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_code_follows_the_frequency_offset(params, ppm):
    result = scenarios.cold_training(params, ppm, seed=2, check_words_count=2048, trace=True)
    trace = scenarios.training_trace(result)
    locked = next(t for t, *rest in trace if rest[-1] == "locked")
    times = np.array([t for t, *_ in trace if t >= locked])
    codes = np.unwrap(np.array([entry[1] for entry in trace if entry[0] >= locked], dtype=float), period=256)
    slope = np.polyfit(times, codes, 1)[0] * 1e-9
    print(f"{ppm:+g} ppm: the data code moves {slope:+.3f} codes a 1 ns cycle after lock")
    assert slope == pytest.approx(-ppm * 1e-6 * 16 * UI / STEP_S, abs=0.1)


def test_lock_is_error_free_without_slips(params):
    result = scenarios.lock(params, -300.0, bits=64_000, seed=3)
    print({key: result[key] for key in ("bits", "errors", "slips", "realignments", "data_margin_v")})
    assert result["bits"] >= 64_000
    assert result["errors"] == 0 and result["slips"] == 0 and result["realignments"] == 0
    assert result["sample_errors"] == 0 and result["cal_fail"] == 0


def test_harmful_residual_lowers_the_margin(params):
    clean = scenarios.lock(params, 300.0, bits=32_000, residual_v=0.0, seed=4)
    harmed = scenarios.lock(params, 300.0, bits=32_000, residual_v=12e-3, seed=4)
    print(f"data margin with no residual {clean['data_margin_v'] * 1e3:.1f} mV, with 12 mV harmful "
          f"{harmed['data_margin_v'] * 1e3:.1f} mV")
    assert harmed["data_margin_v"] < clean["data_margin_v"] - 6e-3


def locked_code(params, spacing, words=1024, duty=0.0):
    """Time-weighted mean data code over words after lock, at 0 ppm with nominal slicers."""
    lane = scenarios.make_lane(params, 0.0, seed=5, trace=True, spacing_s=spacing, duty_s=duty)
    start = scenarios.enable(lane)
    assert scenarios.until_locked(lane, start + scenarios.TRAINING_LIMIT_S)
    locked_at = lane.t
    first = len(lane.words)
    lane.run_until(lambda run: len(run.words) >= first + words, np.inf)
    times = np.array([entry[0] for entry in lane.trace] + [lane.t])
    codes = np.array([entry[1] for entry in lane.trace])
    spans = np.clip(times[1:], locked_at, lane.t) - np.clip(times[:-1], locked_at, lane.t)
    return scenarios.circular_mean_code(codes, spans)


def test_loop_moves_the_data_clock_against_the_spacing_error(params):
    late, early = (locked_code(params, spacing) for spacing in (4e-12, -4e-12))
    moved = ((late - early + 128) % 256 - 128) * STEP_S
    print(f"data code {late} with the edge clocks 4 ps late, {early} with them 4 ps early: "
          f"{moved * 1e12:+.2f} ps")
    assert moved == pytest.approx(-8e-12, abs=2e-12)


def test_lock_refuses_a_garbled_spacing_error(params):
    with pytest.raises(ValueError):
        scenarios.lock(params, 300.0, bits=1600, spacing_s=float("nan"))


def test_loop_splits_the_duty_error_between_the_data_clocks(params):
    late, early = (locked_code(params, 0.0, duty=duty) for duty in (4e-12, -4e-12))
    moved = ((late - early + 128) % 256 - 128) * STEP_S
    print(f"data code {late} with the complement clocks 4 ps late, {early} with them 4 ps early: "
          f"{moved * 1e12:+.2f} ps")
    assert moved == pytest.approx(-4e-12, abs=1.5e-12)


def test_lock_refuses_a_garbled_duty_error(params):
    with pytest.raises(ValueError, match="duty error"):
        scenarios.lock(params, 300.0, bits=1600, duty_s=float("inf"))


def test_lock_reports_its_duty_error(params):
    result = scenarios.lock(params, -300.0, bits=16_000, residual_v=5e-3, seed=2, spacing_s=-4e-12,
                            duty_s=1e-12)
    print(f"lock -300 ppm, spacing -4 ps, duty +1 ps: {result['errors']} errors, margin "
          f"{result['data_margin_v'] * 1e3:.1f} mV")
    assert result["duty_s"] == 1e-12 and result["spacing_s"] == -4e-12
    assert result["errors"] == 0 and result["slips"] == 0
    print("seed 2's d0 offset lies beyond the synthetic trim range, so the lock run reports cal_fail")
    assert result["cal_fail"] == 1


@pytest.mark.parametrize("dc, sign", [(20e-3, -1), (-20e-3, 1)])
def test_harmful_sign_follows_the_smaller_half_eye(params, dc, sign):
    print(f"dc {dc * 1e3:+g} mV: the data threshold moves {'up' if sign > 0 else 'down'}")
    signs = scenarios.harmful_signs(shifted_dc(params, dc), 12e-3)
    assert signs[0] == sign and signs[1] == sign


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_resume_aimed_at_half_a_ui_wakes_on_the_crossings(params, ppm):
    result = scenarios.resume(params, ppm, idle_s=2e-6, seed=1, drift_ui=0.5, confirm_words=256)
    print(f"resume {result['resume_s'] * 1e9:.1f} ns, frozen {result['frozen_s'] * 1e6:.4f} us, "
          f"drift {result['drift_ui']:.3f} UI, held {result['held_ui']:+.3f} UI, data samples at release "
          f"{result['wake_ui']:+.3f} UI from the lock point, {result['crossing_ui']:.3f} UI from the crossings")
    assert result["resume_s"] < 300e-9
    assert result["bias_covered"]
    assert result["crossing_ui"] < 0.05 and abs(result["wake_ui"]) > 0.45
    assert 1.9e-6 < result["idle_s"] <= 2e-6 + 1e-9


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_resume_aimed_at_a_quarter_ui_wakes_on_its_side(params, ppm):
    print("a quarter of a UI tells the sign of the drift and a factor of 2, which half a UI cannot")
    result = scenarios.resume(params, ppm, idle_s=2e-6, seed=1, drift_ui=0.25, confirm_words=256)
    print(f"data samples at release {result['wake_ui']:+.3f} UI from the lock point, "
          f"{result['crossing_ui']:.3f} UI from the crossings")
    assert result["wake_ui"] == pytest.approx(0.25, abs=0.05)
    assert result["crossing_ui"] == pytest.approx(0.25, abs=0.05)


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_drift_counts_over_the_frozen_loop(params, ppm):
    print("the phase moved from the freeze to the release is the drift over the frozen time, which "
          "counted from div_rst alone would miss by about 0.03 UI")
    result = scenarios.resume(params, ppm, idle_s=2e-6, seed=1, drift_ui=0.5, confirm_words=256)
    moved = scenarios.wrap_ui(result["wake_ui"] - result["held_ui"])
    print(f"moved {moved:+.4f} UI against a drift of {result['drift_ui']:+.4f} UI over "
          f"{result['frozen_s'] * 1e6:.4f} us")
    assert scenarios.wrap_ui(moved - result["drift_ui"]) == pytest.approx(0.0, abs=0.01)
    assert np.sign(result["drift_ui"]) == np.sign(ppm)
    assert 1.9e-6 < result["frozen_s"] < result["idle_s"] + 150e-9


def test_sampling_phase_follows_the_transmitter(params):
    from lanemodel import link as analog
    from lanemodel.link import Link

    print("a transmitter a quarter of a UI later moves every sample a quarter of a UI earlier in its bit")
    phases = []
    for tx_start in (50e-12, 50e-12 + UI / 4, 50e-12 + UI / 2):
        model = Link(params, tx_start_s=tx_start, ref_start_s=16.7e-12, jitter=False, noise=False)
        model.set_code(0, 40, -np.inf)
        model.set_code(1, 40 + EDGE_OFFSET, -np.inf)
        model.start_clocks(0.0)
        k = model.k_start + 10
        phases.append([scenarios.sampling_phase(model, pin, k) for pin in range(4)])
        instant = model.crossing_time(analog.D0, k) + params.sample_delay_s
        expected = (instant - tx_start - params.pulse.peak_s()) / UI
        assert phases[-1][0] == pytest.approx(scenarios.wrap_ui(expected), abs=1e-9)
    phases = np.array(phases)
    print("D0, D1, E0, E1 (UI):", np.round(phases, 4).tolist())
    assert scenarios.wrap_ui(phases[1, 0] - phases[0, 0]) == pytest.approx(-0.25, abs=1e-9)
    assert abs(scenarios.wrap_ui(phases[2, 0] - phases[0, 0])) == pytest.approx(0.5, abs=1e-9)
    assert abs(scenarios.wrap_ui(phases[0, 2] - phases[0, 0])) == pytest.approx(0.5, abs=0.1)
    with pytest.raises(ModelError):
        scenarios.sampling_phase(model, 0, model.k_start - 1)


def test_phase_helpers_fold_and_average_on_the_circle():
    assert scenarios.wrap_ui(0.75) == pytest.approx(-0.25)
    assert scenarios.wrap_ui(-0.5) == pytest.approx(-0.5)
    assert scenarios.wrap_ui(0.5) == pytest.approx(-0.5)
    assert abs(scenarios.circular_mean_ui([0.49, -0.49])) == pytest.approx(0.5, abs=1e-9)
    assert scenarios.circular_mean_ui([0.1, 0.3]) == pytest.approx(0.2, abs=1e-9)
    assert scenarios.circular_mean_ui([0.3, 0.1]) == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(ModelError):
        scenarios.circular_mean_ui([])
    with pytest.raises(ModelError):
        scenarios.circular_mean_ui([0.1, np.nan])


def test_short_bias_wait_shows_in_resume(params):
    table = copy.deepcopy(params.to_dict())
    table["bias_startup_s"] = 50e-9
    result = scenarios.resume(load(table), 300.0, idle_s=2e-6, seed=1, drift_ui=0.5, confirm_words=256)
    print(f"bias start-up 50 ns against a wait of {result['bias_wait_s'] * 1e9:.0f} ns: "
          f"resume {result['resume_s'] * 1e9:.1f} ns")
    assert not result["bias_covered"]
    assert result["resume_s"] > 50e-9


def test_programmed_bias_wait_covers_start_up(params):
    table = copy.deepcopy(params.to_dict())
    table["bias_startup_s"] = 50e-9
    result = scenarios.resume(load(table), 300.0, idle_s=2e-6, seed=1, drift_ui=0.5, confirm_words=256,
                              registers={0x01: 60})
    print(f"bias wait programmed to 60 cycles: {result['bias_wait_s'] * 1e9:.0f} ns")
    assert result["bias_covered"] and result["resume_s"] > 60e-9


def independent_margin(params, code, bits, tx_start):
    """min |v| at the data instants, summed here from the pulse response."""
    from lanemodel.link import Link
    model = Link(params, ref_start_s=16.7e-12, jitter=False, noise=False)
    dp = model.code_map.tables[0, code]
    dn = model.code_map.tables[1, code]
    values = []
    for k in range(0, 2 * bits):
        for delay in (dp, dn):
            instant = 16.7e-12 + k * 125e-12 + delay + params.sample_delay_s
            n = int(np.floor((instant - tx_start - params.pulse.peak_s()) / UI + 0.5))
            if 0 <= n < bits:
                sent = np.arange(n + 20)
                a = np.array([2 * model.bit(m) - 1 for m in sent])
                values.append(params.pulse.dc_v + np.sum(a * params.pulse.at(instant - tx_start - sent * UI)))
    return float(np.min(np.abs(values))), len(values)


def test_margin_known_answer(params):
    result = scenarios.margin(params, 200, {"d0": 0, "d1": 0, "e0": 0, "e1": 0}, 200)
    expected, count = independent_margin(params, 200, 200, 50e-12)
    print(f"margin at code 200: {result['margin_v'] * 1e3:.2f} mV over {result['bits']} bits")
    assert result["bits"] == count == 200
    assert result["margin_v"] == pytest.approx(expected, abs=1e-9)
    assert np.all(np.diff(result["ck_dp_rise_s"]) == pytest.approx(125e-12))


def test_margin_scan_closes_at_the_crossings(params):
    scan = dict(scenarios.margin_scan(params, 246, [0, 0, 0, 0], offsets=(-64, -32, 0, 32, 64), bits=127))
    print("signed margin (mV) at -64, -32, 0, 32, 64 codes:", [round(scan[k] * 1e3, 1) for k in sorted(scan)])
    assert scan[0] == pytest.approx(scenarios.margin(params, 246, [0, 0, 0, 0], 127)["margin_trimmed_v"])
    assert scan[-64] < 0 and scan[64] < 0
    assert scan[0] > scan[32] > scan[64] and scan[0] > scan[-32] > scan[-64]


def test_margin_refuses_bad_bits(params):
    with pytest.raises(ValueError):
        scenarios.margin(params, 200, [0, 0, 0, 0], [-1, 3])


def test_lane_code_sits_at_the_best_margin(params):
    lane = scenarios.train_for_lane(params, 50e-12, 0, track_words=1024)
    scan = scenarios.margin_scan(params, lane["code"], lane["trims"], offsets=range(-16, 17, 4))
    best = max(entry[1] for entry in scan)
    here = dict(scan)[0]
    print(f"lane code {lane['code']}, trims {lane['trims']}, margin {here * 1e3:.1f} mV, "
          f"best within 16 codes {best * 1e3:.1f} mV")
    assert lane["errors"] == 0
    assert all(abs(value) <= 1 for value in lane["trims"].values())
    assert here > best - 3e-3


def test_word_check_counts_errors_and_realignments(params):
    from lanemodel.link import Link
    model = Link(params)
    bits = model.bits(np.arange(5, 5 + 16 * 40))
    words = [int(sum(int(b) << j for j, b in enumerate(bits[16 * w:16 * w + 16]))) for w in range(40)]
    errors, realignments = scenarios.check_words(words, model)
    assert errors.sum() == 0 and realignments == 0
    flipped = list(words)
    flipped[12] ^= 1 << 7
    errors, realignments = scenarios.check_words(flipped, model)
    assert errors.sum() == 1 and realignments == 0

    # one bit dropped from word 20 on
    late = model.bits(np.arange(5 + 16 * 20 + 1, 5 + 16 * 40 + 1))
    slipped = words[:20] + [int(sum(int(b) << j for j, b in enumerate(late[16 * w:16 * w + 16])))
                            for w in range(20)]
    errors, realignments = scenarios.check_words(slipped, model)
    print(f"one dropped bit: {realignments} realignment, {errors.sum()} errors")
    assert realignments == 1


def test_sample_slips():
    assert scenarios.sample_slips(np.arange(10, 60)) == 0
    assert scenarios.sample_slips(np.r_[np.arange(10, 30), np.arange(29, 60)]) == 1
    assert scenarios.sample_slips(np.r_[np.arange(10, 30), np.arange(31, 60)]) == 1


class StubLane:
    """History, rclk edges and divider releases of a lane, written out by hand."""

    def __init__(self, history, word_times, releases):
        self.history = history
        self.word_times = word_times
        self.releases = releases

    def first(self, name, value, after=-np.inf):
        for t, which, level in self.history:
            if which == name and level == value and t > after:
                return t
        return None


def test_freeze_and_release_follow_the_hold_by_two_rclk_edges():
    print("locked falls at 2.9 ns, rclk rises every ns from 0.5 ns: the freeze is the edge at 4.5 ns")
    edges = [0.5e-9 + n * 1e-9 for n in range(40)]
    lane = StubLane([(1.0e-9, "cal", 1), (2.9e-9, "locked", 0), (20.0e-9, "cal", 1)], edges,
                    [(10.0e-9, 12.2e-9)])
    assert scenarios.freeze_time(lane, 2.0e-9) == pytest.approx(4.5e-9)
    print("cal rises 7.8 ns after the restart at 12.2 ns, and the one before the restart is ignored")
    delay = scenarios.hold_release_delay(lane)
    assert delay == pytest.approx(7.8e-9)
    assert scenarios.release_time(lane, 30.0e-9, delay) == pytest.approx(39.5e-9)
    assert scenarios.release_time(lane, 35.0e-9, delay) is None


def test_freeze_and_release_refuse_a_missing_edge():
    edges = [0.5e-9 + n * 1e-9 for n in range(10)]
    with pytest.raises(ModelError):
        scenarios.freeze_time(StubLane([], edges, []), 0.0)
    with pytest.raises(ModelError):
        scenarios.freeze_time(StubLane([(9.2e-9, "locked", 0)], edges, []), 0.0)
    with pytest.raises(ModelError):
        scenarios.hold_release_delay(StubLane([(1e-9, "cal", 1)], edges, []))
    with pytest.raises(ModelError):
        scenarios.hold_release_delay(StubLane([(1e-9, "cal", 1)], edges, [(2e-9, 3e-9)]))


def test_cycle_at_finds_the_crossing_after_a_time(params):
    from lanemodel import link as analog
    from lanemodel.link import Link

    model = Link(params, ref_start_s=16.7e-12, jitter=False, noise=False)
    model.set_code(0, 200, -np.inf)
    model.start_clocks(0.0)
    k = model.k_start + 20
    crossing = model.crossing_time(analog.D0, k)
    print(f"cycle {k} crosses at {crossing * 1e12:.2f} ps")
    assert scenarios.cycle_at(model, crossing - 1e-15) == k
    assert scenarios.cycle_at(model, crossing) == k + 1


def test_sampling_phase_refuses_a_cycle_the_ring_no_longer_holds(params):
    from lanemodel import link as analog
    from lanemodel.link import Link

    model = Link(params, ref_start_s=16.7e-12, jitter=False, noise=False)
    model.start_clocks(0.0)
    first = model.k_start
    scenarios.sampling_phase(model, 0, first)
    for end in range(first + 1024, first + analog.RING + 1024, 1024):
        model.compute(end)
    with pytest.raises(ModelError):
        scenarios.sampling_phase(model, 0, first)
