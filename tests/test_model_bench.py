import importlib.util
import math
from pathlib import Path

import pytest

from imphase import spice

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "lanemodel_synthetic_tt.json"
RESIDUALS = Path(__file__).parent / "cases" / "slicer_residual.json"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def lock_run(bits=1_000_000, errors=0, slips=0):
    return {"bits": bits, "errors": errors, "slips": slips}


def training_run(train_s, check_errors=0, cal_fail=0, thresholds_v=(1e-3, -1e-3, 0.5e-3, 0.0)):
    return {"train_s": train_s, "locked": train_s != math.inf, "cal_fail": cal_fail, "limit_s": 20e-6,
            "thresholds_v": list(thresholds_v), "check_errors": check_errors, "ppm": 0.0, "seed": 1,
            "beyond_range": []}


def resume_run(locked_s, resume_s, bias_wait_s=11e-9):
    return {"locked_s": locked_s, "resume_s": resume_s, "bias_wait_s": bias_wait_s, "ppm": 300.0,
            "seed": 1, "idle_s": 10e-6, "limit_s": 3e-6}


def test_figures_sum_the_lock_runs_and_take_the_worst():
    locks = [lock_run(2_000_000, 1, 0), lock_run(2_000_000, 2, 3)]
    trainings = [training_run(0.7e-6), training_run(2.5e-6, 16), training_run(0.9e-6)]
    resumes = [resume_run(90e-9, 20e-9), resume_run(60e-9, 140e-9), resume_run(97e-9, 23e-9)]
    values = bench.figures(locks, trainings, resumes, 1.9e-9)
    print(values)
    assert values["bits"] == 4_000_000 and values["errors"] == 3 and values["slips"] == 3
    assert values["train_us"] == pytest.approx(2.5)
    assert values["train_errors"] == 16
    assert values["resume_ns"] == pytest.approx(140.0)
    assert values["resume_error_free_ns"] == pytest.approx(140.0)
    assert values["resume_lock_ns"] == pytest.approx(97.0)
    assert values["bias_startup_ns"] == pytest.approx(1.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_either_order(order):
    trainings = [training_run(0.7e-6), training_run(3.1e-6)][::order]
    resumes = [resume_run(250e-9, 30e-9), resume_run(80e-9, 40e-9)][::order]
    values = bench.figures([lock_run()], trainings, resumes, 2e-9)
    assert values["train_us"] == pytest.approx(3.1)
    assert values["resume_ns"] == pytest.approx(250.0)
    assert values["resume_error_free_ns"] == pytest.approx(40.0)
    assert bench.worst(trainings, lambda run: run["train_s"])["train_s"] == 3.1e-6


def test_resume_is_the_later_of_lock_and_error_free():
    assert bench.resume_time(resume_run(97e-9, 23e-9)) == pytest.approx(97e-9)
    assert bench.resume_time(resume_run(40e-9, 180e-9)) == pytest.approx(180e-9)


def test_unfinished_runs_count_as_their_whole_run():
    print("a resume without lock counts as 3 us, a training without lock as 20 us")
    values = bench.figures([lock_run()], [training_run(1e-6)], [resume_run(None, 30e-9)], 2e-9)
    assert values["resume_ns"] == pytest.approx(3000.0) and values["resume_failures"] == 1
    assert values["resume_lock_ns"] == pytest.approx(3000.0) and bench.complete(values)
    values = bench.figures([lock_run()], [training_run(math.inf)], [resume_run(90e-9, 30e-9)], 2e-9)
    assert values["train_us"] == pytest.approx(20.0) and values["train_failures"] == 1
    assert values["resume_failures"] == 0 and bench.complete(values)


@pytest.mark.parametrize("order", [1, -1])
def test_failed_calibration_fails_the_training(order):
    print("cal_fail after a lock at 0.8 us counts as the whole 20 us run")
    trainings = [training_run(0.7e-6), training_run(0.8e-6, cal_fail=1)][::order]
    values = bench.figures([lock_run()], trainings, [resume_run(90e-9, 30e-9)], 2e-9)
    assert values["train_us"] == pytest.approx(20.0)
    assert values["train_failures"] == 1
    assert bench.worst(trainings, bench.training_time)["cal_fail"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_calibration_residual_is_the_largest_threshold_left(order):
    trainings = [training_run(0.7e-6, thresholds_v=(2e-3, -9.5e-3, 1e-3, 0.0)),
                 training_run(0.8e-6, thresholds_v=(7e-3, 3e-3, -1e-3, 8e-3))][::order]
    values = bench.figures([lock_run()], trainings, [resume_run(90e-9, 30e-9)], 2e-9)
    print(f"cal_residual_mv = {values['cal_residual_mv']:.2f}")
    assert values["cal_residual_mv"] == pytest.approx(9.5)
    assert bench.worst(trainings, bench.calibration_residual)["thresholds_v"][1] == -9.5e-3


def test_lock_run_without_lock_counts_no_bits(monkeypatch):
    def never(*args, **kwargs):
        raise bench.ModelError("no lock within 20 us at +300 ppm, seed 1")

    monkeypatch.setattr(bench.scenarios, "lock", never)
    runs = bench.lock_runs(None, 2_000_000, 12e-3)
    values = bench.figures(runs, [training_run(1e-6)], [resume_run(90e-9, 30e-9)], 2e-9)
    assert values["bits"] == 0 and len(runs) == 8


def test_lock_runs_take_either_sign_of_spacing_and_duty_error_at_each_offset(monkeypatch):
    print("lock runs at +300 and -300 ppm, edge clocks 4 ps late and early, complement clocks 2 ps late and early")
    asked = []

    def recorded(params, ppm, bits, residual_v, seed, spacing_s, duty_s):
        asked.append((ppm, round(spacing_s * 1e12, 9), round(duty_s * 1e12, 9), residual_v))
        return {"bits": bits, "errors": 0, "slips": 0, "lost_lock": 0, "residual_v": residual_v,
                "signs": (1, 1, 1, 1), "data_margin_v": 0.1, "cpu_s": 1.0, "ppm": ppm, "spacing_s": spacing_s,
                "duty_s": duty_s, "cal_fail": 0}

    monkeypatch.setattr(bench.scenarios, "lock", recorded)
    runs = bench.lock_runs(None, 500_000, 7.5e-3)
    assert asked == [(ppm, spacing, duty, 7.5e-3) for ppm in (300.0, -300.0) for spacing in (4.0, -4.0)
                     for duty in (3.7, -3.7)]
    values = bench.figures(runs, [training_run(1e-6)], [resume_run(90e-9, 30e-9)], 2e-9)
    assert values["bits"] == 4_000_000


def test_lock_run_with_failed_calibration_counts_no_bits(monkeypatch, capsys):
    print("a lock run whose calibration set cal_fail counts no bits, so row lock_bits fails")

    def failed(params, ppm, bits, residual_v, seed, spacing_s, duty_s):
        return {"bits": bits, "errors": 0, "slips": 0, "lost_lock": 0, "residual_v": residual_v,
                "signs": (1, 1, 1, 1), "data_margin_v": 0.1, "cpu_s": 1.0, "ppm": ppm, "spacing_s": spacing_s,
                "duty_s": duty_s, "cal_fail": 1 if ppm < 0 else 0}

    monkeypatch.setattr(bench.scenarios, "lock", failed)
    runs = bench.lock_runs(None, 2_000_000, 12e-3)
    values = bench.figures(runs, [training_run(1e-6)], [resume_run(90e-9, 30e-9)], 2e-9)
    assert values["bits"] == 4 * 2_000_000
    assert sum(run.get("failed") == "cal_fail" for run in runs) == 4
    assert "cal_fail set by the calibration, 0 bits counted" in capsys.readouterr().out


def test_drawn_offsets_beyond_the_range_are_named(capsys):
    print("seeds 1 to 3 on the synthetic set: seed 2's d0 at +79.1 mV lies beyond 55.8 mV")
    beyond = bench.drawn_offsets(bench.load(CASE), range(1, 4))
    output = capsys.readouterr().out
    assert beyond == [2]
    assert "trim range of the model at tt: -55.80 to +55.80 mV" in output
    assert "seed 2: offsets before trim d0 +79.10" in output and "beyond the trim range on d0" in output
    assert "seed 1: offsets before trim d0 +42.54" in output


def with_entries(path, **entries):
    table = bench.load(path).to_dict()
    for name, scale in entries.items():
        table[name] *= scale
    return bench.load(table)


@pytest.mark.parametrize("order", [1, -1])
def test_typical_set_difference_names_the_largest(capsys, order):
    print("noise 1 % and bias start-up 2 % off the case set, then the other way round")
    noise, startup = (1.01, 1.02)[::order]
    measured = with_entries(CASE, noise_rms_v=noise, bias_startup_s=startup)
    name, percent = bench.typical_set_difference(measured, CASE)
    assert name == ("bias_startup_s" if order == 1 else "noise_rms_v")
    assert percent == pytest.approx(100 * 0.02 / 1.02)
    assert bench.typical_set_difference(bench.load(CASE), CASE)[1] == 0.0
    assert "largest relative differences" in capsys.readouterr().out


def test_typical_set_difference_refuses_a_missing_set(tmp_path):
    with pytest.raises(bench.ParameterError):
        bench.typical_set_difference(bench.load(CASE), tmp_path / "tt.json")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_typical_set_figure_at_tt_alone(monkeypatch, capsys, tmp_path, corner):
    print("the bench's own parameters, noise 1 % above the committed tt set, printed at tt alone")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    measured = with_entries(bench.TYPICAL_SET, noise_rms_v=1.01).to_dict()
    monkeypatch.setattr(bench.parameters, "measure", lambda *args, **kwargs: dict(measured))
    monkeypatch.setattr(bench, "lock_runs", lambda *args: [lock_run()])
    monkeypatch.setattr(bench, "drawn_offsets", lambda *args: [])
    monkeypatch.setattr(bench, "training_runs", lambda *args: [training_run(1e-6)])
    monkeypatch.setattr(bench, "resume_runs", lambda *args: [resume_run(90e-9, 30e-9)])
    monkeypatch.setattr(bench, "quiet_residual", lambda *args: 1e-3)
    status = bench.main(["--corner", corner, "--out", str(tmp_path), "--residuals", str(RESIDUALS)])
    output = capsys.readouterr().out
    found = spice.measures(output)
    assert status == 0
    if corner == "tt":
        assert found["tt_set_difference_pct"] == pytest.approx(100 * 0.01 / 1.01, rel=1e-4)
        assert "% in noise_rms_v" in output
    else:
        assert "tt_set_difference_pct" not in found


def test_short_bias_wait_shows():
    covered = bench.figures([lock_run()], [training_run(1e-6)], [resume_run(90e-9, 30e-9, 11e-9)], 1.9e-9)
    short = bench.figures([lock_run()], [training_run(1e-6)],
                          [resume_run(90e-9, 30e-9, 11e-9), resume_run(90e-9, 30e-9, 1e-9)], 1.9e-9)
    assert covered["bias_covered"] == 1 and covered["bias_wait_ns"] == pytest.approx(11.0)
    assert short["bias_covered"] == 0 and short["bias_wait_ns"] == pytest.approx(1.0)


def test_figures_refuse_garbled_runs():
    good = ([lock_run()], [training_run(1e-6)], [resume_run(90e-9, 30e-9)])
    with pytest.raises(ValueError):
        bench.figures([], good[1], good[2], 2e-9)
    with pytest.raises(ValueError):
        bench.figures(good[0], good[1], [], 2e-9)
    with pytest.raises(KeyError):
        bench.figures([{"bits": 16, "errors": 0}], good[1], good[2], 2e-9)
    with pytest.raises(ValueError):
        bench.figures([lock_run(errors=math.nan)], good[1], good[2], 2e-9)
    with pytest.raises(ValueError):
        bench.figures(good[0], [training_run("0.7")], good[2], 2e-9)
    with pytest.raises(ValueError):
        bench.figures(*good, math.nan)
    with pytest.raises(ValueError):
        bench.figures(good[0], [training_run(1e-6, thresholds_v=(0.0, 0.0, 0.0))], good[2], 2e-9)
    with pytest.raises(ValueError):
        bench.figures(good[0], [training_run(1e-6, thresholds_v=(0.0, math.nan, 0.0, 0.0))], good[2], 2e-9)
    with pytest.raises(KeyError):
        bench.figures(good[0], [{"train_s": 1e-6, "locked": True, "limit_s": 20e-6}], good[2], 2e-9)


def test_printed_figures_read_back():
    assert bench.formatted("bits", 4_000_000) == "bits = 4000000"
    assert spice.measures(bench.formatted("resume_ns", 97.04321))["resume_ns"] == pytest.approx(97.0432)
    assert bench.formatted("train_us", math.inf) == "train_us = inf"
    assert "train_us" not in spice.measures(bench.formatted("train_us", math.inf))


def test_parameter_file_is_refused_in_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    with pytest.raises(SystemExit):
        bench.main(["--params", str(CASE), "--out", str(tmp_path)])


def test_failed_parameter_run_fails_the_bench(monkeypatch, tmp_path):
    def failing(*args, **kwargs):
        raise spice.SpiceError("clock: ngspice exited 1")

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(bench.parameters, "measure", failing)
    with pytest.raises(spice.SpiceError):
        bench.main(["--out", str(tmp_path), "--residuals", str(RESIDUALS)])


def test_short_run_on_the_synthetic_set(capsys, tmp_path):
    print("model bench on the synthetic set, 12,800 bits and one seed")
    status = bench.main(["--params", str(CASE), "--out", str(tmp_path), "--bits", "1600", "--seeds", "1",
                         "--residuals", str(RESIDUALS)])
    output = capsys.readouterr().out
    found = spice.measures(output)
    print({name: found[name] for name in ("bits", "errors", "slips", "train_us", "resume_ns")})
    assert status == 0
    assert found["bits"] == 12800 and found["errors"] == 0 and found["slips"] == 0
    assert 0 < found["train_us"] < 5
    assert found["resume_lock_ns"] <= found["resume_ns"] < 300
    assert found["resume_error_free_ns"] <= found["resume_ns"]
    assert found["bias_startup_ns"] == pytest.approx(1.9)
    assert found["train_failures"] == 0 and 0 < found["cal_residual_mv"] < 12
    assert "slicer residual 7.5 mV at tt from" in output and "residual 7.5 mV with signs" in output
    assert "nothing in it is measured" in output
    assert "tx_jitter_rms_s 0.3 ps" in output and "duty_error_s 3.7 ps" in output
    assert "spacing_error_s 4 ps" in output and "spacing +4 ps" in output and "spacing -4 ps" in output
    assert "duty +3.7 ps" in output and "duty -3.7 ps" in output
    assert found["seeds_beyond_range"] == 0 and "seed 1: offsets before trim" in output
    print("the synthetic set samples its trim on another grid of codes than the committed tt set")
    assert "no comparison with lanemodel/corners/tt.json" in output and "tt_set_difference_pct" not in found
    assert (tmp_path / "results.json").is_file()


def test_bias_start_up_prints_as_the_parameter_runs_do():
    assert bench.formatted("bias_startup_ns", 1.86159) == "bias_startup_ns = 1.862"


@pytest.mark.parametrize("corner, table", [("tt", "none.json"), ("ss", None)])
def test_missing_residual_fails_before_any_run(monkeypatch, capsys, tmp_path, corner, table):
    print("no residual table, or none for the corner: the bench stops with no figure")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    measured = []
    monkeypatch.setattr(bench.parameters, "measure", lambda *args, **kwargs: measured.append(1))
    only_tt = tmp_path / "only_tt.json"
    only_tt.write_text('{"source": "test", "tt": {"residual_mv": 5.0, "seeds": 20}}')
    path = tmp_path / table if table else only_tt
    status = bench.main(["--corner", corner, "--out", str(tmp_path / "run"), "--residuals", str(path)])
    output = capsys.readouterr().out
    assert status != 0 and not measured
    assert "no slicer residual" in output and "errors =" not in output


def test_residual_file_is_refused_in_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    with pytest.raises(SystemExit):
        bench.main(["--residuals", str(RESIDUALS), "--out", str(tmp_path)])


def test_resume_runs_cover_the_crossings_and_seeded_phases(monkeypatch, capsys):
    print("each idle and offset: seed 1 aimed at 0.45, 0.5 and 0.55 UI, then every seed at its own phase")
    asked = []

    def fake(params, ppm, idle, seed, drift_ui=None):
        asked.append((idle, ppm, seed, drift_ui))
        if seed == 2 and ppm < 0 and idle > 50e-6:
            raise bench.ModelError("no cold lock")
        return {"ppm": ppm, "idle_s": idle, "seed": seed, "aimed_ui": drift_ui, "frozen_s": idle,
                "drift_ui": 0.5, "wake_ui": 0.5, "crossing_ui": 0.0, "locked_s": 96e-9,
                "resume_s": 30e-9, "limit_s": 3e-6, "bias_wait_s": 11e-9, "cal_fail": 0, "cpu_s": 0.5}

    monkeypatch.setattr(bench.scenarios, "resume", fake)
    runs = bench.resume_runs(None, 2)
    output = capsys.readouterr().out
    assert len(runs) == len(asked) == 2 * 2 * (3 + 2)
    for idle in bench.IDLES:
        for ppm in (300.0, -300.0):
            mine = [(seed, aim) for i, p, seed, aim in asked if i == idle and p == ppm]
            assert mine == [(1, 0.45), (1, 0.5), (1, 0.55), (1, None), (2, None)]
    assert "0.000 UI from the crossings" in output and "no cold lock" in output
    values = bench.figures([lock_run()], [training_run(1e-6)], runs, 2e-9)
    print("the run that never trained counts as the whole resume limit")
    assert values["resume_ns"] == pytest.approx(3000.0) and values["resume_failures"] == 1
