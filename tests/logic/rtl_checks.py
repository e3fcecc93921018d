#!/usr/bin/env python3
"""Checks of the lane logic: lint, synthesis, the Icarus reset test, units and training."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl"
TOP = "rx_logic"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from imphase.bitmap import BITMAP  # noqa: E402
from imphase.code import decode, edge_code  # noqa: E402
from imphase.prbs import prbs7  # noqa: E402

# outputs that drive the analog blocks, each of which must come from a flip-flop
ANALOG_OUTPUTS = (
    "pd", "park", "div_rst", "cal",
    "sgn_i_d", "sgn_q_d", "th_d", "dl_d",
    "sgn_i_e", "sgn_q_e", "th_e", "dl_e",
    "trim_d0", "trim_d1", "trim_e0", "trim_e1",
)
RESET_OUTPUT_BITS = 106


class CheckError(RuntimeError):
    """A check that could not run or whose output could not be read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise CheckError(f"{name} is not installed")
    return path


def sources(rtl_dir=RTL):
    files = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise CheckError(f"no {TOP}.sv in {rtl_dir}")
    return [str(path) for path in files]


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def lint(rtl_dir=RTL):
    """Verilator -Wall warnings and errors, one string each; empty when clean."""
    code, output = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP,
                        *sources(rtl_dir)], cwd=ROOT)
    messages = [line for line in output.splitlines() if line.startswith("%")]
    if code != 0 and not messages:
        raise CheckError(f"verilator failed with no message:\n{output}")
    return messages


def icarus(run_dir, bench, top, rtl_dir=RTL, include=None):
    """Compile a testbench with the RTL. Any message from the compiler is a failure,
    because it marks a construct outside the subset that every tool accepts."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", top]
    if include is not None:
        command += ["-I", str(include)]
    code, output = run(command + sources(rtl_dir) + [str(HERE / bench)], cwd=run_dir)
    if code != 0 or output.strip():
        raise CheckError(f"iverilog on {bench}:\n{output}")
    return image


def simulate(image, run_dir, arguments=()):
    code, output = run([tool("vvp"), "-n", str(image), *arguments], cwd=run_dir)
    (Path(run_dir) / f"{Path(image).stem}.log").write_text(output)
    if code != 0 or "$finish called" not in output:
        raise CheckError(f"{Path(image).name} did not finish:\n{output}")
    return output


def figure(output, name):
    match = re.search(rf"^{name} = (-?[0-9.]+)$", output, re.MULTILINE)
    if match is None:
        raise CheckError(f"no line '{name} = ...' in the simulation output")
    return float(match.group(1))


def reset_unknowns(run_dir, rtl_dir=RTL):
    """Output bits that are X or Z at any point of the reset test."""
    print("reset test: building with Icarus", flush=True)
    image = icarus(run_dir, "reset_tb.sv", "reset_tb", rtl_dir)
    print("reset test: running with rclk, ck2g_d and ck2g_e held still", flush=True)
    output = simulate(image, run_dir)
    for line in output.splitlines():
        if "output bits unknown" in line:
            print(f"reset test: {line}", flush=True)
    checked = int(figure(output, "checked_bits"))
    if checked != RESET_OUTPUT_BITS:
        raise CheckError(f"reset test checked {checked} output bits, not {RESET_OUTPUT_BITS}")
    return int(figure(output, "reset_unknowns"))


def netlist(run_dir, rtl_dir=RTL):
    """Yosys netlist of the synthesised top as a dict."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    files = " ".join(sources(rtl_dir))
    script = (f"read_slang {files} --top {TOP}; hierarchy -check -top {TOP}; "
              f"synth -top {TOP}; stat; write_json {run_dir / 'netlist.json'}")
    code, output = run([tool("yosys"), "-l", str(run_dir / "yosys.log"), "-q", "-p", script],
                       cwd=run_dir)
    if code != 0:
        raise CheckError(f"yosys failed:\n{output}")
    return json.loads((run_dir / "netlist.json").read_text())["modules"][TOP]


def unregistered_outputs(run_dir, rtl_dir=RTL):
    """Analog control bits whose driver is not a flip-flop, and the latches found."""
    module = netlist(run_dir, rtl_dir)
    flop_outputs = set()
    latches = []
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if "DLATCH" in kind:
            latches.append(name)
        if kind.startswith(("$_DFF", "$_SDFF", "$_ALDFF", "$_DFFSR")):
            flop_outputs.update(bit for bit in cell["connections"]["Q"] if isinstance(bit, int))
    missing = []
    for port in ANALOG_OUTPUTS:
        if port not in module["ports"]:
            raise CheckError(f"port {port} is not in the netlist")
        for index, bit in enumerate(module["ports"][port]["bits"]):
            if bit not in flop_outputs:
                missing.append(f"{port}[{index}]")
    return missing, latches


def write_bitmap(path):
    """Functions of the demux bit map for the training testbench."""
    lines = []
    for kind in ("dq", "eq"):
        for field, column in (("offset", 0), ("lag", 1)):
            lines.append(f"function automatic integer {kind}_{field}(input integer out);")
            lines.append("    case (out)")
            for index in range(8):
                value = BITMAP[f"{kind}{index}"][column]
                lines.append(f"        {index}: return {int(value // 1)};")
            lines.append("        default: return 0;")
            lines.append("    endcase")
            lines.append("endfunction")
    Path(path).write_text("// written by tests/logic/rtl_checks.py from imphase/bitmap.py\n"
                          + "\n".join(lines) + "\n")


def unit_mismatches(run_dir, rtl_dir=RTL):
    """Codes whose pins differ from imphase.code, and PRBS7 words that differ from imphase.prbs."""
    image = icarus(run_dir, "units_tb.sv", "units_tb", rtl_dir)
    output = simulate(image, run_dir)
    codes = {}
    words = []
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["code"]:
            codes[int(fields[1])] = fields[2:]
        elif fields[:1] == ["prbs"]:
            words.append([int(bit) for bit in reversed(fields[1])])
    if len(codes) != 256 or len(words) != 8:
        raise CheckError("units testbench printed an incomplete table")

    def pins(code):
        sgn_i, sgn_q, th, dl = decode(code)
        return [str(sgn_i), str(sgn_q), "".join(str(bit) for bit in reversed(th)),
                "".join(str(bit) for bit in reversed(dl))]

    bad_codes = [code for code in range(256)
                 if codes[code] != pins(code) + pins(edge_code(code))]
    reference = prbs7(16 * len(words))
    bad_words = [index for index, word in enumerate(words)
                 if word != reference[16 * index:16 * (index + 1)]]
    return bad_codes, bad_words


def toggles_out_of_step(run_dir, rtl_dir=RTL):
    """Full ck2g_d edges after which the pair load enable is not the inverse of rclk, runt edges included."""
    image = icarus(run_dir, "deser_tb.sv", "deser_tb", rtl_dir)
    output = simulate(image, run_dir)
    return int(figure(output, "out_of_step"))


def train(run_dir, case="train", ppm=300.0, seed=1, offsets_mv=None, idle_ns=2000, rtl_dir=RTL):
    """One run of the training testbench; its figures as a dict."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_bitmap(run_dir / "bitmap.svh")
    image = icarus(run_dir, "train_tb.sv", "train_tb", rtl_dir, include=run_dir)
    arguments = [f"+case={case}", f"+ppm={ppm}", f"+seed={seed}", f"+idle_ns={idle_ns}"]
    for name, value in zip(("d0", "d1", "e0", "e1"), offsets_mv or ()):
        arguments.append(f"+{name}={value}")
    output = simulate(image, run_dir, arguments)
    for line in output.splitlines():
        if "$finish" not in line:
            print(f"  {line}", flush=True)
    return {
        "failures": int(figure(output, "failures")),
        "cold_train_ns": figure(output, "cold_train_ns"),
        "resume_ns": figure(output, "resume_ns"),
    }


# runs of the training self-check: case, ppm, seed, slicer offsets in mV
TRAINING_RUNS = (
    ("train", 300.0, 1, (9.0, -14.2, 2.1, -30.5)),
    ("train", -300.0, 2, (-3.3, 20.9, -44.0, 12.4)),
    ("train", 0.0, 3, (47.5, -45.5, 0.0, -47.5)),
    ("boot_idle", 300.0, 4, (9.0, -14.2, 2.1, -30.5)),
    ("bias_idle", -300.0, 5, (9.0, -14.2, 2.1, -30.5)),
)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=("lint", "synth", "reset", "units", "train"))
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "run" / "rtl"))
    args = parser.parse_args()
    run_dir = Path(args.run_dir) / args.check

    if args.check == "lint":
        messages = lint()
        for message in messages:
            print(message)
        print(f"lint_messages = {len(messages)}")
        return 1 if messages else 0

    if args.check == "synth":
        missing, latches = unregistered_outputs(run_dir)
        for bit in missing:
            print(f"not from a flip-flop: {bit}")
        print(f"latches = {len(latches)}")
        print(f"unregistered_outputs = {len(missing)}")
        return 1 if missing or latches else 0

    if args.check == "reset":
        unknowns = reset_unknowns(run_dir)
        print(f"reset_unknowns = {unknowns}")
        return 1 if unknowns else 0

    if args.check == "units":
        bad_codes, bad_words = unit_mismatches(run_dir)
        print(f"decode_mismatches = {len(bad_codes)}")
        print(f"prbs_mismatches = {len(bad_words)}")
        out_of_step = toggles_out_of_step(run_dir / "deser")
        print(f"toggles_out_of_step = {out_of_step}")
        return 1 if bad_codes or bad_words or out_of_step else 0

    failures = 0
    for index, (case, ppm, seed, offsets) in enumerate(TRAINING_RUNS):
        print(f"training run {index + 1} of {len(TRAINING_RUNS)}: {case}, {ppm:+.0f} ppm, "
              f"seed {seed}", flush=True)
        result = train(run_dir / f"run{index + 1}", case, ppm, seed, offsets)
        failures += result["failures"]
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
