#!/usr/bin/env python3
"""Model bench: the logic trained, locked and resumed on the lane model of one corner."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imphase import lane, parameters  # noqa: E402
from lanemodel import logic, scenarios  # noqa: E402
from lanemodel.loop import ModelError  # noqa: E402
from lanemodel.params import (ASSUMPTIONS, RESIDUAL_TABLE, SLICERS, ParameterError,  # noqa: E402
                              assumption, load, relative_differences, slicer_residual)

LOCK_PPMS = (300.0, -300.0)
LOCK_SPACING_SIGNS = (1, -1)
LOCK_DUTY_SIGNS = (1, -1)
LOCK_BITS = 2_000_000
TRAINING_PPMS = (0.0, 300.0, -300.0)
RESUME_PPMS = (300.0, -300.0)
IDLES = (10e-6, 100e-6)

# data samples at wake, in UI from the lock point: on the crossings and either side of them
RESUME_AIMS = (0.45, 0.5, 0.55)
SEEDS = 4

# committed typical set, on which the logic bench runs
TYPICAL_SET = lane.ROOT / "lanemodel" / "corners" / "tt.json"

# Calibration ends within about 0.5 us, so a run with the far end silent
# that does not lock is stopped at 5 us.
QUIET_LIMIT_S = 5e-6


def log(text):
    print(text, flush=True)


def assumptions_text(params, residual_v, residual_source=RESIDUAL_TABLE, residual_origin=""):
    """The stated assumptions under which every figure of this bench is an estimate."""
    lines = ["every figure below is a model estimate under these assumptions:"]
    for name, (value, source) in ASSUMPTIONS.items():
        if name == "residual_v":
            continue
        shown = f"{value * 1e12:g} ps" if name.endswith("_s") else f"{value * 1e3:g} mV"
        lines.append(f"  {name} {shown}: {source}")
    lines.append(f"  noise {params.noise_rms_v * 1e3:.4g} mV rms at the slicer input, from the parameter runs")
    lines.append(f"  slicer residual {residual_v * 1e3:g} mV at {params.corner} from {residual_source} "
                 f"({residual_origin}), in the harmful direction in the lock runs")
    lines.append(f"  data-to-edge spacing error of +{assumption('spacing_error_s') * 1e12:g} ps and "
                 f"-{assumption('spacing_error_s') * 1e12:g} ps on both edge clocks, and duty error of "
                 f"+{assumption('duty_error_s') * 1e12:g} ps and -{assumption('duty_error_s') * 1e12:g} ps on "
                 "both complement clocks (D1, E1), one lock run for each pair of signs at each frequency offset")
    lines.append(f"  frequency offset {', '.join(f'{ppm:+g}' for ppm in LOCK_PPMS)} ppm as a phase ramp "
                 "of the transmitter's bit boundaries")
    lines.append("  a random divider start within one reference period at every start")
    lines.append(f"  the far end sends PRBS7 through calibration, and the CTLE's open calibration switches "
                 f"pass it to the slicers (pulse_cal, at most {params.pulse_cal.largest_v() * 1e3:.3g} mV)")
    return "\n".join(lines)


# runs
def lock_runs(params, bits, residual_v):
    """Lock at each frequency offset with the spacing and duty errors of either sign, bits each."""
    runs = []
    for ppm in LOCK_PPMS:
        for sign in LOCK_SPACING_SIGNS:
            for duty_sign in LOCK_DUTY_SIGNS:
                spacing = sign * assumption("spacing_error_s")
                duty = duty_sign * assumption("duty_error_s")
                runs.append(lock_run(params, ppm, bits, residual_v, spacing, duty))
    return runs


def lock_run(params, ppm, bits, residual_v, spacing, duty):
    name = f"lock {ppm:+g} ppm, spacing {spacing * 1e12:+g} ps, duty {duty * 1e12:+g} ps"

    # A failed run counts no bits, so that row lock_bits fails with a number.
    def failed(reason, said):
        log(f"{name}: {said}, 0 bits counted")
        return {"ppm": ppm, "spacing_s": spacing, "duty_s": duty, "seed": 1, "bits": 0, "errors": 0,
                "slips": 0, "failed": reason}

    try:
        result = scenarios.lock(params, ppm, bits, residual_v=residual_v, seed=1, spacing_s=spacing, duty_s=duty)
    except ModelError as error:
        return failed(str(error), error)
    if result["cal_fail"]:
        # the residual hook would stand in for trims that could not cancel the offsets
        return failed("cal_fail", "cal_fail set by the calibration")
    log(f"{name}: {result['bits']} bits, {result['errors']} errors, {result['slips']} slips, "
        f"{result['lost_lock']} losses of lock, residual {result['residual_v'] * 1e3:g} mV with signs "
        f"{result['signs']}, smallest data margin {result['data_margin_v'] * 1e3:.1f} mV, "
        f"{result['cpu_s']:.1f} CPU s")
    return result


def drawn_offsets(params, seeds):
    """Log each seed's offsets before trim against the trim range; the seeds with one beyond it."""
    low, high = params.trim.range_v
    log(f"trim range of the model at {params.corner}: {low * 1e3:+.2f} to {high * 1e3:+.2f} mV "
        "(trip points at codes -31 and +31)")
    beyond = []
    for seed in seeds:
        offsets = scenarios.before_trim_offsets(seed)
        outside = scenarios.beyond_range(params, offsets)
        drawn = ", ".join(f"{name} {value * 1e3:+.2f}" for name, value in zip(SLICERS, offsets))
        if outside:
            beyond.append(seed)
            log(f"seed {seed}: offsets before trim {drawn} mV, beyond the trim range on {', '.join(outside)}, "
                "so its calibration must report cal_fail")
        else:
            log(f"seed {seed}: offsets before trim {drawn} mV, within the trim range")
    return beyond


def training_runs(params, seeds):
    runs = []
    for ppm in TRAINING_PPMS:
        for seed in range(1, seeds + 1):
            result = scenarios.cold_training(params, ppm, seed)
            model = result.pop("lane")
            if model.releases:
                released, first = model.releases[0]
                start = f"first ck2g_d {(first - released) * 1e9:.3f} ns after div_rst fell"
            else:
                start = "dividers never started"
            runs.append(result)
            if result["locked"]:
                outcome = f"locked after {result['train_s'] * 1e6:.3f} us"
            else:
                outcome = f"no lock within {result['limit_s'] * 1e6:g} us"
            if result["cal_fail"]:
                outcome += ", cal_fail set"
            if result["beyond_range"]:
                outcome += f", offset beyond the trim range on {', '.join(result['beyond_range'])}"
            left = ", ".join(f"{name} {value * 1e3:+.2f}" for name, value in zip(SLICERS, result["thresholds_v"]))
            log(f"cold training {ppm:+g} ppm seed {seed}: {outcome}, "
                f"{result.get('check_errors', '-')} errors in {result.get('check_bits', 0)} bits after lock, "
                f"trims {result['trims']}, thresholds after trim {left} mV, {start}, {result['cpu_s']:.1f} CPU s")
    return runs


def quiet_residual(params, seeds):
    """Largest |threshold| after trim with the far end silent through calibration, for comparison."""
    quiet = scenarios.without_leak(params)
    largest = 0.0
    for ppm in TRAINING_PPMS:
        for seed in range(1, seeds + 1):
            result = scenarios.cold_training(quiet, ppm, seed, check_words_count=64, limit_s=QUIET_LIMIT_S)
            result.pop("lane")
            largest = max(largest, calibration_residual(result))
    return largest


def resume_runs(params, seeds):
    """Resumes after each idle and offset, aimed at and around the crossings, then at seeded phases.

    The aimed runs take seed 1, and each seed from 1 on takes a wake phase
    drawn from it.
    """
    runs = []
    cpu = scenarios.cpu_seconds()
    for idle in IDLES:
        for ppm in RESUME_PPMS:
            cases = [(1, aim) for aim in RESUME_AIMS] + [(seed, None) for seed in range(1, seeds + 1)]
            for seed, aim in cases:
                runs.append(resume_run(params, ppm, idle, seed, aim))
    log(f"{len(runs)} resumes, {scenarios.cpu_seconds() - cpu:.1f} CPU s")
    return runs


def resume_run(params, ppm, idle, seed, aim):
    name = f"resume after {idle * 1e6:g} us at {ppm:+g} ppm seed {seed}, " + (
        f"aimed at {aim:g} UI" if aim is not None else "seeded wake phase")
    try:
        result = scenarios.resume(params, ppm, idle, seed, drift_ui=aim)
    except ModelError as error:
        # a lane that never trained, or a wake that could not be measured, counts as the whole run
        log(f"{name}: {error}")
        return {"ppm": ppm, "idle_s": idle, "seed": seed, "aimed_ui": aim, "locked_s": None,
                "resume_s": math.inf, "limit_s": scenarios.RESUME_LIMIT_S, "bias_wait_s": None,
                "failed": str(error)}
    if result["cal_fail"]:
        log(f"{name}: cal_fail set by the cold training before the idle")
    locked = result["locked_s"]
    log(f"{name}: idle {result['idle_s'] * 1e6:.4f} us, loop frozen {result['frozen_s'] * 1e6:.4f} us "
        f"(drift {result['drift_ui']:+.3f} UI), data samples at release {result['wake_ui']:+.3f} UI from the "
        f"lock point and {result['crossing_ui']:.3f} UI from the crossings; locked "
        + (f"{locked * 1e9:.1f} ns" if locked is not None else "never")
        + f", error-free from {result['resume_s'] * 1e9:.1f} ns, bias wait {result['bias_wait_s'] * 1e9:.1f} ns, "
        f"{result['cpu_s']:.1f} CPU s")
    return result


def typical_set_difference(params, path=TYPICAL_SET):
    """Largest relative difference of this run's parameters from the committed typical set, in %, and its name."""
    differences = relative_differences(params, load(Path(path)))
    ranked = sorted(differences.items(), key=lambda item: item[1], reverse=True)
    log(f"parameters of this run against {path.name}, largest relative differences: "
        + ", ".join(f"{name} {value * 100:.3g} %" for name, value in ranked[:5]))
    name, value = ranked[0]
    return name, value * 100


# figures
def _checked(value, what):
    if value is None:
        return math.inf
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ValueError(f"{what} is {value!r}, not a number")
    return float(value)


def _number(run, key):
    return _checked(run[key], f"{key} of a run")


def failed_training(run):
    """A training fails when it never locks or its calibration reports cal_fail."""
    return not run["locked"] or bool(run["cal_fail"])


def training_time(run):
    """lane_en rising to locked, or the whole run for a failed training."""
    return _number(run, "limit_s") if failed_training(run) else _number(run, "train_s")


def resume_time(run):
    """idle_req falling to the later of locked rising and the first word of the error-free run.

    A resume that does not finish within its run counts as the whole run.
    """
    return min(max(_number(run, "locked_s"), _number(run, "resume_s")), _number(run, "limit_s"))


def calibration_residual(run):
    """Largest |threshold| that the trims leave on the four slicers of a training."""
    values = run["thresholds_v"]
    if len(values) != 4:
        raise ValueError(f"{len(values)} slicer thresholds, not 4")
    return max(abs(_checked(value, "a slicer threshold")) for value in values)


def figures(locks, trainings, resumes, bias_startup_s):
    """Figures of the bench from its runs; the worst run of each kind, sums for the lock runs.

    Every run that fails gives a finite figure that fails its row: a failed
    training or resume counts as its whole run, a lock run without lock as no
    bits.
    """
    for name, runs in (("lock", locks), ("training", trainings), ("resume", resumes)):
        if not runs:
            raise ValueError(f"no {name} runs")
    if not math.isfinite(bias_startup_s) or bias_startup_s < 0:
        raise ValueError(f"bias start-up of {bias_startup_s!r} s")
    values = {
        "bits": sum(int(_number(run, "bits")) for run in locks),
        "errors": sum(int(_number(run, "errors")) for run in locks),
        "slips": sum(int(_number(run, "slips")) for run in locks),
        "train_us": max(training_time(run) for run in trainings) * 1e6,
        "train_failures": sum(failed_training(run) for run in trainings),
        "train_errors": sum(int(_number(run, "check_errors")) if "check_errors" in run else 0
                            for run in trainings),
        "cal_residual_mv": max(calibration_residual(run) for run in trainings) * 1e3,
        "resume_ns": max(resume_time(run) for run in resumes) * 1e9,
        "resume_failures": sum(resume_time(run) >= _number(run, "limit_s") for run in resumes),
        "resume_error_free_ns": min(max(_number(run, "resume_s") for run in resumes),
                                    max(_number(run, "limit_s") for run in resumes)) * 1e9,
        "resume_lock_ns": min(max(_number(run, "locked_s") for run in resumes),
                              max(_number(run, "limit_s") for run in resumes)) * 1e9,
        "bias_startup_ns": bias_startup_s * 1e9,
    }

    # the bias wait of the resumes that woke
    waits = [_number(run, "bias_wait_s") for run in resumes if run["bias_wait_s"] is not None]
    if waits:
        values["bias_wait_ns"] = min(waits) * 1e9
        values["bias_covered"] = int(min(waits) >= bias_startup_s)
    return values


def complete(values):
    """True when every figure is a finite number."""
    return all(math.isfinite(value) for value in values.values())


def worst(runs, key):
    return max(runs, key=key)


def formatted(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    if not math.isfinite(value):
        return f"{name} = {value}"

    # The parameter runs print the bias start-up too, so it is printed with
    # their digits and the two lines give one value.
    if name == "bias_startup_ns":
        return f"{name} = {value:.3f}"
    return f"{name} = {value:.6g}"


# parameters of the corner
def corner_parameters(args, folder):
    """Parameters measured on transistors at the corner, or read from --params outside signoff."""
    header_file, netlist_file = lane.signoff_files()
    if args.params:
        if header_file:
            raise SystemExit("a signoff run measures its own parameters, so --params is refused")
        log(f"parameters read from {args.params}, not measured in this run")
        return load(Path(args.params)).to_dict()
    return parameters.measure(folder / "params", header_file=header_file, netlist_file=netlist_file,
                              corner=args.corner, jobs=args.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="run folder")
    parser.add_argument("--params", help="parameter file to use in place of the transistor runs (outside signoff)")
    parser.add_argument("--bits", type=int, default=LOCK_BITS,
                        help="bits after lock at each offset and each pair of signs of spacing and duty error")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds of each training and resume case")
    parser.add_argument("--jobs", type=int, default=2, help="parameter runs side by side")
    parser.add_argument("--residuals", help="slicer residual table to use in place of "
                                            f"{RESIDUAL_TABLE.relative_to(lane.ROOT)} (outside signoff)")
    args = parser.parse_args(argv)
    if args.bits < 16 or args.seeds < 1 or args.jobs < 1:
        parser.error("--bits must be at least 16, --seeds and --jobs at least 1")
    if args.residuals and lane.signoff_files()[0]:
        parser.error("a signoff run takes the committed residual table, so --residuals is refused")
    if args.params and lane.signoff_files()[0]:
        raise SystemExit("a signoff run measures its own parameters, so --params is refused")

    start = lane.cpu_seconds()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or lane.ROOT / "build" / "run" / "model" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    log(f"model bench at {args.corner} in {folder}")

    # worst measured slicer residual of this corner, before the parameter runs
    residual_table = Path(args.residuals or RESIDUAL_TABLE).resolve()
    residual_source = (residual_table.relative_to(lane.ROOT) if residual_table.is_relative_to(lane.ROOT)
                       else residual_table)
    try:
        residual_v, residual_origin = slicer_residual(args.corner, residual_table)
    except ParameterError as error:
        log(f"no slicer residual for the lock runs: {error}")
        return 1

    # parameters of this corner
    table = corner_parameters(args, folder)
    table["source"] = f"imphase/parameters.py at {args.corner}" if not args.params else str(args.params)
    params = load(table)
    (folder / f"parameters-{args.corner}.json").write_text(json.dumps(params.to_dict(), indent=1) + "\n")
    model_start = lane.cpu_seconds()
    log(assumptions_text(params, residual_v, residual_source, residual_origin))
    if params.trim.swapped:
        log("the trip point falls as the trim code rises, so calibration drives each offset the wrong way")

    # the committed typical set against this run's own measurement
    typical = None
    if args.corner == "tt":
        try:
            typical = typical_set_difference(params)
        except ParameterError as error:
            log(f"no comparison with {TYPICAL_SET.relative_to(lane.ROOT)}: {error}")
        else:
            log(f"largest difference from {TYPICAL_SET.relative_to(lane.ROOT)}: {typical[1]:.4g} % in {typical[0]}")

    # logic library, rebuilt here if a source is newer
    log(f"logic: {logic.build()}")

    # lock, training and resume
    locks = lock_runs(params, args.bits, residual_v)
    margins = [run for run in locks if "data_margin_v" in run]
    if margins:
        closest = min(margins, key=lambda run: run["data_margin_v"])
        log(f"smallest data margin in the lock runs: {closest['data_margin_v'] * 1e3:.1f} mV at "
            f"{closest['ppm']:+g} ppm, spacing {closest['spacing_s'] * 1e12:+g} ps, "
            f"duty {closest['duty_s'] * 1e12:+g} ps")
    beyond = drawn_offsets(params, range(1, args.seeds + 1))
    trainings = training_runs(params, args.seeds)
    resumes = resume_runs(params, args.seeds)
    values = figures(locks, trainings, resumes, params.bias_startup_s)
    values["cal_residual_quiet_mv"] = quiet_residual(params, args.seeds) * 1e3
    values["seeds_beyond_range"] = len(beyond)
    if typical is not None:
        values["tt_set_difference_pct"] = typical[1]

    for run in trainings:
        if run["beyond_range"] and not run["cal_fail"]:
            log(f"cold training {run['ppm']:+g} ppm seed {run['seed']}: an offset lies beyond the trim range "
                "and cal_fail stayed low")
    if beyond:
        failed = sorted({run["seed"] for run in trainings if run["cal_fail"]})
        log(f"seeds {beyond} drew an offset beyond the trim range, and cal_fail was set in the trainings of "
            f"seeds {failed}")

    slowest = worst(trainings, training_time)
    log(f"slowest cold training: {slowest['ppm']:+g} ppm seed {slowest['seed']}")
    if values["train_failures"]:
        log(f"{values['train_failures']} cold trainings failed (no lock or cal_fail), each counted as "
            f"its whole run of {scenarios.TRAINING_LIMIT_S * 1e6:g} us")
    widest = worst(trainings, calibration_residual)
    log(f"largest threshold after trim: {values['cal_residual_mv']:.2f} mV at {widest['ppm']:+g} ppm "
        f"seed {widest['seed']} with the far end sending PRBS7 through calibration, "
        f"{values['cal_residual_quiet_mv']:.2f} mV with it silent")
    latest = worst(resumes, resume_time)
    aimed = f", aimed at {latest['aimed_ui']:g} UI" if latest.get("aimed_ui") is not None else ""
    log(f"slowest resume: {resume_time(latest) * 1e9:.1f} ns, {latest['idle_s'] * 1e6:.4f} us idle at "
        f"{latest['ppm']:+g} ppm seed {latest['seed']}{aimed}")
    if values["resume_failures"]:
        log(f"{values['resume_failures']} resumes did not finish, each counted as its whole run of "
            f"{scenarios.RESUME_LIMIT_S * 1e9:g} ns")
    if "bias_covered" in values and not values["bias_covered"]:
        log(f"the logic's bias wait of {values['bias_wait_ns']:.1f} ns is shorter than the measured "
            f"start-up of {values['bias_startup_ns']:.2f} ns; the resume times include the difference")

    (folder / "results.json").write_text(json.dumps(
        {"corner": args.corner, "figures": values, "lock": locks, "cold_training": trainings,
         "resume": resumes}, indent=1, default=str) + "\n")
    end = lane.cpu_seconds()
    values["model_cpu_s"] = end - model_start
    values["cpu_s"] = end - start
    for name, value in values.items():
        print(formatted(name, value))
    sys.stdout.flush()

    if not complete(values):
        log("a figure is not a finite number")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
