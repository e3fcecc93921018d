"""The logic bench's cases under cocotb, on rx_logic built with Verilator"""

import os
import sys
from pathlib import Path

from cocotb_tools import runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
MODULE = "logic_cases"
TOP = "rx_logic"


def run_folder():
    return Path(os.environ.get("LOGIC_BENCH_RUN", ROOT / "build" / "run" / "logic")).resolve()


def simulator(run):
    """Verilator build of the RTL for cocotb, with a time step of 1 fs."""
    runner.MAX_PARALLEL_BUILD_JOBS = 1
    sim = runner.get_runner("verilator")
    print(f"building {TOP} with Verilator for cocotb in {run / 'sim_build'}", flush=True)
    sim.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel=TOP,
              build_dir=run / "sim_build", timescale=("1ps", "1fs"), build_args=["-Wno-fatal"],
              log_file=run / "build.log")
    return sim


def test_logic_cases():
    run = run_folder()
    run.mkdir(parents=True, exist_ok=True)
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    sim = simulator(run)

    # Every flip-flop starts at one, so the first assertion of rst_n is an edge.
    sim.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=run / "sim_build", test_dir=run,
             results_xml=str(run / "results.xml"), plusargs=["+verilator+rand+reset+1"],
             extra_env={"COCOTB_RANDOM_SEED": "1"})
