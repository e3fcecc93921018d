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


SLICER = """.subckt slicer inp inn clk q qb trim5 trim4 trim3 trim2 trim1 trim0 nb_trim park vdd vss
Nclk tail clk vss vss nmos_lvt l=20n nfin=8 $ tail
.ends slicer
"""

SLICER_LOAD = """.subckt slicer_clock_load inp inn clk vdd vss
Ntail tail clk vss vss nmos_slvt l=20n nfin=20 $ tail
.ends slicer_clock_load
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


def test_load_cells_kept_nominal():
    print("the slicer goes into the run netlist unchanged, after the shifted copies")
    texts = blocks()
    shifts = mismatch.seed_shifts(texts, 3)
    text = mismatch.netlist(texts, shifts, loads=[SLICER])
    assert mismatch.subckt_text(text, "slicer") == SLICER
    assert text.index(".subckt slicer") > text.index(".subckt dcdb_e")
    assert text.count(".subckt") == len(mismatch.COPIES) + 1
    with pytest.raises(ValueError):
        mismatch.netlist(texts, shifts, loads=[SLICER.replace("nfin=8", "nfin=8 delvtrand=0.01")])


def test_load_copies_draw_their_own_stream():
    print("mismatched loads: one copy for each slicer and demux clock load part, path shifts unchanged")
    texts = blocks()
    texts["slicer_clock_load"] = SLICER_LOAD
    texts["demux_clock_load"] = BLOCK.replace("buf", "demux_clock_load")
    loads = mismatch.load_shifts(texts, 3)
    assert sorted(loads) == sorted(copy for copy, _, _ in mismatch.LOAD_COPIES) and len(loads) == 8
    assert all(np.array_equal(loads[key], mismatch.load_shifts(texts, 3)[key]) for key in loads)
    first, last = "slicer_clock_load_d0", "slicer_clock_load_e1"
    assert not np.array_equal(loads[first], mismatch.load_shifts(texts, 4)[first])
    assert not np.array_equal(loads[first], loads[last])
    assert len(loads[first]) == 1 and len(loads["demux_clock_load_e0"]) == 2

    text = mismatch.netlist(texts, mismatch.seed_shifts(texts, 3), load_values=loads)
    assert f"delvtrand={loads[last][0]:.6g} " in mismatch.subckt_text(text, last)
    assert text.count(".subckt") == len(mismatch.COPIES) + len(mismatch.LOAD_COPIES)

    deck = sweep.deck_text("cells.spice", "clocks.txt", codes=[0, 64])
    lines = mismatch.retarget(deck, ("v(ck_dp)",), load_copies=True).splitlines()
    for copy, cell, instance in mismatch.LOAD_COPIES:
        words = next(line for line in lines if line.startswith(instance + " ")).split()
        assert words[-1] == copy and words[mismatch.CLOCK_PORT[cell]] == f"ck_{instance[2]}{'p' if instance[3] == '0' else 'n'}"


def test_retarget_phase_deck():
    print("phase deck pointed at the copies, slicers and demux clock loads kept")
    deck = sweep.deck_text("cells.spice", "clocks.txt", codes=[0, 64])
    probes = ("v(ri_p)", "v(ck_dp)", "v(ck_en)")
    text = mismatch.retarget(deck, probes)
    lines = text.splitlines()
    for copy, _, instance in mismatch.COPIES:
        line = next(line for line in lines if line.startswith(instance + " "))
        assert line.split()[-1] == copy
    assert "save v(ri_p) v(ck_dp) v(ck_en)" in lines
    assert "wrdata clocks.txt v(ri_p) v(ck_dp) v(ck_en)" in lines
    assert not any(line.startswith("Cpin_") for line in lines)
    assert any("demux_clock_load.sp" in line for line in lines if line.startswith(".include"))

    assert any("slicer_clock_load.sp" in line for line in lines if line.startswith(".include"))

    print("each clock keeps its own slicer and demux clock load part, on the nominal cells")
    for clock, (slicer, demux) in mismatch.LOADS.items():
        words = next(line for line in lines if line.startswith(slicer + " ")).split()
        assert words[3] == clock and words[-1] == "slicer_clock_load"
        words = next(line for line in lines if line.startswith(demux + " ")).split()
        assert words[1] == clock and words[-1] == "demux_clock_load"
    assert sum(line.split()[-1:] == ["slicer_clock_load"] for line in lines) == 4
    assert sum(line.split()[-1:] == ["demux_clock_load"] for line in lines) == 4
    assert not any(line.split()[-1:] == ["slicer"] for line in lines)

    # the paths still start parked and see park on their own port
    assert "Rpark s_park park 1k" in lines
    assert any(line.startswith("Vpark ") for line in lines)
    for instance in ("Xccd", "Xcce", "Xdld", "Xdle"):
        line = next(line for line in lines if line.startswith(instance + " "))
        assert " park " in line, instance

    print("a deck with a missing, moved or swapped load is refused")
    with pytest.raises(ValueError):
        mismatch.retarget(deck.replace("Xdle ", "Xdlx "), probes)
    with pytest.raises(ValueError, match="Xme1"):
        mismatch.retarget(deck.replace("Xme1 ck_en vdd 0 demux_clock_load\n", ""), probes)
    with pytest.raises(ValueError, match="Xsd1"):
        mismatch.retarget(deck.replace("Xsd1 dp dn ck_dn ", "Xsd1 dp dn ck_dp "), probes)
    with pytest.raises(ValueError, match="Xmd0"):
        mismatch.retarget(deck.replace("Xmd0 ck_dp ", "Xmd0 ck_ep "), probes)
    swapped = deck.replace("Xse0 dp dn ck_ep ", "Xse0 dp dn ck_en ").replace("Xse1 dp dn ck_en ", "Xse1 dp dn ck_ep ")
    assert swapped.count("Xse0 dp dn ck_en ") == 1 and swapped.count("Xse1 dp dn ck_ep ") == 1
    with pytest.raises(ValueError, match="Xse0"):
        mismatch.retarget(swapped, probes)
    with pytest.raises(ValueError):
        mismatch.retarget(deck.replace(" 0 demux_clock_load", " 0 demux"), probes)
    with pytest.raises(ValueError, match="Xsd0"):
        mismatch.retarget(deck.replace("Xsd0 dp dn ck_dp vdd 0 slicer_clock_load",
                                       "Xsd0 dp dn ck_dp vdd 0 slicer"), probes)
    with pytest.raises(ValueError, match="Xse1"):
        mismatch.retarget(deck.replace("Xse1 dp dn ck_en vdd 0 slicer_clock_load\n", ""), probes)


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


PERIOD = sweep.PERIOD_PS


def clock_wave(t, delay, high=62.5, vdd=0.7):
    """Square clock with 8 ps linear edges, rising at delay + k*period."""
    phase = np.mod(t - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    rise = np.clip(phase / 8.0 + 0.5, 0, 1)
    fall = np.clip((phase - high) / 8.0 + 0.5, 0, 1)
    return vdd * (rise - fall)


def reference_wave(t):
    """ri_p of refclk, rising through 0.45 V at 16.7 + k*period."""
    phase = np.mod(t - 16.7 + 16.67, PERIOD)
    rise = np.clip(phase / 33.33, 0, 1)
    fall = np.clip((phase - 62.5) / 33.33, 0, 1)
    return 0.325 + 0.25 * (rise - fall)


def load_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "mismatch.py"
    spec = importlib.util.spec_from_file_location("mismatch_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# planted skews of each seed (ps): both edge clocks by x, ck_dn by y
EDGE_SKEW = {1: 1.0, 2: -1.0, 3: 2.0, 4: -2.0}
COMPLEMENT_SKEW = {1: 0.5, 2: -0.5, 3: 0.0, 4: 0.0}


def nominal_table(bench, codes, stopped=False, seed=0):
    """Clock pins as ngspice would write them, with known spacing and duty errors."""
    windows = mismatch.windows(len(codes), bench.SETTLE_PS, bench.PERIODS)
    t = np.arange(0.0, windows[-1, 1], 0.25)
    base = 16.7 + 40.0
    edge = EDGE_SKEW.get(seed, 0.0)
    complement = COMPLEMENT_SKEW.get(seed, 0.0)
    table = {
        "time": t * 1e-12,
        "v(ri_p)": reference_wave(t),
        "v(ck_dp)": clock_wave(t, base, high=63.0),
        "v(ck_dn)": clock_wave(t, base + 62.5 + complement, high=61.8),
        "v(ck_ep)": clock_wave(t, base + 31.25 + 0.3 + edge),
        "v(ck_en)": clock_wave(t, base + 62.5 + 31.25 - 0.2 + edge),
    }
    if stopped:
        table["v(ck_en)"] = np.zeros_like(t)
    return table


def seed_of(path):
    name = path.parent.name
    return 0 if name == "nominal" else int(name.removeprefix("seed"))


def run_bench(monkeypatch, capsys, tmp_path, table, arguments, signoff=None):
    bench = load_bench()
    runs = []
    if signoff:
        monkeypatch.setenv("SIGNOFF_HEADER", str(signoff[0]))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff[1]))
    else:
        monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(bench.spice, "header", lambda corner, overrides=None: "* tt\n")
    monkeypatch.setattr(bench.spice, "run", lambda decks, folder, **kwargs: runs.append((folder, kwargs)))
    monkeypatch.setattr(bench.spice, "read_table", lambda path, names=(): table(bench, seed_of(path)))
    code = bench.main(arguments + ["--codes", "0,96", "--out", str(tmp_path / "run")])
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return code, dict(line.split(" = ") for line in lines), runs


def test_nominal_only_reports_each_figure(monkeypatch, capsys, tmp_path):
    print("nominal paths alone: planted spacing and duty errors")
    code, figures, _ = run_bench(monkeypatch, capsys, tmp_path,
                                 lambda bench, seed: nominal_table(bench, [0, 96]), ["--seeds", "0"])
    assert code == 0
    assert float(figures["nominal_spacing_ps"]) == pytest.approx(0.3, abs=0.02)
    assert float(figures["nominal_duty_ps"]) == pytest.approx(-0.5, abs=0.02)
    assert float(figures["nominal_high_time_ps"]) == pytest.approx(-0.7, abs=0.02)
    assert "cpu_s" in figures and "spacing_3sigma_ps" not in figures


def test_nominal_only_fails_on_a_stopped_clock(monkeypatch, capsys, tmp_path):
    print("nominal paths alone: a stopped clock is a failure")
    code, figures, _ = run_bench(monkeypatch, capsys, tmp_path,
                                 lambda bench, seed: nominal_table(bench, [0, 96], stopped=True),
                                 ["--seeds", "0"])
    assert code != 0
    assert figures["failed"] == "1"
    assert not any(name.startswith("nominal_") for name in figures)


def test_seeds_give_the_planted_spread(monkeypatch, capsys, tmp_path):
    print("four seeds with planted skews: 3 sigma and worst seed as worked by hand")
    code, figures, runs = run_bench(monkeypatch, capsys, tmp_path,
                                    lambda bench, seed: nominal_table(bench, [0, 96], seed=seed),
                                    ["--seeds", "4", "--jobs", "2"])
    assert code == 0 and len(runs) == 5
    assert figures["seeds"] == "4" and figures["failed"] == "0"
    # spacing_p moves by x, spacing_n by x - y, duty_d by y, over two codes each
    assert float(figures["spacing_p_3sigma_ps"]) == pytest.approx(3 * np.sqrt(20 / 7), abs=0.01)
    assert float(figures["spacing_n_3sigma_ps"]) == pytest.approx(3 * np.sqrt(17 / 7), abs=0.01)
    assert float(figures["spacing_3sigma_ps"]) == pytest.approx(3 * np.sqrt(20 / 7), abs=0.01)
    assert float(figures["duty_d_3sigma_ps"]) == pytest.approx(3 * np.sqrt(1 / 7), abs=0.01)
    assert float(figures["duty_3sigma_ps"]) == pytest.approx(3 * np.sqrt(1 / 7), abs=0.01)
    assert float(figures["high_time_3sigma_ps"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["worst_spacing_ps"]) == pytest.approx(2.3, abs=0.02)
    assert figures["worst_spacing_seed"] == "3"
    assert float(figures["worst_duty_ps"]) == pytest.approx(-0.5, abs=0.02)
    assert float(figures["nominal_spacing_ps"]) == pytest.approx(0.3, abs=0.02)
    assert (tmp_path / "run" / "mismatch.txt").is_file()
    print("the model's 3.7 ps duty and 4.0 ps spacing errors less the larger path's 3 sigma")
    assert float(figures["model_duty_excess_ps"]) == pytest.approx(3.7 - 3 * np.sqrt(1 / 7), abs=0.01)
    assert float(figures["model_spacing_excess_ps"]) == pytest.approx(4.0 - 3 * np.sqrt(20 / 7), abs=0.01)
    deck = (tmp_path / "run" / "seed03" / "mismatch.sp").read_text()
    assert "tran 2p " in deck and "cells.spice" in deck


def test_a_failed_seed_fails_the_bench(monkeypatch, capsys, tmp_path):
    print("seed 2's run writes no waveform: the bench exits non-zero")

    def table(bench, seed):
        if seed == 2:
            raise bench.spice.SpiceError("no waveform file")
        return nominal_table(bench, [0, 96], seed=seed)

    code, figures, _ = run_bench(monkeypatch, capsys, tmp_path, table, ["--seeds", "3", "--jobs", "1"])
    assert code != 0
    assert figures["seeds"] == "2" and figures["failed"] == "1"


def test_no_model_figure_without_seeds(monkeypatch, capsys, tmp_path):
    print("nominal paths alone: no 3 sigma, so no comparison with the model")
    code, figures, _ = run_bench(monkeypatch, capsys, tmp_path,
                                 lambda bench, seed: nominal_table(bench, [0, 96]), ["--seeds", "0"])
    assert code == 0
    assert "model_duty_excess_ps" not in figures and "model_spacing_excess_ps" not in figures


def test_signoff_netlist_and_header_are_used(monkeypatch, capsys, tmp_path):
    print("in signoff the copies come from SIGNOFF_NETLIST and each run includes SIGNOFF_HEADER")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n" + "".join(blocks().values()) + SLICER)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    code, _, runs = run_bench(monkeypatch, capsys, tmp_path,
                              lambda bench, seed: nominal_table(bench, [0, 96], seed=seed),
                              ["--seeds", "2"], signoff=(header, netlist))
    assert code == 0 and len(runs) == 3
    assert all(kwargs["header_file"] == str(header) for _, kwargs in runs)
    cells = (tmp_path / "run" / "seed01" / "cells.spice").read_text()
    assert mismatch.devices(mismatch.subckt_text(cells, "dcdb_d")) == [("Nn", 4), ("Np", 16)]
    assert ".subckt slicer " not in cells
    deck = (tmp_path / "run" / "seed01" / "mismatch.sp").read_text()
    assert deck.count(" slicer_clock_load\n") == 4 and "slicer_clock_load.sp" in deck
    with pytest.raises(SystemExit):
        run_bench(monkeypatch, capsys, tmp_path, lambda bench, seed: nominal_table(bench, [0, 96]),
                  ["--seeds", "2", "--set", "vdd=0.6"], signoff=(header, netlist))

    print("a netlist without dcdb stops the bench before any run")
    partial = tmp_path / "partial.spice"
    partial.write_text("".join(text for name, text in blocks().items() if name != "dcdb") + SLICER)
    with pytest.raises(ValueError, match="dcdb"):
        run_bench(monkeypatch, capsys, tmp_path, lambda bench, seed: nominal_table(bench, [0, 96]),
                  ["--seeds", "2"], signoff=(header, partial))

    print("a netlist without the slicer runs, because the clocks drive the slicer clock load part")
    partial.write_text("".join(blocks().values()))
    code, _, runs = run_bench(monkeypatch, capsys, tmp_path,
                              lambda bench, seed: nominal_table(bench, [0, 96], seed=seed),
                              ["--seeds", "2"], signoff=(header, partial))
    assert code == 0 and len(runs) == 3


def test_a_missing_clock_load_part_stops_the_bench(monkeypatch, capsys, tmp_path):
    print("a slicer clock load part that is missing or holds another subckt stops the bench before any run")
    bench = load_bench()
    parts = dict(bench.CLOCK_LOAD_PARTS)
    monkeypatch.setitem(bench.CLOCK_LOAD_PARTS, "slicer_clock_load", tmp_path / "absent.sp")
    with pytest.raises(FileNotFoundError):
        bench.blocks_from(None)
    wrong = tmp_path / "wrong.sp"
    wrong.write_text(SLICER)
    monkeypatch.setitem(bench.CLOCK_LOAD_PARTS, "slicer_clock_load", wrong)
    with pytest.raises(ValueError, match="slicer_clock_load"):
        bench.blocks_from(None)
    monkeypatch.setitem(bench.CLOCK_LOAD_PARTS, "slicer_clock_load", parts["slicer_clock_load"])
    texts = bench.blocks_from(None)
    assert texts["slicer_clock_load"].startswith(".subckt slicer_clock_load inp inn clk vdd vss")
    assert set(texts) == set(mismatch.BLOCKS) | set(mismatch.LOAD_CELLS)


def test_complement_offset_sign_and_wrap():
    print("complement rise less true rise less 62.5 ps, across the period wrap")
    true = np.array([10.0, 100.0, 120.0])
    complement = np.array([73.5, 100.0 + 62.5 - 125.0 - 0.5, 120.0 + 62.5 - 125.0])
    assert mismatch.complement_offset(true, complement) == pytest.approx([1.0, -0.5, 0.0])
    assert mismatch.complement_offset(complement, true)[0] == pytest.approx(-126.0 + 125.0)
    with pytest.raises(ValueError):
        mismatch.complement_offset(true, complement[:2])
    with pytest.raises(ValueError):
        mismatch.complement_offset(true, [np.nan, 0.0, 0.0])


def summary_table():
    """Three seeds, two codes: seed 7 holds the largest spacing, seed 9 the largest duty."""
    nominal = np.zeros((2, len(mismatch.COLUMNS)))
    nominal[:, mismatch.COLUMNS.index("spacing_n")] = [0.25, -0.5]
    table = np.zeros((3, 2, len(mismatch.COLUMNS)))
    table[:, :, mismatch.COLUMNS.index("spacing_p")] = [[1.0, -1.0], [3.0, 0.0], [-1.0, 2.0]]
    table[:, :, mismatch.COLUMNS.index("spacing_n")] = [[0.25, -0.5], [0.25, -0.5], [0.25, -0.5]]
    table[:, :, mismatch.COLUMNS.index("duty_e")] = [[0.0, 0.0], [0.5, 0.0], [0.0, -1.5]]
    return table, nominal


@pytest.mark.parametrize("order", [1, -1])
def test_summary_known_answers_in_either_order(order):
    print("3 sigma about the mean over seeds and codes, worst seed and code with sign")
    table, nominal = summary_table()
    seeds = [5, 7, 9]
    values = mismatch.summary(table[::order], nominal, seeds[::order], [0, 64])
    spacing = np.array([1.0, -1.0, 3.0, 0.0, -1.0, 2.0])
    assert values["spacing_p_3sigma_ps"] == pytest.approx(3 * spacing.std(ddof=1))
    assert values["spacing_n_3sigma_ps"] == pytest.approx(0.0)
    assert values["spacing_3sigma_ps"] == pytest.approx(3 * spacing.std(ddof=1))
    assert values["worst_spacing_ps"] == 3.0
    assert values["worst_spacing_seed"] == 7 and values["worst_spacing_code"] == 0
    assert values["nominal_spacing_ps"] == -0.5
    duty = np.array([0.0, 0.0, 0.5, 0.0, 0.0, -1.5])
    assert values["duty_3sigma_ps"] == pytest.approx(3 * duty.std(ddof=1))
    assert values["worst_duty_ps"] == -1.5
    assert values["worst_duty_seed"] == 9 and values["worst_duty_code"] == 64


def test_summary_refuses_garbled_tables():
    table, nominal = summary_table()
    with pytest.raises(ValueError):
        mismatch.summary(table[:1], nominal, [5], [0, 64])
    with pytest.raises(ValueError):
        mismatch.summary(table, nominal[:1], [5, 7, 9], [0, 64])
    with pytest.raises(ValueError):
        mismatch.summary(table, nominal, [5, 7], [0, 64])
    broken = table.copy()
    broken[1, 1, 0] = np.nan
    with pytest.raises(ValueError):
        mismatch.summary(broken, nominal, [5, 7, 9], [0, 64])


def test_clock_timing_known_answer():
    print("delay from the reference rise and high time of a clock, in two windows")
    spans = mismatch.windows(2, 200.0, 3)
    t = np.arange(0.0, spans[-1, 1], 0.25)
    clock = clock_wave(t, 16.7 + 40.0, high=60.0)
    delay, high = mismatch.clock_timing(t, reference_wave(t), clock, 0.7, spans, skip=2 * PERIOD)
    assert delay == pytest.approx([40.0, 40.0], abs=0.01)
    assert high == pytest.approx([60.0, 60.0], abs=0.01)
    delay, high = mismatch.clock_timing(t, reference_wave(t), 0.7 - clock, 0.7, spans, skip=2 * PERIOD)
    assert delay == pytest.approx([100.0, 100.0], abs=0.01)
    assert high == pytest.approx([65.0, 65.0], abs=0.01)
    stopped = np.where(t < 640.0, clock, 0.0)
    delay, _ = mismatch.clock_timing(t, reference_wave(t), stopped, 0.7, spans, skip=2 * PERIOD)
    assert np.isfinite(delay[0]) and np.isnan(delay[1])
    with pytest.raises(ValueError):
        mismatch.clock_timing(t, np.zeros_like(t), clock, 0.7, spans, skip=2 * PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_model_excess_takes_the_larger_path_in_either_order(order):
    print("duty_d spread 0.8 ps and duty_e 1.6 ps at 1 sigma, then swapped: the model is held to the larger")
    from lanemodel.params import excess

    table = np.zeros((4, 1, len(mismatch.COLUMNS)))
    unit = np.array([1.0, -1.0, 1.0, -1.0]) * np.sqrt(3 / 4)
    first, second = (0.8 * unit, 1.6 * unit)[::order]
    table[:, 0, mismatch.COLUMNS.index("duty_d")] = first
    table[:, 0, mismatch.COLUMNS.index("duty_e")] = second
    values = mismatch.summary(table, np.zeros((1, len(mismatch.COLUMNS))), [1, 2, 3, 4], [0])
    assert values["duty_3sigma_ps"] == pytest.approx(4.8)
    assert excess("duty_error_s", values["duty_3sigma_ps"], 1e-12) == pytest.approx(3.7 - 4.8)
