import numpy as np
import pytest

from imphase import mismatch
from imphase import phase_sweep as sweep

BLOCK = """.subckt buf a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4 asej={4*27n*34n} $ pull down
Np y a vdd vdd pmos_lvt l=20n nfin=16 asej={16*27n*34n} $ pull up
Cw_a a vss {0.15f*cap_scale*wire_scale}
.ends buf
"""


def blocks():
    return {name: BLOCK.replace("buf", name) for name in mismatch.BLOCKS}


def test_devices_and_fins():
    print("device names and fin counts")
    assert mismatch.devices(BLOCK) == [("Nn", 4), ("Np", 16)]
    with pytest.raises(ValueError):
        mismatch.devices("Cw_a a vss 1f\n")


def test_draw_sigma_follows_fins():
    print("sigma of 30 mV/sqrt(nfin) at 4 and 16 fins")
    rng = np.random.default_rng(7)
    four = mismatch.draw(np.full(40000, 4), rng)
    sixteen = mismatch.draw(np.full(40000, 16), rng)
    assert four.std() == pytest.approx(0.015, rel=0.02)
    assert sixteen.std() == pytest.approx(0.0075, rel=0.02)
    assert abs(four.mean()) < 0.0005
    with pytest.raises(ValueError):
        mismatch.draw([0, 4], rng)


def test_shifted_copy():
    print("renamed copy with a shift on each device")
    text = mismatch.shifted(BLOCK, "buf_d", [0.002, -0.001])
    lines = text.splitlines()
    assert lines[0] == ".subckt buf_d a y vdd vss"
    assert lines[-1] == ".ends buf_d"
    assert "nfin=4 delvtrand=0.002 asej" in lines[1]
    assert lines[1].endswith("$ pull down")
    assert "nfin=16 delvtrand=-0.001 asej" in lines[2]
    assert "delvtrand" not in lines[3]
    with pytest.raises(ValueError):
        mismatch.shifted(BLOCK, "buf_d", [0.002])
    with pytest.raises(ValueError):
        mismatch.shifted(BLOCK, "buf_d", [0.002, 0.001, 0.0])
    with pytest.raises(ValueError):
        mismatch.shifted(text, "buf_e", [0.0, 0.0])


def test_subckt_text():
    print("one subckt cut from a file")
    text = "* title\n" + BLOCK + ".subckt other a\n.ends other\n"
    assert mismatch.subckt_text(text, "buf") == BLOCK
    with pytest.raises(ValueError):
        mismatch.subckt_text(text, "missing")
    with pytest.raises(ValueError):
        mismatch.subckt_text(".subckt buf a\nNn a a 0 0 nmos_lvt nfin=1\n", "buf")


def test_seeds_and_active_blocks():
    print("fixed seeds, inactive blocks nominal")
    texts = blocks()
    first = mismatch.seed_shifts(texts, 3)
    again = mismatch.seed_shifts(texts, 3)
    other = mismatch.seed_shifts(texts, 4)
    assert all(np.array_equal(first[key], again[key]) for key in first)
    assert not np.array_equal(first["dcdb_d"], other["dcdb_d"])
    assert not np.array_equal(first["dcdb_d"], first["dcdb_e"])

    text = mismatch.netlist(texts, first, active=("dcdb",))
    dcdb_d = mismatch.subckt_text(text, "dcdb_d")
    assert f"delvtrand={first['dcdb_d'][0]:.6g} " in dcdb_d
    assert "delvtrand=0 " in mismatch.subckt_text(text, "pi_e")
    assert text.count(".subckt") == len(mismatch.COPIES)
    with pytest.raises(ValueError):
        mismatch.netlist(texts, first, active=("ctle",))


def test_retarget_phase_deck():
    print("phase deck pointed at the copies, slicers replaced by pin loads")
    deck = sweep.deck_text("cells.spice", "clocks.txt", codes=[0, 64])
    probes = ("v(ri_p)", "v(ck_dp)", "v(ck_en)")
    text = mismatch.retarget(deck, probes, "3.5f")
    lines = text.splitlines()
    for copy, _, instance in mismatch.COPIES:
        line = next(line for line in lines if line.startswith(instance + " "))
        assert line.split()[-1] == copy
    assert not any(line.split()[-1:] in (["slicer"], ["demux"]) for line in lines)
    assert not any(line.startswith(("Rtrim_", "Cw_qd0", "Vdp")) for line in lines)
    assert sum(line.startswith("Cpin_ck_") for line in lines) == 4
    assert "save v(ri_p) v(ck_dp) v(ck_en)" in lines
    assert "wrdata clocks.txt v(ri_p) v(ck_dp) v(ck_en)" in lines

    kept = mismatch.retarget(deck, probes)
    assert sum(line.split()[-1:] == ["slicer"] for line in kept.splitlines()) == 4
    with pytest.raises(ValueError):
        mismatch.retarget(deck.replace("Xdle ", "Xdlx "), probes)
    with pytest.raises(ValueError):
        mismatch.retarget(text, probes, "3.5f")


def test_clock_figures_sign_and_wrap():
    print("spacing and duty errors with sign, across the period wrap")
    delay_d = np.array([10.0, 110.0, 120.0])
    delay_e = np.array([10.0 + 31.25 + 1.5, 110.0 + 31.25 - 125.0 - 0.75, 120.0 + 31.25])
    high_d = np.array([63.0, 62.5, 61.0])
    high_e = np.array([62.0, 64.5, 62.5])
    figures = mismatch.clock_figures(delay_d, delay_e, high_d, high_e)
    assert figures["spacing"] == pytest.approx([1.5, -0.75, 0.0], abs=1e-12)
    assert figures["duty_d"] == pytest.approx([0.5, 0.0, -1.5])
    assert figures["duty_e"] == pytest.approx([-0.5, 2.0, 0.0])
    swapped = mismatch.clock_figures(delay_e, delay_d, high_d, high_e)
    # -64 ps folds to +61 ps
    assert swapped["spacing"][0] == pytest.approx(-31.25 * 2 - 1.5 + 125.0)
    with pytest.raises(ValueError):
        mismatch.clock_figures(delay_d, delay_e[:2], high_d, high_e)
    with pytest.raises(ValueError):
        mismatch.clock_figures(delay_d, [np.nan, 0, 0], high_d, high_e)


def test_spread_worst_either_order():
    print("mean, sigma and worst, worst kept with its sign")
    assert mismatch.spread([1.0, -3.0, 2.0]) == pytest.approx((0.0, np.sqrt(7.0), -3.0))
    assert mismatch.spread([-2.0, 3.0, -1.0])[2] == 3.0
    assert mismatch.spread([3.0, -2.0, -1.0])[2] == 3.0
    with pytest.raises(ValueError):
        mismatch.spread([1.0])
    with pytest.raises(ValueError):
        mismatch.spread([1.0, np.nan])
