"""Whole-lane transient: deck, run and comparison with the bits sent."""

import os
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from imphase import bitmap, code, eye, measure, prbs, spice, start

ROOT = spice.ROOT
LEAVES = ["rx_term", "ctle", "slicer", "refbuf", "pi", "cml2cmos", "dcdb", "demux", "release_latch", "bias"]
UI = 62.5e-12
PERIOD = 2 * UI
SLICERS = ("d0", "d1", "e0", "e1")
OUTPUTS = [f"dq{k}" for k in range(8)] + [f"eq{k}" for k in range(8)] + ["ck2g_d", "ck2g_e"]

# lane timing
TX_START = 50e-12
PARK_EDGE = 20e-12
RELEASE = 0.4e-9
SETTLE = 1.8e-9
LOGIC_LOAD = 0.5e-15

# idle transient, and the stretch at its end over which the supply current is read
# The slicers' trim nodes charge to vdd through their resistors for a few ns
# after pd rises, so the run lasts 4 ns.
IDLE_STOP = 4e-9
IDLE_READ = 0.5e-9

# The idle current still falls slowly at the end of the idle run, so the last
# two stretches need only agree to 0.05 % of the active current, which moves
# idle_pct by at most 0.05 points.
IDLE_SETTLED = 5e-4

# sources held from t = 0 until this time, and the run that settles the demuxes from 0 V
HOLD = 1e-6
DEMUX_SETTLE = 100e-12

# nodes that every start must hold
START_NODES = ("vdd", "ibias", "xlane.dp", "xlane.dn")

# reference current into ibias at res_scale 1; the bench draws it from vbench,
# not from the lane's supply, and pd shunts it to vss while the lane is idle
IREF = 20e-6


@dataclass
class Setup:
    code_d: int
    bits: int = 72
    offset: int = 0
    trims: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def netlist_text(standins=(), leaves=LEAVES):
    """Leaf netlists for a run outside signoff, with named stand-ins swapped in."""
    parts = []
    for leaf in leaves:
        if leaf in standins:
            path = ROOT / "benches" / "standins" / f"{leaf}.sp"
        else:
            path = ROOT / "spice" / f"{leaf}.sp"
        if not path.is_file():
            raise spice.SpiceError(f"no netlist for {leaf} at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def _pin(name, level):
    node = "hi" if level else "lo"
    return f"R{name} {name} {node} 1k"


def _trim_pins(slicer, value):
    if not -31 <= value <= 31:
        raise ValueError(f"trim {value} of slicer {slicer} is outside -31..31")
    magnitude = abs(value)
    bits = [1 if value < 0 else 0] + [(magnitude >> k) & 1 for k in range(4, -1, -1)]
    return [(f"trim_{slicer}_{5 - k}", bit) for k, bit in enumerate(bits)]


def _code_pins(path, value):
    sgn_i, sgn_q, th, dl = code.decode(value)
    pins = [(f"sgn_i_{path}", sgn_i), (f"sgn_q_{path}", sgn_q)]
    pins += [(f"th_{path}{k}", th[k]) for k in range(16)]
    pins += [(f"dl_{path}{k}", dl[k]) for k in range(3)]
    return pins


def lane_ports():
    text = (ROOT / "spice" / "rx_lane.sp").read_text()
    start = text.index(".subckt rx_lane")
    lines = []
    for line in text[start:].splitlines():
        if lines and not line.startswith("+"):
            break
        lines.append(line.lstrip("+"))
    return " ".join(lines).split()[2:]


def source_lines(pattern, start):
    """Bench sources: reference current, control levels, transmitter and channel."""
    return [
        "Vbench vbench 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "Iref vbench ibias {%gu/res_scale}" % (IREF * 1e6),
        "",
        "* transmitter and channel",
        prbs.tx_lines(pattern, start, "tx", "txp", "txn"),
        "Xchan txp txn padp padn channel",
    ]


def circuit_lines(setup, pattern, netlist_file, held=False):
    """Lane bench circuit: transmitter, channel, reference, lane, static controls.

    held keeps every source at its t = 0 value.
    """
    pins = [("pd", 0), ("cal", 0)] + _setup_pins(setup)
    lines = _bench_lines(pattern, netlist_file, held)
    park = "{vdd}" if held else f"pwl(0 {{vdd}} {PARK_EDGE:.4e} 0)"
    reset = "{vdd}" if held else f"pwl(0 {{vdd}} {RELEASE:.4e} {{vdd}} {RELEASE + 20e-12:.4e} 0)"
    lines += [
        "* park and divider reset from logic registers, both high at the start",
        f"Vpark park_src 0 {park}",
        "Rpark park park_src 1k",
        f"Vrst rst_src 0 {reset}",
        "Rrst div_rst rst_src 1k",
        "",
        "* static controls",
    ]
    lines += [_pin(name, level) for name, level in pins]
    lines += _lane_lines()
    return lines


def start_text(setup, netlist_file, held=False):
    """Lane bench circuit at t = 0, the same for every pattern offset.

    The transmitter rests at its middle level until its first bit, so every
    segment of a run shares one start.
    """
    return "\n".join(circuit_lines(setup, prbs.prbs7(16), netlist_file, held)) + "\n"


def deck_text(setup, netlist_file, waveform_file, start_file=None):
    """Lane bench deck, from its own operating point or from the node voltages in start_file."""
    tstop = SETTLE + setup.bits * UI + 4 * PERIOD
    pattern = prbs.prbs7(setup.offset + int(np.ceil(tstop / UI)) + 8)[setup.offset:]
    lines = circuit_lines(setup, pattern, netlist_file)

    probes = ["v(xlane.dp)", "v(xlane.dn)", "v(xlane.ck_dp)", "v(xlane.ck_dn)",
              "v(xlane.ck_ep)", "v(xlane.ck_en)", "i(vlane)"]
    probes += [f"v({name})" for name in OUTPUTS]
    if start_file is not None:
        lines += ["", f".include {start_file}"]
    lines += [""] + spice.transient_lines(1e-12, tstop, probes, waveform_file)
    return "\n".join(lines) + "\n"


def idle_circuit_lines(setup, netlist_file):
    """Idle lane: bias off, paths parked, dividers held.

    The transmitter rests at its middle level and the reference sources stay
    at their t = 0 values, as in the lane deck.
    """
    pins = [("pd", 1), ("park", 1), ("div_rst", 1), ("cal", 0)] + _setup_pins(setup)
    lines = _bench_lines(prbs.prbs7(16), netlist_file, held=True)
    lines += ["* controls of the idle lane"]
    lines += [_pin(name, level) for name, level in pins]
    lines += _lane_lines()
    return lines


def idle_deck_text(setup, netlist_file):
    """Operating point of the idle lane."""
    lines = idle_circuit_lines(setup, netlist_file)
    lines += [
        "",
        ".control",
        "op",
        "let idle_supply = -i(vlane)",
        "print idle_supply",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def idle_transient_text(setup, netlist_file, start_file, waveform_file):
    """Idle lane held for IDLE_STOP from the node voltages in start_file.

    start_file is the lane's own start, taken with pd low, so the bias turns
    off at t = 0.
    """
    lines = idle_circuit_lines(setup, netlist_file) + ["", f".include {start_file}", ""]
    lines += spice.transient_lines(1e-12, IDLE_STOP, ["i(vlane)"], waveform_file)
    return "\n".join(lines) + "\n"


def _setup_pins(setup):
    pins = _code_pins("d", setup.code_d)
    pins += _code_pins("e", code.edge_code(setup.code_d))
    for slicer in SLICERS:
        pins += _trim_pins(slicer, setup.trims[slicer])
    return pins


def _bench_lines(pattern, netlist_file, held=False):
    tx_start, reference = (HOLD, f"refclk tdel={HOLD:g}") if held else (TX_START, "refclk")
    return [
        "* imphase lane, PRBS7 through the channel",
        f".include {netlist_file}",
        f".include {ROOT / 'spice' / 'rx_lane.sp'}",
        f".include {ROOT / 'benches' / 'parts' / 'channel.sp'}",
        f".include {ROOT / 'benches' / 'parts' / 'refclk.sp'}",
        "",
        "* supplies",
        "Vlane vdd 0 {vdd}",
        *source_lines(pattern, tx_start),
        "",
        "* reference",
        f"Xrefclk ri_p ri_n rq_p rq_n {reference}",
        "",
    ]


def _lane_lines():
    lines = ["", "* logic inputs on the demux outputs"]
    lines += [f"Cl_{name} {name} 0 {LOGIC_LOAD:.3e}" for name in OUTPUTS]
    lines += ["", "Xlane " + " ".join("0" if port == "vss" else port for port in lane_ports()) + " rx_lane"]
    return lines


def _netlist(folder, netlist_file, standins):
    if netlist_file is None:
        netlist_file = Path(folder) / "cells.spice"
        netlist_file.write_text(netlist_text(standins))
    return Path(netlist_file).resolve()


def instances_of(cell):
    """Hierarchical names of the lane's instances of cell, as the deck places the lane."""
    text = (ROOT / "spice" / "rx_lane.sp").read_text()
    names = [line.split()[0].lower() for line in text.splitlines()
             if line[:1] in ("X", "x") and line.split()[-1] == cell]
    if not names:
        raise spice.SpiceError(f"the lane has no instance of {cell}")
    return [f"xlane.{name}" for name in names]


# cells whose storage nodes give the operating point no answer at ff, so the
# start solves it with their stand-ins and settles their transistors after it
START_CELLS = ("demux", "release_latch")


def start_netlist(netlist, cells=START_CELLS):
    """Netlist of the start: the lane's own, with the stand-ins of cells in place of the transistor ones.

    A cell that the netlist does not define is left out, so that a bench's own
    netlist of fewer cells can use it too.
    """
    text = Path(netlist).read_text()
    for cell in cells:
        if cell != "demux" and not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text,
                                             re.IGNORECASE | re.MULTILINE):
            continue
        behavioural = (ROOT / "benches" / "standins" / f"{cell}.sp").read_text()
        text = start.replace_subckt(text, cell, behavioural)
    return text


def take_start(setup, folder, header_file=None, header_text=None, netlist_file=None, standins=()):
    """Node voltages that start the lane, as .ic lines; return their file.

    The operating point is solved with the behavioural demux and release
    latch, whose storage converges at every corner. A short run from it with
    the transistor cells at 0 V, every source held, then settles their inner
    nodes, which replace the behavioural ones.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = _netlist(folder, netlist_file, standins)
    behavioural = folder / "start_cells.spice"
    behavioural.write_text(start_netlist(netlist))
    demuxes = [name for cell in START_CELLS for name in instances_of(cell)]

    outside = start.take(start_text(setup, behavioural.resolve()), folder / "op", header_text=header_text,
                         header_file=header_file, required=START_NODES)
    outside = start.without(outside, demuxes)
    held_ic = start.write_ic(outside, folder / "op.ic").resolve()
    settled = start.take(start_text(setup, netlist, held=True) + f".include {held_ic}\n", folder / "settle",
                         header_text=header_text, header_file=header_file,
                         tail=start.settle_lines(DEMUX_SETTLE), at=DEMUX_SETTLE)
    inside = start.within(settled, demuxes)
    return start.write_ic({**outside, **inside}, folder / "start.ic").resolve()


def run(setup, folder, header_file=None, header_text=None, netlist_file=None, standins=(),
        start_file=None):
    """Run the lane at setup's codes in folder; return the waveform table."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = _netlist(folder, netlist_file, standins)
    return _transient(folder, "lane", lambda waveform: deck_text(setup, netlist, waveform, start_file),
                      header_file, header_text)


def run_idle(setup, folder, header_file=None, header_text=None, netlist_file=None, standins=()):
    """Operating point of the idle lane in folder; return the supply current in A."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = _netlist(folder, netlist_file, standins)
    deck = folder / "idle.sp"
    deck.write_text(idle_deck_text(setup, netlist))
    log = spice.run([deck], folder, header_text=header_text, header_file=header_file)
    return idle_current(log)


def run_idle_transient(setup, folder, start_file, header_file=None, header_text=None, netlist_file=None,
                       standins=()):
    """Idle lane held from start_file; return its supply current over the last two IDLE_READ stretches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = _netlist(folder, netlist_file, standins)
    table = _transient(folder, "idle", lambda waveform: idle_transient_text(setup, netlist, start_file, waveform),
                       header_file, header_text, ["time", "i(vlane)"])
    return idle_settled(table)


def _transient(folder, name, text, header_file, header_text, names=()):
    """Write deck name.sp from text(waveform file name), run it and read its waveform table."""
    waveform = folder / f"{name}.txt"
    if waveform.exists():
        waveform.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text(text(waveform.name))
    spice.run([deck], folder, header_text=header_text, header_file=header_file)
    return spice.read_table(waveform, names)


def idle_settled(table, read=IDLE_READ):
    """Supply current of the idle transient over its last stretch of read, and over the one before."""
    t = table["time"]
    current = -table["i(vlane)"]
    stop = t[-1]
    last = mean_current(t, current, stop - read, stop)
    before = mean_current(t, current, stop - 2 * read, stop - read)
    return last, before


def idle_current(log):
    """Lane supply current that the idle deck prints, in A."""
    found = spice.measures(log)
    if "idle_supply" not in found:
        raise spice.SpiceError("idle run printed no idle_supply")
    current = found["idle_supply"]
    if current < 0:
        raise spice.SpiceError(f"idle lane returns {-current:.3e} A to its supply")
    return current


def mean_current(t, current, start, stop):
    """Time average over [start, stop] of a current drawn from the supply."""
    t, current = measure.checked_waveform(t, current)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("current window outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    charge = np.trapezoid(np.interp(grid, t, current), grid)
    if charge < 0:
        raise ValueError("supply delivers negative charge; check the current's sign")
    return charge / (stop - start)


def supply_current(table, window):
    return mean_current(table["time"], -table["i(vlane)"], window[0], window[1])


def differential(table):
    return table["time"], table["v(xlane.dp)"] - table["v(xlane.dn)"]


def data_words(table, vdd):
    """Data words of dq[7:0] sampled just before each rising edge of ck2g_d."""
    t = table["time"]
    edges = measure.crossings(t, table["v(ck2g_d)"], vdd / 2, "rise")
    edges = edges[(edges > RELEASE + 8 * PERIOD) & (edges < t[-1])]
    if edges.size < 2:
        raise ValueError("ck2g_d does not run after the divider release")
    before = edges - 2e-12
    words = np.stack(
        [measure.logic_level(measure.sample(t, table[f"v(dq{k})"], before), vdd) for k in range(8)],
        axis=1,
    )
    return edges, words


def compared_stream(table, vdd, settle=SETTLE):
    """ck2g_d captures after settle, and the serial data bits that the bit map reads from them."""
    edges, words = data_words(table, vdd)
    keep = edges > settle
    edges, words = edges[keep], words[keep]
    names = [f"dq{k}" for k in range(8)]
    offsets = [int(bitmap.BITMAP[name][0]) for name in names]
    lags = [bitmap.BITMAP[name][1] for name in names]
    return edges, measure.serialize(words, offsets, lags)


def compare(table, vdd, settle=SETTLE):
    """Errors, compared bits and the window of the comparison."""
    edges, stream = compared_stream(table, vdd, settle)
    errors, shift = measure.pattern_errors(stream, prbs.prbs7(127))
    return errors, stream.size, (edges[0], edges[-1]), shift


def sampling_instants(table, vdd, sample_delay):
    """Times at which the data slicers sample: clock crossings plus their delay."""
    t = table["time"]
    d0 = measure.crossings(t, table["v(xlane.ck_dp)"], vdd / 2, "rise")
    d1 = measure.crossings(t, table["v(xlane.ck_dn)"], vdd / 2, "rise")
    return np.sort(np.concatenate((d0, d1))) + sample_delay


def window_instants(table, vdd, window, sample_delay):
    """Data sampling instants inside the compared window."""
    instants = sampling_instants(table, vdd, sample_delay)
    instants = instants[(instants > window[0]) & (instants < window[1])]
    if instants.size == 0:
        raise ValueError("no data sampling instant in the compared window")
    return instants


def data_samples(table, vdd, window, sample_delay):
    """Data sampling instants inside the compared window, and the rising ck_dp crossings among them."""
    instants = window_instants(table, vdd, window, sample_delay)
    rises = measure.crossings(table["time"], table["v(xlane.ck_dp)"], vdd / 2, "rise")
    rises = rises[(rises + sample_delay > window[0]) & (rises + sample_delay < window[1])]
    if rises.size == 0:
        raise ValueError("no data sampling instant in the compared window")
    return instants, rises


def margin(table, vdd, window, sample_delay):
    """Smallest |v(dp)-v(dn)| at the data slicers' sampling instants in window."""
    t, v = differential(table)
    instants = window_instants(table, vdd, window, sample_delay)
    return float(np.min(np.abs(measure.sample(t, v, instants))))


def eye_centre_offset(table, vdd, sample_delay, start):
    """Time from the data sampling instants to the eye centre, folded into one UI."""
    t, v = differential(table)
    centre = eye.measure(t, v, UI, settle=start).lock_phase
    instants = sampling_instants(table, vdd, sample_delay)
    instants = instants[instants > start]
    sampled = measure.phase_mod(instants, UI)
    return float(measure.wrap(centre - sampled, UI))


def supply_energy(table, vdd, window):
    return measure.energy_per_bit(table["time"], -table["i(vlane)"], vdd, window[0], window[1], UI)


def header_param(text, name):
    """Value of one .param line of a corner header; a missing or garbled value raises."""
    values = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise spice.SpiceError(f"the header sets {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError as exc:
        raise spice.SpiceError(f"{name} in the header is not a number: {values[0]}") from exc


def reference_current(header_text):
    """Current that the bench drives into ibias at the header's res_scale."""
    scale = header_param(header_text, "res_scale")
    if scale <= 0:
        raise spice.SpiceError(f"res_scale must be positive, not {scale}")
    return IREF / scale


def signoff_files():
    """Header and netlist that signoff hands a command bench, if it does."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise spice.SpiceError("signoff gave only one of SIGNOFF_HEADER and SIGNOFF_NETLIST")
    return header, netlist
