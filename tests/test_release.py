"""Hop distances and bit map of the divider release chain."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from imphase import release, spice
from imphase.bitmap import BITMAP

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
STOP = 4800.0

# ck_dp rises at 100 ps and every period after, ck_dn on its falls, ck_ep
# 31.25 ps after it and ck_en on the falls of ck_ep; each ckb rises 4 ps after
# its demux clock falls
RISES = {"ck_dp": 100.0, "ck_dn": 162.5, "ck_ep": 131.25, "ck_en": 193.75}
CLOCK_OF = {"d0": "ck_dp", "d1": "ck_dn", "e0": "ck_ep", "e1": "ck_en"}
CKB_DELAY = 4.0
RELEASE = 1120.0

# Arrival of every D node at the release (ps) and the hop distances that they
# give, worked out by hand from the edges above: ckb of D0 rises at 1166.5
# and 1291.5, ck_dn rises at 1287.5 and falls at 1475, ck_ep rises at 1506.25
# and ck_en at 1693.75.
ARRIVALS = {
    "xmd0.rl": 1196.5, "rst_d1": 1331.5, "xmd0.n0": 1339.5,
    "xmd1.rl": 1379.0, "rst_d1e": 1524.0, "xmd1.n0": 1532.0,
    "rst_e0": 1557.5,
    "xme0.rl": 1599.75, "rst_e1": 1739.75, "xme0.n0": 1747.75,
    "xme1.rl": 1788.25, "rst_end": 1924.25, "xme1.n0": 1932.25,
}
DISTANCES = {
    "d0_latch_capture": 30.0, "d0_capture_bit0": 48.0, "d0_capture_bit1": 40.0,
    "d1_latch_capture": 25.0, "d1_capture_bit0": 53.0, "d1_capture_bit1": 45.0,
    "e0_latch_capture": 27.0, "e0_capture_bit0": 50.0, "e0_capture_bit1": 42.0,
    "e1_latch_capture": 28.0, "e1_capture_bit0": 47.0, "e1_capture_bit1": 39.0,
    "d0_d1": 44.0, "d1_release_latch": 49.0, "release_latch_e0": 51.25, "e0_e1": 46.0,
}
RISING = {"xmd0.n0", "xmd1.n0", "xme0.n0", "xme1.n0"}

# map waves: ck2g_d rises at 1600 ps and every 500 ps after, and the first
# word read (that of the fourth rising edge after the release) carries the
# bit of dq0 launched by the D0 edge at 2100 ps. Each demux launches its words
# on its own ck2g, that many ps before each rising edge of ck2g_d, and its
# outputs change that many ps after the launch; those of E0 change 16 ps after
# ck2g_d rises.
CAPTURE0 = 1600.0
LAUNCH0 = 600.0
PATTERN_DELAY = 30.0
CK2G = {"d0": ("ck2g_d", 500.0, 40.0), "d1": ("ck2g_d1", 312.5, 40.0),
        "e0": ("ck2g_e", 93.75, 110.0), "e1": ("ck2g_e1", 406.25, 80.0)}


def ramp(t, at, rising, edge=8.0):
    level = np.clip((t - at) / edge + 0.5, 0.0, 1.0)
    return VDD * (level if rising else 1.0 - level)


def clock(t, first, high=62.5, period=125.0):
    rises = first + period * np.arange(-1, int(t[-1] / period) + 1)
    return sum(np.minimum(ramp(t, at, True), ramp(t, at + high, False)) for at in rises)


def sequence(count, state=(1, 0, 0, 0)):
    """Output of the bench pattern register, x^4 + x^3 + 1 from state."""
    bits = []
    s1, s2, s3, s4 = state
    for _ in range(count):
        bits.append(s4)
        feedback = (s3 ^ s4) | int(not (s1 or s2 or s3))
        s1, s2, s3, s4 = feedback, s1, s2, s3
    return np.array(bits)


def base_table(arrivals=ARRIVALS, release=RELEASE, stop=STOP):
    t = np.arange(0.0, stop, 0.5)
    table = {"time": t * 1e-12, "v(vdd)": np.full_like(t, VDD)}
    for name, first in RISES.items():
        table[f"v({name})"] = clock(t, first)
    for demux, name in CLOCK_OF.items():
        table[f"v(xm{demux}.ckb)"] = clock(t, RISES[name] + 62.5 + CKB_DELAY)
    table["v(div_rst)"] = np.minimum(ramp(t, 50.0, True), ramp(t, release, False))
    for node, at in arrivals.items():
        table[f"v({node})"] = ramp(t, at, node in RISING)
    return table


def test_hop_distances_known_answer():
    distances, arrivals, phase = release.hops(base_table())
    assert arrivals["div_rst"] == pytest.approx(RELEASE, abs=0.1)
    assert arrivals["rst_end"] == pytest.approx(ARRIVALS["rst_end"], abs=0.1)
    assert phase == pytest.approx(20.0, abs=0.2)
    assert set(distances) == set(DISTANCES)
    for name, value in DISTANCES.items():
        assert distances[name] == pytest.approx(value, abs=0.2), name


def test_edge_distance_direction_and_sign():
    t = np.arange(0.0, 1000.0, 0.5)
    ck = clock(t, 100.0)
    # rises at 100, 225, 350; falls at 162.5, 287.5
    assert release.edge_distance(t, ck, VDD / 2, 250.0, "rise") == pytest.approx(25.0, abs=0.2)
    assert release.edge_distance(t, ck, VDD / 2, 250.0, "fall") == pytest.approx(37.5, abs=0.2)
    assert release.edge_distance(t, ck, VDD / 2, 215.0, "rise") == pytest.approx(10.0, abs=0.2)


@pytest.mark.parametrize("at, expected", [(1166.5 + 12.0, 12.0), (1291.5 - 12.0, 12.0)])
def test_arrival_after_or_before_its_edge(at, expected):
    arrivals = dict(ARRIVALS, **{"xmd0.rl": at})
    distances = release.hops(base_table(arrivals))[0]
    assert distances["d0_latch_capture"] == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("before, after, hop", [(9.0, 14.0, "d0_latch_capture"), (14.0, 9.0, "d0_capture_bit1")])
def test_margin_is_the_worst_hop_in_either_order(before, after, hop):
    # xmd0.rl lands before the next ckb edge and rst_d1 after its launching edge
    arrivals = dict(ARRIVALS, **{"xmd0.rl": 1291.5 - before, "rst_d1": 1291.5 + after, "xmd0.n0": 1291.5 + after + 8})
    table = base_table(arrivals)
    figures = {f"hop_{name}_ps": value for name, value in release.hops(table)[0].items()}
    assert min(figures.values()) == pytest.approx(9.0, abs=0.2)
    assert min(figures, key=figures.get) == f"hop_{hop}_ps"


def test_wrong_direction_fails():
    table = base_table()
    t = table["time"] * 1e12
    table["v(rst_e0)"] = np.minimum(ramp(t, 1400.0, False), ramp(t, 1557.5, True))
    with pytest.raises(release.ReleaseError, match="rst_e0"):
        release.hops(table)


def test_no_transition_after_the_release_fails():
    table = base_table()
    table["v(rst_d1e)"] = np.full_like(table["time"], VDD)
    with pytest.raises(release.ReleaseError, match="no fall after the release"):
        release.hops(table)


def test_chain_net_moving_again_fails():
    table = base_table()
    t = table["time"] * 1e12
    table["v(rst_e1)"] = np.maximum(ramp(t, 1739.75, False), ramp(t, 2500.0, True))
    with pytest.raises(release.ReleaseError, match="moves again"):
        release.hops(table)


def test_release_while_d0_latch_is_open_fails():
    # ck_dp falls at 1162.5, so a release at 1180 reaches an open latch
    with pytest.raises(release.ReleaseError, match="open"):
        release.hops(base_table(release=1180.0))


def test_missing_node_fails():
    table = base_table()
    del table["v(xme1.n0)"]
    with pytest.raises(release.ReleaseError, match="xme1.n0"):
        release.hops(table)


def pulses(t, rises, high=250.0):
    return sum(np.minimum(ramp(t, at, True), ramp(t, at + high, False)) for at in rises)


def map_table(slip=None, flip=None):
    """Waves of the bit map readout that give BITMAP, with a demux slipped by launches or a bit flipped."""
    slip = slip or {}
    table = base_table()
    t = table["time"] * 1e12
    captures = CAPTURE0 + 500.0 * np.arange(8)
    for index, (demux, name) in enumerate(CLOCK_OF.items()):
        ck2g, gap, delay = CK2G[demux]
        table[f"v({ck2g})"] = pulses(t, captures - gap + (500.0 if demux == "d0" else 0.0))
        bits = sequence(60, state=(1, index % 2, 0, 1))
        edges = RISES[name] + 125.0 * np.arange(60)
        launched = np.searchsorted(edges + PATTERN_DELAY, t, side="right") - 1
        table[f"v(pat_{demux})"] = np.where(launched >= 0, bits[np.clip(launched, 0, 59)], 0) * VDD

        # the word for capture c leaves the demux delay after its launch
        word = np.clip(np.floor((t - (CAPTURE0 - gap + delay)) / 500.0), 0, 7)
        outputs = [output for output in BITMAP if output.startswith("dq" if demux[0] == "d" else "eq")
                   and (int(output[2]) < 4) == (demux[1] == "0")]
        for output in outputs:
            offset, lag = BITMAP[output]
            at = LAUNCH0 + 62.5 * offset + 500.0 * (word - lag)
            value = bits[np.round((at - RISES[name]) / 125.0).astype(int) + slip.get(demux, 0)]
            if flip == output:
                value = np.where(word == 4, 1 - value, value)
            table[f"v({output})"] = value * VDD
    return table


def test_bit_map_known_answer():
    found = release.bit_map(map_table(), RELEASE)
    assert found == BITMAP
    assert release.map_errors(found) == 0


def test_slipped_demux_is_counted():
    # D1 a launch early moves every output of D1 by 2 UI
    found = release.bit_map(map_table(slip={"d1": -1}), RELEASE)
    assert release.map_errors(found) == 4
    assert found["dq4"] == (1.0, 0)
    assert found["dq7"] == (7.0, 0)


def test_planted_wrong_offset_is_counted():
    found = dict(BITMAP, eq3=(5.5, -1))
    assert release.map_errors(found) == 1


def test_map_missing_an_output_fails():
    found = dict(BITMAP)
    del found["eq7"]
    with pytest.raises(release.ReleaseError):
        release.map_errors(found)


def test_wrong_captured_bit_gives_no_map():
    with pytest.raises(release.ReleaseError, match="demux e0"):
        release.bit_map(map_table(flip="eq1"), RELEASE)


def test_divider_not_held_before_its_release_fails():
    # rst_d1e rises 100 ps before it falls, less than the two periods that D1's counter needs
    table = base_table()
    t = table["time"] * 1e12
    table["v(rst_d1e)"] = np.minimum(ramp(t, ARRIVALS["rst_d1e"] - 100.0, True), ramp(t, ARRIVALS["rst_d1e"], False))
    with pytest.raises(release.ReleaseError, match="d1 was not held"):
        release.hops(table)


def test_too_few_captures_fail():
    table = map_table()
    t = table["time"] * 1e12
    table["v(ck2g_d)"] = pulses(t, CAPTURE0 + 500.0 * np.arange(6))
    with pytest.raises(release.ReleaseError, match="ck2g_d"):
        release.bit_map(table, RELEASE)


def write_table(table, path):
    names = ["time"] + [name for name in table if name != "time"]
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def full_table():
    table = map_table()
    return {name: table.get(name, np.zeros_like(table["time"])) for name in ["time"] + release.probes()}


def test_read_waveform_needs_every_probe(tmp_path):
    table = full_table()
    write_table(table, tmp_path / "release.txt")
    assert release.read_waveform(tmp_path / "release.txt", stop=STOP - 1.0)["v(ck2g_d)"].size == table["time"].size
    del table["v(xmd1.rl)"]
    write_table(table, tmp_path / "short.txt")
    with pytest.raises(spice.SpiceError, match="xmd1.rl"):
        release.read_waveform(tmp_path / "short.txt", stop=STOP - 1.0)


def test_read_waveform_refuses_a_run_that_stopped_early(tmp_path):
    write_table(full_table(), tmp_path / "release.txt")
    with pytest.raises(release.ReleaseError, match="before its stop"):
        release.read_waveform(tmp_path / "release.txt", stop=STOP + 100.0)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no waveform file"):
        release.read_waveform(tmp_path / "release.txt")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "release.txt"
    write_table(full_table(), path)
    lines = path.read_text().splitlines()
    lines[200] = lines[200][:40] + " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match="garbled"):
        release.read_waveform(path)


def bench_module():
    spec = importlib.util.spec_from_file_location("release_bench", ROOT / "benches" / "release.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    bench = bench_module()
    table = full_table()
    for name, value in base_table().items():
        table[name] = value
    monkeypatch.setattr(release, "run", lambda *args, **kwargs: table)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--out", str(tmp_path)]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(printed["margin_ps"]) == pytest.approx(25.0, abs=0.2)
    assert printed["map_errors"] == "0"
    assert float(printed["hop_release_latch_e0_ps"]) == pytest.approx(51.2, abs=0.2)
    assert "cpu_s" in printed


def test_bench_fails_on_a_garbled_file(monkeypatch, tmp_path, capsys):
    bench = bench_module()
    (tmp_path / "release.txt").write_text("time v(vdd)\n0.0 0.7\n1e-12 x\n")
    monkeypatch.setattr(release, "run", lambda *args, **kwargs: release.read_waveform(tmp_path / "release.txt"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "margin_ps" not in out and "map_errors" not in out


def lane_instances():
    text = (ROOT / "spice" / "rx_lane.sp").read_text()
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.split()[:1] and line.split()[0] in ("Xmd0", "Xmd1", "Xrl", "Xme0", "Xme1")}


def test_deck_wires_the_chain_as_the_lane(tmp_path):
    text = release.deck_text(tmp_path / "cells.spice", "release.txt", tmp_path / "start.ic")
    deck = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.split()[:1]}
    for name, nodes in lane_instances().items():
        ours = deck[name]
        if nodes[-1] == "demux":
            # the lane's slicer output is the bench's pattern register, and vss is ground
            assert ours[0] == f"pat_{name[2:]}"
            ours, nodes = ours[1:], nodes[1:]
        assert ours == [node if node != "vss" else "0" for node in nodes], name
    for net in ("rst_d1", "rst_d1e", "rst_e0", "rst_e1"):
        assert f"Cw_{net} {net} 0 {{3f*cap_scale*wire_scale}}" in text
    for net in ("pat_d0", "pat_d1", "pat_e0", "pat_e1"):
        assert f"Cw_{net} {net} 0 {{3f*cap_scale*wire_scale}}" in text
    for name, clock in (("d0", "ck_dp"), ("d1", "ck_dn"), ("e0", "ck_ep"), ("e1", "ck_en")):
        assert deck[f"Xp{name}"] == [clock, f"pat_{name}", "vdd", "0", "pattern_register"]
        # the bench's slicers only load the clocks, so their outputs stay off the demuxes
        assert not any(nodes[-1:] == ["demux"] and nodes[0] == f"q{name}" for nodes in deck.values())
    circuit = text[:text.index(".control")]
    names = [line.split()[0] for line in circuit.splitlines() if line.split()[:1]]
    elements = [name for name in names if name[:1] not in ".+*"]
    assert len(elements) == len(set(elements)), "an element is placed twice"
    assert "Cw_dq0 dq0 0 {5f*cap_scale*wire_scale}" in text
    assert "Rrst s_rst div_rst 1k" in text
    assert re.search(rf"^tran \S+ {release.STOP_PS:g}p 0 \S+ uic$", text, re.MULTILINE)
    assert f".include {tmp_path / 'start.ic'}" in text


def test_held_deck_has_no_chain(tmp_path):
    text = release.held_text(tmp_path / "cells.spice")
    assert "demux" not in text.split("* data path code pins")[1]
    assert "release_latch" not in text
    assert "Xsd0 dp dn ck_dp" in text


def test_free_nodes_leave_out_nodes_that_only_sources_touch():
    nodes = {"vbench": 0.7, "vdd": 0.7, "s_park": 0.7, "park": 0.69, "ck_dp": 0.1, "xdld.pb_dl": 0.3}
    text = ("Vdd vdd 0 {vdd}\nVbench vbench 0 {vdd}\nInb vbench nb 20u\nVpark s_park 0 pwl(0 {vdd} 20p 0)\n"
            "Rpark s_park park 1k\nXdld a b ck_dp park vdd 0 dcdb\n")
    assert release.free_nodes(nodes, text) == {"vdd": 0.7, "s_park": 0.7, "park": 0.69, "ck_dp": 0.1,
                                               "xdld.pb_dl": 0.3}


def test_chain_follows_the_lane_netlist(tmp_path):
    print("the chain lines come from the lane's netlist, so a change there reaches the bench")
    lane_text = (ROOT / "spice" / "rx_lane.sp").read_text()
    bypassed = tmp_path / "bypassed.sp"
    bypassed.write_text(lane_text.replace("Xrl rst_d1e ck_dn rst_e0 vdd vss release_latch",
                                          "Rrl rst_d1e rst_e0 1"))
    lines = release.chain_lines(bypassed)
    assert not any(line.startswith("Xrl ") for line in lines)
    assert "Rrl rst_d1e rst_e0 1" in lines
    assert any(line.startswith("Xmd1 ") for line in lines)
    assert "Xrl rst_d1e ck_dn rst_e0 vdd 0 release_latch" in release.chain_lines()

    print("a missing netlist, one without a demux and one without a chain wire fail")
    with pytest.raises(release.ReleaseError):
        release.chain_lines(tmp_path / "none.sp")
    no_demux = tmp_path / "no_demux.sp"
    no_demux.write_text("\n".join(line for line in lane_text.splitlines() if not line.startswith("Xme1 ")))
    with pytest.raises(release.ReleaseError):
        release.chain_lines(no_demux)
    no_wire = tmp_path / "no_wire.sp"
    no_wire.write_text("\n".join(line for line in lane_text.splitlines() if not line.startswith("Cw_rst_e0 ")))
    with pytest.raises(release.ReleaseError):
        release.chain_lines(no_wire)


def test_node_wired_to_its_cause_may_cross_first():
    print("a node joined to its cause by a wire crosses with it, in either order on the print grid")
    joined = dict(ARRIVALS, **{"rst_e0": ARRIVALS["rst_d1e"] - 0.5})
    arrivals = release.hops(base_table(joined))[1]
    assert arrivals["rst_e0"] == pytest.approx(ARRIVALS["rst_d1e"] - 0.5, abs=0.1)
    print("a node that moves well before its cause fails")
    early = dict(ARRIVALS, **{"rst_e0": ARRIVALS["rst_d1e"] - 10.0})
    with pytest.raises(release.ReleaseError, match="rst_e0"):
        release.hops(base_table(early))
