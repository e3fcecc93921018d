import pytest

from imphase.code import decode, edge_code


def test_quadrant_starts():
    assert decode(0) == (0, 0, [0] * 16, [1, 1, 1])
    assert decode(64)[:3] == (1, 0, [1] * 16)
    assert decode(128)[:3] == (1, 1, [0] * 16)
    assert decode(192)[:3] == (0, 1, [1] * 16)


def test_levels_run_both_ways():
    # even quadrants fill Q as the level rises, odd ones empty it
    assert sum(decode(0 + 4 * 5)[2]) == 5
    assert sum(decode(64 + 4 * 5)[2]) == 11
    assert decode(4 * 3)[2][:4] == [1, 1, 1, 0]


def test_delay_legs_fall_as_code_rises():
    legs = [sum(decode(step)[3]) for step in range(4)]
    assert legs == [3, 2, 1, 0]


def test_quadrant_ends_meet_next_start():
    # level 16 of a quadrant is the same phasor as level 0 of the next
    sgn_i, sgn_q, th, _ = decode(63)
    assert (sgn_i, sgn_q, sum(th)) == (0, 0, 15)


def test_edge_code_wraps():
    assert edge_code(0) == 64
    assert edge_code(200) == 8


@pytest.mark.parametrize("bad", [-1, 256, 3.0, "7"])
def test_bad_code_raises(bad):
    with pytest.raises(ValueError):
        decode(bad)
