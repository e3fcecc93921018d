"""Code steps while the clock runs: deck, step schedule and edge distances."""

import re
from pathlib import Path

import numpy as np

from imphase import code, spice
from imphase.measure import crossings, phase_mod, wrap

ROOT = spice.ROOT
PARTS = ROOT / "benches" / "parts"
PERIOD_PS = code.PERIOD_PS
CODES = code.CODES
HALF = CODES // 2

LEAVES = ["refbuf", "pi", "cml2cmos", "dcdb", "demux"]
CLOCKS = ("ck_dp", "ck_dn", "ck_ep", "ck_en")
PATHS = ("d", "e")
BIAS_LINES = ("nb_ref", "nb_pi", "nb_dl", "nb_trim")

# kit cells of the code register
KIT_NETLIST = Path("asap7", "netlist", "asap7sc7p5t_28_R.cdl")
KIT_CELLS = ("DFFASRHQNx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R")

# first data code of the walk; the edge path runs at code + 64. The whole walk is
# one ngspice run, so that the settling from park and the operating points are
# paid once (two runs side by side took 640 to 690 CPU s at ff against 600).
START = 64

# schedule, ps
PARK_EDGE_PS = 20.0
RELEASE_PS = 300.0
RESET_PS = 200.0
LOAD_PS = 500.0
FIRST_STEP = 1
REFERENCE_PS = 250.0
D_MARGIN_PS = 100.0
D_EDGE_PS = 20.0
STEP_PS = 1.0
PIN_WIRE_FF = 5.0


def walk(start):
    """Data codes of the walk: by 1 and by 8 both ways across both quadrant boundaries, each half ended by half a period.

    From start (a multiple of 64) the data code steps by 8 down and back across
    its boundary, by 1 down across it, then half a period, which brings it just
    below the opposite boundary. There it steps by 1 up across that boundary, by
    8 down and back, and half a period back to start. The steps by 8 start or end
    at level 14, where two cells change sides with the sign.
    """
    if start % 64:
        raise ValueError(f"the walk starts on a quadrant boundary, not at {start}")
    offsets = (0, -8, 0, -1, -1 + HALF, HALF, -8 + HALF, HALF, 0)
    return [(start + offset) % CODES for offset in offsets]


def step_size(old, new):
    """Signed code step from old to new, folded into -128..127."""
    return int((new - old + HALF) % CODES - HALF)


def pin_names(path):
    names = [f"sgn_i_{path}", f"sgn_q_{path}"]
    names += [f"th_{path}{k}" for k in range(15, -1, -1)]
    names += [f"dl_{path}{k}" for k in range(2, -1, -1)]
    return names


def path_code(path, value):
    return value if path == "d" else code.edge_code(value)


def pin_levels(path, codes):
    """Level of each code pin of a path, one entry per code in order."""
    levels = {name: [] for name in pin_names(path)}
    for value in codes:
        sgn_i, sgn_q, th, dl = code.decode(path_code(path, value))
        levels[f"sgn_i_{path}"].append(sgn_i)
        levels[f"sgn_q_{path}"].append(sgn_q)
        for k in range(16):
            levels[f"th_{path}{k}"].append(th[k])
        for k in range(3):
            levels[f"dl_{path}{k}"].append(dl[k])
    return levels


def toggling(codes):
    """Names of the pins of both paths that change somewhere in codes."""
    names = []
    for path in PATHS:
        for name, levels in pin_levels(path, codes).items():
            if len(set(levels)) > 1:
                names.append(name)
    return names


# Where rclk rises, in ps, modulo its 500 ps period, with the first codes of
# either segment. The first rclk edge after the divider release comes 500 ps
# later (917 ps at ss, 765 ps at ff), once the paths have settled from park.
# The register's inputs move midway between edges, and the bench refuses a run
# in which an input moves within 100 ps of an edge. The value at tt lies
# between the two that were measured.
FIRST_LOAD_PS = {"tt": 340.0, "ss": 419.0, "ff": 265.0}


def first_load(corner):
    if corner not in FIRST_LOAD_PS:
        raise ValueError(f"no rclk timing for corner {corner}")
    return FIRST_LOAD_PS[corner]


def load_times(first_load, count):
    """Register clock edges, in ps, expected to load each code after the first."""
    return first_load + LOAD_PS * (FIRST_STEP + np.arange(count))


def data_times(first_load, count):
    """Times at which the register's inputs move to each code after the first, midway between loads."""
    return load_times(first_load, count) - LOAD_PS / 2


def kit_cells_text(root=None):
    """The register's cells from the kit's netlist, with device names and junctions for ngspice."""
    root = Path(root) if root else spice.pdk_root()
    path = root / KIT_NETLIST
    if not path.is_file():
        raise spice.SpiceError(f"the kit has no standard-cell netlist at {path}")
    text = path.read_text()
    parts = ["* Kit standard cells of the code register, written by imphase/codestep.py from the kit's netlist"]
    for cell in KIT_CELLS:
        match = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise spice.SpiceError(f"the kit's netlist has no cell {cell}")
        lines = match.group(0).splitlines()
        parts.append(lines[0])
        for line in lines[1:-1]:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("M"):
                raise spice.SpiceError(f"unexpected line in {cell}: {line}")
            fins = [field for field in fields if field.lower().startswith("nfin=")]
            if len(fields) < 6 or len(fins) != 1:
                raise spice.SpiceError(f"unexpected device in {cell}: {line}")
            count = int(fins[0].split("=")[1])
            name, drain, gate, source, body, model = fields[:6]
            area = f"{count}*27n*34n"
            perimeter = f"2*({count}*27n+34n)"
            parts.append(f"N{name} {drain} {gate} {source} {body} {model} l=20n nfin={count} "
                         f"asej={{{area}}} adej={{{area}}} psej={{{perimeter}}} pdej={{{perimeter}}}")
        parts.append(".ENDS")
    return "\n".join(parts) + "\n"


def _device(name, drain, gate, source, model, fins):
    body = "0" if model.startswith("n") else "vdd"
    area = f"{fins}*27n*34n"
    perimeter = f"2*({fins}*27n+34n)"
    return (f"{name} {drain} {gate} {source} {body} {model} l=20n nfin={fins} "
            f"asej={{{area}}} adej={{{area}}} psej={{{perimeter}}} pdej={{{perimeter}}}")


def _wire(node, femto):
    return f"Cw_{node} {node} 0 {{{femto}f*cap_scale*wire_scale}}"


def _pwl(levels, times):
    """PWL points of a register input that takes levels[k] from times[k - 1] on."""
    value = lambda level: "{vdd}" if level else "0"
    points = [f"0 {value(levels[0])}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            at = times[index - 1]
            points.append(f"{at:g}p {value(levels[index - 1])}")
            points.append(f"{at + D_EDGE_PS:g}p {value(levels[index])}")
    return " ".join(points)


def probes(codes):
    return ["v(ri_p)"] + [f"v({clock})" for clock in CLOCKS] + ["v(ck2g_d)", "v(rclk)"] + \
        [f"v({name})" for name in toggling(codes)]


def stop_time(first_load, count):
    """End of a run, a load period and half a clock period after the last expected load.

    A half-period step in the walk moves the data clock, and with it the divider
    and rclk, by half a clock period, so the last load can come that much later
    than expected and still needs a whole load period after it.
    """
    return float(load_times(first_load, count)[-1] + LOAD_PS + PERIOD_PS / 2)


def register_bit(name, first_level):
    """Register bit of pin name, fed from s_name; a bit that starts high is set, one that starts low is reset."""
    preset = "reset_n vdd" if first_level else "vdd reset_n"
    return f"Xr_{name} s_{name} rclk {preset} {name} vdd 0 code_bit"


def circuit_lines(codes, netlist_file, kit_file, first_load, held=False):
    """Circuit of refbuf and both phase paths with their lane loads, the code stepped from a register.

    held leaves every pin on its driver alone at the first code, for the
    operating point that starts the run.
    """
    codes = list(codes)
    count = len(codes) - 1
    inputs = data_times(first_load, count)
    moving = [] if held else toggling(codes)
    lines = [
        "* Code steps of both phase paths while the clock runs",
        f".include {netlist_file}",
        f".include {PARTS / 'refclk.sp'}",
        f".include {PARTS / 'demux_clock_load.sp'}",
        f".include {PARTS / 'slicer_clock_load.sp'}",
        f".include {kit_file}",
        f".include {PARTS / 'code_register.sp'}",
        "",
        "* supplies",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "",
        "* bias lines, a diode each as the bias block has",
    ]
    for line in BIAS_LINES:
        lines.append(f"I{line} vbench {line} {{20u/res_scale}}")
        lines.append(_device(f"N{line}", line, line, "0", "nmos_lvt", 2))
        lines.append(_wire(line, 5))

    lines += ["", "* reference and its buffer", "Xrefclk ri_p ri_n rq_p rq_n refclk"]
    lines += [_wire(node, 15) for node in ("ri_p", "ri_n", "rq_p", "rq_n")]
    lines.append("Xref ri_p ri_n rq_p rq_n oi_p oi_n oq_p oq_n nb_ref vdd 0 refbuf")
    lines += [_wire(node, 12) for node in ("oi_p", "oi_n", "oq_p", "oq_n")]

    lines += ["", "* park released at the start, after an operating point with the paths parked",
              f"Vpark s_park 0 pwl(0 {{vdd}} {PARK_EDGE_PS:g}p 0)", "Rpark s_park park 1k",
              "", "* divider reset of D0 released once the clocks run",
              f"Vrst s_rst 0 pwl(0 {{vdd}} {RELEASE_PS:g}p {{vdd}} {RELEASE_PS + 20:g}p 0)",
              "Rrst s_rst rst_d0 1k"]

    lines += ["", "* CTLE output as the slicers see it, 20 mV apart",
              "Vdp sdp 0 0.51", "Rdp sdp dp 200", "Vdn sdn 0 0.49", "Rdn sdn dn 200",
              _wire("dp", 12), _wire("dn", 12)]

    lines += ["", "* rclk from ck2g_d of D0", "Xrclk ck2g_d rclk vdd 0 code_clock",
              _wire("rclk", 5),
              "", "* register reset to the first codes, released before the first rclk edge",
              "* The reset is a pulse after the operating point.",
              f"Vreset s_reset 0 pwl(0 {{vdd}} 5p {{vdd}} 10p 0 {RESET_PS:g}p 0 {RESET_PS + 20:g}p {{vdd}})",
              "Rreset s_reset reset_n 1k"]

    for path in PATHS:
        kind = "data" if path == "d" else "edge"
        levels = pin_levels(path, codes)
        lines += ["", f"* {kind} path code register"]
        for name in pin_names(path):
            if name in moving:
                lines.append(f"V{name} s_{name} 0 pwl({_pwl(levels[name], inputs)})")
                lines.append(register_bit(name, levels[name][0]))
            else:
                tie = "0" if levels[name][0] else "vdd"
                lines.append(f"Xr_{name} {tie} {name} vdd 0 code_hold")
            lines.append(_wire(name, PIN_WIRE_FF))

        th = " ".join(f"th_{path}{k}" for k in range(15, -1, -1))
        dl = " ".join(f"dl_{path}{k}" for k in range(2, -1, -1))
        lines += ["", f"* {kind} path"]
        lines.append(f"Xpi{path} oi_p oi_n oq_p oq_n sgn_i_{path} sgn_q_{path} {th} "
                     f"pi{path}_p pi{path}_n nb_pi vdd 0 pi")
        lines += [_wire(f"pi{path}_p", 2), _wire(f"pi{path}_n", 2)]
        lines.append(f"Xcc{path} pi{path}_p pi{path}_n cm{path}_p cm{path}_n park vdd 0 cml2cmos")
        lines += [_wire(f"cm{path}_p", 0.15), _wire(f"cm{path}_n", 0.15)]
        lines.append(f"Xdl{path} cm{path}_p cm{path}_n {dl} ck_{path}p ck_{path}n park nb_dl vdd 0 dcdb")
        lines += [_wire(f"ck_{path}p", 10), _wire(f"ck_{path}n", 10)]

        # true clock to slicer and demux 0, complement to slicer and demux 1
        for index, clock in ((0, f"ck_{path}p"), (1, f"ck_{path}n")):
            name = f"{path}{index}"
            lines.append(f"Xs{name} dp dn {clock} vdd 0 slicer_clock_load")
            if name == "d0":
                # D0 whole, as its ck2g_d clocks the register; its data held low
                lines += [f"Rq_{name} q{name} lo 1k", _wire(f"q{name}", 3)]
                outputs = [f"dq{k}" for k in range(3, -1, -1)]
                lines.append(f"Xm{name} q{name} {clock} rst_d0 next_d0 {' '.join(outputs)} ck2g_d vdd 0 demux")
                lines += [_wire(node, 5) for node in outputs + ["ck2g_d"]]
                lines.append(_wire("next_d0", 0.15))
            else:
                lines.append(f"Xm{name} {clock} vdd 0 demux_clock_load")

    lines += [
        "",
        "* 1 GOhm on every node, as other benches need for an operating point at ff",
        ".option rshunt=1e9",
    ]
    return lines


def register_lines(codes, kit_file):
    """The register's moving bits alone, each held set or reset at its first level, for their start.

    The operating point of the whole circuit finds no answer with the flip-flops
    in it at ff, so the held circuit leaves them out and their nodes are taken
    here, where each flip-flop's set or reset decides its state. rclk is low as
    it is at the start of the run.
    """
    codes = list(codes)
    moving = toggling(codes)
    if not moving:
        raise ValueError(f"no code pin moves in the walk {codes}")
    lines = [
        "* Moving bits of the code register, set or reset to their first levels",
        f".include {kit_file}",
        f".include {PARTS / 'code_register.sp'}",
        "Vdd vdd 0 {vdd}",
        "Vrclk rclk 0 0",
        "Vreset reset_n 0 0",
    ]
    for path in PATHS:
        levels = pin_levels(path, codes)
        for name in pin_names(path):
            if name in moving:
                level = "{vdd}" if levels[name][0] else "0"
                lines.append(f"V{name} s_{name} 0 {level}")
                lines.append(register_bit(name, levels[name][0]))
                lines.append(_wire(name, PIN_WIRE_FF))
    lines += ["", "* 1 GOhm on every node, without which the flip-flops alone find no answer at ff",
              ".option rshunt=1e9"]
    return lines


def register_instances(codes):
    """Instance names of the register's moving bits, as circuit_lines and register_lines name them."""
    return [f"Xr_{name}" for name in toggling(codes)]


def deck_text(codes, netlist_file, kit_file, waveform_file, first_load, start_file, step_ps=STEP_PS, extra=()):
    """Transient deck of the code steps from the node voltages in start_file.

    start_file gives every node a voltage (the held circuit and the register's
    moving bits), so the run starts from it with no operating point of its own
    (uic): with the flip-flops in the circuit, that operating point took 105 CPU s
    of gmin and source stepping a segment at ff.
    """
    codes = list(codes)
    stop = stop_time(first_load, len(codes) - 1)
    lines = circuit_lines(codes, netlist_file, kit_file, first_load)
    lines += [
        "",
        "* start from the operating points of the circuit with its pins held and of the register",
        f".include {start_file}",
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(probes(codes) + list(extra)),
        f"tran {step_ps:g}p {stop:g}p 0 {step_ps:g}p uic",
        f"wrdata {waveform_file} " + " ".join(probes(codes) + list(extra)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def register_loads(rclk_rises, inputs, margin=D_MARGIN_PS):
    """The register clock edge that loads each input change.

    Every input change must lie at least margin from every edge, or the
    step's timing is not the register's, and the run is refused.
    """
    rises = np.asarray(rclk_rises, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    loads = np.empty(inputs.size)
    for index, at in enumerate(inputs):
        near = np.abs(rises - at).min() if rises.size else np.inf
        if near < margin:
            raise ValueError(f"register input change at {at:.1f} ps lies {near:.1f} ps from an rclk edge "
                             f"(rclk rises at {np.round(rises, 1).tolist()} ps)")
        later = rises[rises > at]
        if later.size == 0:
            raise ValueError(f"no rclk edge after the input change at {at:.1f} ps")
        loads[index] = later[0]
    if np.any(np.diff(loads) <= 0):
        raise ValueError("two code changes share one rclk edge")
    return loads


def settled_phase(rises, start, end, period=PERIOD_PS):
    """Phase (mod period) of the rising edges in [start, end) and their spread."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises < end)]
    if inside.size < 2:
        raise ValueError(f"fewer than two settled edges in {start:.1f} to {end:.1f} ps")
    phase = phase_mod(inside, period)
    spread = np.abs(wrap(inside - phase, period)).max()
    return phase, float(spread)


def step_edges(rises, loads, stop, reference=REFERENCE_PS, period=PERIOD_PS):
    """Distance of every rising edge around each step from the nearer of the old and new phases.

    rises maps each clock to its rising crossings. Step k loads at loads[k];
    its old phase comes from the edges in the reference span before it, its
    new phase from the reference span before the next load (or stop), and
    every edge from the load up to that span is judged. Returns one row a
    judged edge (step, clock, time, distance), and for each step the largest
    spread of its reference spans and the largest move of a clock's phase.
    """
    loads = np.asarray(loads, dtype=float)
    if loads.size == 0 or np.any(np.diff(loads) <= 0):
        raise ValueError("loads must be increasing and not empty")
    ends = np.append(loads[1:], stop)
    if np.any(ends - loads <= reference):
        raise ValueError("a step is shorter than its reference span")
    rows = []
    spread = np.zeros(loads.size)
    moved = np.zeros(loads.size)
    for clock in CLOCKS:
        if clock not in rises:
            raise ValueError(f"no crossings of {clock}")
        edges = np.asarray(rises[clock], dtype=float)
        for step, (load, end) in enumerate(zip(loads, ends)):
            old, old_spread = settled_phase(edges, load - reference, load, period)
            new, new_spread = settled_phase(edges, end - reference, end, period)
            spread[step] = max(spread[step], old_spread, new_spread)
            moved[step] = max(moved[step], abs(wrap(new - old, period)))
            judged = edges[(edges >= load) & (edges < end - reference)]
            if judged.size == 0:
                raise ValueError(f"{clock} has no edge between load and settling of step {step}")
            for at in judged:
                distance = min(abs(wrap(at - old, period)), abs(wrap(at - new, period)))
                rows.append((step, CLOCKS.index(clock), at, distance))
    return np.array(rows), spread, moved


def pulses(rises, falls, start, stop):
    """Narrowest high and low pulse of any clock between start and stop, with their clock and time."""
    narrowest = {"high": (np.inf, None, None), "low": (np.inf, None, None)}
    for clock in CLOCKS:
        if clock not in rises or clock not in falls:
            raise ValueError(f"no crossings of {clock}")
        times = np.concatenate((rises[clock], falls[clock]))
        kinds = np.concatenate((np.ones(len(rises[clock])), np.zeros(len(falls[clock]))))
        order = np.argsort(times)
        times, kinds = times[order], kinds[order]
        keep = (times >= start) & (times <= stop)
        times, kinds = times[keep], kinds[keep]
        if times.size < 3:
            raise ValueError(f"{clock} has fewer than three crossings from {start:.1f} ps")
        if np.any(kinds[1:] == kinds[:-1]):
            raise ValueError(f"{clock} crossings do not alternate")
        widths = np.diff(times)
        for width, kind, at in zip(widths, kinds[:-1], times[:-1]):
            level = "high" if kind == 1 else "low"
            if width < narrowest[level][0]:
                narrowest[level] = (float(width), clock, float(at))
    return narrowest


def figures(codes, rises, falls, loads, stop):
    """Bench figures of one or more segments' edges.

    codes holds the codes of each step in load order (old, new). The row's
    figure covers the steps of 1 and 8 codes; the half-period steps, which
    stand for a register loaded afresh at resume, are given apart.
    """
    codes = np.asarray(codes, dtype=int)
    loads = np.asarray(loads, dtype=float)
    if codes.shape != (loads.size, 2):
        raise ValueError("need one (old, new) code pair a load")
    rows, spread, moved = step_edges(rises, loads, stop)
    sizes = np.array([abs(step_size(old, new)) for old, new in codes])
    half = sizes[rows[:, 0].astype(int)] == HALF
    result = {}
    for name, chosen in (("edge_distance", ~half), ("half_step_distance", half)):
        if not np.any(chosen):
            continue
        picked = rows[chosen]
        worst = picked[np.argmax(picked[:, 3])]
        step = int(worst[0])
        result[f"{name}_ps"] = float(worst[3])
        result[f"{name}_from"] = int(codes[step, 0])
        result[f"{name}_to"] = int(codes[step, 1])
        result[f"{name}_clock"] = CLOCKS[int(worst[1])]
        result[f"{name}_at_ps"] = float(worst[2])
    narrow = pulses(rises, falls, loads[0] - REFERENCE_PS, stop)
    for level in ("high", "low"):
        width, clock, at = narrow[level]
        result[f"runt_{level}_ps"] = width
        result[f"runt_{level}_clock"] = clock
        result[f"runt_{level}_at_ps"] = at
    # reference spread and phase move of the steps the row judges
    small = sizes != HALF
    result["settle_ps"] = float(spread[small].max()) if np.any(small) else 0.0
    result["largest_step_ps"] = float(moved[small].max()) if np.any(small) else 0.0
    result["steps"] = int(loads.size)
    return result


def clock_edges(table, vdd):
    """Rising and falling crossings (ps) of each sampling clock through vdd/2."""
    t = table["time"] * 1e12
    rises = {clock: crossings(t, table[f"v({clock})"], vdd / 2, "rise") for clock in CLOCKS}
    falls = {clock: crossings(t, table[f"v({clock})"], vdd / 2, "fall") for clock in CLOCKS}
    return rises, falls


def pin_timing(table, vdd, names, loads):
    """Largest delay from a loading rclk edge to a pin's crossing, and the largest spread of one load's pins."""
    t = table["time"] * 1e12
    delays = []
    spread = 0.0
    for load in loads:
        moved = []
        for name in names:
            edges = crossings(t, table[f"v({name})"], vdd / 2, "both")
            after = edges[(edges > load) & (edges < load + LOAD_PS / 2)]
            if after.size > 1:
                raise ValueError(f"pin {name} crosses {after.size} times after the load at {load:.1f} ps")
            if after.size:
                moved.append(after[0] - load)
        if moved:
            delays.append(max(moved))
            spread = max(spread, max(moved) - min(moved))
    if not delays:
        raise ValueError("no pin moved after any load")
    return float(max(delays)), float(spread)


def pins_at(table, vdd, names, times):
    """Logic level of each pin at each time, 1 above 0.8 vdd, 0 below 0.2 vdd, else refused."""
    t = table["time"] * 1e12
    found = {}
    for name in names:
        values = np.interp(times, t, table[f"v({name})"])
        if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
            raise ValueError(f"pin {name} is between levels at a settled time")
        found[name] = (values > vdd / 2).astype(int).tolist()
    return found
