"""PRBS7 and the bench transmitter."""

UI = 62.5e-12
RISE = 15e-12

# a linear ramp spends 60 % of its time between 20 % and 80 %
RAMP_PER_RISE = 1 / 0.6


def prbs7(count, seed=0x7F):
    """First count bits of x^7 + x^6 + 1 from a nonzero 7-bit seed.

    Each new bit is the XOR of the two oldest state bits and is shifted in at
    the bottom, so the sequence repeats every 127 bits.
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"PRBS7 seed {seed!r} is not a nonzero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return bits


def pwl_points(bits, t_start, high, low, ui=UI, rise=RISE):
    """Corners (time, value) of an NRZ wave for a PWL source.

    Bit k holds from t_start + k*ui to t_start + (k+1)*ui, and each edge is a
    linear ramp centred on the bit boundary whose 20-80 % time is rise. The
    wave rests at the middle level until the first bit, so AC coupling
    capacitors start with no charge offset.
    """
    if not bits:
        raise ValueError("no bits")
    ramp = rise * RAMP_PER_RISE
    if ramp >= ui:
        raise ValueError(f"edge of {ramp:g} s does not fit a {ui:g} s bit")
    if t_start < ramp / 2:
        raise ValueError("t_start must leave room for the first half edge")
    middle = (high + low) / 2
    points = [(0.0, middle)]
    level = middle
    for index, bit in enumerate(bits):
        boundary = t_start + index * ui
        target = high if bit else low
        if target != level:
            points.append((boundary - ramp / 2, level))
            points.append((boundary + ramp / 2, target))
            level = target
    points.append((t_start + len(bits) * ui, level))
    return points


def pwl_text(points, per_line=6):
    """Body of a PWL source, continued over lines."""
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    lines = [" ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def tx_lines(bits, t_start, name_prefix, out_p, out_n, swing=0.45, ui=UI, rise=RISE):
    """SPICE lines of the bench transmitter, AC coupled onto out_p and out_n.

    swing is the peak-to-peak differential voltage across a matched 100 Ohm
    differential load (50 Ohm from each side to ground), so each open-circuit
    source swings swing peak to peak around 0 V and each side of the load
    swing/2. Bits follow pwl_points, with a 1 driving out_p high. Each side has
    a 50 Ohm source, 150 fF of pad capacitance and a 100 nF coupling capacitor,
    whose 10 us time constant into 50 Ohm leaves no baseline wander over a
    bench of tens of ns. Element and inner node names begin with name_prefix,
    for example Vtx_p and node tx_src_p for "tx".
    """
    half = swing / 2
    prefix = name_prefix
    true = pwl_points(bits, t_start, half, -half, ui, rise)
    complement = pwl_points(bits, t_start, -half, half, ui, rise)
    lines = [
        f"* transmitter {prefix}, {len(bits)} bits from {t_start:g} s, {swing:g} Vppd into 100 Ohm",
        f"V{prefix}_p {prefix}_src_p 0 {pwl_text(true)}",
        f"V{prefix}_n {prefix}_src_n 0 {pwl_text(complement)}",
        f"R{prefix}_p {prefix}_src_p {prefix}_pad_p 50",
        f"R{prefix}_n {prefix}_src_n {prefix}_pad_n 50",
        f"C{prefix}_pad_p {prefix}_pad_p 0 150f",
        f"C{prefix}_pad_n {prefix}_pad_n 0 150f",
        f"C{prefix}_ac_p {prefix}_pad_p {out_p} 100n",
        f"C{prefix}_ac_n {prefix}_pad_n {out_n} 100n",
    ]
    return "\n".join(lines) + "\n"
