"""Bias start-up on the lane's own bias tree."""

import re
from pathlib import Path

import numpy as np

from imphase import code, lane, spice

ROOT = spice.ROOT
LANE_NETLIST = ROOT / "spice" / "rx_lane.sp"
LINES = ("nb_ctle", "nb_ref", "nb_pi", "nb_dl", "nb_trim")
TRIM_LINE = "nb_trim"
WAVEFORM = "bias.txt"

# Run timing. The 60 ns after the release read a start-up of up to 40 ns,
# against 32.3 ns for the trim voltages at tt.
RELEASE = 1e-9
RELEASE_EDGE = 20e-12
STOP = 61e-9

# A largest step of 100 ps stopped the run at ff, by the trapezoidal rule and
# by Gear alike (timestep too small at ibias 0.5 ns after pd fell).
MAX_STEP = 10e-12

# settling bands
CURRENT_BAND = 0.01
TRIM_BAND = 0.25

# A start-up read from a run that stops soon after it could be measured
# against a final value that is still moving, so the run must go on after
# the slowest signal settles for half its start-up, and at least 1 ns.
TAIL_SHARE = 0.5
TAIL_LEAST = 1e-9

# A consumer that does not turn on would read as settled at once, so its
# current must rise after the release by a tenth of its final value.
LEAST_RISE = 0.1

# The termination draws nothing from a bias line, but it sets the CTLE's input
# common mode, so it is taken with the consumers.
SUPPORT = ("rx_term",)

# converter outputs at the delay buffers' inputs, as the parked converter holds them
HELD = {"cmd_p": 0, "cmd_n": 1, "cme_p": 0, "cme_n": 1}

# parked reference, each pair at the static levels of the reference source
REFERENCE = {"ri_p": 0.575, "ri_n": 0.325, "rq_p": 0.575, "rq_n": 0.325}
REFERENCE_OHM = 50

# lane ports held at a level through 1 kOhm
PORT_LEVELS = {"park": 1, "cal": 0}

# phase code of the data path; the edge path sits at its offset from it
DATA_CODE = 0

# slicer trims, two slicers at each end of the range
TRIM_SIGNS = (1, -1, 1, -1)
STEP_SLICER = "xstep"

TRIM_NET = re.compile(r"^trim_(\w+)_(\d+)$")


class BiasError(spice.SpiceError):
    pass


def lane_lines(netlist=LANE_NETLIST):
    """The element lines of rx_lane, continuation lines joined, comments dropped."""
    path = Path(netlist)
    if not path.is_file():
        raise BiasError(f"no lane netlist at {path}")
    text = path.read_text()
    match = re.search(r"^\.subckt\s+rx_lane\b", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BiasError(f"{path} holds no rx_lane")
    joined = []
    for line in text[match.start():].splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.split("$")[0].strip())
    header, body = joined[0], joined[1:]
    end = next((k for k, line in enumerate(body) if line.lower().startswith(".ends")), None)
    if end is None:
        raise BiasError(f"rx_lane in {path} has no .ends")
    return header.split()[2:], body[:end]


def instance_nets(line):
    """Nets of an X line, without its parameters and cell."""
    words = [word for word in line.split()[1:] if "=" not in word]
    return words[:-1]


def tree(netlist=LANE_NETLIST):
    """The lane's instances on the bias lines, the termination and the wires of their nets.

    Returns the lane's ports, the instance lines (bias block first), the wire
    lines and the consumer instances with the line each one takes.
    """
    ports, body = lane_lines(netlist)
    blocks, consumers, support = [], {}, []
    for line in body:
        if line[:1] not in "Xx":
            continue
        name, cell, nets = line.split()[0].lower(), line.split()[-1], instance_nets(line)
        taken = [net for net in LINES if net in nets]
        if cell == "bias":
            blocks.append(line)
        elif taken:
            if len(taken) != 1:
                raise BiasError(f"{name} takes more than one bias line ({', '.join(taken)})")
            consumers[name] = (line, taken[0])
        elif cell in SUPPORT:
            support.append(line)
    if len(blocks) != 1:
        raise BiasError(f"the lane holds {len(blocks)} bias blocks, not one")
    missing = [net for net in LINES if net not in instance_nets(blocks[0])]
    if missing:
        raise BiasError(f"the bias block does not drive {', '.join(missing)}")
    idle = [net for net in LINES if net not in {line for _, line in consumers.values()}]
    if idle:
        raise BiasError(f"no consumer on {', '.join(idle)}")

    instances = blocks + [line for line, _ in consumers.values()] + support
    nets = {net for line in instances for net in instance_nets(line)}
    wires = []
    for line in body:
        words = line.split()
        if words[0][:1] in "RrCcLl" and {words[1], words[2]} <= nets | {"vss"}:
            wires.append(line)
    return ports, instances, wires, {name: taken for name, (_, taken) in consumers.items()}


def trim_bits(nets):
    """Trim nets of a slicer instance, sign bit first, and the slicer's name in them."""
    found = [TRIM_NET.match(net) for net in nets]
    found = [match for match in found if match]
    names = {match.group(1) for match in found}
    if len(names) != 1:
        raise BiasError(f"slicer trim nets name {len(names)} slicers: {nets}")
    bits = sorted(found, key=lambda match: -int(match.group(2)))
    if [int(match.group(2)) for match in bits] != list(range(len(bits) - 1, -1, -1)):
        raise BiasError(f"slicer trim nets are not numbered from 0: {nets}")
    return [match.group(0) for match in bits]


def trim_levels(bits, value):
    """Levels of sign-magnitude trim nets (sign first) for a code."""
    full = 2 ** (len(bits) - 1) - 1
    if not -full <= value <= full:
        raise ValueError(f"trim {value} is outside -{full}..{full}")
    magnitude = abs(value)
    levels = [1 if value < 0 else 0] + [(magnitude >> k) & 1 for k in range(len(bits) - 2, -1, -1)]
    return list(zip(bits, levels))


def _ammeter(name):
    return f"Vi_{name} vdd vdd_{name} 0"


def _renamed(line, names):
    words = line.split()
    return " ".join([words[0]] + [names.get(word, word) for word in words[1:]])


def deck(netlist_file, waveform_file=WAVEFORM, lane_netlist=LANE_NETLIST, stop=STOP):
    """Deck of the start-up run and its plan: the consumers, their lines and the slicers' codes."""
    ports, instances, wires, consumers = tree(lane_netlist)
    nets = {net for line in instances for net in instance_nets(line)}
    slicers = [name for name, line in consumers.items() if line == TRIM_LINE]
    if len(slicers) != len(TRIM_SIGNS):
        raise BiasError(f"{len(slicers)} instances on {TRIM_LINE}, not {len(TRIM_SIGNS)} slicers")
    by_name = {line.split()[0].lower(): line for line in instances}

    # every lane port on the tree needs a held state
    pins, trims, codes = [], {}, {}
    for name, sign in zip(slicers, TRIM_SIGNS):
        bits = trim_bits(instance_nets(by_name[name]))
        full = 2 ** (len(bits) - 1) - 1
        codes[name] = sign * full
        trims[name] = bits
        pins += trim_levels(bits, sign * full)
    path_pins = lane._code_pins("d", DATA_CODE) + lane._code_pins("e", code.edge_code(DATA_CODE))
    pins += [(name, level) for name, level in path_pins if name in nets]
    pins += [(name, level) for name, level in PORT_LEVELS.items() if name in nets]
    held = {name for name, _ in pins} | set(REFERENCE) | {"ibias", "pd", "vdd", "vss", "padp", "padn"}
    loose = [port for port in ports if port in nets and port not in held]
    if loose:
        raise BiasError(f"lane ports without a held state: {', '.join(loose)}")
    absent = [net for net in HELD if net not in nets]
    if absent:
        raise BiasError(f"the delay buffers' inputs {', '.join(absent)} are not in the lane")

    lines = [
        "* Bias start-up on the lane's own bias tree",
        f".include {netlist_file}",
        "",
        "* supplies and held levels",
        "Vdd vdd 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "",
        "* reference current from outside",
        "Iref vdd ibias {20u/res_scale}",
        "",
        "* pd falls through 1 kOhm",
        f"Vpd s_pd 0 pwl(0 {{vdd}} {RELEASE * 1e9:g}n {{vdd}} {(RELEASE + RELEASE_EDGE) * 1e9:g}n 0)",
        "Rpd s_pd pd 1k",
        "",
        "* parked reference",
    ]
    for name, level in REFERENCE.items():
        lines += [f"Vref_{name} s_{name} 0 {level:g}", f"R{name} s_{name} {name} {REFERENCE_OHM}"]
    lines += ["", "* parked converter outputs"]
    lines += [lane._pin(name, level) for name, level in HELD.items()]
    lines += ["", "* controls, phase codes and trims"]
    lines += [lane._pin(name, level) for name, level in pins]

    # each consumer on its own supply ammeter
    lines += ["", "* bias block, consumers and termination, from rx_lane"]
    names = {"vss": "0"}
    for line in instances:
        name = line.split()[0].lower()
        if name in consumers:
            lines.append(_ammeter(name))
            lines.append(_renamed(line, {**names, "vdd": f"vdd_{name}"}))
        else:
            lines.append(_renamed(line, names))
    lines += ["", "* wire loads of the tree's nets, from rx_lane"]
    lines += [_renamed(line, names) for line in wires]

    lines += ["", *step_slicer(by_name[slicers[0]], trims[slicers[0]], codes[slicers[0]] - 1, instances)]
    probes = ["v(pd)"] + [f"i(vi_{name})" for name in consumers]
    for name in slicers + [STEP_SLICER]:
        probes += [f"v({name}.vta)", f"v({name}.vtb)"]
    lines += [
        "",
        "* A shunt on every node lets the operating point start with the lines off.",
        ".option rshunt=1e12 method=gear",
    ]
    lines += spice.transient_lines(RELEASE_EDGE / 2, stop, probes, waveform_file, MAX_STEP)
    plan = {"consumers": consumers, "codes": codes, "step_code": codes[slicers[0]] - 1,
            "copied": slicers[0], "release": RELEASE}
    return "\n".join(lines) + "\n", plan


def step_slicer(line, bits, value, instances):
    """A copy of a slicer one code nearer zero, which reads the trim step of the corner.

    Its inputs and bias line follow the lane's nets through ideal buffers, so
    the lane's lines carry exactly the lane's slicers. Its outputs are its own.
    """
    name = line.split()[0].lower()
    others = {net for other in instances if other.split()[0].lower() != name for net in instance_nets(other)}
    copies, nets = [], []
    levels = dict(trim_levels(bits, value))
    for net in instance_nets(line):
        if net == "vdd":
            nets.append("vdd")
        elif net == "vss":
            nets.append("0")
        elif net in levels:
            nets.append(f"step_{net}")
        elif net in others or net in LINES or net in PORT_LEVELS:
            nets.append(f"step_{net}")
            copies.append(f"Estep_{net} step_{net} 0 {net} 0 1")
        else:
            nets.append(f"step_{net}")
    words = line.split()
    cell = words[-1]
    params = [word for word in words[1:] if "=" in word]
    lines = [f"* slicer {name} at code {value:+d}, its nets read through ideal buffers"]
    lines += copies
    lines += [f"Rstep_{net} step_{net} {'hi' if level else 'lo'} 1k" for net, level in levels.items()]
    lines.append(" ".join(["X" + STEP_SLICER[1:]] + nets + params + [cell]))
    return lines


# reading
def settle_time(t, x, band, release, name):
    """Last time after release that x lies further than band from its final value."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.size < 3 or t.size != x.size or not np.all(np.isfinite(x)) or not np.all(np.diff(t) > 0):
        raise BiasError(f"{name}: garbled waveform")
    if not (t[0] < release < t[-1]):
        raise BiasError(f"{name}: the run does not span the release")
    if not band > 0:
        raise BiasError(f"{name}: band of {band!r}")
    deviation = np.abs(x - x[-1]) - band
    outside = np.nonzero((deviation > 0) & (t > release))[0]
    if outside.size == 0:
        settled = release
    else:
        k = outside[-1]
        if k + 1 >= t.size:
            raise BiasError(f"{name} never settles")
        share = deviation[k] / (deviation[k] - deviation[k + 1])
        settled = t[k] + share * (t[k + 1] - t[k])
    tail = t[-1] - settled
    if tail < max(TAIL_LEAST, TAIL_SHARE * (settled - release)):
        raise BiasError(f"{name} settles {(settled - release) * 1e9:.3f} ns after the release, "
                        f"too near the end of the run to be read")
    return float(settled - release)


def before(t, x, release):
    kept = np.nonzero(np.asarray(t) < release)[0]
    if kept.size == 0:
        raise BiasError("no point before the release")
    return float(np.asarray(x)[kept[-1]])


def release_time(t, pd, nominal):
    """Time at which pd falls through half its starting level, once and for good."""
    t, pd = np.asarray(t, dtype=float), np.asarray(pd, dtype=float)
    if not pd[0] > 0.3:
        raise BiasError(f"pd starts at {pd[0]:.3g} V, not high")
    low = np.nonzero(pd < pd[0] / 2)[0]
    if low.size == 0 or np.any(pd[low[0]:] >= pd[0] / 2):
        raise BiasError("pd does not fall once and stay low")
    k = low[0]
    share = (pd[k - 1] - pd[0] / 2) / (pd[k - 1] - pd[k])
    fall = t[k - 1] + share * (t[k] - t[k - 1])
    if abs(fall - nominal) > 0.1e-9:
        raise BiasError(f"pd falls at {fall * 1e9:.3f} ns, not at {nominal * 1e9:g} ns")
    return float(fall)


def column(table, key):
    if key not in table:
        raise BiasError(f"the run wrote no {key}")
    return table[key]


def read(table, plan):
    """Start-up of every line, of the trim voltages and of the whole tree, in seconds.

    Returns a dict of the lines' figures, 'trim' (every slicer's trim voltage
    difference within a quarter step) and 'trim_step_v', and the slowest of
    the start-ups as 'startup'.
    """
    t = column(table, "time")
    release = release_time(t, column(table, "v(pd)"), plan["release"])
    result = {}
    for name, line in plan["consumers"].items():
        current = column(table, f"i(vi_{name})")
        final, off = float(current[-1]), before(t, current, release)
        if not final - off > LEAST_RISE * abs(final):
            raise BiasError(f"{name} on {line} does not turn on ({off:.4g} A before, {final:.4g} A after)")
        settled = settle_time(t, current, CURRENT_BAND * abs(final), release, name)
        result[line] = max(result.get(line, 0.0), settled)

    differences = {}
    for name in list(plan["codes"]) + [STEP_SLICER]:
        differences[name] = column(table, f"v({name}.vtb)") - column(table, f"v({name}.vta)")
    # The trims' sign is the trim run's and calibration's to judge. Here every
    # slicer must only follow the step slicer's sign, so that a DAC with its
    # sign swapped still has a start-up and a wrong probe or code does not.
    difference = float(differences[plan["copied"]][-1] - differences[STEP_SLICER][-1])
    step, polarity = abs(difference), np.sign(difference)
    if not step > 0:
        raise BiasError(f"code {plan['codes'][plan['copied']]:+d} and code {plan['step_code']:+d} end at the "
                        "same trim voltage")
    result["trim_step_v"] = step
    result["trim_polarity"] = int(polarity)
    trim = 0.0
    for name, value in plan["codes"].items():
        final = float(differences[name][-1])
        if np.sign(final) != polarity * np.sign(value) or abs(final) < abs(value) * step / 2:
            raise BiasError(f"{name} at code {value:+d} ends at {final * 1e3:+.4g} mV against a step of "
                            f"{polarity * step * 1e3:+.4g} mV")
        trim = max(trim, settle_time(t, differences[name], TRIM_BAND * step, release, f"{name} trim"))
    result["trim"] = trim
    result["startup"] = max(value for key, value in result.items() if key in LINES or key == "trim")
    return result
