import math

import numpy as np
import pytest

from imphase import bias_startup as bs, spice

NS = 1e-9
RELEASE = bs.RELEASE
STEP = 4e-3


def times(stop=61 * NS, seed=5):
    """Time points as a transient leaves them: a 50 ps grid and random extra points."""
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate([np.arange(0.0, stop, 50e-12), rng.uniform(0.0, stop, 300)]))


def rise(t, final, tau, off=0.0):
    """A first-order start from off to final, tau after the release."""
    after = np.clip(t - RELEASE, 0, None)
    return off + (final - off) * (1 - np.exp(-after / tau))


def plan():
    consumers = {"xctle": "nb_ctle", "xref": "nb_ref", "xpid": "nb_pi", "xpie": "nb_pi",
                 "xdld": "nb_dl", "xdle": "nb_dl", "xsd0": "nb_trim", "xsd1": "nb_trim"}
    return {"consumers": consumers, "codes": {"xsd0": 31, "xsd1": -31}, "step_code": 30,
            "copied": "xsd0", "release": RELEASE}


def table(taus, trim_taus=(6 * NS, 6 * NS), step_tau=6 * NS, t=None):
    """A run with each consumer and trim on its own time constant."""
    t = times() if t is None else t
    columns = {"time": t, "v(pd)": np.interp(t, [0, RELEASE, RELEASE + 20e-12, t[-1]], [0.7, 0.7, 0.0, 0.0])}
    for name, tau in taus.items():
        columns[f"i(vi_{name})"] = rise(t, 1e-3, tau, off=1e-6)
    for (name, value), tau in zip({"xsd0": 31, "xsd1": -31}.items(), trim_taus):
        difference = rise(t, value * STEP, tau)
        columns[f"v({name}.vta)"] = 0.5 - difference / 2
        columns[f"v({name}.vtb)"] = 0.5 + difference / 2
    difference = rise(t, 30 * STEP, step_tau)
    columns["v(xstep.vta)"] = 0.5 - difference / 2
    columns["v(xstep.vtb)"] = 0.5 + difference / 2
    return columns


def even_taus(tau=1 * NS):
    return {name: tau for name in plan()["consumers"]}


def test_settle_time_of_a_first_order_start():
    print("a start of 1 ns and one of 2 ns against ln(100) tau")
    t = times()
    for tau in (1 * NS, 2 * NS):
        settled = bs.settle_time(t, rise(t, 1e-3, tau), 1e-5, RELEASE, "line")
        assert settled == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_of_a_falling_start():
    print("a line that starts high and falls settles as late as one that rises")
    t = times()
    falling = 2e-3 - rise(t, 1e-3, 2 * NS)
    assert bs.settle_time(t, falling, 1e-5, RELEASE, "line") == pytest.approx(2 * NS * math.log(100), rel=0.01)


def test_settle_time_refuses_a_line_that_never_settles():
    print("a ramp to the end of the run, and a start too slow for the run")
    t = times()
    with pytest.raises(bs.BiasError, match="never settles|too near the end"):
        bs.settle_time(t, np.clip(t - RELEASE, 0, None), 1e-12, RELEASE, "ramp")
    with pytest.raises(bs.BiasError, match="too near the end"):
        bs.settle_time(t, rise(t, 1e-3, 12 * NS), 1e-5, RELEASE, "slow")


def test_settle_time_refuses_garbled_runs():
    print("a run that does not span the release, a NaN, times out of order")
    t = times()
    x = rise(t, 1e-3, NS)
    with pytest.raises(bs.BiasError):
        bs.settle_time(t[t > 2 * RELEASE], x[t > 2 * RELEASE], 1e-5, RELEASE, "late")
    broken = x.copy()
    broken[100] = np.nan
    with pytest.raises(bs.BiasError):
        bs.settle_time(t, broken, 1e-5, RELEASE, "nan")
    with pytest.raises(bs.BiasError):
        bs.settle_time(t[::-1], x[::-1], 1e-5, RELEASE, "reversed")


def test_read_gives_each_line_its_slowest_consumer_in_either_order():
    print("two pi consumers of 1 ns and 3 ns, in both orders")
    for slow, fast in (("xpid", "xpie"), ("xpie", "xpid")):
        taus = even_taus()
        taus[slow] = 3 * NS
        taus[fast] = 1 * NS
        result = bs.read(table(taus), plan())
        assert result["nb_pi"] == pytest.approx(3 * NS * math.log(100), rel=0.01)
        assert result["nb_ctle"] == pytest.approx(NS * math.log(100), rel=0.01)


def test_read_takes_the_trim_within_a_quarter_step():
    print("trims of 3 ns and 6 ns: a quarter step of 31 steps is ln(124) tau")
    result = bs.read(table(even_taus(), trim_taus=(6 * NS, 3 * NS)), plan())
    assert result["trim_step_v"] == pytest.approx(STEP, rel=1e-3)
    assert result["trim"] == pytest.approx(6 * NS * math.log(124), rel=0.01)
    assert result["startup"] == result["trim"]
    result = bs.read(table(even_taus(), trim_taus=(3 * NS, 6 * NS)), plan())
    assert result["trim"] == pytest.approx(6 * NS * math.log(124), rel=0.01)


def test_read_picks_the_slowest_of_every_line_and_the_trim():
    print("the dcdb line slower than the trim sets the start-up")
    taus = even_taus()
    taus["xdle"] = 5 * NS
    result = bs.read(table(taus, trim_taus=(2 * NS, 2 * NS), step_tau=2 * NS), plan())
    assert result["startup"] == result["nb_dl"]
    assert result["startup"] == pytest.approx(5 * NS * math.log(100), rel=0.01)


def test_read_refuses_a_missing_column():
    print("a consumer or a trim node missing from the run")
    for key in ("i(vi_xdle)", "v(xsd1.vtb)", "v(xstep.vta)", "time"):
        columns = table(even_taus())
        del columns[key]
        with pytest.raises(bs.BiasError):
            bs.read(columns, plan())


def test_read_refuses_a_pd_that_does_not_fall_once():
    print("pd held high, and pd falling and rising again")
    columns = table(even_taus())
    columns["v(pd)"] = np.full_like(columns["time"], 0.7)
    with pytest.raises(bs.BiasError, match="pd"):
        bs.read(columns, plan())
    columns["v(pd)"] = np.where((columns["time"] > RELEASE) & (columns["time"] < 5 * NS), 0.0, 0.7)
    with pytest.raises(bs.BiasError, match="pd"):
        bs.read(columns, plan())


def test_read_refuses_a_consumer_that_never_turns_on():
    print("a consumer whose current stays at its off value")
    columns = table(even_taus())
    columns["i(vi_xref)"] = np.full_like(columns["time"], 1e-6)
    with pytest.raises(bs.BiasError, match="does not turn on"):
        bs.read(columns, plan())


def test_read_refuses_a_line_still_moving_at_the_end():
    print("a trim too slow for the run")
    with pytest.raises(bs.BiasError, match="never settles|too near the end"):
        bs.read(table(even_taus(), trim_taus=(25 * NS, 6 * NS), step_tau=25 * NS), plan())


def test_read_refuses_a_swapped_trim_sign_or_step():
    print("code -31 read as +31, and the step slicer beyond code +31")
    columns = table(even_taus())
    columns["v(xsd1.vta)"], columns["v(xsd1.vtb)"] = columns["v(xsd1.vtb)"], columns["v(xsd1.vta)"]
    with pytest.raises(bs.BiasError):
        bs.read(columns, plan())
    columns = table(even_taus())
    columns["v(xstep.vta)"], columns["v(xstep.vtb)"] = columns["v(xstep.vta)"] - 0.1, columns["v(xstep.vtb)"] + 0.1
    with pytest.raises(bs.BiasError):
        bs.read(columns, plan())


def test_read_takes_a_trim_whose_sign_is_swapped_throughout():
    print("every trim and the step slicer reversed, as a DAC with its sign swapped gives")
    columns = table(even_taus())
    for name in ("xsd0", "xsd1", "xstep"):
        columns[f"v({name}.vta)"], columns[f"v({name}.vtb)"] = columns[f"v({name}.vtb)"], columns[f"v({name}.vta)"]
    swapped, drawn = bs.read(columns, plan()), bs.read(table(even_taus()), plan())
    assert swapped["trim_polarity"] == -1 and drawn["trim_polarity"] == 1
    assert swapped["trim"] == pytest.approx(drawn["trim"])
    assert swapped["trim_step_v"] == pytest.approx(drawn["trim_step_v"])


def test_trim_levels_are_sign_and_magnitude():
    bits = [f"trim_d0_{k}" for k in range(5, -1, -1)]
    assert bs.trim_levels(bits, 31) == [(bits[0], 0)] + [(bit, 1) for bit in bits[1:]]
    assert bs.trim_levels(bits, -31) == [(bit, 1) for bit in bits]
    assert bs.trim_levels(bits, 30)[-1] == (bits[-1], 0)
    seven = [f"trim_d0_{k}" for k in range(6, -1, -1)]
    assert bs.trim_levels(seven, -63) == [(bit, 1) for bit in seven]
    with pytest.raises(ValueError):
        bs.trim_levels(bits, 32)


def test_deck_takes_the_lane_lines(tmp_path):
    print("the deck holds rx_lane's instances on the bias lines and their wires, no demux")
    deck, plan = bs.deck(tmp_path / "cells.spice")
    assert deck.count(" slicer\n") == 5 and " demux\n" not in deck and " cml2cmos\n" not in deck
    assert deck.count(" pi\n") == 2 and deck.count(" dcdb\n") == 2
    assert "Xctle inp inn dp dn vcm_in nb_ctle cal vdd_xctle 0 ctle" in deck
    assert "Xbias ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd 0 bias" in deck
    assert "Cw_nb_dl nb_dl 0 {5f*cap_scale*wire_scale}" in deck
    assert "Cw_dq0" not in deck
    assert sorted(plan["codes"].values()) == [-31, -31, 31, 31]
    assert plan["step_code"] == 30
    assert set(plan["consumers"].values()) == set(bs.LINES)
    # the step slicer reads nb_trim through a buffer, so the line carries the lane's four slicers
    assert "Estep_nb_trim step_nb_trim 0 nb_trim 0 1" in deck
    assert sum(" nb_trim " in line for line in deck.splitlines() if line.startswith("X")) == 5


def lane_copy(tmp_path, *changes):
    text = bs.LANE_NETLIST.read_text()
    for old, new in zip(changes[::2], changes[1::2]):
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "rx_lane.sp"
    path.write_text(text)
    return path


def test_a_changed_instance_shows_up_in_the_deck(tmp_path):
    print("a wider dcdb instance and a new capacitor on nb_dl in a copy of rx_lane")
    path = lane_copy(tmp_path, "ck_ep ck_en park nb_dl vdd vss dcdb",
                     "ck_ep ck_en park nb_dl vdd vss dcdb_wide\nCw_extra nb_dl vss 30f")
    deck, plan = bs.deck(tmp_path / "cells.spice", lane_netlist=path)
    assert "Xdle cme_p cme_n dl_e2 dl_e1 dl_e0 ck_ep ck_en park nb_dl vdd_xdle 0 dcdb_wide" in deck
    assert "Cw_extra nb_dl 0 30f" in deck
    assert plan["consumers"]["xdle"] == "nb_dl"


def test_the_deck_refuses_a_lane_it_cannot_hold(tmp_path):
    print("a new port on a consumer, a line with no consumer, a second bias block")
    path = lane_copy(tmp_path, ".subckt rx_lane padp", ".subckt rx_lane spare_in padp",
                     "park nb_dl vdd vss dcdb\n\n* edge", "park nb_dl spare_in vdd vss dcdb\n\n* edge")
    with pytest.raises(bs.BiasError, match="without a held state"):
        bs.deck("cells.spice", lane_netlist=path)
    path = lane_copy(tmp_path, "oq_p oq_n nb_ref vdd vss refbuf", "oq_p oq_n nb_x vdd vss refbuf")
    with pytest.raises(bs.BiasError, match="no consumer"):
        bs.deck("cells.spice", lane_netlist=path)
    path = lane_copy(tmp_path, "* bias\n", "* bias\nXbias2 ibias pd nb_ctle nb_ref nb_pi nb_dl nb_trim vdd vss bias\n")
    with pytest.raises(bs.BiasError, match="bias blocks"):
        bs.deck("cells.spice", lane_netlist=path)
    with pytest.raises(bs.BiasError):
        bs.deck("cells.spice", lane_netlist=tmp_path / "absent.sp")


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("time v(pd)\n0 0.7\n1e-9 garbled\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)
