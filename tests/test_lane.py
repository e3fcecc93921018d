import numpy as np
import pytest

from imphase import lane, spice

IDLE_LOG = """
Circuit: * imphase lane, PRBS7 through the channel

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 1
idle_supply = 1.234500e-04
"""


def test_idle_current_reads_the_printed_supply():
    assert lane.idle_current(IDLE_LOG) == pytest.approx(123.45e-6, rel=1e-9)


def test_idle_current_refuses_a_log_without_it():
    with pytest.raises(spice.SpiceError, match="idle_supply"):
        lane.idle_current(IDLE_LOG.replace("idle_supply", "idle_suply"))
    with pytest.raises(spice.SpiceError):
        lane.idle_current("")


def test_idle_current_refuses_current_into_the_supply():
    with pytest.raises(spice.SpiceError, match="returns"):
        lane.idle_current(IDLE_LOG.replace("1.234500e-04", "-1.234500e-04"))


def test_mean_current_of_a_constant_and_a_ramp():
    t = np.linspace(0, 1e-9, 101)
    assert lane.mean_current(t, np.full_like(t, 7e-3), 0.2e-9, 0.8e-9) == pytest.approx(7e-3)
    ramp = 2e-3 + 4e-3 * t / 1e-9
    # mean of the ramp over 0.2 to 0.7 ns is its value at 0.45 ns
    assert lane.mean_current(t, ramp, 0.2e-9, 0.7e-9) == pytest.approx(3.8e-3)


def test_mean_current_counts_only_its_window():
    t = np.linspace(0, 2e-9, 201)
    current = np.where(t < 1e-9, 1e-3, 9e-3)
    assert lane.mean_current(t, current, 1.1e-9, 1.9e-9) == pytest.approx(9e-3)
    assert lane.mean_current(t, current, 0.1e-9, 0.9e-9) == pytest.approx(1e-3)


def test_mean_current_refuses_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        lane.mean_current(t, np.full_like(t, 1e-3), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        lane.mean_current(t, np.full_like(t, -1e-3), 0.1e-9, 0.9e-9)
    garbled = np.full_like(t, 1e-3)
    garbled[4] = np.nan
    with pytest.raises(ValueError):
        lane.mean_current(t, garbled, 0.1e-9, 0.9e-9)


def test_supply_current_takes_the_current_drawn_from_vlane():
    t = np.linspace(0, 1e-9, 11)
    table = {"time": t, "i(vlane)": np.full_like(t, -5e-3)}
    assert lane.supply_current(table, (0.1e-9, 0.9e-9)) == pytest.approx(5e-3)


def test_lane_deck_starts_parked_and_releases_park_first():
    text = lane.deck_text(lane.Setup(code_d=0, bits=8), "cells.spice", "lane.txt")
    assert "Vpark park_src 0 pwl(0 {vdd} 2.0000e-11 0)" in text
    assert "Rpark park park_src 1k" in text
    assert "Rpd pd lo 1k" in text
    assert "Vrst rst_src 0 pwl(0 {vdd} 4.0000e-10 {vdd}" in text
    assert "uic" not in text and ".nodeset" not in text
    ports = lane.lane_ports()
    assert ports.index("park") == ports.index("pd") + 1


def test_idle_deck_holds_the_lane_powered_down_and_parked():
    text = lane.idle_deck_text(lane.Setup(code_d=0), "cells.spice")
    for line in ("Rpd pd hi 1k", "Rpark park hi 1k", "Rdiv_rst div_rst hi 1k", "Rcal cal lo 1k"):
        assert line in text
    assert "\nop\n" in text and ".tran" not in text
    assert "print idle_supply" in text


def clock_table(rise_dp, rise_dn, period=lane.PERIOD, stop=3e-9):
    t = np.arange(0.0, stop, 0.25e-12)

    def square(rise):
        phase = np.mod(t - rise + 5e-12, period)
        return 0.7 * (np.clip(phase / 10e-12, 0, 1) - np.clip((phase - period / 2) / 10e-12, 0, 1))

    return {"time": t, "v(xlane.ck_dp)": square(rise_dp), "v(xlane.ck_dn)": square(rise_dn)}


def test_data_samples_keep_the_window_and_add_the_delay():
    table = clock_table(40e-12, 40e-12 + lane.UI)
    instants, rises = lane.data_samples(table, 0.7, (1.0e-9, 2.0e-9), 1.7e-12)
    print(f"{instants.size} instants, {rises.size} ck_dp rises in 1 ns")
    assert instants.size == 16 and rises.size == 8
    assert np.all((instants > 1.0e-9) & (instants < 2.0e-9))
    assert np.diff(instants) == pytest.approx(np.full(15, lane.UI), abs=0.01e-12)
    assert (rises - 40e-12 + lane.UI) % lane.PERIOD - lane.UI == pytest.approx(np.zeros(8), abs=0.01e-12)
    assert np.isin(np.round((rises + 1.7e-12) * 1e15), np.round(instants * 1e15)).all()


def test_data_samples_refuse_an_empty_window():
    table = clock_table(40e-12, 40e-12 + lane.UI)
    with pytest.raises(ValueError):
        lane.data_samples(table, 0.7, (3.5e-9, 4.0e-9), 1.7e-12)
    with pytest.raises(KeyError):
        lane.data_samples({"time": table["time"], "v(xlane.ck_dp)": table["v(xlane.ck_dp)"]}, 0.7,
                          (1.0e-9, 2.0e-9), 1.7e-12)


def test_margin_is_the_smallest_differential_at_the_instants_in_the_window():
    table = clock_table(40e-12, 40e-12 + lane.UI)
    t = table["time"]

    # differential rises 0.1 V a ns from 0.1 V at 1 ns, so the first instant in the window is the smallest
    table["v(xlane.dp)"] = 0.5 + 0.05 + 0.05 * (t - 1.0e-9) / 1e-9
    table["v(xlane.dn)"] = 0.5 - 0.05 - 0.05 * (t - 1.0e-9) / 1e-9
    first = lane.window_instants(table, 0.7, (1.0e-9, 2.0e-9), 1.7e-12)[0]
    expected = 0.1 + 0.1 * (first - 1.0e-9) / 1e-9
    print(f"margin at the first instant {first * 1e12:.2f} ps: {expected * 1e3:.3f} mV")
    assert lane.margin(table, 0.7, (1.0e-9, 2.0e-9), 1.7e-12) == pytest.approx(expected, abs=1e-6)

    # the same with the sign swapped reads the magnitude
    table["v(xlane.dp)"], table["v(xlane.dn)"] = table["v(xlane.dn)"], table["v(xlane.dp)"]
    assert lane.margin(table, 0.7, (1.0e-9, 2.0e-9), 1.7e-12) == pytest.approx(expected, abs=1e-6)
    with pytest.raises(ValueError):
        lane.margin(table, 0.7, (3.5e-9, 4.0e-9), 1.7e-12)


def test_lane_deck_from_a_start_includes_it_and_keeps_its_operating_point():
    text = lane.deck_text(lane.Setup(code_d=0, bits=8), "cells.spice", "lane.txt", "start.ic")
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in text
    assert ".include start.ic" in text
    assert text.index(".include start.ic") < text.index(".tran")
    plain = lane.deck_text(lane.Setup(code_d=0, bits=8), "cells.spice", "lane.txt")
    assert text.replace("\n.include start.ic\n", "") == plain


def test_start_is_the_same_for_every_segment():
    first = lane.start_text(lane.Setup(code_d=9, bits=88, offset=0), "cells.spice")
    third = lane.start_text(lane.Setup(code_d=9, bits=88, offset=176), "cells.spice")
    assert first == third
    assert ".tran" not in first and "\nop\n" not in first and ".end" not in first
    assert "Xrefclk ri_p ri_n rq_p rq_n refclk\n" in first
    other_code = lane.start_text(lane.Setup(code_d=10, bits=88), "cells.spice")
    assert other_code != first


def transmitter_points(text, name):
    """(time, value) pairs of a PWL source in a deck, and the deck with that source taken out."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.startswith(f"{name} "))
    last = first + 1
    while last < len(lines) and lines[last].startswith("+"):
        last += 1
    body = " ".join(line.lstrip("+") for line in lines[first:last]).split("pwl(")[1].rstrip(")")
    numbers = [float(word) for word in body.split()]
    rest = "\n".join(lines[:first] + lines[last:])
    return list(zip(numbers[0::2], numbers[1::2])), rest


def circuit_only(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def test_start_matches_every_segment_deck_until_the_first_bit():
    start = lane.start_text(lane.Setup(code_d=9, bits=88, offset=0), "cells.spice")
    start_p, start_rest = transmitter_points(start, "Vtx_p")
    for offset in (0, 88, 176):
        deck = lane.deck_text(lane.Setup(code_d=9, bits=88, offset=offset), "cells.spice", "lane.txt")
        circuit = deck[:deck.index(".tran")]
        deck_p, deck_rest = transmitter_points(circuit, "Vtx_p")
        _, deck_rest = transmitter_points(deck_rest, "Vtx_n")
        _, rest = transmitter_points(start_rest, "Vtx_n")
        assert circuit_only(deck_rest) == circuit_only(rest)
        # both rest at the middle level until the first bit's edge
        assert start_p[0] == deck_p[0] == (0.0, 0.0)
        assert deck_p[1][0] > lane.TX_START - lane.UI / 2 and deck_p[1][1] == 0.0
        assert start_p[1][1] == 0.0


def test_idle_transient_holds_the_lane_idle_from_its_start():
    text = lane.idle_transient_text(lane.Setup(code_d=0), "cells.spice", "idle_start.ic", "idle.txt")
    for line in ("Rpd pd hi 1k", "Rpark park hi 1k", "Rdiv_rst div_rst hi 1k", ".include idle_start.ic"):
        assert line in text
    assert f".tran 1.000e-12 {lane.IDLE_STOP:.4e}\n" in text and "uic" not in text
    assert "Vpark" not in text and "\nop\n" not in text
    assert "refclk tdel=1" in text


def test_idle_settled_reads_the_last_stretches():
    t = np.linspace(0, lane.IDLE_STOP, 2001)
    current = 150e-6 + 50e-6 * (t < lane.IDLE_STOP - 2 * lane.IDLE_READ) + 10e-6 * (t < lane.IDLE_STOP - lane.IDLE_READ)
    last, before = lane.idle_settled({"time": t, "i(vlane)": -current})
    print(f"last {last * 1e6:.2f} uA, before {before * 1e6:.2f} uA")
    assert last == pytest.approx(150e-6, rel=2e-3)
    assert before == pytest.approx(160e-6, rel=2e-3)
    with pytest.raises(ValueError):
        lane.idle_settled({"time": t, "i(vlane)": current})


def test_held_start_keeps_every_source_at_its_value_at_zero():
    setup = lane.Setup(code_d=9, bits=88)
    held = lane.start_text(setup, "cells.spice", held=True)
    moving = lane.start_text(setup, "cells.spice")
    assert "Vpark park_src 0 {vdd}" in held and "Vrst rst_src 0 {vdd}" in held
    assert "Vpark park_src 0 pwl(0 {vdd}" in moving
    assert "refclk tdel=1" in held and "refclk tdel" not in moving
    points, _ = transmitter_points(held, "Vtx_p")
    assert points[0] == (0.0, 0.0)
    assert points[1][0] > 0.5 * lane.HOLD and points[1][1] == 0.0


def test_the_lane_has_four_demuxes_and_the_start_netlist_swaps_them():
    assert lane.instances_of("demux") == ["xlane.xmd0", "xlane.xmd1", "xlane.xme0", "xlane.xme1"]
    with pytest.raises(spice.SpiceError):
        lane.instances_of("nosuchcell")


def test_start_netlist_has_the_behavioural_demux_and_every_other_block(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(lane.netlist_text())
    text = lane.start_netlist(cells)
    assert text.lower().count(".subckt demux ") == 1
    assert "d_dff" in text and ".subckt dff " not in text
    for block in ("slicer", "ctle", "bias", "cml2cmos", "dcdb", "pi", "refbuf", "rx_term"):
        assert f".subckt {block} " in text


def test_start_netlist_swaps_the_release_latch_where_the_netlist_has_it(tmp_path):
    print("the lane's start takes the release latch's stand-in with the demux's")
    assert lane.instances_of("release_latch") == ["xlane.xrl"]
    cells = tmp_path / "cells.spice"
    cells.write_text(lane.netlist_text())
    text = lane.start_netlist(cells)
    assert text.lower().count(".subckt release_latch ") == 1
    assert "Bq qi vss v=v(d,vss)" in text and "Nmtn d ck m" not in text
    print("a bench netlist without the release latch keeps its demux swap alone")
    fewer = tmp_path / "fewer.spice"
    fewer.write_text(lane.netlist_text(leaves=["refbuf", "pi", "cml2cmos", "dcdb", "slicer", "demux"]))
    text = lane.start_netlist(fewer)
    assert ".subckt release_latch" not in text and "d_dff" in text
    print("the stand-in has the transistor cell's pins")
    pins = {}
    for path in (lane.ROOT / "spice" / "release_latch.sp", lane.ROOT / "benches" / "standins" / "release_latch.sp"):
        line = next(line for line in path.read_text().splitlines() if line.startswith(".subckt"))
        pins[path.parent.name] = line.split()[1:]
    assert pins["spice"] == pins["standins"]


def test_reference_current_follows_the_header_res_scale():
    assert lane.reference_current(spice.header("tt")) == pytest.approx(20e-6)
    assert lane.reference_current(".param vdd=0.7\n.param res_scale=1.25\n") == pytest.approx(16e-6)
    assert lane.reference_current(".param res_scale=0.8\n.param vdd=0.7\n") == pytest.approx(25e-6)


def test_lane_deck_drives_the_reference_current_from_the_bench_supply():
    assert "Iref vbench ibias {20u/res_scale}" in lane.source_lines([0, 1], lane.TX_START)


@pytest.mark.parametrize("text", ["", ".param vdd=0.7\n", ".param res_scale=x\n",
                                  ".param res_scale=1\n.param res_scale=1.2\n", ".param res_scale=0\n"])
def test_reference_current_refuses_a_missing_or_garbled_res_scale(text):
    with pytest.raises(spice.SpiceError):
        lane.reference_current(text)
