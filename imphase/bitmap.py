"""Bit map of the four demuxes of a lane.

Each entry names one output of the logic's words (dq[7:0] from D0 q0..q3 and
D1 q0..q3, eq[7:0] from E0 q0..q3 and E1 q0..q3) as captured on the rising
edge of ck2g_d, and gives (offset, lag). The offset is in UI of the serial
stream from the data bit on dq0, taken modulo the 8-UI word, and an edge
sample sits half a UI after the data bit before it. The capture carries
that bit of word w - lag, where w is the word of dq0, so an output with
lag -1 holds a bit of the next word and the logic delays it by one ck2g_d
cycle before the word is assembled.

The table was read from the transistor bench benches/design/demux_chain.sp
(four demuxes on ck_d, its complement, ck_e = ck_d + 31.25 ps and its
complement, the reset chain D0, D1, E0, E1) by imphase.dividers, at the slow
(ss, 0.665 V, 125 C) and fast (ff, 0.735 V, -40 C) corners with div_rst
released at points across one 125 ps period. Within one demux the tree puts
four consecutive input bits on q0, q2, q1, q3, which the single bench
benches/design/demux_single.sp confirmed at tt, ss and ff.
"""

WORD_UI = 8

BITMAP = {
    "dq0": (0.0, 0),
    "dq1": (4.0, 0),
    "dq2": (2.0, 0),
    "dq3": (6.0, 0),
    "dq4": (3.0, 0),
    "dq5": (7.0, 0),
    "dq6": (5.0, 0),
    "dq7": (1.0, -1),
    "eq0": (6.5, 0),
    "eq1": (2.5, -1),
    "eq2": (0.5, -1),
    "eq3": (4.5, -1),
    "eq4": (1.5, 0),
    "eq5": (5.5, 0),
    "eq6": (3.5, 0),
    "eq7": (7.5, 0),
}


def serial_order():
    """Outputs in the order of the 16 samples of one word, data and edges interleaved."""
    return sorted(BITMAP, key=lambda name: BITMAP[name][0])


def data_word(captures):
    """Eight data bits of one word, oldest first, from two consecutive captures.

    captures[0] and captures[1] map output names to bits, the second one
    ck2g_d cycle after the first. Bits with lag -1 are taken from the first.
    """
    earlier, later = captures
    word = [None] * WORD_UI
    for index in range(8):
        name = f"dq{index}"
        offset, lag = BITMAP[name]
        word[int(offset)] = (earlier if lag == -1 else later)[name]
    return word
