"""Model runs of one corner: lane codes, cold training, lock and resume."""

import argparse
import json
import math
import sys
from pathlib import Path

from imphase.lane import cpu_seconds
from imphase.spice import SpiceError
from lanemodel import channel, plots, scenarios
from lanemodel.clock import CodeMap
from lanemodel.params import CODES, ParameterError, assumption, load

PPMS = (300.0, -300.0)
IDLES = (10e-6, 100e-6)


def phase_code(text):
    try:
        value = int(text, 0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a phase code") from None
    if not 0 <= value < CODES:
        raise argparse.ArgumentTypeError(f"phase code {value} is outside 0 to {CODES - 1}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lanemodel", description="bit-by-bit model of the lane, closed around the RTL")
    parser.add_argument("params", nargs="?", help="model parameters of one corner (JSON)")
    parser.add_argument("--corner", help="the corner's own parameters from lanemodel/corners (tt, ss, ff)")
    parser.add_argument("--pulse", metavar="FILE",
                        help="your channel as the pulse response at the pads (time in s, padp - padn in V, "
                             f"every {channel.SAMPLE_S * 1e12:g} ps)")
    parser.add_argument("--deck", metavar="FILE",
                        help=f"your channel as an ngspice deck with subcircuit '{channel.SUBCKT}' "
                             "(inp inn outp outn)")
    parser.add_argument("--code", type=phase_code,
                        help="data code (0 to 255) at which to give the margin and scan, in place of the lane code")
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
    if (args.params is None) == (args.corner is None):
        parser.error("give exactly one of a parameter file and --corner")
    if args.pulse and args.deck:
        parser.error("give your channel as one of --pulse and --deck")
    registers = {}
    for item in args.register:
        try:
            address, value = (int(part, 0) for part in item.split("="))
        except ValueError:
            parser.error(f"--register {item!r} is not ADDRESS=VALUE")
        registers[address] = value

    # every input is checked, and the channel's runs made, before anything is written
    start = cpu_seconds()
    try:
        source = channel.corner_file(args.corner) if args.corner else Path(args.params)
        params = load(source)
        measured = None
        if args.pulse or args.deck:
            params, measured, pads = channel.on_users_channel(params, pulse_file=args.pulse, deck_file=args.deck)
    except (ParameterError, SpiceError) as error:
        print(f"lanemodel: {error}", file=sys.stderr)
        return 2
    return model_runs(args, params, source, registers, measured, pads if measured else None, start)


def model_runs(args, params, source, registers, measured, pads, start):
    run = Path(args.run)
    run.mkdir(parents=True, exist_ok=True)
    name = f"{params.corner} {source.stem}" if args.params else params.corner
    if measured:
        name = f"{params.corner}, channel {Path(args.pulse or args.deck).name}"
    print(f"model of {name}" + (f" ({params.source})" if params.source else ""), flush=True)
    if measured:
        write_channel(run, params, measured, pads, args)
    print(f"assumed: jitter TX {assumption('tx_jitter_rms_s') * 1e12:g}, reference "
          f"{assumption('reference_jitter_rms_s') * 1e12:g}, clock path "
          f"{assumption('clock_jitter_rms_s') * 1e12:g} ps rms; noise {params.noise_rms_v * 1e3:g} mV rms; "
          f"residual {assumption('residual_v') * 1e3:g} mV; data-to-edge spacing "
          f"+-{assumption('spacing_error_s') * 1e12:g} ps; duty +-{assumption('duty_error_s') * 1e12:g} ps",
          flush=True)
    print(CodeMap(params.clock).report(), flush=True)
    results = {"corner": params.corner, "parameters": str(source), "registers": registers}
    if measured:
        results["channel"] = measured

    # codes for the transistor lane
    lane = scenarios.train_for_lane(params, registers=registers)
    margin = scenarios.margin(params, lane["code"], lane["trims"], 288)
    results["lane"] = {"code": lane["code"], "trims": lane["trims"], "margin_mv": margin["margin_v"] * 1e3}
    print(f"lane code {lane['code']} (dither {lane['code_low']}..{lane['code_high']}), trims "
          f"{lane['trims']}, model margin {margin['margin_v'] * 1e3:.1f} mV over 288 bits", flush=True)
    code = lane["code"] if args.code is None else args.code
    if args.code is not None:
        given = scenarios.margin(params, code, lane["trims"], 288)
        results["code"] = {"code": code, "margin_mv": given["margin_v"] * 1e3,
                           "margin_trimmed_mv": given["margin_trimmed_v"] * 1e3, "errors": given["errors"]}
        print(f"at code {code}: model margin {given['margin_v'] * 1e3:.1f} mV, "
              f"{given['margin_trimmed_v'] * 1e3:.1f} mV against the trimmed trip points, "
              f"{given['errors']} decision errors over 288 bits", flush=True)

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
        "cpu_s": cpu_seconds() - start,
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
        scan = scenarios.margin_scan(params, code, lane["trims"])
        about = f"the lane code {code}" if args.code is None else f"code {code}"
        plots.margin_scan(scan, folder / f"model_margin_scan_{params.corner}.png",
                          f"Model, {name}\nmargin about {about}, noise and jitter off")
        print(f"plots in {folder}")
    failed = math.isinf(figures["train_us"]) or math.isinf(figures["resume_ns"])
    return 1 if failed else 0


def write_channel(run, params, measured, pads, args):
    """The parameters on the user's channel and its pads pulse, into the run folder."""
    given = args.pulse or args.deck
    (run / "parameters.json").write_text(json.dumps(params.to_dict(), indent=1) + "\n")
    title = [f"written by python3 -m lanemodel with --{'pulse' if args.pulse else 'deck'} {given}",
             "padp - padn of one bit from rest, time from the bit's start"]
    channel.write_pulse_response(run / "pads_pulse.txt", *pads, title)
    fit = measured["pulse_fit"]
    print(f"channel {given}: pads peak {measured['pads_peak_v'] * 1e3:.1f} mV at "
          f"{measured['pads_peak_s'] * 1e12:.1f} ps; CTLE output peak {params.pulse.h_v.max() * 1e3:.1f} mV at "
          f"{params.pulse.peak_s() * 1e12:.1f} ps; pulse fit error rms {fit['rms_v'] * 1e3:.3g} mV, near the "
          f"eye centre {fit['centre_rms_v'] * 1e3:.3g} mV; noise {params.noise_rms_v * 1e3:.3g} mV rms; "
          f"{measured['cpu_s']:.1f} CPU s of pulse runs", flush=True)
    if measured["delay_out_s"]:
        print(f"{measured['delay_out_s'] * 1e9:g} ns of channel delay taken out", flush=True)
    print(f"parameters on this channel in {run / 'parameters.json'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
