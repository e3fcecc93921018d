#!/usr/bin/env python3
"""Dense clock run of the code map."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from imphase import lane, measure as wave, parameters as P, phase_sweep, spice  # noqa: E402

STEP_LEVELS = {0: 5, 1: 10, 2: 2, 3: 13}


def sweep(quadrants=(0, 1, 2, 3), step_levels=STEP_LEVELS):
    """Codes in order and their hold in periods."""
    codes, periods = [], []
    for quadrant in quadrants:
        for level in range(16):
            base = (quadrant << 6) | (level << 2)
            codes.append(base)
            if not codes[:-1]:
                periods.append(4)
            elif codes[-2] >> 6 != base >> 6:
                periods.append(6)
            else:
                periods.append(3)
            if step_levels.get(quadrant) == level:
                for step in (1, 2, 3):
                    codes.append(base + step)
                    periods.append(2)
    return codes, periods


EXTRA = ["v(oi_p)", "v(oi_n)", "v(oq_p)", "v(oq_n)", "v(pid_p)", "v(pid_n)", "v(pie_p)", "v(pie_n)",
         "v(cmd_p)", "v(cmd_n)", "v(cme_p)", "v(cme_n)"]


def deck(netlist, codes, periods):
    text = P.clock_deck(netlist, "clock.txt", codes=codes, periods=periods)
    probes = ["v(ri_p)"] + [f"v({pin})" for _, pin in P.CLOCK_PINS]
    old = " ".join(probes)
    new = " ".join(probes + EXTRA)
    if text.count(old) != 2:
        raise SystemExit("probe list not found")
    return text.replace(old, new)


def crossing_delays(t, ref, signal, level, spans):
    refs = wave.crossings(t, ref, phase_sweep.REF_LEVEL, "rise")
    rises = wave.crossings(t, signal, level, "rise")
    out = []
    for start, end in spans:
        inside = rises[(rises >= start) & (rises < end)]
        before = refs[refs <= inside[-1]]
        out.append(float(inside[-1] - before[-1]))
    return out


def harmonics(t, v, start):
    """Complex Fourier coefficients 1, 3, 5 of v over one period from start."""
    grid = start + np.arange(500) * P.PERIOD / 500
    x = np.interp(grid, t, v)
    x = x - x.mean()
    spectrum = np.fft.rfft(x) / 250
    return [complex(spectrum[k]) for k in (1, 2, 3, 5)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", default=str(ROOT / "spice"), help="folder of the leaf netlists")
    parser.add_argument("--quadrants", default="0,1,2,3")
    parser.add_argument("--read-only", action="store_true")
    args = parser.parse_args()

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    quadrants = tuple(int(q) for q in args.quadrants.split(","))
    codes, periods = sweep(quadrants)
    vdd, temp = P.corner_values(args.corner)
    header = folder / "header.spice"
    header.write_text(spice.header(args.corner))
    netlist = folder / "cells.spice"
    snapshot = Path(args.netlist)
    netlist.write_text("\n".join((snapshot / f"{leaf}.sp").read_text() for leaf in lane.LEAVES))
    run = P.Run("dense", deck(netlist.resolve(), codes, periods), "clock.txt")
    print(f"{args.corner}: {len(codes)} codes, {sum(periods)} periods", flush=True)
    if args.read_only:
        run.table = spice.read_table(folder / "dense" / "clock.txt")
    else:
        P.run_deck(run, folder, header)
        print(f"cpu_s {run.cpu_s:.1f}", flush=True)

    table = run.table
    result, drift = P.read_clock(table, vdd, codes, P.CLOCK_SETTLE_PS, periods)
    t = table["time"]
    spans = P.read_windows(codes, P.CLOCK_SETTLE_PS, periods)
    changes = {}
    for key, pin in P.CLOCK_PINS:
        _, change = P.clock_delays(t, table["v(ri_p)"], table[f"v({pin})"], vdd, spans)
        changes[key] = change
    result["change_s"] = changes
    for path in ("d", "e"):
        diff = table[f"v(pi{path}_p)"] - table[f"v(pi{path}_n)"]
        result[f"pi{path}_s"] = crossing_delays(t, table["v(ri_p)"], diff, 0.0, spans)
        diff = table[f"v(cm{path}_p)"] - table[f"v(cm{path}_n)"]
        result[f"cm{path}_s"] = crossing_delays(t, table["v(ri_p)"], diff, 0.0, spans)
    wave_i = table["v(oi_p)"] - table["v(oi_n)"]
    wave_q = table["v(oq_p)"] - table["v(oq_n)"]
    result["refbuf"] = []
    for start, end in spans:
        first = end - P.PERIOD
        hi = harmonics(t, wave_i, first)
        hq = harmonics(t, wave_q, first)
        result["refbuf"].append({"i": [[h.real, h.imag] for h in hi], "q": [[h.real, h.imag] for h in hq]})
    result["periods"] = periods
    result["cpu_s"] = run.cpu_s
    result["corner"] = args.corner
    (folder / "dense.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"clock_drift_ps {drift * 1e12:.3f}")
    for index, value in enumerate(codes):
        print(f"{value:3d} " + " ".join(f"{result[f'{k}_s'][index] * 1e12:7.2f}" for k, _ in P.CLOCK_PINS)
              + "  chg " + " ".join(f"{changes[k][index] * 1e12:+.3f}" for k, _ in P.CLOCK_PINS))


if __name__ == "__main__":
    main()
