"""Bit-map readout of the divider release chain."""

import random
from pathlib import Path

import numpy as np
import pytest

from imphase import dividers as dv
from imphase import spice
from imphase.bitmap import BITMAP

LEVEL = 0.35
SLOTS = (0, 2, 1, 3)
RELEASE = 1000e-12

# a seed whose random words fit uniquely from four captures on
SEED = 13

# clock shift, ck2g launch after that of D0 and first edge of each demux's
# first word; the last column is the map that these give
CHAIN = {
    "d0": (0.0, 0.0, 4),
    "d1": (62.5, 187.5, 5),
    "e0": (31.25, 406.25, 7),
    "e1": (93.75, 593.75, 8),
}
EXPECTED = {
    "dq0": (0.0, 0), "dq1": (4.0, 0), "dq2": (2.0, 0), "dq3": (6.0, 0),
    "dq4": (3.0, 0), "dq5": (7.0, 0), "dq6": (5.0, 0), "dq7": (1.0, -1),
    "eq0": (6.5, 0), "eq1": (2.5, -1), "eq2": (0.5, -1), "eq3": (4.5, -1),
    "eq4": (1.5, 0), "eq5": (5.5, 0), "eq6": (3.5, 0), "eq7": (7.5, 0),
}


def chain_waves(chain=CHAIN, stop=6000.0, seed=SEED, output_delay=None):
    """Ideal waves of four demuxes: 1 ps grid, ps in, seconds out.

    Each demux's outputs change output_delay[demux] ps (20 by default) after
    its own ck2g rises.
    """
    output_delay = output_delay or {}
    time = np.arange(0.0, stop, 1.0)
    rng = random.Random(seed)
    waves = {"time": time * 1e-12}
    for demux, (shift, launch, first) in chain.items():
        bits = np.array([rng.randint(0, 1) for _ in range(60)])
        edge0 = 100.0 + shift
        clk = ((time - edge0) % 125.0 < 62.5) & (time >= edge0)
        cycle = np.floor((time - edge0 - 30.0) / 125.0).astype(int)
        data = np.where(cycle >= 0, bits[np.clip(cycle, 0, 59)], 0)
        word = np.floor((time - 1100.0 - launch - output_delay.get(demux, 20.0)) / 500.0).astype(int)
        for j in range(4):
            index = np.clip(first + 4 * word + SLOTS[j], 0, 59)
            waves[f"v(q{j}_{demux})"] = np.where(word >= 0, bits[index], 0) * 0.7
        waves[f"v(ck_{demux})"] = clk * 0.7
        waves[f"v(d_{demux})"] = data * 0.7
        ck2g = ((time - 1100.0 - launch) % 500.0 < 250.0) & (time >= 1100.0 + launch)
        waves[f"v(ck2g_{demux})"] = ck2g * 0.7
    return waves


def waves_text(waves):
    names = ["time"] + [name for name in waves if name != "time"]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write_waves(path, waves):
    path.write_text(waves_text(waves))


def run_chain(monkeypatch, tmp_path, text):
    """Chain bench at ss whose ngspice stand-in writes text as its wave file, or none."""
    def run(decks, folder, *args, **kwargs):
        if text is not None:
            (Path(folder) / dv.WAVES).write_text(text)
        return ""

    monkeypatch.setattr(dv.spice, "run", run)
    monkeypatch.setattr(dv.spice, "header", lambda corner, overrides=None: f"* {corner}\n")
    return dv.run_release("ss", RELEASE, tmp_path / "run")


def test_crossings_of_a_ramp():
    print("crossings of a known ramp")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.7, 0.0, 0.7])
    assert dv.crossings(time, wave, 0.35) == pytest.approx([0.5, 2.5])
    assert dv.crossings(time, wave, 0.35, rising=False) == pytest.approx([1.5])


def test_fit_finds_the_tree_order():
    print("fit of a demux that carries edges 0, 2, 1, 3 on q0..q3")
    rng = random.Random(6)
    bits = [rng.randint(0, 1) for _ in range(48)]
    words = [[bits[6 + 4 * w + slot] for slot in SLOTS] for w in range(8)]
    assert dv.fit_words(words, bits) == (6, SLOTS, 0)
    words[2][1] ^= 1
    assert dv.fit_words(words, bits) == (6, SLOTS, 1)


def test_fit_refuses_an_ambiguous_word():
    print("constant input gives no unique fit")
    with pytest.raises(dv.BenchError):
        dv.fit_words([[0, 0, 0, 0]] * 3, [0] * 20)


def test_chain_map_known_answer(monkeypatch, tmp_path):
    print("map of an ideal chain, read back from its wave file")
    table, _ = run_chain(monkeypatch, tmp_path, waves_text(chain_waves()))
    assert table == EXPECTED
    offsets = sorted(table[f"dq{i}"][0] for i in range(8))
    assert offsets == list(range(8))


def test_slow_edge_outputs_are_read_in_their_own_word():
    print("E0 outputs that change 110 ps after their ck2g, after the ck2g_d0 capture, keep the map")
    slow = chain_waves(output_delay={"e0": 110.0})
    assert dv.chain_map(slow, RELEASE, LEVEL) == EXPECTED
    print("a run that ends before the fourth capture's reads raises")
    short = {name: wave[:4300] for name, wave in slow.items()}
    with pytest.raises(dv.BenchError):
        dv.chain_map(short, RELEASE, LEVEL)


def test_changed_map_is_counted():
    print("an edge divider one 8 GHz cycle late changes the map")
    late = dict(CHAIN)
    late["e0"] = (31.25, 406.25 + 125.0, 8)
    first = dv.chain_map(chain_waves(), RELEASE, LEVEL)
    second = dv.chain_map(chain_waves(late), RELEASE, LEVEL)
    assert second != first
    assert second["eq0"] == (0.5, 0)
    assert dv.count_changes([first, first, second, first]) == 1
    assert dv.count_changes([second, first, first]) == 2
    assert dv.count_changes([first, None]) == 1
    assert dv.count_changes([first] * 16) == 0


def test_dropped_bit_gives_no_map():
    print("a demux that drops a bit has no map")
    waves = chain_waves()
    wave = waves["v(q2_e1)"]
    wave[2900:3000] = 0.7 - wave[2900:3000]
    assert dv.chain_map(waves, RELEASE, LEVEL) is None


def test_first_word_of_e1_is_skipped():
    print("a garbled first word of E1 lies before the captures that are read")
    waves = chain_waves()
    time = waves["time"] * 1e12
    first = (time >= 1100.0 + 593.75 + 20.0) & (time < 1100.0 + 1093.75 + 20.0)
    for j in range(4):
        wave = waves[f"v(q{j}_e1)"]
        wave[first] = 0.7 - wave[first]
    assert dv.chain_map(waves, RELEASE, LEVEL) == EXPECTED
    assert dv.chain_map(waves, RELEASE, LEVEL, skip=2) is None


def test_too_few_captures_raise():
    print("four captures after the skipped ones are read, with the last word of E0, three raise")
    assert dv.chain_map(chain_waves(stop=4400.0), RELEASE, LEVEL) == EXPECTED
    with pytest.raises(dv.BenchError):
        dv.chain_map(chain_waves(stop=4000.0), RELEASE, LEVEL)
    with pytest.raises(dv.BenchError):
        dv.chain_map(chain_waves(), 5000e-12, LEVEL)


def test_missing_file_raises(monkeypatch, tmp_path):
    print("missing wave file, also where an earlier run left one")
    with pytest.raises(spice.SpiceError):
        run_chain(monkeypatch, tmp_path, None)
    write_waves(tmp_path / "run" / dv.WAVES, chain_waves())
    with pytest.raises(spice.SpiceError):
        run_chain(monkeypatch, tmp_path, None)
    with pytest.raises(spice.SpiceError):
        dv.single_check(tmp_path / "none.txt", 1050e-12, LEVEL)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_file_raises(monkeypatch, tmp_path):
    print("garbled, short and incomplete wave files")
    text = waves_text(chain_waves(stop=400.0)).splitlines()
    text[50] = text[50].replace("e", "x", 3)
    with pytest.raises(spice.SpiceError):
        run_chain(monkeypatch, tmp_path, "\n".join(text))
    with pytest.raises(spice.SpiceError):
        run_chain(monkeypatch, tmp_path, "time v(ck2g_d0)\n")
    with pytest.raises(spice.SpiceError):
        run_chain(monkeypatch, tmp_path, waves_text({"time": np.arange(5.0), "v(ck2g_d0)": np.zeros(5)}))
    waves = single_waves(100.0, stop=2000.0)
    del waves["v(xdut.c4)"]
    path = tmp_path / "single.txt"
    write_waves(path, waves)
    with pytest.raises(spice.SpiceError):
        dv.single_check(path, 1050e-12, LEVEL)


def test_derive_deck_sets_release(tmp_path):
    print("derived deck carries the release and absolute includes")
    deck = dv.derive_deck(dv.DECK, {"trel": "1007.8125p"}, tmp_path / "chain.sp")
    text = deck.read_text()
    assert ".param trel=1007.8125p" in text
    assert str(dv.ROOT / "spice" / "demux.sp") in text
    with pytest.raises(dv.BenchError):
        dv.derive_deck(dv.DECK, {"nothing": "1"}, tmp_path / "other.sp")


def fake_release(corner, release, folder, overrides=None):
    """Map of a chain whose E0 starts one 8 GHz cycle late for releases after 1060 ps at ss."""
    table = dict(BITMAP)
    if corner == "ss" and release > 1060e-12:
        table["eq0"] = (0.5, 0)
    return table, 2.0 if corner == "ss" else 3.0


@pytest.mark.parametrize("jobs", [1, 2])
def test_sweep_keeps_release_order(monkeypatch, tmp_path, jobs):
    print(f"sweep of a stand-in bench with {jobs} jobs")
    monkeypatch.setattr(dv, "run_release", fake_release)
    results = dv.sweep(["ss", "ff"], count=16, jobs=jobs, out=tmp_path)
    maps, cpu = results["ss"]
    assert [table == BITMAP for table in maps] == [True] * 8 + [False] * 8
    assert dv.count_changes(maps) == 8
    assert cpu == [2.0] * 16
    maps, cpu = results["ff"]
    assert dv.count_changes(maps) == 0
    assert sum(cpu) == 48.0


def test_main_fails_on_a_change(monkeypatch):
    print("exit status of the sweep")
    monkeypatch.setattr(dv, "run_release", fake_release)
    assert dv.main(["--corner", "ff", "--points", "4", "--jobs", "2"]) == 0
    assert dv.main(["--corner", "ss", "--points", "16", "--jobs", "2"]) == 1
    with pytest.raises(SystemExit):
        dv.main(["--jobs", "0"])


def test_main_passes_header_parameters(monkeypatch, tmp_path):
    print("wire_scale reaches every point of the sweep, and a bad --set stops it")
    seen = []

    def recording_release(corner, release, folder, overrides=None):
        seen.append((Path(folder).parent.name, dict(overrides or {})))
        return dict(BITMAP), 1.0

    monkeypatch.setattr(dv, "run_release", recording_release)
    monkeypatch.setattr(dv, "ROOT", tmp_path)
    assert dv.main(["--corner", "ss", "--points", "2", "--set", "wire_scale=2"]) == 0
    assert seen == [("dividers-ss-wire_scale2", {"wire_scale": "2"})] * 2
    seen.clear()
    assert dv.main(["--corner", "ff", "--points", "1"]) == 0
    assert seen == [("dividers-ff", {})]
    for bad in ("wire_scale", "=2", "wire_scale="):
        with pytest.raises(SystemExit):
            dv.main(["--corner", "ss", "--points", "1", "--set", bad])


def test_release_points_span_one_period():
    points = dv.release_points(1000e-12)
    assert len(points) == 16
    assert points[1] - points[0] == pytest.approx(125e-12 / 16)
    assert points[-1] < 1125e-12


def single_waves(strobe, stop=6000.0, seed=6):
    """Ideal single demux whose first stage samples strobe ps after the clock."""
    time = np.arange(0.0, stop, 1.0)
    rng = random.Random(seed)
    bits = np.array([rng.randint(0, 1) for _ in range(60)])
    clk = ((time - 100.0) % 125.0 < 62.5) & (time >= 100.0)
    cycle = np.floor((time - 130.0) / 125.0).astype(int)
    waves = {"time": time * 1e-12, "v(clk)": clk * 0.7}
    waves["v(d)"] = np.where(cycle >= 0, bits[np.clip(cycle, 0, 59)], 0) * 0.7
    c4 = ((time - 100.0 - strobe) % 250.0 < 125.0) & (time >= 100.0 + strobe)
    waves["v(xdut.c4)"] = c4 * 0.7
    waves["v(xdut.c4b)"] = (1 - c4) * 0.7
    waves["v(ck2g)"] = (((time - 1100.0) % 500.0 < 250.0) & (time >= 1100.0)) * 0.7
    word = np.floor((time - 1120.0) / 500.0).astype(int)
    for j in range(4):
        index = np.clip(4 + 4 * word + SLOTS[j], 0, 59)
        waves[f"v(q{j})"] = np.where(word >= 0, bits[index], 0) * 0.7
    return waves


@pytest.mark.parametrize("strobe, setup, hold", [(100.0, 60.0, 45.0), (130.0, 90.0, 15.0)])
def test_single_check_slack(tmp_path, strobe, setup, hold):
    print(f"single demux sampling {strobe} ps after the clock")
    path = tmp_path / "single.txt"
    write_waves(path, single_waves(strobe))
    result = dv.single_check(path, 1050e-12, LEVEL)
    assert result["errors"] == 0
    assert result["slots"] == SLOTS
    assert result["setup_slack"] == pytest.approx(setup * 1e-12, abs=1e-12)
    assert result["hold_slack"] == pytest.approx(hold * 1e-12, abs=1e-12)
    assert result["q_after_ck2g_min"] == pytest.approx(20e-12, abs=1e-12)
    assert result["d_delay_min"] == pytest.approx(30e-12, abs=1e-12)


def single_folder(folder, waves, vdd="0.7"):
    """A finished demux_single.sp run folder with its header and waves."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* ss temp=-40\n.temp -40.0\n.param vdd={vdd}\n.param wire_scale=1.0\n")
    write_waves(folder / "demux_single.txt", waves)
    return folder


def test_single_report_prints_slack(tmp_path, capsys):
    print("report of a finished single demux run")
    folder = single_folder(tmp_path / "run", single_waves(130.0))
    assert dv.main(["--single", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "errors = 0" in out
    assert "setup_slack_ps = 90.0" in out
    assert "hold_slack_ps = 15.0" in out


def test_single_report_fails_on_bit_errors(tmp_path):
    print("a word with a wrong bit fails the report")
    waves = single_waves(100.0)
    late = waves["time"] > 3000e-12
    waves["v(q2)"] = np.where(late, 0.7 - waves["v(q2)"], waves["v(q2)"])
    folder = single_folder(tmp_path / "run", waves)
    assert dv.main(["--single", str(folder)]) == 1


def test_single_report_needs_header_and_waves(tmp_path):
    print("missing header, header without vdd, missing waves")
    folder = tmp_path / "run"
    folder.mkdir()
    write_waves(folder / "demux_single.txt", single_waves(100.0))
    with pytest.raises(dv.BenchError):
        dv.main(["--single", str(folder)])
    (folder / "header.spice").write_text("* tt\n.temp 25\n")
    with pytest.raises(dv.BenchError):
        dv.main(["--single", str(folder)])
    other = single_folder(tmp_path / "other", single_waves(100.0))
    (other / "demux_single.txt").unlink()
    with pytest.raises(spice.SpiceError):
        dv.main(["--single", str(other)])
