"""Divider release chain: bench runs and bit-map readout."""

import argparse
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from itertools import permutations
from pathlib import Path

import numpy as np

from imphase import spice
from imphase.bitmap import BITMAP

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "design" / "demux_chain.sp"
WAVES = "demux_chain.txt"

# div_rst release of demux_single.sp (its trel)
SINGLE_RELEASE = 1050e-12

UI = 62.5e-12
PERIOD = 2 * UI
WORD_UI = 8
DEMUXES = ("d0", "d1", "e0", "e1")

# ck2g_d0 captures skipped after release, and captures the fit needs
SKIPPED = 3
WORDS = 4

# output names of the logic's words, in the lane's order
OUTPUTS = tuple(
    [(f"dq{4 * i + j}", demux, j) for i, demux in enumerate(("d0", "d1")) for j in range(4)]
    + [(f"eq{4 * i + j}", demux, j) for i, demux in enumerate(("e0", "e1")) for j in range(4)]
)


class BenchError(RuntimeError):
    pass


# a demux's word is read this long after the ck2g edge that launched it, and
# only launches more than the guard before a ck2g_d0 capture belong to it
READ_LATE = 250e-12
LAUNCH_GUARD = 10e-12


def crossings(time, wave, level, rising=True):
    """Times at which wave passes level, found by linear interpolation."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, wave, instants, level):
    """Logic levels of wave at the given instants."""
    return (np.interp(instants, time, wave) > level).astype(int)


def launched_bits(time, clk, data, level):
    """Rising clock edges and the bit that each one launched on data.

    The bit is read half a period after its edge, where the slicer's output
    has settled and not yet changed again.
    """
    edges = crossings(time, clk, level)
    edges = edges[edges + PERIOD / 2 < time[-1]]
    return edges, sample(time, data, edges + PERIOD / 2, level)


def fit_words(words, bits):
    """Edge index of the oldest bit in the first word and the slot of each output.

    words holds one row per capture with the outputs q0..q3, and each capture
    must carry four consecutive launched bits, four edges on from the last.
    Returns (start, slots, errors) of the best fit and raises if it is not unique.
    """
    words = np.asarray(words)
    count = len(words)
    if count == 0:
        raise BenchError("no captured words")
    best = []
    for start in range(len(bits) - 4 * count + 1):
        window = np.asarray(bits[start:start + 4 * count]).reshape(count, 4)
        for slots in permutations(range(4)):
            errors = int(np.sum(window[:, list(slots)] != words))
            best.append((errors, start, slots))
    if not best:
        raise BenchError("too few launched bits for the captured words")
    best.sort()
    errors, start, slots = best[0]
    if len(best) > 1 and best[1][0] == errors:
        raise BenchError(f"bit fit is not unique ({errors} errors)")
    return start, slots, errors


def demux_fit(waves, demux, captures, level):
    """Fit one demux's outputs, read for the given ck2g_d0 captures, to its input."""
    time = waves["time"]
    edges, bits = launched_bits(time, waves[f"v(ck_{demux})"], waves[f"v(d_{demux})"], level)
    instants = read_instants(time, waves[f"v(ck2g_{demux})"], captures, level)
    words = np.array(
        [sample(time, waves[f"v(q{j}_{demux})"], instants, level) for j in range(4)]
    ).T
    start, slots, errors = fit_words(words, bits)
    return edges, start, slots, errors


def read_instants(time, ck2g, captures, level, guard=LAUNCH_GUARD, late=READ_LATE):
    """Instants at which a demux's outputs hold what each ck2g_d0 capture means.

    A capture at ck2g_d0 stands for the word that each demux launched on the
    last rising edge of its own ck2g before the capture (more than guard
    before it, which leaves out D0's own edge at the capture). The outputs are
    read late in that word, where they have settled even when they change
    after the capture itself, as those of E0 do at ss with doubled loads.
    """
    launches = crossings(time, ck2g, level)
    instants = []
    for capture in captures:
        earlier = launches[launches < capture - guard]
        if earlier.size == 0:
            raise BenchError(f"no ck2g launch before the capture at {capture:.4g} s")
        instants.append(earlier[-1] + late)
    instants = np.array(instants)
    if instants[-1] > time[-1]:
        raise BenchError(f"the run ends at {time[-1]:.4g} s, before the read at {instants[-1]:.4g} s")
    return instants


def chain_map(waves, release, level, skip=SKIPPED, words=WORDS):
    """Bit map of the four demuxes, for captures on the rising edges of ck2g of D0.

    The first skip rising edges of ck2g_d0 after release are not used. E1
    starts 593.75 ps after D0 and its first word, read at the third capture,
    still holds bits from before the release, so the fourth capture is the
    earliest in which every demux carries a clean word. At least words
    captures must follow, because fewer do not give a unique fit.

    Every output gets (offset, lag). The offset is in UI from the bit on q0 of
    D0, taken modulo the 8-UI word, and the lag is the number of whole words by
    which the output's word precedes that of q0 of D0 (negative when it follows).
    Edge samples sit half a UI after the data bit before them.
    """
    time = waves["time"]
    captures = crossings(time, waves["v(ck2g_d0)"], level)
    captures = captures[captures > release][skip:]
    captures = captures[captures + READ_LATE <= time[-1]]
    if len(captures) < words:
        raise BenchError(
            f"only {len(captures)} ck2g captures after the first {skip} "
            f"following the release at {release:.4g} s"
        )
    reference = crossings(time, waves["v(ck_d0)"], level)[0]

    serial = {}
    for demux in DEMUXES:
        edges, start, slots, errors = demux_fit(waves, demux, captures, level)
        if errors:
            return None
        for j in range(4):
            index = start + 4 * np.arange(len(captures)) + slots[j]
            serial[(demux, j)] = np.round((edges[index] - reference) / (UI / 2)) / 2

    base = serial[("d0", 0)]
    table = {}
    for name, demux, j in OUTPUTS:
        raw = serial[(demux, j)] - base
        if np.ptp(raw) != 0:
            return None
        raw = float(raw[0])
        table[name] = (raw % WORD_UI, -int(np.floor(raw / WORD_UI)))
    return table


def single_check(path, release, level, early=20e-12, late=40e-12):
    """Errors and timing of one demux in the single bench.

    The first two captures after the divider starts are skipped, because the
    first word launched still holds bits from before the release. Slack is
    the time from the latest input change (late after the clock) to the
    first-stage sampling edge, and from that edge to the earliest next change
    (early after the next clock), before the flip-flop's own setup and hold.
    """
    names = ("time", "v(clk)", "v(d)", "v(ck2g)", "v(xdut.c4)", "v(xdut.c4b)") + tuple(
        f"v(q{j})" for j in range(4)
    )
    waves = spice.read_table(path, names)
    time = waves["time"]
    edges, bits = launched_bits(time, waves["v(clk)"], waves["v(d)"], level)
    launches = crossings(time, waves["v(ck2g)"], level)
    launches = launches[launches > release]
    captures = launches[2:]
    if len(captures) < 3:
        raise BenchError(f"only {len(captures)} captures after the release")
    words = np.array([sample(time, waves[f"v(q{j})"], captures, level) for j in range(4)]).T
    start, slots, errors = fit_words(words, bits)

    strobes = np.sort(np.concatenate([
        crossings(time, waves["v(xdut.c4)"], level),
        crossings(time, waves["v(xdut.c4b)"], level),
    ]))
    strobes = strobes[strobes > max(release, edges[0] + PERIOD)]
    before = np.array([edges[edges < strobe - early].max() for strobe in strobes])
    changes = np.concatenate([
        crossings(time, waves["v(d)"], level),
        crossings(time, waves["v(d)"], level, rising=False),
    ])
    delays = np.array([change - edges[edges < change].max() for change in changes if change > edges[0]])

    settled = []
    for j in range(4):
        for change in np.concatenate([
            crossings(time, waves[f"v(q{j})"], level),
            crossings(time, waves[f"v(q{j})"], level, rising=False),
        ]):
            earlier = launches[launches < change]
            if len(earlier) and change > launches[1]:
                settled.append(change - earlier.max())
    settled = np.array(settled)
    return {
        "words": len(captures),
        "errors": errors,
        "slots": slots,
        "d_delay_min": delays.min(),
        "d_delay_max": delays.max(),
        "setup_slack": (strobes - before - late).min(),
        "hold_slack": (before + PERIOD + early - strobes).min(),
        "sample_after_clk_min": (strobes - before).min(),
        "sample_after_clk_max": (strobes - before).max(),
        "q_after_ck2g_min": settled.min() if len(settled) else float("nan"),
        "q_after_ck2g_max": settled.max() if len(settled) else float("nan"),
    }


def count_changes(maps):
    """Maps that differ from the first one; a map that could not be read counts too."""
    if not maps:
        raise BenchError("no maps to compare")
    first = maps[0]
    if first is None:
        return len(maps)
    return sum(1 for table in maps[1:] if table != first)


def derive_deck(source, params, dest):
    """Copy of a deck with some .param values replaced and its includes made absolute."""
    source = Path(source)
    text = source.read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE)
        if not pattern.search(text):
            raise BenchError(f"{source} has no .param {name}")
        text = pattern.sub(f".param {name}={value}", text)

    def absolute(match):
        return f".include {(source.parent / match.group(1)).resolve()}"

    text = re.sub(r"^\.include\s+(\S+)", absolute, text, flags=re.MULTILINE)
    Path(dest).parent.mkdir(parents=True, exist_ok=True)
    Path(dest).write_text(text)
    return Path(dest)


def release_points(first, count=16):
    """Release instants stepped evenly across one clock period."""
    return [first + PERIOD * index / count for index in range(count)]


def wave_names():
    names = []
    for demux in DEMUXES:
        names += [f"v(ck2g_{demux})", f"v(ck_{demux})", f"v(d_{demux})"] + [f"v(q{j}_{demux})" for j in range(4)]
    return names


def run_release(corner, release, folder, deck=DECK, overrides=None):
    """Run the chain bench with one release instant; its bit map and ngspice CPU seconds."""
    folder = Path(folder)
    derived = derive_deck(deck, {"trel": f"{release * 1e12:.4f}p"}, folder / deck.name)

    # remove the waves of an earlier run, so that a run which writes none cannot pass on them
    (folder / WAVES).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run([derived], folder, spice.header(corner, overrides or {}))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    waves = spice.read_table(folder / WAVES, ["time", *wave_names()])
    level = float(spice.corners()[corner]["vdd"]) / 2
    return chain_map(waves, release, level), cpu


def sweep(corners, first=1000e-12, count=16, jobs=1, out=None, overrides=None):
    """Bit maps over release instants across one period, run jobs at a time.

    Every point is its own ngspice process in its own run folder, so the CPU
    that getrusage gives for the children of the process running it is that
    point's. Returns per corner the maps in release order and their CPU seconds.
    """
    out = Path(out or ROOT / "build" / "run")
    overrides = dict(overrides or {})
    suffix = "".join(f"-{name}{value}" for name, value in sorted(overrides.items()))
    points = [
        (corner, index, release, out / f"dividers-{corner}{suffix}" / f"release{index:02d}")
        for corner in corners
        for index, release in enumerate(release_points(first, count))
    ]
    results = {}

    def report(corner, index, release, table, cpu):
        results[(corner, index)] = (table, cpu)
        print(f"{corner} release {index:2d} at {release * 1e12:7.2f} ps, {cpu:5.0f} s CPU: "
              f"{'no map' if table is None else format_map(table)}", flush=True)

    # run in this process when one job is asked, so a failure shows its own traceback
    if jobs <= 1:
        for corner, index, release, folder in points:
            report(corner, index, release, *run_release(corner, release, folder, overrides=overrides))
    else:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {
                pool.submit(run_release, corner, release, folder, overrides=overrides): (corner, index, release)
                for corner, index, release, folder in points
            }
            for future in as_completed(futures):
                report(*futures[future], *future.result())

    return {
        corner: (
            [results[(corner, index)][0] for index in range(count)],
            [results[(corner, index)][1] for index in range(count)],
        )
        for corner in corners
    }


def format_map(table):
    order = sorted(table, key=lambda name: (-table[name][1], table[name][0]))
    return " ".join(f"{name}:{table[name][0]:g}/{table[name][1]}" for name in order)


def single_report(folder, release=SINGLE_RELEASE):
    """Figures of a finished demux_single.sp run folder; returns the bit errors."""
    folder = Path(folder)
    header = folder / "header.spice"
    if not header.is_file():
        raise BenchError(f"no header in {folder}")
    match = re.search(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", header.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{header} sets no vdd")
    vdd = float(match.group(1))
    result = single_check(folder / "demux_single.txt", release, vdd / 2)
    print(f"demux_single in {folder}, vdd {vdd} V", flush=True)
    print(f"words = {result['words']}")
    print(f"errors = {result['errors']}")
    for name in ("d_delay_min", "d_delay_max", "sample_after_clk_min", "sample_after_clk_max",
                 "setup_slack", "hold_slack", "q_after_ck2g_min", "q_after_ck2g_max"):
        print(f"{name}_ps = {result[name] * 1e12:.1f}")
    return result["errors"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider release sweep of the demux chain")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--points", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=1,
                        help="ngspice processes run side by side, one thread each")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="header parameter, such as wire_scale=2")
    parser.add_argument("--single", metavar="FOLDER",
                        help="read a finished run of benches/design/demux_single.sp instead of sweeping")
    args = parser.parse_args(argv)
    if args.single:
        return 1 if single_report(args.single) else 0
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    corners = args.corner or ["ss", "ff"]
    overrides = {}
    for item in args.set:
        name, separator, value = item.partition("=")
        if not separator or not name or not value:
            parser.error(f"--set takes NAME=VALUE, not {item!r}")
        overrides[name] = value
    if overrides:
        print("header parameters: " + ", ".join(f"{name} = {value}" for name, value in overrides.items()),
              flush=True)
    results = sweep(corners, count=args.points, jobs=args.jobs, overrides=overrides)

    # count map changes and compare with the logic's table
    failed = False
    for corner in corners:
        maps, cpu = results[corner]
        changes = count_changes(maps)
        matches = sum(1 for table in maps if table == BITMAP)
        print(f"{corner}: {len(maps)} points, changes = {changes}, "
              f"{matches} maps equal to imphase/bitmap.py, CPU {min(cpu):.0f} to "
              f"{max(cpu):.0f} s a point, {sum(cpu) / 60:.1f} min in all", flush=True)
        failed |= changes != 0 or matches != len(maps)
    print("divider release sweep " + ("FAILED" if failed else "passed"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
