"""Threshold mismatch of the phase paths: shifted netlists and skew figures."""

import re

import numpy as np

from imphase import phase_sweep as sweep
from imphase.measure import wrap

SIGMA_VTH = 0.030
BLOCKS = ("refbuf", "pi", "cml2cmos", "dcdb")

# each shifted copy, its block and the instance of the phase deck that uses it
COPIES = (
    ("refbuf_m", "refbuf", "Xref"),
    ("pi_d", "pi", "Xpid"),
    ("pi_e", "pi", "Xpie"),
    ("cml2cmos_d", "cml2cmos", "Xccd"),
    ("cml2cmos_e", "cml2cmos", "Xcce"),
    ("dcdb_d", "dcdb", "Xdld"),
    ("dcdb_e", "dcdb", "Xdle"),
)

DEVICE = re.compile(r"^(N\S*)\s.*?\bnfin=(\d+)", re.IGNORECASE)

# clock loads of the phase deck: a slicer clock load part and a demux clock load part on each clock
LOADS = {
    "ck_dp": ("Xsd0", "Xmd0"),
    "ck_dn": ("Xsd1", "Xmd1"),
    "ck_ep": ("Xse0", "Xme0"),
    "ck_en": ("Xse1", "Xme1"),
}
LOAD_CELLS = ("slicer_clock_load", "demux_clock_load")

# position of the clock pin on each load cell's instance line
CLOCK_PORT = {"slicer_clock_load": 3, "demux_clock_load": 1}

# each shifted load copy, its cell and its instance, for runs that mismatch the loads too
LOAD_COPIES = tuple((f"{cell}_{instance[2:]}", cell, instance)
                    for instances in LOADS.values() for instance, cell in zip(instances, LOAD_CELLS))


def subckt_text(text, name):
    """The lines of one .subckt definition, from .subckt to its .ends."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return "\n".join(lines[start:index + 1]) + "\n"
    raise ValueError(f"no complete subckt '{name}' in the netlist")


def devices(text):
    """Name and fin count of every transistor line, in order."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            found.append((match.group(1), int(match.group(2))))
    if not found:
        raise ValueError("netlist holds no transistor with nfin")
    return found


def draw(fin_counts, rng, sigma=SIGMA_VTH):
    """Threshold shifts in volts, sigma/sqrt(nfin) each."""
    fin_counts = np.asarray(fin_counts, dtype=float)
    if np.any(fin_counts < 1):
        raise ValueError("every device needs at least one fin")
    return rng.normal(0.0, 1.0, fin_counts.size) * sigma / np.sqrt(fin_counts)


def shifted(text, name, shifts):
    """A subckt renamed to name, with delvtrand on each transistor in order."""
    lines = text.splitlines()
    words = lines[0].split()
    if len(words) < 2 or words[0].lower() != ".subckt":
        raise ValueError("text does not start with .subckt")
    old = words[1]
    lines[0] = lines[0].replace(f".subckt {old}", f".subckt {name}", 1)
    lines[-1] = f".ends {name}"
    shifts = list(shifts)
    count = 0
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        if count >= len(shifts):
            raise ValueError("fewer shifts than transistors")
        if "delvtrand" in line.lower():
            raise ValueError(f"{match.group(1)} already carries delvtrand")
        at = match.end(2)
        lines[index] = f"{line[:at]} delvtrand={shifts[count]:.6g}{line[at:]}"
        count += 1
    if count != len(shifts):
        raise ValueError(f"{len(shifts)} shifts for {count} transistors")
    return "\n".join(lines) + "\n"


def seed_shifts(blocks_text, seed, sigma=SIGMA_VTH):
    """Shifts of every copy for one seed, drawn in the order of COPIES."""
    rng = np.random.default_rng(seed)
    shifts = {}
    for copy, block, _ in COPIES:
        fins = [count for _, count in devices(blocks_text[block])]
        shifts[copy] = draw(fins, rng, sigma)
    return shifts


def load_shifts(cells_text, seed, sigma=SIGMA_VTH):
    """Shifts of every load copy for one seed, drawn in the order of LOAD_COPIES.

    The loads draw from a stream of their own, so each path device keeps the
    shift that seed_shifts gives it for the same seed.
    """
    rng = np.random.default_rng([seed, 1])
    shifts = {}
    for copy, cell, _ in LOAD_COPIES:
        fins = [count for _, count in devices(cells_text[cell])]
        shifts[copy] = draw(fins, rng, sigma)
    return shifts


def netlist(blocks_text, shifts, active=BLOCKS, loads=(), load_values=None):
    """Shifted copies of every block, then the load cells; blocks not in active keep zero shifts.

    The load cells in loads go in unchanged. With load_values, a shift array
    for each copy of LOAD_COPIES, the shifted load copies follow as well.
    """
    unknown = set(active) - set(BLOCKS)
    if unknown:
        raise ValueError(f"unknown blocks {sorted(unknown)}")
    parts = []
    for copy, block, _ in COPIES:
        values = shifts[copy] if block in active else np.zeros(len(shifts[copy]))
        parts.append(shifted(blocks_text[block], copy, values))
    for text in loads:
        if "delvtrand" in text.lower():
            raise ValueError("a load cell carries delvtrand")
        parts.append(text)
    if load_values is not None:
        for copy, cell, _ in LOAD_COPIES:
            parts.append(shifted(blocks_text[cell], copy, load_values[copy]))
    return "\n".join(parts)


def clock_loads(deck):
    """Check that each clock drives its slicer and demux clock load parts, as the phase deck places them."""
    found = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1] in LOAD_CELLS:
            found[words[0]] = words
    for clock, instances in LOADS.items():
        for instance, cell in zip(instances, LOAD_CELLS):
            words = found.get(instance)
            if words is None or words[-1] != cell or words[CLOCK_PORT[cell]] != clock:
                raise ValueError(f"deck lacks the {cell} {instance} on {clock}")


def retarget(deck, probes, load_copies=False):
    """Point the phase deck's path instances at the shifted copies and set its probes.

    The slicer and demux clock load parts stay as the phase deck places
    them, on the nominal cells, or with load_copies on their own copies.
    """
    clock_loads(deck)
    lines = deck.splitlines()
    targets = {instance: copy for copy, _, instance in COPIES + (LOAD_COPIES if load_copies else ())}
    seen = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0] in targets:
            words[-1] = targets[words[0]]
            lines[index] = " ".join(words)
            seen.add(words[0])
        elif words[0] == "save":
            lines[index] = "save " + " ".join(probes)
        elif words[0] == "wrdata":
            lines[index] = f"wrdata {words[1]} " + " ".join(probes)
    missing = set(targets) - seen
    if missing:
        raise ValueError(f"deck lacks instances {sorted(missing)}")
    return "\n".join(lines) + "\n"


def clock_figures(delay_d, delay_e, high_d, high_e):
    """Spacing error (edge rise less data rise less 31.25 ps) and duty errors, in ps."""
    arrays = [np.asarray(value, dtype=float) for value in (delay_d, delay_e, high_d, high_e)]
    if len({value.shape for value in arrays}) != 1 or arrays[0].ndim != 1:
        raise ValueError("delays and high times must be 1-D and of one length")
    if not all(np.all(np.isfinite(value)) for value in arrays):
        raise ValueError("a clock has no settled crossing")
    delay_d, delay_e, high_d, high_e = arrays
    return {
        "spacing": wrap(delay_e - delay_d - sweep.SPACING_PS, sweep.PERIOD_PS),
        "duty_d": high_d - sweep.HIGH_PS,
        "duty_e": high_e - sweep.HIGH_PS,
    }


def spread(values):
    """Mean, sample sigma and worst (largest magnitude, sign kept) of values."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    worst = values[np.argmax(np.abs(values))]
    return float(values.mean()), float(values.std(ddof=1)), float(worst)


def windows(count, settle, periods):
    """Start and end (ps) of the window that holds each code in turn, after settle."""
    window = periods * sweep.PERIOD_PS
    starts = settle + window * np.arange(count)
    return np.stack([starts, starts + window], axis=1)


def clock_timing(t, ref, clock, vdd, spans, skip):
    """Delay and high time of a clock in each window, in ps, as the phase sweep reads them."""
    delay, high, _ = sweep.clock_timing(t, ref, clock, vdd, spans, skip=skip)
    return delay, high


def complement_offset(delay_true, delay_complement):
    """Rise of the complement clock less the rise of its true clock less half a period, in ps.

    This is the duty error that a half-rate sampler sees: D1 samples on the
    rise of ck_dn, which would come exactly half a period after the rise of
    ck_dp with no duty error.
    """
    delay_true = np.asarray(delay_true, dtype=float)
    delay_complement = np.asarray(delay_complement, dtype=float)
    if delay_true.shape != delay_complement.shape or delay_true.ndim != 1:
        raise ValueError("true and complement delays must be 1-D and of one length")
    if not (np.all(np.isfinite(delay_true)) and np.all(np.isfinite(delay_complement))):
        raise ValueError("a clock has no settled crossing")
    return wrap(delay_complement - delay_true - sweep.HIGH_PS, sweep.PERIOD_PS)


# figure groups of a seed's table: spacing of each pair, duty error of each
# path (complement offset), high time of each clock less half a period
GROUPS = {
    "spacing": ("spacing_p", "spacing_n"),
    "duty": ("duty_d", "duty_e"),
    "high_time": ("high_dp", "high_dn", "high_ep", "high_en"),
}
COLUMNS = tuple(name for names in GROUPS.values() for name in names)


def signed_worst(values):
    """Index and value of the largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    index = np.unravel_index(np.argmax(np.abs(values)), values.shape)
    return index, float(values[index])


def summary(table, nominal, seeds, codes):
    """Figures of a seed run, in ps.

    table[s, c, k] is column k of COLUMNS at code c for seed s, nominal[c, k]
    the same for the nominal paths. For each column the mismatch part is the
    seed's value less the nominal value, and its sigma is taken over the seeds
    and codes together, about their mean. A group's 3 sigma figure is the
    largest of its columns. worst_GROUP_ps is the largest total value (nominal
    and mismatch) of any seed, code and column of the group, with its seed
    and code.
    """
    table = np.asarray(table, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    seeds = list(seeds)
    codes = list(codes)
    if table.shape != (len(seeds), len(codes), len(COLUMNS)):
        raise ValueError(f"table of shape {table.shape} for {len(seeds)} seeds, {len(codes)} codes "
                         f"and {len(COLUMNS)} columns")
    if nominal.shape != table.shape[1:]:
        raise ValueError(f"nominal of shape {nominal.shape} against {table.shape[1:]}")
    if len(seeds) < 2:
        raise ValueError("need at least two seeds")

    values = {}
    for group, names in GROUPS.items():
        columns = [COLUMNS.index(name) for name in names]
        for name, column in zip(names, columns):
            _, sigma, _ = spread(table[:, :, column] - nominal[None, :, column])
            values[f"{name}_3sigma_ps"] = 3 * sigma
        values[f"{group}_3sigma_ps"] = max(values[f"{name}_3sigma_ps"] for name in names)
        _, values[f"nominal_{group}_ps"] = signed_worst(nominal[:, columns])
        (seed, code, _), values[f"worst_{group}_ps"] = signed_worst(table[:, :, columns])
        values[f"worst_{group}_seed"] = int(seeds[seed])
        values[f"worst_{group}_code"] = int(codes[code])
    return values
