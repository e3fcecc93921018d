#!/usr/bin/env python3
"""Flow bench: the logic through the stock OpenROAD flow, routed and timed at the slow and fast corners."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from imphase import flow  # noqa: E402
from imphase.lane import cpu_seconds  # noqa: E402

RESULTS = Path("results") / "asap7" / "rx_logic" / "base"
REPORTS = Path("reports") / "asap7" / "rx_logic" / "base"
LOGS = Path("logs") / "asap7" / "rx_logic" / "base"


# The flow starts first in a sign-off run, beside seven simulations that hold
# the other cores, so its CPU time matters more than its wall time. Two threads
# took 5 % less CPU time than six for the same routed layout, and on two the
# flow still ends in about 22 minutes, long before the lane bench.
THREADS = 2


def make(work, target, log):
    """One target of flow/Makefile, its output in log; a failed target stops the bench."""
    command = ["make", "--no-print-directory", "-f", str(ROOT / "flow" / "Makefile"),
               f"FLOW_WORK={work}", f"FLOW_CORES={THREADS}", target]
    print(f"make {target}, log in {log}", flush=True)
    with open(log, "w") as stream:
        code = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise flow.FlowError(f"make {target} stopped with exit code {code}, see {log}")


def read(path):
    if not path.is_file():
        raise flow.FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def timed(work, folder):
    """Both corners timed on the routed layout in work; their figures and the smallest derate applied."""
    # drop the reports of an earlier timing, which a failed step would leave behind
    for corner in flow.CORNERS:
        (work / REPORTS / f"timing_{corner}.rpt").unlink(missing_ok=True)
        (work / REPORTS / f"timing_{corner}.sdc").unlink(missing_ok=True)
    make(work, "timing", folder / "timing.log")
    corners = [flow.parse_timing(read(work / REPORTS / f"timing_{corner}.rpt"), corner)
               for corner in flow.CORNERS]
    derate = min(flow.parse_derate(read(work / REPORTS / f"timing_{corner}.rpt")) for corner in flow.CORNERS)
    for result in corners:
        print(f"corner {result['corner']}: setup slack {result['setup_slack_ns']:.4f} ns "
              f"({result['setup_violations']} endpoints failing), hold slack "
              f"{result['hold_slack_ns']:.4f} ns ({result['hold_violations']} failing)")
    return corners, derate


def retime(work, folder):
    """Time the routed layout of an earlier run again with the present constraints; 1 when a slack or the derate fails."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (work / RESULTS / name).is_file():
            raise flow.FlowError(f"no routed {name} in {work / RESULTS}; bench flow must run first")
    corners, derate = timed(work, folder)
    worst = flow.worst(corners)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"derate_pct = {derate:.2f}")
    failed = False
    if derate < flow.DERATE_PCT:
        print(f"retime failed: applied derate {derate:.2f} % is under the {flow.DERATE_PCT:g} % of the flow rows")
        failed = True
    for kind in ("setup", "hold"):
        if worst[f"{kind}_slack_ns"] < 0:
            print(f"retime failed: {kind} slack {worst[f'{kind}_slack_ns']:.4f} ns at {worst[f'{kind}_corner']}")
            failed = True
    if not failed:
        print("retime passed")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="run folder for logs (default $SIGNOFF_DIR or build/run/flow)")
    parser.add_argument("--work", help="the flow's work folder (default work in the run folder)")
    parser.add_argument("--retime", action="store_true",
                        help="time the routed layout already in the work folder again, without routing")
    args = parser.parse_args(argv)
    folder = Path(args.run or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = Path(args.work).resolve() if args.work else folder / "work"
    if not os.environ.get("FLOW_HOME"):
        print("flow bench cannot run: FLOW_HOME is not set", file=sys.stderr)
        return 1

    if args.retime:
        try:
            return retime(work, folder)
        except flow.FlowError as error:
            print(f"retime cannot run: {error}", file=sys.stderr)
            return 1

    # start from an empty work folder, so no result of an earlier run is read
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        make(work, "routed", folder / "routed.log")
        corners, derate = timed(work, folder)

        route_violations = flow.parse_route_log(read(work / LOGS / "5_2_route.log"))
        listed = flow.parse_drc(read(work / REPORTS / "5_route_drc.rpt"))
        if listed != route_violations:
            raise flow.FlowError(f"the router's log counts {route_violations} violations, its report lists {listed}")
        first_pass = flow.parse_first_pass(read(work / LOGS / "5_2_route.log"))
        route_cpu = sum(flow.parse_step_cpu(read(work / LOGS / name)) for name in ("5_1_grt.log", "5_2_route.log"))
        worst = flow.worst(corners)
        antenna_violations = max(result["antenna_violations"] for result in corners)
    except flow.FlowError as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    print(f"first_pass_violations = {first_pass}")
    print(f"route_cpu_s = {route_cpu:.1f}")
    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {antenna_violations}")
    print(f"violations = {route_violations + antenna_violations}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
