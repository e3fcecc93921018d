"""The logic bench's case list and its reading of cocotb's result file."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = '''
import cocotb

async def helper(dut):
    pass

@cocotb.test()
async def first(dut):
    await helper(dut)

@cocotb.test
async def second(dut):
    pass

@other.test()
async def not_a_case(dut):
    pass
'''

RESULTS = '''<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="logic_cases" tests="3">
<testcase classname="logic_cases" name="first" time="1.0"></testcase>
<testcase classname="logic_cases" name="second" time="1.0"><failure message="lock lost" /></testcase>
<testcase classname="logic_cases" name="third" time="1.0"><error message="crash" /></testcase>
</testsuite></testsuites>
'''


def test_case_names_are_the_decorated_functions(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text(CASES)
    assert bench.case_names(path) == ["first", "second"]


def test_the_bench_has_its_cases():
    names = bench.case_names()
    print(f"{len(names)} cases in {bench.CASES.name}")
    assert len(names) == len(set(names)) >= 27
    assert {"calibration_offset_beyond_range", "edge_word_one_sample_early",
            "resume_100us_minus_300ppm", "injected_prbs_errors", "traffic_after_lock_plus_300ppm",
            "traffic_after_lock_minus_300ppm", "held_line_after_lock", "slip_at_first_release",
            "slip_persists", "slip_at_resume", "resume_after_calibration_timeout"} <= set(names)


def test_a_file_without_cases_raises(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("import cocotb\n")
    with pytest.raises(bench.BenchError):
        bench.case_names(path)


def test_failures_errors_and_missing_cases_count(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    passed = bench.read_results(path, ["first", "second", "third", "fourth"])
    print(passed)
    assert passed == {"first": True, "second": False, "third": False, "fourth": False}


def test_a_missing_result_file_raises(tmp_path):
    with pytest.raises(bench.BenchError, match="no result file"):
        bench.read_results(tmp_path / "results.xml", ["first"])


def test_a_garbled_result_file_raises(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:200])
    with pytest.raises(bench.BenchError, match="not readable"):
        bench.read_results(path, ["first", "second", "third"])


def test_an_unknown_case_raises(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    with pytest.raises(bench.BenchError, match="unknown case"):
        bench.read_results(path, ["first", "second"])
