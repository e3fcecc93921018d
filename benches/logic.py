#!/usr/bin/env python3
"""Logic bench: cocotb cases around the lane model, and the Icarus reset test."""

import argparse
import ast
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic_bench" / "logic_cases.py"
ENTRY = ROOT / "tests" / "logic_bench" / "run_cases.py"
RESULTS = "results.xml"

sys.path.insert(0, str(ROOT / "tests" / "logic"))

import rtl_checks  # noqa: E402


class BenchError(RuntimeError):
    """The bench could not run or could not read what it ran."""


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def case_names(path=CASES):
    """Names of the functions that path marks as cocotb tests, in order."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    names = []
    for node in tree.body:
        if not isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            if (isinstance(target, ast.Attribute) and target.attr == "test"
                    and isinstance(target.value, ast.Name) and target.value.id == "cocotb"):
                names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb test in {path}")
    return names


def read_results(path, names):
    """Passed or not for each case name, from cocotb's xUnit file; a case missing from it failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no result file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"result file {path} is not readable: {error}") from None
    passed = {name: False for name in names}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name not in passed:
            raise BenchError(f"result file {path} holds an unknown case {name!r}")
        passed[name] = not any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
    return passed


def run_cases(folder):
    """The cocotb cases under pytest; passed or not for each case."""
    names = case_names()
    results = folder / RESULTS
    results.unlink(missing_ok=True)
    environment = dict(os.environ, LOGIC_BENCH_RUN=str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "pytest.log"
    print(f"running {len(names)} cases under pytest in {folder}, log in {log}", flush=True)

    # Keep cocotb's own log out of the bench's output, because its summary of
    # failed cases would read as a simulator error. The cases are read from
    # its result file below.
    command = [sys.executable, "-m", "pytest", "-q", "-s", "-p", "no:cacheprovider", str(ENTRY)]
    with open(log, "w") as stream:
        code = subprocess.run(command, cwd=ROOT, env=environment, stdout=stream,
                              stderr=subprocess.STDOUT).returncode
    print(f"pytest exit code {code}", flush=True)
    return read_results(results, names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="run folder (default $SIGNOFF_DIR or build/run/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.run or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        passed = run_cases(folder / "cases")
        print("Icarus reset test with rclk held still", flush=True)
        unknowns = rtl_checks.reset_unknowns(folder / "reset")
    except (BenchError, rtl_checks.CheckError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    for name, ok in passed.items():
        print(f"case {name}: {'passed' if ok else 'not passed'}")
    print(f"cases = {len(passed)}")
    print(f"failures = {sum(not ok for ok in passed.values())}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
