import re

import numpy as np
import pytest

from imphase import second_lane as bench

PERIOD = bench.PERIOD_PS
VDD = 0.7
VSS_LIFT = 0.05


def edges(phase, count, first=0):
    return phase + PERIOD * np.arange(first, first + count)


def clock(t, phase):
    """Clock swinging about VDD/2 above the lifted local vss, rising exactly at phase + k * period."""
    return VSS_LIFT + VDD / 2 * (1 + np.tanh(10 * np.sin(2 * np.pi * (t - phase) / PERIOD)))


def table(shift_at=None, shift=0.0, coupled_mv=0.0, bounce_mv=0.0, shifted=bench.CLOCKS):
    """Waveforms as the bench reads them: lane B's clocks, both lanes' local rails, vss lifted.

    bounce_mv moves lane B's clock rails and clocks together, which the clocks' local crossings must not see.
    """
    t = np.arange(0.0, 5000.0, 0.1)
    phase = np.full(t.size, 40.0)
    if shift_at is not None:
        phase[t >= shift_at] += shift
    columns = {"time": t * 1e-12, "v(ri_p)": 0.45 + 0.1 * np.sin(2 * np.pi * t / PERIOD)}
    bounce = bounce_mv / 2e3 * np.sin(2 * np.pi * t / 1000.0 + 1.0)
    for name in bench.CLOCKS:
        columns[f"v({name}_b)"] = clock(t, phase if name in shifted else np.full(t.size, 40.0)) + bounce
    own = 0.0005 * np.sin(2 * np.pi * t / PERIOD)
    coupled = coupled_mv / 2e3 * np.sin(2 * np.pi * t / 1000.0)
    for lane in bench.LANES:
        for group in bench.GROUPS:
            vdd, vss = bench.supply_nodes(lane, group)
            moved = bounce if (lane, group) == ("b", "clk") else 0.0
            columns[f"v({vdd})"] = VSS_LIFT + VDD + own + (coupled if lane == "b" else 0.0) + moved
            columns[f"v({vss})"] = VSS_LIFT + moved
    return columns


def test_walk_and_step_times():
    print("lane A walks by one code across lane B's code, steps at whole periods")
    codes = bench.walk(64, 4)
    assert codes == [64, 65, 66, 67, 68, 67, 66, 65, 64, 63, 62, 61, 60, 61, 62, 63, 64]
    assert bench.walk(1, 2) == [1, 2, 3, 2, 1, 0, 255, 0, 1]
    assert all(abs((b - a + 128) % 256 - 128) == 1 for a, b in zip(codes, codes[1:]))
    times = bench.step_times(3)
    assert times == [3062.5, 3562.5, 4062.5]
    assert bench.stop_time(codes) == 3000.0 + 500.0 * 17
    with pytest.raises(ValueError):
        bench.walk(64, 0)
    with pytest.raises(ValueError):
        bench.step_times(3, every=300.0)


def test_peak_to_peak():
    print("peak to peak of a known sine in a window, and refused windows and values")
    t = np.arange(0.0, 2000.0, 0.5)
    v = 0.7 + 0.002 * np.sin(2 * np.pi * t / 500.0)
    assert bench.peak_to_peak(t, v, 100.0, 1900.0) == pytest.approx(0.004, rel=1e-4)
    assert bench.peak_to_peak(t, v, 0.0, 125.0) == pytest.approx(0.002, rel=1e-3)
    with pytest.raises(ValueError):
        bench.peak_to_peak(t, v, 1500.0, 2500.0)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        bench.peak_to_peak(t, bad, 100.0, 1900.0)


def test_window_mean_weighs_time():
    print("time average on an uneven grid: 0.6 V for 300 ps, then 0.7 V for 100 ps")
    t = np.concatenate((np.linspace(0.0, 299.0, 4), np.linspace(301.0, 400.0, 100)))
    v = np.where(t < 300.0, 0.6, 0.7)
    assert bench.window_mean(t, v, 0.0, 400.0) == pytest.approx(0.625, abs=5e-4)
    with pytest.raises(ValueError):
        bench.window_mean(t, v, 0.0, 500.0)


def test_edge_deviation_known_answer():
    print("edges 0.9 ps late once and 0.3 ps early three times about a mean of 40 ps")
    rises = edges(40.0, 8)
    rises[[1, 3, 5, 7]] += [0.9, -0.3, -0.3, -0.3]
    phase, largest, rms = bench.edge_deviation(rises, 0.0, 1000.0)
    assert phase == pytest.approx(40.0, abs=1e-4)
    assert largest == pytest.approx(0.9, abs=1e-4)
    assert rms == pytest.approx(np.sqrt((0.81 + 3 * 0.09) / 8), abs=1e-4)

    # edges just below the wrap keep their sign
    phase, largest, _ = bench.edge_deviation(rises + 84.8, 0.0, 1100.0)
    assert phase == pytest.approx(124.8, abs=1e-4)
    assert largest == pytest.approx(0.9, abs=1e-4)


def test_edge_deviation_refuses_gaps_and_empty_windows():
    print("a missing edge or an empty window is refused")
    rises = np.delete(edges(40.0, 8), 4)
    with pytest.raises(ValueError):
        bench.edge_deviation(rises, 0.0, 1000.0)
    with pytest.raises(ValueError):
        bench.edge_deviation(edges(40.0, 8), 2000.0, 3000.0)


def test_paired_shift_sign_and_pairing():
    print("each edge against the same period of a quiet run, later is positive")
    quiet = edges(40.0, 8)
    active = quiet + 0.1
    active[2] += 0.3
    shift = bench.paired_shift(active, quiet, 0.0, 1000.0)
    assert shift.mean() == pytest.approx(0.1 + 0.3 / 8, abs=1e-9)
    assert bench.paired_shift(quiet, active, 0.0, 1000.0).mean() == pytest.approx(-(0.1 + 0.3 / 8), abs=1e-9)
    largest, rms = bench.spread(shift)
    assert largest == pytest.approx(0.3 - 0.3 / 8, abs=1e-9)
    assert rms == pytest.approx(np.sqrt(((0.3 - 0.3 / 8) ** 2 + 7 * (0.3 / 8) ** 2) / 8), abs=1e-9)
    with pytest.raises(ValueError):
        bench.paired_shift(np.delete(active, 3), quiet, 0.0, 1000.0)
    with pytest.raises(ValueError):
        bench.spread([])


def test_case_and_coupled_figures_on_waveforms():
    print("lane B's clocks 0.3 ps late from 2500 ps on, 4 mV of coupled ripple on its rails, 20 mV of ground bounce")
    quiet = table()
    active = table(shift_at=2500.0, shift=0.3, coupled_mv=4.0, bounce_mv=20.0)

    alone = bench.case_figures(quiet, VDD, 1000.0, 3000.0)
    assert alone["ripple_b_clk_mv"] == pytest.approx(1.0, abs=0.01)
    assert alone["ripple_b_ref_mv"] == pytest.approx(1.0, abs=0.01)
    assert alone["supply_b_clk_mv"] == pytest.approx(700.0, abs=0.01)
    assert alone["edge_max_ps"] == pytest.approx(0.0, abs=0.005)

    # 12 edges at 40 ps and 4 at 40.3 ps in the window
    figures = bench.case_figures(active, VDD, 1000.0, 3000.0)
    assert figures["edge_max_ps"] == pytest.approx(0.225, abs=0.005)
    assert figures["edge_rms_ps"] == pytest.approx(np.sqrt((12 * 0.075 ** 2 + 4 * 0.225 ** 2) / 16), abs=0.005)
    assert figures["ripple_a_clk_mv"] == pytest.approx(1.0, abs=0.01)

    coupled = bench.coupled_figures(active, quiet, VDD, 1000.0, 3000.0)
    assert coupled["coupled_ripple_clk_mv"] == pytest.approx(4.0, abs=0.01)
    assert coupled["coupled_ripple_ref_mv"] == pytest.approx(4.0, abs=0.01)
    assert coupled["coupled_edge_max_ps"] == pytest.approx(0.225, abs=0.005)
    assert coupled["mean_shift_ps"] == pytest.approx(0.075, abs=0.005)
    assert coupled["spacing_shift_ps"] == pytest.approx(0.0, abs=0.002)
    assert coupled["duty_shift_ps"] == pytest.approx(0.0, abs=0.002)
    assert bench.coupled_figures(quiet, active, VDD, 1000.0, 3000.0)["mean_shift_ps"] == pytest.approx(-0.075, abs=0.005)


def test_spacing_and_duty_shift_signs():
    print("only ck_en moves 0.3 ps late from 2500 ps on: edge after data and complement after true grow")
    quiet = table()
    active = table(shift_at=2500.0, shift=0.3, shifted=("ck_en",))
    coupled = bench.coupled_figures(active, quiet, VDD, 1000.0, 3000.0)
    assert coupled["coupled_edge_clock"] == "ck_en"
    assert coupled["spacing_shift_ps"] == pytest.approx(0.075, abs=0.005)
    assert coupled["duty_shift_ps"] == pytest.approx(0.075, abs=0.005)
    early = table(shift_at=2500.0, shift=-0.3, shifted=("ck_dp",))
    coupled = bench.coupled_figures(early, quiet, VDD, 1000.0, 3000.0)
    assert coupled["spacing_shift_ps"] == pytest.approx(0.075, abs=0.005)
    assert coupled["duty_shift_ps"] == pytest.approx(0.075, abs=0.005)
    assert coupled["mean_shift_ps"] == pytest.approx(-0.075, abs=0.005)
    with pytest.raises(ValueError):
        bench.largest_signed([])
    assert bench.largest_signed([0.2, -0.3]) == -0.3 and bench.largest_signed([-0.3, 0.2, 0.4]) == 0.4


def test_figures_refuse_missing_and_garbled_waveforms():
    print("a missing probe or a NaN in a clock fails")
    quiet = table()
    missing = dict(quiet)
    del missing["v(ck_en_b)"]
    with pytest.raises(KeyError):
        bench.case_figures(missing, VDD, 1000.0, 3000.0)
    garbled = dict(quiet)
    garbled["v(vdd_b_ref)"] = quiet["v(vdd_b_ref)"].copy()
    garbled["v(vdd_b_ref)"][100] = np.nan
    with pytest.raises(ValueError):
        bench.case_figures(garbled, VDD, 1000.0, 3000.0)
    stuck = dict(quiet)
    stuck["v(ck_dp_b)"] = np.full(quiet["time"].size, VSS_LIFT)
    with pytest.raises(ValueError):
        bench.coupled_figures(quiet, stuck, VDD, 1000.0, 3000.0)


def test_deck_cases(tmp_path):
    print("deck: lane A walks, parks or powers down; every block sits on its lane's local rails")
    codes = bench.walk()
    netlist = tmp_path / "cells.spice"
    step = bench.deck_text(netlist, "w.txt", "step", codes)
    parked = bench.deck_text(netlist, "w.txt", "parked", codes)
    off = bench.deck_text(netlist, "w.txt", "off", codes)

    # lane A's delay legs move only when it steps, lane B's never
    assert re.search(r"^Vdl_d2_a s_dl_d2_a 0 pwl\(0 \S+ 3062.5p ", step, re.MULTILINE)
    assert re.search(r"^Vdl_d0_a s_dl_d0_a 0 pwl\(0 \S+\)$", parked, re.MULTILINE)
    assert re.search(r"^Vdl_d0_b s_dl_d0_b 0 pwl\(0 \S+\)$", step, re.MULTILINE)
    assert "Vpark_a s_park_a 0 {vdd}" in parked and "Vpark_a s_park_a 0 pwl(" in step
    assert "Inb_ref_a vbench nb_ref_a 0" in off and "Inb_ref_a vbench nb_ref_a {20u/res_scale}" in parked
    assert "Inb_ref_b vbench nb_ref_b {20u/res_scale}" in off

    for text in (step, parked, off):
        lines = text.splitlines()
        # the supply reaches the die through the package alone
        assert "Lpkg_vdd vpkg vdd_bump 100p" in lines and "Lpkg_vss gpkg vss_bump 100p" in lines
        # every block on local rails, every wire load to a local vss
        blocks = [line for line in lines if re.match(r"^X(ref|pi|cc|dl|s|m)\w*_[ab] ", line)]
        assert len(blocks) == 2 * 15
        for line in blocks:
            lane = line.split()[0][-1]
            assert line.split()[-3:-1] in ([f"vdd_{lane}_ref", f"vss_{lane}_ref"], [f"vdd_{lane}_clk", f"vss_{lane}_clk"])
        for line in lines:
            if line.startswith("Cw_"):
                assert re.match(r"^Cw_\S+ \S+ vss_[ab]_(ref|clk) \{", line), line
            if line.startswith("N"):
                assert "asej=" in line and "pdej=" in line and "l=20n" in line
            # sources only at the bench's edges: the ball supply, levels and pins through 1 kOhm
            if re.match(r"^V", line):
                node = line.split()[1]
                assert node in ("vball", "vbench", "lo") or node.startswith("s_"), line
        assert "tran 1p 11500p 0 1p" in text
    with pytest.raises(ValueError):
        bench.deck_text(netlist, "w.txt", "idle", codes)
