"""Phase code decode for the interpolator and the delay buffer."""

CODES = 256
PERIOD_PS = 125.0
STEP_PS = PERIOD_PS / CODES
EDGE_OFFSET = 64


def decode(code):
    """Pins of one phase path for an 8-bit code.

    Returns (sgn_i, sgn_q, th, dl) where th[k] is the level of pin th<k>
    (high steers cell k onto Q) and dl[k] the level of pin dl<k>.
    """
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"phase code {code!r} is not an integer in 0..255")
    quadrant = code >> 6
    level = (code >> 2) & 0xF
    step = code & 0x3

    sgn_i = 1 if quadrant in (1, 2) else 0
    sgn_q = 1 if quadrant in (2, 3) else 0
    on_q = level if quadrant % 2 == 0 else 16 - level
    th = [1 if k < on_q else 0 for k in range(16)]

    # more legs on is faster, so a higher step turns legs off
    legs = 3 - step
    dl = [1 if k < legs else 0 for k in range(3)]
    return sgn_i, sgn_q, th, dl


def edge_code(code):
    return (code + EDGE_OFFSET) % CODES
