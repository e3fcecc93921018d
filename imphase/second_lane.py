"""Two lanes' clock paths on one reference and one supply network: deck and coupled noise."""

from pathlib import Path

import numpy as np

from imphase import code
from imphase import phase_sweep as sweep
from imphase.measure import checked_waveform, crossings, phase_mod, wrap

PERIOD_PS = code.PERIOD_PS
LANES = ("a", "b")
PATHS = sweep.PATHS
CLOCKS = ("ck_dp", "ck_dn", "ck_ep", "ck_en")
GROUPS = ("ref", "clk")
BIAS_GROUP = {"nb_ref": "ref", "nb_pi": "clk", "nb_dl": "clk", "nb_trim": "clk"}

# Supply network of a lane pair, each value for one rail (vdd and vss alike).
# Package, bumps and balls are off the die and do not move with its corners.
# Four bumps a rail serve the pair, each about 0.4 nH and 40 mOhm with its
# package via and the plane up to the package capacitors.
PACKAGE_L = "100p"
PACKAGE_R = "10m"
# Top-metal grid from the bump field to the tap of each lane, about 150 um
# of straps, so 0.5 Ohm a rail between the two lanes.
GRID_R = 0.25
# Lower-metal grid across a lane's clock area, from its tap to the refbuf and
# to the phase paths.
LOCAL_R = 0.3
# On-die decoupling of a lane, 100 pF of thin-oxide MOS capacitance (about a
# quarter of a lane's area), 20 pF beside refbuf and 80 pF beside the paths.
# Its series resistance, 50 ps times the capacitance, is the channel
# resistance of long-gate decoupling cells.
DECAP_PF = {"ref": 20.0, "clk": 80.0}
DECAP_TAU_PS = 50.0

# timing, ps
PARK_EDGE_PS = sweep.PARK_EDGE_PS
SETTLE_PS = 3000.0
STEP_EVERY_PS = 500.0
STEP_PHASE_PS = 62.5
STEP_PS = 1.0

# codes: lane B holds its data code, lane A walks across it
CODE_B = 64
SPAN = 4

CASES = ("step", "parked", "off", "held")


def walk(centre=CODE_B, span=SPAN):
    """Data codes of lane A, by one code a step: up span, down 2*span, up span."""
    if span < 1:
        raise ValueError("the walk needs a span of one code or more")
    up = list(range(centre, centre + span + 1))
    down = list(range(centre + span - 1, centre - span - 1, -1))
    back = list(range(centre - span + 1, centre + 1))
    return [value % code.CODES for value in up + down + back]


def step_times(count, settle=SETTLE_PS, every=STEP_EVERY_PS, phase=STEP_PHASE_PS):
    """Instants (ps) at which the code pins take each code after the first.

    Every step lands at one phase of the reference, because the register
    clock runs at a whole number of periods.
    """
    if (every / PERIOD_PS) % 1 or (settle / PERIOD_PS) % 1:
        raise ValueError("settle and step interval must be whole reference periods")
    return [settle + phase + every * index for index in range(count)]


def stop_time(codes, settle=SETTLE_PS, every=STEP_EVERY_PS):
    """End of a run, the settling time and one step interval for each code."""
    return settle + every * (len(codes) - 1) + every


def _device(name, drain, gate, source, body, model, fins):
    area = f"{fins}*27n*34n"
    perimeter = f"2*({fins}*27n+34n)"
    return (f"{name} {drain} {gate} {source} {body} {model} l=20n nfin={fins} "
            f"asej={{{area}}} adej={{{area}}} psej={{{perimeter}}} pdej={{{perimeter}}}")


def _wire(node, femto, ground):
    return f"Cw_{node} {node} {ground} {{{femto}f*cap_scale*wire_scale}}"


def supply_nodes(lane, group):
    return f"vdd_{lane}_{group}", f"vss_{lane}_{group}"


def supply_lines():
    """Package, grid and decoupling of both lanes' supplies."""
    lines = ["* supply at the package balls", "Vsupply vball 0 {vdd}",
             "", "* package and bumps of the lane pair",
             f"Rpkg_vdd vball vpkg {PACKAGE_R}", f"Lpkg_vdd vpkg vdd_bump {PACKAGE_L}",
             f"Rpkg_vss 0 gpkg {PACKAGE_R}", f"Lpkg_vss gpkg vss_bump {PACKAGE_L}"]
    for lane in LANES:
        lines += ["", f"* grid from the bumps to lane {lane.upper()}",
                  f"Rgrid_vdd_{lane} vdd_bump vdd_{lane} {{{GRID_R}*res_scale}}",
                  f"Rgrid_vss_{lane} vss_bump vss_{lane} {{{GRID_R}*res_scale}}"]
        for group in GROUPS:
            vdd, vss = supply_nodes(lane, group)
            capacitance = DECAP_PF[group]
            resistance = DECAP_TAU_PS / capacitance
            lines += [f"Rloc_{vdd} vdd_{lane} {vdd} {{{LOCAL_R}*res_scale}}",
                      f"Rloc_{vss} vss_{lane} {vss} {{{LOCAL_R}*res_scale}}",
                      f"Cdec_{lane}_{group} {vdd} dec_{lane}_{group} {{{capacitance:g}p*cap_scale}}",
                      f"Rdec_{lane}_{group} dec_{lane}_{group} {vss} {{{resistance:g}*res_scale}}"]
    return lines


def lane_lines(lane, schedule, powered=True, parked=False):
    """refbuf and both phase paths of one lane with their slicer and demux clock loads.

    schedule is a list of (time in ps, data code) from time 0. The bias lines
    carry no current when the lane is powered down, as with pd high, and
    park stays high when the lane is parked or powered down.
    """
    times = [at for at, _ in schedule]
    if times[0] != 0 or np.any(np.diff(times) <= sweep.EDGE_PS):
        raise ValueError(f"lane {lane} schedule must start at 0 and rise in time")
    vdd_ref, vss_ref = supply_nodes(lane, "ref")
    vdd, vss = supply_nodes(lane, "clk")
    name = lambda node: f"{node}_{lane}"
    park = name("park")

    lines = ["", f"* lane {lane.upper()} bias lines, a diode each as the bias block has"]
    for line in sweep.BIAS_LINES:
        ground = supply_nodes(lane, BIAS_GROUP[line])[1]
        current = "{20u/res_scale}" if powered else "0"
        lines.append(f"I{name(line)} vbench {name(line)} {current}")
        lines.append(_device(f"N{name(line)}", name(line), name(line), ground, ground, "nmos_lvt", 2))
        lines.append(_wire(name(line), 5, ground))

    lines += ["", f"* lane {lane.upper()} reference buffer on the shared reference",
              f"Xref_{lane} ri_p ri_n rq_p rq_n {name('oi_p')} {name('oi_n')} {name('oq_p')} {name('oq_n')} "
              f"{name('nb_ref')} {vdd_ref} {vss_ref} refbuf"]
    for pin in ("ri_p", "ri_n", "rq_p", "rq_n"):
        lines.append(f"Cw_{pin}_{lane} {pin} {vss_ref} {{15f*cap_scale*wire_scale}}")
    lines += [_wire(name(node), 12, vss) for node in ("oi_p", "oi_n", "oq_p", "oq_n")]

    if parked or not powered:
        lines += ["", f"* lane {lane.upper()} park held", f"Vpark_{lane} s_{park} 0 {{vdd}}"]
    else:
        lines += ["", f"* lane {lane.upper()} park released after the operating point",
                  f"Vpark_{lane} s_{park} 0 pwl(0 {{vdd}} {PARK_EDGE_PS:g}p 0)"]
    lines.append(f"Rpark_{lane} s_{park} {park} 1k")

    lines += ["", f"* lane {lane.upper()} CTLE output as the slicers see it, 20 mV apart",
              f"Vdp_{lane} s_{name('dp')} 0 0.51", f"Rdp_{lane} s_{name('dp')} {name('dp')} 200",
              f"Vdn_{lane} s_{name('dn')} 0 0.49", f"Rdn_{lane} s_{name('dn')} {name('dn')} 200",
              _wire(name("dp"), 12, vss), _wire(name("dn"), 12, vss)]

    for path in PATHS:
        kind = "data" if path == "d" else "edge"
        pins = sweep.pin_levels(path, [value for _, value in schedule])
        lines += ["", f"* lane {lane.upper()} {kind} path code pins"]
        for pin in sweep.pin_names(path):
            lines.append(f"V{name(pin)} s_{name(pin)} 0 pwl({sweep.pwl(pins[pin], times=times)})")
            lines.append(f"R{name(pin)} s_{name(pin)} {name(pin)} 1k")
        th = " ".join(name(f"th_{path}{k}") for k in range(15, -1, -1))
        dl = " ".join(name(f"dl_{path}{k}") for k in range(2, -1, -1))
        pi_p, pi_n = name(f"pi{path}_p"), name(f"pi{path}_n")
        cm_p, cm_n = name(f"cm{path}_p"), name(f"cm{path}_n")
        ck_p, ck_n = name(f"ck_{path}p"), name(f"ck_{path}n")

        lines += ["", f"* lane {lane.upper()} {kind} path"]
        lines.append(f"Xpi{path}_{lane} {name('oi_p')} {name('oi_n')} {name('oq_p')} {name('oq_n')} "
                     f"{name(f'sgn_i_{path}')} {name(f'sgn_q_{path}')} {th} {pi_p} {pi_n} {name('nb_pi')} "
                     f"{vdd} {vss} pi")
        lines += [_wire(pi_p, 2, vss), _wire(pi_n, 2, vss)]
        lines.append(f"Xcc{path}_{lane} {pi_p} {pi_n} {cm_p} {cm_n} {park} {vdd} {vss} cml2cmos")
        lines += [_wire(cm_p, 0.15, vss), _wire(cm_n, 0.15, vss)]
        lines.append(f"Xdl{path}_{lane} {cm_p} {cm_n} {dl} {ck_p} {ck_n} {park} {name('nb_dl')} {vdd} {vss} dcdb")
        lines += [_wire(ck_p, 10, vss), _wire(ck_n, 10, vss)]

        # true clock to slicer and demux 0, complement to slicer and demux 1
        for index, clock in ((0, ck_p), (1, ck_n)):
            slicer = f"{path}{index}"
            trims = " ".join(name(f"trim_{slicer}_{k}") for k in range(5, -1, -1))
            q, qb = name(f"q{slicer}"), name(f"qb{slicer}")
            lines.append(f"Xs{slicer}_{lane} {name('dp')} {name('dn')} {clock} {q} {qb} {trims} "
                         f"{name('nb_trim')} {park} {vdd} {vss} slicer")
            lines += [f"R{name(f'trim_{slicer}_{k}')} {name(f'trim_{slicer}_{k}')} lo 1k" for k in range(5, -1, -1)]
            lines += [_wire(q, 3, vss), _wire(qb, 0.15, vss)]
            lines.append(f"Xm{slicer}_{lane} {clock} {vdd} {vss} demux_clock_load")
    return lines


def probes():
    """Nodes written to the waveform file: the reference, lane B's clocks and both lanes' local rails."""
    names = ["v(ri_p)"] + [f"v({clock}_b)" for clock in CLOCKS]
    for lane in LANES:
        for group in GROUPS:
            names += [f"v({node})" for node in supply_nodes(lane, group)]
    return names


def lane_a_schedule(case, codes, times):
    """Schedule of lane A in a case: the walk when it steps, its first code otherwise."""
    if case not in CASES:
        raise ValueError(f"unknown case '{case}'")
    if case == "step":
        return [(0.0, codes[0])] + list(zip(times, codes[1:]))
    return [(0.0, codes[0])]


def deck_text(netlist_file, waveform_file, case, codes, code_b=CODE_B, step_ps=STEP_PS):
    """Deck of both lanes in a case: step, parked, off (powered down) or held (running, code fixed)."""
    times = step_times(len(codes) - 1)
    stop = stop_time(codes)
    parts = Path(__file__).resolve().parent.parent / "benches" / "parts"
    lines = [
        "* Two lanes' clock paths on one reference and one supply network",
        f".include {netlist_file}",
        f".include {parts / 'refclk.sp'}",
        f".include {parts / 'demux_clock_load.sp'}",
        "",
        "* bench sources off the die: bias reference currents and control levels",
        "Vbench vbench 0 {vdd}",
        "Vlo lo 0 0",
        "",
    ]
    lines += supply_lines()
    lines += ["", "* shared reference", "Xrefclk ri_p ri_n rq_p rq_n refclk"]
    lines += lane_lines("a", lane_a_schedule(case, codes, times), powered=case != "off",
                        parked=case in ("parked", "off"))
    lines += lane_lines("b", [(0.0, code_b)])
    lines += sweep.transient_lines(probes(), waveform_file, step_ps, stop)
    return "\n".join(lines) + "\n"


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak of v over [start, stop], interpolated at both ends."""
    t, v = checked_waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform")
    inside = (t > start) & (t < stop)
    values = np.concatenate((np.interp([start, stop], t, v), v[inside]))
    return float(values.max() - values.min())


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop], interpolated at both ends."""
    t, v = checked_waveform(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def rail_voltage(table, lane, group):
    """Local supply (vdd less vss) of one lane's block group."""
    vdd, vss = supply_nodes(lane, group)
    return table[f"v({vdd})"] - table[f"v({vss})"]


def clock_rises(table, clock, vdd, lane="b"):
    """Rising crossings (ps) of a clock through half the nominal supply above its local vss."""
    t = table["time"] * 1e12
    local = table[f"v({clock}_{lane})"] - table[f"v({supply_nodes(lane, 'clk')[1]})"]
    return crossings(t, local, vdd / 2, "rise")


def edge_deviation(rises, start, stop, period=PERIOD_PS):
    """Mean phase of the rising edges in [start, stop), and the largest and rms deviation from it."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size < 2:
        raise ValueError(f"fewer than two edges in {start:.1f} to {stop:.1f} ps")
    if np.any(np.abs(np.diff(inside) - period) > period / 4):
        raise ValueError("edges out of step with the period")
    phase = phase_mod(inside, period)
    deviation = wrap(inside - phase, period)
    return float(phase), float(np.max(np.abs(deviation))), float(np.sqrt(np.mean(deviation ** 2)))


def paired_shift(rises, reference, start, stop, period=PERIOD_PS):
    """Shift of each edge against the edge of the same period in a reference run, in ps.

    Both runs must give one edge in each period of [start, stop).
    """
    pairs = []
    for edges in (rises, reference):
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size < 2:
            raise ValueError(f"fewer than two edges in {start:.1f} to {stop:.1f} ps")
        pairs.append(inside)
    anchor = phase_mod(pairs[1], period)
    slots = [np.round((edges - anchor) / period).astype(int) for edges in pairs]
    for slot in slots:
        if np.unique(slot).size != slot.size:
            raise ValueError("two edges fall in one period")
    if not np.array_equal(slots[0], slots[1]):
        raise ValueError("the two runs do not give edges in the same periods")
    return pairs[0] - pairs[1]


def spread(values):
    """Largest and rms deviation of values from their mean."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    centred = values - values.mean()
    return float(np.max(np.abs(centred))), float(np.sqrt(np.mean(centred ** 2)))


def case_figures(table, vdd, start, stop):
    """Supply ripple and edge movement of lane B in one run, and lane A's own ripple."""
    t = table["time"] * 1e12
    result = {}
    for group in GROUPS:
        result[f"ripple_b_{group}_mv"] = 1e3 * peak_to_peak(t, rail_voltage(table, "b", group), start, stop)
        result[f"ripple_a_{group}_mv"] = 1e3 * peak_to_peak(t, rail_voltage(table, "a", group), start, stop)
        result[f"supply_b_{group}_mv"] = 1e3 * window_mean(t, rail_voltage(table, "b", group), start, stop)
    largest, clock_of, rms = -1.0, None, 0.0
    for clock in CLOCKS:
        _, worst, spread_rms = edge_deviation(clock_rises(table, clock, vdd), start, stop)
        if worst > largest:
            largest, clock_of = worst, clock
        rms = max(rms, spread_rms)
    result["edge_max_ps"] = largest
    result["edge_clock"] = clock_of
    result["edge_rms_ps"] = rms
    return result


def coupled_figures(table, quiet, vdd, start, stop):
    """What lane A adds to lane B: ripple of the difference and the paired edge shifts, against a quiet run."""
    t = table["time"] * 1e12
    t_quiet = quiet["time"] * 1e12
    result = {}
    grid = np.arange(start, stop, 0.5)
    for group in GROUPS:
        here = np.interp(grid, *checked_waveform(t, rail_voltage(table, "b", group)))
        there = np.interp(grid, *checked_waveform(t_quiet, rail_voltage(quiet, "b", group)))
        result[f"coupled_ripple_{group}_mv"] = 1e3 * float(np.ptp(here - there))
    largest, clock_of, rms, moved = -1.0, None, 0.0, {}
    for clock in CLOCKS:
        shift = paired_shift(clock_rises(table, clock, vdd), clock_rises(quiet, clock, vdd), start, stop)
        worst, shift_rms = spread(shift)
        if worst > largest:
            largest, clock_of = worst, clock
        rms = max(rms, shift_rms)
        moved[clock] = float(shift.mean())
    result["coupled_edge_max_ps"] = largest
    result["coupled_edge_clock"] = clock_of
    result["coupled_edge_rms_ps"] = rms
    result["mean_shift_ps"] = largest_signed(moved.values())

    # static shifts between clocks: edge less data on each pair, complement less true on each path
    result["spacing_shift_ps"] = largest_signed([moved["ck_ep"] - moved["ck_dp"], moved["ck_en"] - moved["ck_dn"]])
    result["duty_shift_ps"] = largest_signed([moved["ck_dn"] - moved["ck_dp"], moved["ck_en"] - moved["ck_ep"]])
    return result


def largest_signed(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return float(max(values, key=abs))
