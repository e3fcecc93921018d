"""Divider release chain on both phase paths: deck, hop distances and bit map."""

from pathlib import Path

import numpy as np

from imphase import dividers, lane, measure, phase_sweep, spice, start
from imphase.bitmap import BITMAP, WORD_UI

PERIOD_PS = phase_sweep.PERIOD_PS
UI_PS = PERIOD_PS / 2
CODE = 0
CELLS = ["refbuf", "pi", "cml2cmos", "dcdb", "slicer", "demux", "release_latch"]
WAVEFORM = "release.txt"
PARTS = Path(__file__).resolve().parent.parent / "benches" / "parts"

# run timing, ps
# The clocks start about 400 ps after park falls, and at ss with doubled wire
# loads their edges lie within 0.2 ps of their final phase from 770 ps. The
# release source falls at RELEASE_PS, and div_rst falls after the rising ck_dp
# that follows the second rising ck_dn after it, 720 to 880 ps into the run.
# The run stops 95 ps after the last word that the bit map reads at ss with
# doubled wire loads, and about 40 ps after it with div_rst at 880 ps.
RELEASE_PS = 500.0
RELEASE_EDGE_PS = 20.0
STOP_PS = 4550.0
STEP_PS = 2.0

# demuxes in chain order: name, clock, reset in, reset out, outputs q3..q0, ck2g
DEMUXES = (
    ("d0", "ck_dp", "div_rst", "rst_d1", ("dq3", "dq2", "dq1", "dq0"), "ck2g_d"),
    ("d1", "ck_dn", "rst_d1", "rst_d1e", ("dq7", "dq6", "dq5", "dq4"), "ck2g_d1"),
    ("e0", "ck_ep", "rst_e0", "rst_e1", ("eq3", "eq2", "eq1", "eq0"), "ck2g_e"),
    ("e1", "ck_en", "rst_e1", "rst_end", ("eq7", "eq6", "eq5", "eq4"), "ck2g_e1"),
)
CHAIN_NETS = ("rst_d1", "rst_d1e", "rst_e0", "rst_e1")
LANE_NETLIST = Path(__file__).resolve().parent.parent / "spice" / "rx_lane.sp"

# lane nodes renamed in the bench: the slicer outputs are the pattern
# registers' outputs, since the bench's slicers only load the clocks
BENCH_NODES = {"vss": "0", "qd0": "pat_d0", "qd1": "pat_d1", "qe0": "pat_e0", "qe1": "pat_e1"}

# lane wires that the bench takes with the chain
CHAIN_WIRES = CHAIN_NETS + ("rst_end", "ck2g_d1", "ck2g_e1")

# D node of every element of the chain in release order: the node, the node
# whose release moves it, its direction at the release, and whether it must
# stay there. n0 rises at the release and then toggles with the divider.
ARRIVALS = (
    ("xmd0.rl", "div_rst", "fall", True),
    ("rst_d1", "xmd0.rl", "fall", True),
    ("xmd0.n0", "rst_d1", "rise", False),
    ("xmd1.rl", "rst_d1", "fall", True),
    ("rst_d1e", "xmd1.rl", "fall", True),
    ("xmd1.n0", "rst_d1e", "rise", False),
    ("rst_e0", "rst_d1e", "fall", True),
    ("xme0.rl", "rst_e0", "fall", True),
    ("rst_e1", "xme0.rl", "fall", True),
    ("xme0.n0", "rst_e1", "rise", False),
    ("xme1.rl", "rst_e1", "fall", True),
    ("rst_end", "xme1.rl", "fall", True),
    ("xme1.n0", "rst_end", "rise", False),
)

# A node joined to the node that moves it by a wire alone crosses with it, and
# the two crossings, read on the print grid, may lie in either order.
CAUSE_LEAD_PS = STEP_PS

# Each divider must see its rst_next high for two periods, in which its counter
# reaches 00, before the release.
HELD_PS = 2 * PERIOD_PS

# every hop: name, D node, clock node and its capturing direction
HOPS = tuple(
    hop
    for name, _, _, reset_out, _, _ in DEMUXES
    for hop in (
        (f"{name}_latch_capture", f"xm{name}.rl", f"xm{name}.ckb", "rise"),
        (f"{name}_capture_bit0", f"xm{name}.n0", f"xm{name}.ckb", "rise"),
        (f"{name}_capture_bit1", reset_out, f"xm{name}.ckb", "rise"),
    )
) + (
    ("d0_d1", "rst_d1", "ck_dn", "rise"),
    ("d1_release_latch", "rst_d1e", "ck_dn", "fall"),
    ("release_latch_e0", "rst_e0", "ck_ep", "rise"),
    ("e0_e1", "rst_e1", "ck_en", "rise"),
)

# Bit map readout. Each capture is a rising edge of ck2g_d, and takes from
# every demux the word that the demux launched on its own ck2g edge last
# before it, at least 25 ps before. The word is read 200 ps after its launch,
# because the outputs of E0 change within about 20 ps of ck2g_d at ss. E1
# starts about 4.5 periods after D0, so the word that it launches before the
# third capture after the release still holds bits from before it. Four words
# are the fewest that fit one launch edge and slot order among 15 launches,
# after which the pattern repeats. Each launched bit is read 112.5 ps after
# its edge, between the register's changes 20 to 75 ps after each edge.
SKIP = 3
WORDS = 4
SEQUENCE = 15
LAUNCH_GAP_PS = 25.0
WORD_READ_PS = 200.0
READ_AFTER_PS = 0.9 * PERIOD_PS


class ReleaseError(RuntimeError):
    pass


def held_text(netlist_file, code=CODE, stop=STOP_PS):
    """Refbuf and both phase paths parked, without the chain, for the operating point of the start."""
    lines = ["* Phase paths of the release chain bench, parked"]
    lines += phase_sweep.path_lines(netlist_file, [(0.0, code)], stop, demux=None)
    return "\n".join(lines) + "\n"


def deck_text(netlist_file, waveform_file, start_file, code=CODE, release=RELEASE_PS, stop=STOP_PS,
              step=STEP_PS):
    """Refbuf, both phase paths at one code and the four demuxes in the lane's release chain."""
    lines = ["* Divider release chain on both phase paths"]
    lines += phase_sweep.path_lines(netlist_file, [(0.0, code)], stop, demux=None)
    lines += [
        "",
        f".include {PARTS / 'pattern_register.sp'}",
        "",
        "* div_rst from a register on the data clocks through 1 kOhm",
        f"Vrel s_rel 0 pwl(0 {{vdd}} {release:g}p {{vdd}} {release + RELEASE_EDGE_PS:g}p 0)",
        "Xrelease s_rel ck_dn ck_dp s_rst vdd 0 release_register",
        "Rrst s_rst div_rst 1k",
        phase_sweep._wire("div_rst", 0.15),
        "",
        "* pattern registers in place of the slicers, each on its demux's clock",
    ]
    for name, clock, *_ in DEMUXES:
        lines.append(f"Xp{name} {clock} pat_{name} vdd 0 pattern_register")
        lines.append(phase_sweep._wire(f"pat_{name}", 3))

    lines += ["", "* demuxes in the release chain D0, D1, E0, E1, from the lane's netlist"]
    lines += chain_lines()

    lines += ["", "* demux outputs to the logic, 5 fF of wire and an input"]
    for name in lane.OUTPUTS:
        lines.append(phase_sweep._wire(name, 5))
        lines.append(f"Cl_{name} {name} 0 {lane.LOGIC_LOAD:.3e}")
    lines += [
        "",
        "* The flip-flops of the chain give no operating point, so the run starts from",
        "* that of the parked paths alone, and the chain and registers from zero.",
        f".include {start_file}",
    ]
    lines += phase_sweep.transient_lines(probes(), waveform_file, step, stop, uic=True)
    return "\n".join(lines) + "\n"


def chain_lines(netlist=LANE_NETLIST):
    """The lane's demux and release latch instances and every element on their nets.

    The lines are those of rx_lane, with vss tied to ground and the slicer
    outputs replaced by the pattern registers, so that the bench runs the
    chain exactly as the lane wires it. The wires are those of the
    chain nets and of the outputs that only the chain uses.
    """
    path = Path(netlist)
    if not path.is_file():
        raise ReleaseError(f"no lane netlist at {path}")
    text = path.read_text()
    if ".subckt rx_lane" not in text:
        raise ReleaseError(f"{path} holds no rx_lane")
    body = text[text.index(".subckt rx_lane"):]
    instances, wires = [], []
    for line in body.splitlines():
        words = line.split()
        if not words or line.startswith(("*", "+")):
            continue
        tied = " ".join(BENCH_NODES.get(word, word) for word in words)
        if words[0][:1] in "Xx" and words[-1] in ("demux", "release_latch"):
            instances.append(tied)
        elif words[0][:1] in "RrCcLlVv" and set(words[1:3]) & set(CHAIN_WIRES):
            wires.append(tied)
    names = sorted(line.split()[0].lower() for line in instances)
    if names.count("xmd0") + names.count("xmd1") + names.count("xme0") + names.count("xme1") != 4:
        raise ReleaseError(f"{path} does not hold the demuxes xmd0, xmd1, xme0 and xme1")
    missing = sorted(set(CHAIN_WIRES) - {line.split()[1] for line in wires if line.startswith("Cw_")})
    if missing:
        raise ReleaseError(f"{path} has no wire on {', '.join(missing)}")
    return instances + wires


def probes():
    names = ["vdd", "ck_dp", "ck_dn", "ck_ep", "ck_en", "ri_p", "div_rst", "rst_end"]
    names += [ck2g for *_, ck2g in DEMUXES]
    names += list(CHAIN_NETS)
    for name, *_ in DEMUXES:
        names += [f"xm{name}.rl", f"xm{name}.ckb", f"xm{name}.n0", f"pat_{name}"]
    names += [output for *_, outputs, _ in DEMUXES for output in outputs]
    return [f"v({name})" for name in names]


def column(table, node):
    key = f"v({node})"
    if key not in table:
        raise ReleaseError(f"the waveform has no node {node}")
    return table[key]


def time_ps(table):
    if "time" not in table:
        raise ReleaseError("the waveform has no time column")
    return np.asarray(table["time"], dtype=float) * 1e12


def supply(table):
    vdd = column(table, "vdd")
    if vdd.size == 0 or not np.all(np.isfinite(vdd)):
        raise ReleaseError("the supply holds no finite value")
    return float(np.median(vdd))


def release_time(t, div_rst, level):
    """Instant (ps) at which div_rst falls through level for good, once in the run."""
    falls = measure.crossings(t, div_rst, level, "fall")
    rises = measure.crossings(t, div_rst, level, "rise")
    if falls.size != 1 or np.any(rises > falls[0]):
        raise ReleaseError(f"div_rst falls {falls.size} times and rises {rises.size} times, not once for good")
    return float(falls[0])


def closed_latch(t, clock, level, release):
    """Time (ps) from the last rising ck_dp to the release, which must come before ck_dp falls.

    D0's latch is closed while ck_dp is high, so a release in that time
    passes when the latch opens, as in every later demux. A release while it
    is open would time the bench register, not the chain.
    """
    rises = measure.crossings(t, clock, level, "rise")
    falls = measure.crossings(t, clock, level, "fall")
    before = rises[rises < release]
    if before.size == 0 or np.any((falls > before[-1]) & (falls < release)):
        raise ReleaseError("div_rst falls while the latch of D0 is open")
    return float(release - before[-1])


def arrival(t, wave, level, after, direction, once):
    """First crossing (ps) of wave in direction after the instant after; with once, its last crossing."""
    wanted = measure.crossings(t, wave, level, direction)
    wanted = wanted[wanted > after - CAUSE_LEAD_PS]
    if wanted.size == 0:
        raise ReleaseError(f"no {direction} after the release")
    moves = measure.crossings(t, wave, level, "both")
    if once and np.any(moves > wanted[0]):
        raise ReleaseError("the node moves again after its release")
    return float(wanted[0])


def edge_distance(t, clock, level, at, direction):
    """Distance (ps) from at to the nearer crossing of clock in direction, which must lie on both sides."""
    edges = measure.crossings(t, clock, level, direction)
    before, later = edges[edges <= at], edges[edges > at]
    if before.size == 0 or later.size == 0:
        raise ReleaseError("no capturing clock edge on both sides of the arrival")
    return float(min(at - before[-1], later[0] - at))


def hops(table):
    """Distance (ps) of every hop, the arrival (ps) at every D node, and div_rst's fall after ck_dp rises."""
    t = time_ps(table)
    level = supply(table) / 2
    release = release_time(t, column(table, "div_rst"), level)
    phase = closed_latch(t, column(table, "ck_dp"), level, release)

    # follow the release down the chain, each node after the one that moves it
    arrivals = {"div_rst": release}
    for node, cause, direction, once in ARRIVALS:
        try:
            arrivals[node] = arrival(t, column(table, node), level, arrivals[cause], direction, once)
        except (ReleaseError, ValueError) as exc:
            raise ReleaseError(f"{node}: {exc}") from exc

    # every divider must have been held before its release
    for name, _, _, reset_out, _, _ in DEMUXES:
        rises = measure.crossings(t, column(table, reset_out), level, "rise")
        rises = rises[rises < arrivals[reset_out]]
        if rises.size and arrivals[reset_out] - rises[-1] < HELD_PS:
            raise ReleaseError(f"{reset_out} was high for {arrivals[reset_out] - rises[-1]:.1f} ps before its "
                               f"release, so the divider of {name} was not held")

    # time each arrival against its capturing clock
    result = {}
    for name, data, clock, direction in HOPS:
        try:
            result[name] = edge_distance(t, column(table, clock), level, arrivals[data], direction)
        except (ReleaseError, ValueError) as exc:
            raise ReleaseError(f"hop {name} ({data} against {clock}): {exc}") from exc
    return result, arrivals, phase


def launched_bits(t, clock, data, level, after, read_after=READ_AFTER_PS):
    """Rising clock edges (ps) later than after and the bit that each launched, read read_after later."""
    edges = measure.crossings(t, clock, level, "rise")
    edges = edges[(edges > after) & (edges + read_after <= t[-1])]
    values = measure.sample(t, data, edges + read_after)
    return edges, measure.logic_level(values, 2 * level)


def launch_edges(edges, bits, words, first_launch, sequence=SEQUENCE):
    """Index of the launch edge of the bit that each output q0..q3 holds in the first word.

    Each row of words is one word of q0..q3, which hold four consecutive
    launched bits, four launches on from the row before. The oldest bit of the
    first row is searched among the last sequence launches (or all there
    are) that leave all four bits of that row launched before first_launch,
    the launch of the first word, and the fit must be unique and exact.
    """
    words = np.asarray(words, dtype=int)
    last = np.count_nonzero(edges <= first_launch) - 4
    if last < 0:
        raise ReleaseError("fewer than four launches before the first word")
    low = max(0, last - sequence + 1)
    span = last - low + 4 * len(words)
    window = bits[low:low + span]
    if len(window) < span:
        raise ReleaseError("the run ends before the last bit of the search was launched and read")
    try:
        first, slots, errors = dividers.fit_words(words, window)
    except dividers.BenchError as exc:
        raise ReleaseError(str(exc)) from exc
    if errors:
        raise ReleaseError(f"the best fit leaves {errors} captured bits wrong")
    return [low + first + slot for slot in slots]


def word_reads(launches, captures, gap=LAUNCH_GAP_PS, read=WORD_READ_PS):
    """Launch (ps) of the word that each capture takes from a demux, and the instant at which it is read.

    The word is the one launched last before the capture, at least gap before
    it, and there must be exactly one launch in the word's time before that.
    D0 launches on ck2g_d itself, so its word is the one of the capture before.
    """
    launched = []
    for capture in captures:
        inside = launches[(launches > capture - 4 * PERIOD_PS - gap) & (launches <= capture - gap)]
        if inside.size != 1:
            raise ReleaseError(f"{inside.size} ck2g launches in the word before the capture at {capture:.1f} ps")
        launched.append(inside[0])
    launched = np.array(launched)
    return launched, launched + read


def bit_map(table, start, skip=SKIP, words=WORDS):
    """Offset (UI) and lag of every demux output, captured on the rising edges of ck2g_d.

    start is the release of D0's divider, the fall of its rst_next. Offset
    and lag are those of imphase.bitmap, taken from the launch edge of the
    bit that each output holds in the first word read, relative to that of
    dq0.
    """
    t = time_ps(table)
    level = supply(table) / 2
    captures = measure.crossings(t, column(table, "ck2g_d"), level, "rise")
    captures = captures[captures > start][skip:skip + words]
    if captures.size < words:
        raise ReleaseError(f"{captures.size} rising edges of ck2g_d after the first {skip} past the release, "
                           f"not {words}")

    # fit each demux's words to its launched bits
    launch = {}
    for name, clock, _, _, outputs, ck2g in DEMUXES:
        try:
            launches, reads = word_reads(measure.crossings(t, column(table, ck2g), level, "rise"), captures)
            if reads[-1] > t[-1]:
                raise ReleaseError(f"the run ends before the last word is read at {reads[-1]:.1f} ps")
            edges, bits = launched_bits(t, column(table, clock), column(table, f"pat_{name}"), level, start)
            captured = np.array([measure.logic_level(measure.sample(t, column(table, output), reads), 2 * level)
                                 for output in outputs[::-1]]).T
            found = launch_edges(edges, bits, captured, launches[0])
        except (ReleaseError, ValueError) as exc:
            raise ReleaseError(f"demux {name}: {exc}") from exc
        for output, index in zip(outputs[::-1], found):
            launch[output] = edges[index]

    # place every output against dq0
    result = {}
    for output, at in launch.items():
        raw = np.round((at - launch["dq0"]) / (UI_PS / 2)) / 2
        result[output] = (float(raw % WORD_UI), -int(np.floor(raw / WORD_UI)))
    return result


def map_errors(found, expected=BITMAP):
    """Outputs whose offset or lag differs from the expected map; the map must name every output."""
    if set(found) != set(expected):
        raise ReleaseError("the map does not name exactly the outputs of the table")
    return sum(1 for name in expected if found[name] != expected[name])


def figures(table):
    """Every hop distance, the smallest as margin_ps, and the outputs off the bit map."""
    distances, arrivals, phase = hops(table)
    result = {f"hop_{name}_ps": value for name, value in distances.items()}
    result["margin_ps"] = min(distances.values())
    result["release_after_ck_dp_ps"] = phase
    found = bit_map(table, arrivals["rst_d1"])
    result["map_errors"] = map_errors(found)
    return result, found


def free_nodes(nodes, text):
    """Node voltages less those of top-level nodes that only independent sources touch.

    KLU takes no .ic on such a node (vbench), since it has no diagonal
    element. Every other node keeps its voltage, the supply's too, because
    with uic a capacitor to a node without one starts as if that node were
    at 0 V.
    """
    touched = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0].upper() in "RCLNMXDEGB":
            touched.update(field.lower() for field in fields[1:])
    return {name: volts for name, volts in nodes.items() if "." in name or name in touched}


def run(folder, header_file, netlist_file, code=CODE, stop=STOP_PS, **options):
    """Operating point of the parked paths, then the chain run from it, in folder; its waveform table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # solve the parked paths, then run the chain from them
    held = held_text(netlist_file, code, stop)
    nodes = start.take(held, folder / "op", header_file=header_file)
    start_file = start.write_ic(free_nodes(nodes, held), folder / "start.ic").resolve()
    waveform = folder / WAVEFORM
    waveform.unlink(missing_ok=True)
    deck = folder / "release.sp"
    deck.write_text(deck_text(netlist_file, WAVEFORM, start_file, code=code, stop=stop, **options))
    spice.run([deck], folder, header_file=header_file)
    return read_waveform(waveform, stop)


def read_waveform(path, stop=STOP_PS):
    """Waveform table of a chain run, which must hold every probe up to its stop."""
    table = spice.read_table(path, ["time"] + probes())
    end = table["time"][-1] * 1e12
    if end < stop - 1.0:
        raise ReleaseError(f"the run ends at {end:.1f} ps, before its stop at {stop:g} ps")
    return table
