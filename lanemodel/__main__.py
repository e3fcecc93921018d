"""Model runs of one corner: lane codes, cold training, lock and resume."""

import argparse
import json
import math
import sys
from pathlib import Path

from lanemodel import plots, scenarios
from lanemodel.clock import CodeMap
from lanemodel.params import assumption, load

PPMS = (300.0, -300.0)
IDLES = (10e-6, 100e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit-by-bit model of the lane, closed around the RTL")
    parser.add_argument("params", help="model parameters of one corner (JSON)")
    parser.add_argument("--run", default="build/run/model", help="folder for the results")
    parser.add_argument("--bits", type=int, default=2_000_000,
                        help="bits after lock at each offset and each pair of signs of spacing and duty error")
    parser.add_argument("--seeds", type=int, default=3, help="seeds of cold training and resume")
    parser.add_argument("--plots", help="folder for the training trace and margin scan")
    parser.add_argument("--register", action="append", default=[], metavar="ADDRESS=VALUE",
                        help="register written after reset, before lane_en (for example 0x01=20)")
    args = parser.parse_args(argv)
    if args.bits < 16 or args.seeds < 1:
        parser.error("--bits must be at least 16 and --seeds at least 1")
    registers = {}
    for item in args.register:
        try:
            address, value = (int(part, 0) for part in item.split("="))
        except ValueError:
            parser.error(f"--register {item!r} is not ADDRESS=VALUE")
        registers[address] = value

    start = scenarios.cpu_seconds()
    params = load(Path(args.params))
    run = Path(args.run)
    run.mkdir(parents=True, exist_ok=True)
    name = f"{params.corner} {Path(args.params).stem}"
    print(f"model of {name}" + (f" ({params.source})" if params.source else ""), flush=True)
    print(f"assumed: jitter TX {assumption('tx_jitter_rms_s') * 1e12:g}, reference "
          f"{assumption('reference_jitter_rms_s') * 1e12:g}, clock path "
          f"{assumption('clock_jitter_rms_s') * 1e12:g} ps rms; noise {params.noise_rms_v * 1e3:g} mV rms; "
          f"residual {assumption('residual_v') * 1e3:g} mV; data-to-edge spacing "
          f"+-{assumption('spacing_error_s') * 1e12:g} ps; duty +-{assumption('duty_error_s') * 1e12:g} ps",
          flush=True)
    print(CodeMap(params.clock).report(), flush=True)
    results = {"corner": params.corner, "parameters": str(args.params), "registers": registers}

    # codes for the transistor lane
    lane = scenarios.train_for_lane(params, registers=registers)
    margin = scenarios.margin(params, lane["code"], lane["trims"], 288)
    results["lane"] = {"code": lane["code"], "trims": lane["trims"], "margin_mv": margin["margin_v"] * 1e3}
    print(f"lane code {lane['code']} (dither {lane['code_low']}..{lane['code_high']}), trims "
          f"{lane['trims']}, model margin {margin['margin_v'] * 1e3:.1f} mV over 288 bits", flush=True)

    # cold training
    trainings = []
    for ppm in PPMS:
        for seed in range(1, args.seeds + 1):
            result = scenarios.cold_training(params, ppm, seed, trace=seed == 1 and ppm == PPMS[0],
                                             registers=registers)
            if seed == 1 and ppm == PPMS[0]:
                trace = scenarios.training_trace(result)
            result.pop("lane")
            trainings.append(result)
            print(f"cold training {ppm:+g} ppm seed {seed}: "
                  f"{result['train_s'] * 1e6:.3f} us, cal_fail {result['cal_fail']}, "
                  f"{result.get('check_errors', '-')} errors in "
                  f"{result.get('check_bits', 0)} bits after lock, {result['cpu_s']:.1f} CPU s", flush=True)
    results["cold_training"] = trainings

    # lock with the residual in the harmful direction and the spacing and duty errors of either sign
    locks = []
    for ppm in PPMS:
        for sign in (1, -1):
            for duty_sign in (1, -1):
                spacing = sign * assumption("spacing_error_s")
                duty = duty_sign * assumption("duty_error_s")
                result = scenarios.lock(params, ppm, args.bits, seed=1, registers=registers, spacing_s=spacing,
                                        duty_s=duty)
                locks.append(result)
                print(f"lock {ppm:+g} ppm, spacing {spacing * 1e12:+g} ps, duty {duty * 1e12:+g} ps: "
                      f"{result['bits']} bits, {result['errors']} errors, {result['slips']} slips, residual "
                      f"{result['residual_v'] * 1e3:g} mV signs {result['signs']}, smallest data margin "
                      f"{result['data_margin_v'] * 1e3:.1f} mV, {result['cpu_s']:.1f} CPU s", flush=True)
    results["lock"] = locks

    # resume, the first seed with the data samples on the crossings at wake
    resumes = []
    for idle in IDLES:
        for ppm in PPMS:
            for seed in range(1, args.seeds + 1):
                result = scenarios.resume(params, ppm, idle, seed, drift_ui=0.5 if seed == 1 else None,
                                          registers=registers)
                resumes.append(result)
                print(f"resume after {result['idle_s'] * 1e6:.2f} us at {ppm:+g} ppm seed {seed}: "
                      f"{result['resume_s'] * 1e9:.1f} ns (drift {result['drift_ui']:.2f} UI, bias wait "
                      f"{result['bias_wait_s'] * 1e9:.1f} ns), {result['cpu_s']:.1f} CPU s", flush=True)
    results["resume"] = resumes

    # figures
    figures = {
        "bits": sum(r["bits"] for r in locks),
        "errors": sum(r["errors"] for r in locks),
        "slips": sum(r["slips"] for r in locks),
        "train_us": max(math.inf if r["cal_fail"] else r["train_s"] for r in trainings) * 1e6,
        "train_errors": sum(r.get("check_errors", 0) for r in trainings),
        "cal_residual_mv": max(max(abs(v) for v in r["thresholds_v"]) for r in trainings) * 1e3,
        "resume_ns": max(r["resume_s"] for r in resumes) * 1e9,
        "bias_startup_ns": params.bias_startup_s * 1e9,
        "bias_covered": all(r["bias_covered"] for r in resumes),
        "cpu_s": scenarios.cpu_seconds() - start,
    }
    results["figures"] = figures
    (run / "results.json").write_text(json.dumps(results, indent=1, default=str) + "\n")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")

    if args.plots:
        folder = Path(args.plots)
        folder.mkdir(parents=True, exist_ok=True)
        plots.training_trace(trace, folder / f"model_training_{params.corner}.png",
                             f"Model, {name}\ncold training at +300 ppm, seed 1")
        scan = scenarios.margin_scan(params, lane["code"], lane["trims"])
        plots.margin_scan(scan, folder / f"model_margin_scan_{params.corner}.png",
                          f"Model, {name}\nmargin about the lane code {lane['code']}, noise and jitter off")
        print(f"plots in {folder}")
    failed = math.isinf(figures["train_us"]) or math.isinf(figures["resume_ns"])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
