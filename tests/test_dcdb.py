import math

import pytest

from imphase import dcdb


def bench(rise, fall):
    # measures in seconds, as the deck prints them
    found = {}
    for code in range(4):
        for edge, delays in (("pr", rise), ("pf", fall), ("nr", rise), ("nf", fall)):
            found[f"d{edge}{code}"] = delays[code] * 1e-12
    return found


def test_equal_steps_give_their_size():
    steps, mean = dcdb.code_steps([30.0, 30.5, 31.0, 31.5])
    assert steps == pytest.approx([0.5, 0.5, 0.5])
    assert mean == pytest.approx(0.5)


def test_a_doubled_step_is_seen():
    steps, mean = dcdb.code_steps([30.0, 31.0, 31.5, 32.0])
    assert steps == pytest.approx([1.0, 0.5, 0.5])
    assert mean == pytest.approx(2.0 / 3)


def test_summary_keeps_edges_apart():
    result = dcdb.summary(bench([30.0, 30.5, 31.0, 31.5], [40.0, 40.2, 40.4, 40.6]))
    assert result["edges"]["pr"]["mean"] == pytest.approx(0.5)
    assert result["edges"]["pf"]["mean"] == pytest.approx(0.2)
    assert result["mean"] == pytest.approx(0.35)


def test_worst_steps_found_in_either_order():
    rising = dcdb.summary(bench([30.0, 30.4, 31.0, 31.7], [30.0, 30.5, 31.0, 31.5]))
    falling = dcdb.summary(bench([30.0, 30.7, 31.3, 31.7], [30.0, 30.5, 31.0, 31.5]))
    for result in (rising, falling):
        assert result["smallest"] == pytest.approx(0.4)
        assert result["largest"] == pytest.approx(0.7)


def test_an_earlier_higher_code_is_flagged():
    result = dcdb.summary(bench([31.5, 31.0, 30.5, 30.0], [30.0, 30.5, 31.0, 31.5]))
    assert not result["later_always"]
    assert result["smallest"] == pytest.approx(-0.5)
    assert "not always later" in dcdb.report(result, "tt")


def test_missing_or_garbled_input_raises():
    found = bench([30.0, 30.5, 31.0, 31.5], [30.0, 30.5, 31.0, 31.5])
    del found["dnf2"]
    with pytest.raises(KeyError):
        dcdb.summary(found)
    with pytest.raises(ValueError):
        dcdb.code_steps([30.0, 30.5, 31.0])
    with pytest.raises(ValueError):
        dcdb.code_steps([30.0, math.nan, 31.0, 31.5])
