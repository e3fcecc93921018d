import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from imphase import slicer_offset as offset
from imphase import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SLICER = (ROOT / "spice" / "slicer.sp").read_text()


def threshold_decider(trip_mv, step_mv=1.9):
    """q high at zero input when the trip point at the code lies below zero."""
    def decide(sign, magnitude):
        return trip_mv + offset.code_value(sign, magnitude) * step_mv < 0
    return decide


def test_search_sequence_positive_offset():
    print("search on a +20 mV trip point, 1.9 mV a code")
    codes, decisions, fail = offset.search(threshold_decider(20.0))
    signed = [offset.code_value(*code) for code in codes]
    assert signed == [0, -16, -8, -12, -10, -11, -10]
    assert decisions == [False, True, False, True, False, True, False]
    assert not fail


def test_search_sequence_negative_offset():
    print("search on a -7 mV trip point, the sign bit clear")
    codes, decisions, fail = offset.search(threshold_decider(-7.0))
    signed = [offset.code_value(*code) for code in codes]
    assert signed == [0, 16, 8, 4, 2, 3, 3]
    assert decisions == [True, False, False, False, True, True, True]
    assert not fail


def test_search_end_code_fails_only_beyond_range():
    print("final check at code -31, trip points 1 mV inside and 1 mV outside the range")
    step = 1.9
    codes, _, inside = offset.search(threshold_decider(31 * step - 1.0, step))
    assert offset.code_value(*codes[-1]) == -30
    codes, _, outside = offset.search(threshold_decider(31 * step + 1.0, step))
    assert offset.code_value(*codes[-1]) == -31
    assert not inside
    assert outside


def test_search_step_rejects_bad_input():
    print("search steps outside the sequence fail")
    with pytest.raises(ValueError):
        offset.search_step(0, 0, 16, True)
    with pytest.raises(ValueError):
        offset.search_step(7, 0, 16, True)
    with pytest.raises(ValueError):
        offset.trim_levels(0, 32)


def test_trim_levels_keep_minus_zero():
    print("sign and magnitude levels, -0 apart from +0")
    assert offset.trim_levels(1, 0) == [1, 0, 0, 0, 0, 0]
    assert offset.trim_levels(0, 19) == [0, 1, 0, 0, 1, 1]
    assert offset.code_value(1, 5) == -5


def test_sar_result_on_known_threshold():
    print("bisection of a 3.3 mV threshold, downward on a high q")
    sizes = offset.sar_steps(*offset.FINE)
    value, values, levels = 0.0, [], []
    for size in sizes + [0.0]:
        high = value > 3.3e-3
        values.append(value)
        levels.append(1.0 if high else 0.0)
        value += -size if high else size
    found = offset.sar_result(values, levels, sizes, upward=False)
    assert found == pytest.approx(3.3e-3, abs=sizes[-1])
    with pytest.raises(ValueError):
        offset.sar_result(values[:-1], levels[:-1], sizes, upward=False)
    garbled = list(values)
    garbled[3] = float("nan")
    with pytest.raises(ValueError):
        offset.sar_result(garbled, levels, sizes, upward=False)


def trips(before, step_positive, step_negative):
    """Trip points (V) of a linear trim on each side."""
    table = {0: before}
    for code in (16, 31):
        table[code] = before + code * step_positive
        table[-code] = before - code * step_negative
    return table


def test_seed_figures_known_answer():
    print("range, asymmetry and smallest step of a known trim")
    figures = offset.seed_figures(trips(5e-3, 1.8e-3, 2.0e-3), -3, 0.4e-3)
    assert figures["range_positive"] == pytest.approx(31 * 1.8e-3)
    assert figures["range_negative"] == pytest.approx(31 * 2.0e-3)
    assert figures["asymmetry"] == pytest.approx(-31 * 0.2e-3)
    assert figures["step_min"] == pytest.approx(1.8e-3)
    assert figures["before"] == 5e-3
    missing = trips(5e-3, 1.8e-3, 2.0e-3)
    del missing[-16]
    with pytest.raises(ValueError):
        offset.seed_figures(missing, 0, 0.0)


def test_summary_picks_worst_in_both_orders():
    print("largest residual, smallest range and step, either order")
    low = offset.seed_figures(trips(-20e-3, 1.5e-3, 1.9e-3), 10, -6e-3)
    high = offset.seed_figures(trips(15e-3, 1.9e-3, 1.7e-3), -8, 2e-3)
    for order in ([low, high], [high, low]):
        result = offset.summary(order)
        assert result["samples"] == 2
        assert result["residual_mv"] == pytest.approx(6.0)
        assert result["residual_worst_mv"] == pytest.approx(-6.0)
        assert result["trim_range_mv"] == pytest.approx(31 * 1.5)
        assert result["step_min_mv"] == pytest.approx(1.5)
        assert result["range_asymmetry_mv"] == pytest.approx(-31 * 0.4)
        assert result["before_sigma_mv"] == pytest.approx(np.std([-20, 15], ddof=1))
    with pytest.raises(ValueError):
        offset.summary([low])


def test_seed_copy_is_fixed_and_every_device_shifted():
    print("seeded copies repeat and shift every slicer device by 30 mV/sqrt(nfin)")
    text, shifts = offset.seed_copy(SLICER, 3)
    again, _ = offset.seed_copy(SLICER, 3)
    other, _ = offset.seed_copy(SLICER, 4)
    assert text == again and text != other
    assert text.startswith(".subckt slicer_s3 ")
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == len(shifts) == 61
    assert all("delvtrand=" in line for line in devices)
    fins = np.array([int(line.split("nfin=")[1].split()[0]) for line in devices])
    scaled = np.asarray(shifts) * np.sqrt(fins) / offset.SIGMA_VTH
    assert 0.7 < scaled.std() < 1.3


def test_decks_hold_every_slicer():
    print("decks name every slicer, its code and its input")
    entries = [("slicer_s1", 0, 31), ("slicer_s2", 1, 16), ("slicer_s3", 0, 0)]
    deck = offset.trip_deck("cells.spice", "", entries, "trip.txt")
    instances = [line for line in deck.splitlines() if line.startswith("X") and " slicer_s" in line]
    assert deck.count("Bacc") == 3 and len(instances) == 3
    assert "Rt0_4 t0_4 hi 1k" in deck and "Rt1_5 t1_5 hi 1k" in deck and "Rt2_5 t2_5 lo 1k" in deck
    assert deck.count("Cdm") == 2 and "Cdm1 clk1 0 {0.38f*cap_scale}" in deck
    decide = offset.decision_deck("cells.spice", "", entries, "dec.txt")
    assert "vol='vcm + 0.5*(0)'" in decide


def write_table(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_read_decisions_and_garbled_tables(tmp_path):
    print("decisions read from a table; a missing column, a garbled file and a mid-rail q fail")
    t = np.linspace(0, 300e-12, 301)
    high = np.where(t > 100e-12, 0.7, 0.0)
    low = np.zeros_like(t)
    path = tmp_path / "dec.txt"
    write_table(path, ["time", "v(vdd)", "v(q0)", "v(q1)"], zip(t, np.full_like(t, 0.7), high, low))
    table = spice.read_table(path)
    assert offset.read_decisions(table, 2) == [True, False]
    with pytest.raises(KeyError):
        offset.read_decisions(table, 3)
    write_table(path, ["time", "v(vdd)", "v(q0)"], zip(t, np.full_like(t, 0.7), np.full_like(t, 0.35)))
    with pytest.raises(spice.SpiceError):
        offset.read_decisions(spice.read_table(path), 1)
    path.write_text("time v(vdd) v(q0)\n0 0.7 x\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)


def test_bench_fails_without_table_entry(tmp_path):
    print("the table check cannot pass on a table without the corner")
    sys.path.insert(0, str(ROOT / "benches"))
    import slicer

    path = tmp_path / "residual.json"
    path.write_text(json.dumps({"source": "generated by benches/slicer.py", "tt": {"residual_mv": 4.2, "seeds": 20}}))
    assert slicer.table_entry(path, "tt") == 4.2
    with pytest.raises(SystemExit):
        slicer.table_entry(path, "ss")
    path.write_text(json.dumps({"source": "hand-written", "tt": {"residual_mv": 4.2, "seeds": 20}}))
    with pytest.raises(SystemExit):
        slicer.table_entry(path, "tt")
    with pytest.raises(SystemExit):
        slicer.table_entry(tmp_path / "none.json", "tt")
    slicer.write_table(path, "ss", 5.1234, 20)
    data = json.loads(path.read_text())
    assert list(data)[0] == "source" and data["ss"] == {"residual_mv": 5.123, "seeds": 20}


@pytest.mark.parametrize("order", [1, -1])
def test_model_spread_less_the_measured_sigma(order):
    print("offsets of -20 and +15 mV, either order: sigma 24.75 mV against the model's 26.6 mV")
    sys.path.insert(0, str(ROOT / "benches"))
    import slicer

    seeds = [offset.seed_figures(trips(-20e-3, 1.8e-3, 1.8e-3), 10, 1e-3),
             offset.seed_figures(trips(15e-3, 1.8e-3, 1.8e-3), -8, 1e-3)][::order]
    assert slicer.model_sigma_excess(offset.summary(seeds)) == pytest.approx(26.6 - np.sqrt(612.5), abs=1e-9)
    narrow = [offset.seed_figures(trips(value, 1.8e-3, 1.8e-3), 0, 1e-3) for value in (-10e-3, 10e-3)]
    assert slicer.model_sigma_excess(offset.summary(narrow)) == pytest.approx(26.6 - np.sqrt(200), abs=1e-9)


def test_model_spread_refuses_a_missing_or_garbled_sigma():
    sys.path.insert(0, str(ROOT / "benches"))
    import slicer
    from lanemodel.params import ParameterError

    with pytest.raises(KeyError):
        slicer.model_sigma_excess({"residual_mv": 5.0})
    for value in (float("nan"), -1.0, "22.9"):
        with pytest.raises(ParameterError):
            slicer.model_sigma_excess({"before_sigma_mv": value})


def fitted(mean, sigma, count=20):
    """count values whose sample mean and sample sigma are exactly mean and sigma."""
    values = np.random.default_rng(7).normal(size=count)
    values = (values - values.mean()) / values.std(ddof=1)
    return mean + sigma * values


def test_untrimmable_known_overlap():
    print("offsets 5 +- 3 mV against ranges 15 +- 4 and 25 +- 4 mV: 4 sigma each way")
    before = fitted(5e-3, 3e-3)
    probability, cover_positive, cover_negative = offset.untrimmable(before, fitted(15e-3, 4e-3),
                                                                     fitted(25e-3, 4e-3))
    assert cover_positive == pytest.approx(4.0)
    assert cover_negative == pytest.approx(4.0)
    assert probability == pytest.approx(2 * 3.1671242e-5, rel=1e-6)


def test_untrimmable_maps_each_direction_in_both_orders():
    print("a positive offset needs the negative code's range; ranges swapped give a different answer")
    before = fitted(5e-3, 3e-3)
    narrow, wide = fitted(15e-3, 4e-3), fitted(25e-3, 4e-3)

    # positive offsets against the narrow negative range
    probability, cover_positive, cover_negative = offset.untrimmable(before, wide, narrow)
    assert cover_positive == pytest.approx(2.0)
    assert cover_negative == pytest.approx(6.0)
    assert probability == pytest.approx(0.022750132 + 9.8658765e-10, rel=1e-6)

    # negative offsets against the narrow positive range
    mirrored, cover_positive, cover_negative = offset.untrimmable(-before, narrow, wide)
    assert cover_positive == pytest.approx(6.0)
    assert cover_negative == pytest.approx(2.0)
    assert mirrored == pytest.approx(probability, rel=1e-9)


def test_untrimmable_refuses_garbled_input():
    print("too few values, NaN and a range of the wrong sign fail")
    good = fitted(30e-3, 4e-3)
    with pytest.raises(ValueError):
        offset.untrimmable([1e-3, 2e-3], good, good)
    with pytest.raises(ValueError):
        offset.untrimmable(np.append(fitted(0, 3e-3, 5), np.nan), good, good)
    with pytest.raises(ValueError):
        offset.untrimmable(fitted(0, 3e-3), -good, good)
    with pytest.raises(ValueError):
        offset.untrimmable(fitted(0, 3e-3), good, [])


def settling(tau, final, event=1e-9, stop=25e-9, step=10e-12):
    t = np.arange(0, stop + step / 2, step)
    return t, np.where(t < event, 0.0, final * (1 - np.exp(-(t - event) / tau)))


@pytest.mark.parametrize("final", [0.25, -0.25])
def test_settle_time_of_a_known_exponential(final):
    print("a 1 ns and a 2 ns exponential reach a quarter step of 31 after tau*ln(124)")
    for tau in (1e-9, 2e-9):
        t, difference = settling(tau, final)
        assert offset.settle_time(t, difference, 1e-9) == pytest.approx(tau * np.log(124), abs=10e-12)


def test_settle_time_refuses_unsettled_and_garbled_runs():
    print("a run still moving at its end, one that misses the event and NaN fail")
    t, difference = settling(4e-9, 0.25)
    with pytest.raises(ValueError):
        offset.settle_time(t, difference, 1e-9)
    t, difference = settling(1e-9, 0.25)
    with pytest.raises(ValueError):
        offset.settle_time(t, difference, 20e-9)
    with pytest.raises(ValueError):
        offset.settle_time(t, np.zeros_like(t), 1e-9)
    garbled = difference.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        offset.settle_time(t, garbled, 1e-9)


def test_read_settle_checks_sign_and_columns(tmp_path):
    print("codes +31 and -31 read from a table; a swapped sign and a missing slicer fail")
    t, rising = settling(1e-9, 0.25, event=offset.SETTLE_PD)
    _, slow = settling(1.5e-9, -0.25, event=offset.SETTLE_PD)
    vdd = np.full_like(t, 0.7)
    path = tmp_path / "settle.txt"
    columns = ["time", "v(vdd)", "v(x0.vtb)", "v(x0.vta)", "v(x1.vtb)", "v(x1.vta)"]
    write_table(path, columns, zip(t, vdd, 0.6 + rising / 2, 0.6 - rising / 2, 0.6 + slow, vdd * 0 + 0.6))
    table = spice.read_table(path)
    entries = [("slicer_s1", 0, 31), ("slicer_s1", 1, 31)]
    times = offset.read_settle(table, entries)
    assert times[0] == pytest.approx(1e-9 * np.log(124), abs=20e-12)
    assert times[1] == pytest.approx(1.5e-9 * np.log(124), abs=20e-12)
    with pytest.raises(spice.SpiceError):
        offset.read_settle(table, entries[::-1])
    with pytest.raises(KeyError):
        offset.read_settle(table, entries + [("slicer_s2", 0, 31)])


def test_settle_deck_releases_each_line_on_pd():
    print("settle deck: four slicers a line, each line held at vss by pd, clocks low and park high")
    entries = [(f"slicer_s{seed}", sign, 31) for seed in (1, 2, 3) for sign in (0, 1)]
    deck = offset.settle_deck("cells.spice", "", entries, "settle.txt")
    assert deck.count(" nb0 hi vdd 0 slicer_s") == 4 and deck.count(" nb1 hi vdd 0 slicer_s") == 2
    assert "Noff0 nb0 pd 0 0 nmos_lvt" in deck and "Noff1 nb1 pd 0 0 nmos_lvt" in deck
    assert "X0 in in lo q0 qb0 lo hi hi hi hi hi nb0" in deck
    assert "X1 in in lo q1 qb1 hi hi hi hi hi hi nb0" in deck
    assert "v(x5.vtb) v(x5.vta)" in deck


def test_midscale_of_a_binary_and_a_wrong_weight_trim():
    print("code 16 at 16/31 of the range is 0 steps off; a weight of 4 in place of 16 is about 9.5 steps short")
    figures = offset.seed_figures(trips(5e-3, 1.8e-3, 2.0e-3), 0, 0.1e-3)
    assert figures["midscale"] == pytest.approx(0.0, abs=1e-9)
    wrong = trips(5e-3, 1.8e-3, 2.0e-3)
    wrong[16] = 5e-3 + 4 / 19 * 31 * 1.8e-3
    figures = offset.seed_figures(wrong, 0, 0.1e-3)
    assert figures["midscale"] == pytest.approx((4 / 19 - 16 / 31) * 31)
    swapped = trips(5e-3, 1.8e-3, 2.0e-3)
    swapped[31], swapped[-31] = swapped[-31], swapped[31]
    with pytest.raises(ValueError):
        offset.seed_figures(swapped, 0, 0.1e-3)


def test_summary_midscale_low_in_both_orders():
    print("lowest middle share over seeds, either order")
    low = trips(-20e-3, 1.8e-3, 1.8e-3)
    low[16] = low[0] + (16 / 31 - 2 / 31) * 31 * 1.8e-3
    high = trips(15e-3, 1.8e-3, 1.8e-3)
    high[-16] = high[0] - (16 / 31 + 1 / 31) * 31 * 1.8e-3
    seeds = [offset.seed_figures(low, 0, 1e-3), offset.seed_figures(high, 0, 1e-3)]
    for order in (seeds, seeds[::-1]):
        result = offset.summary(order)
        assert result["midscale_low_lsb"] == pytest.approx(-2.0)
        assert result["midscale_lsb"] == pytest.approx(-2.0)
