from pathlib import Path

import numpy as np
import pytest

from imphase import code, codestep, spice

PERIOD = codestep.PERIOD_PS
CODE_PS = PERIOD / 256
KIT = Path(__file__).parent / "cases" / "codestep_kit"


def clock(old, new, switch, stop=3000.0):
    """Rising and falling edges of one clock: phase old before switch, new after it."""
    rises = list(np.arange(old, switch, PERIOD))
    begin = max(switch, rises[-1] + PERIOD / 2 + 1.0) if rises else switch
    rises += list(np.arange(begin + (new - begin) % PERIOD, stop, PERIOD))
    rises = np.array(rises)
    return rises, rises + PERIOD / 2


def clocks(old, new, switch, stop=3000.0):
    """The four clocks a quarter period apart, all stepping together."""
    rises, falls = {}, {}
    for index, name in enumerate(codestep.CLOCKS):
        offset = (0.0, PERIOD / 2, PERIOD / 4, 3 * PERIOD / 4)[index]
        rises[name], falls[name] = clock(old + offset, new + offset, switch, stop)
    return rises, falls


def test_walk_steps_cross_each_quadrant():
    print("walk codes: steps of 1 and 8 across a quadrant boundary, half a period, then the same across the other")
    codes = codestep.walk(codestep.START)
    assert codes == [64, 56, 64, 63, 191, 192, 184, 192, 64]
    # a half period is 128 codes either way
    assert [codestep.step_size(a, b) for a, b in zip(codes, codes[1:])] == [-8, 8, -1, -128, 1, -8, 8, -128]
    with pytest.raises(ValueError):
        codestep.walk(63)
    print("the data path steps 63|64 and 191|192, the edge path 127|128 and 255|0, by 1 each way")
    seen = set()
    for a, b in zip(codes, codes[1:]):
        for path in ("d", "e"):
            old, new = codestep.path_code(path, a), codestep.path_code(path, b)
            if (old >> 6) != (new >> 6) and abs(codestep.step_size(a, b)) in (1, 8):
                boundary = max(old, new) if abs(old - new) < 128 else 0
                seen.add((path, boundary, codestep.step_size(a, b)))
    assert seen == {(path, boundary, size) for path, boundaries in (("d", (64, 192)), ("e", (128, 0)))
                    for boundary in boundaries for size in (8, -8)} | {
        ("d", 64, -1), ("d", 192, 1), ("e", 128, -1), ("e", 0, 1)}
    print("a step by 8 moves two cells and a sign")
    assert {"th_d14", "th_d15", "sgn_i_d"} <= set(codestep.toggling([64, 56]))


def test_toggling_pins_follow_the_decode():
    print("pins that move between 63 and 64: the data I sign, th15 and every delay leg")
    names = codestep.toggling([63, 64])
    assert set(names) == {"sgn_i_d", "th_d15", "dl_d2", "dl_d1", "dl_d0",
                          "sgn_q_e", "th_e0", "dl_e2", "dl_e1", "dl_e0"}
    assert set(codestep.toggling([63, 191])) == {"sgn_i_d", "sgn_q_d", "sgn_i_e", "sgn_q_e"}
    levels = codestep.pin_levels("e", [63])
    sgn_i, sgn_q, th, dl = code.decode(127)
    assert levels["sgn_i_e"] == [sgn_i] and levels["sgn_q_e"] == [sgn_q]
    assert [levels[f"th_e{k}"][0] for k in range(16)] == th


def test_clean_step_is_near_zero():
    print("an 8-code step with every edge on the old or new phase")
    rises, falls = clocks(10.0, 10.0 + 8 * CODE_PS, 1160.0)
    loads = np.array([1000.0])
    result = codestep.figures([(56, 64)], rises, falls, loads, 1600.0)
    assert result["edge_distance_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["largest_step_ps"] == pytest.approx(8 * CODE_PS, abs=1e-9)
    assert result["settle_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["runt_high_ps"] == pytest.approx(PERIOD / 2, abs=1e-9)
    assert "half_step_distance_ps" not in result


def test_edge_between_phases_is_measured():
    print("an edge 2 ps after the old phase on an 8-code step")
    new = 10.0 + 8 * CODE_PS
    rises, falls = clocks(10.0, new, 1160.0)
    # move one ck_dn edge after the switch to 2 ps past the old phase
    moved = rises["ck_dn"]
    index = np.nonzero(moved > 1160.0)[0][0]
    target = moved[index] - (new - 10.0) + 2.0
    moved[index] = target
    falls["ck_dn"][index] = target + 60.0
    result = codestep.figures([(56, 64)], rises, falls, np.array([1000.0]), 1600.0)
    assert result["edge_distance_ps"] == pytest.approx(new - 10.0 - 2.0, abs=1e-9)
    assert result["edge_distance_clock"] == "ck_dn"
    assert result["edge_distance_from"] == 56 and result["edge_distance_to"] == 64
    assert result["edge_distance_at_ps"] == pytest.approx(target, abs=1e-9)


def test_glitch_edge_on_a_half_step_is_caught_apart():
    print("a glitch 31.25 ps from both phases on a half-period step, and a runt pulse")
    rises, falls = clocks(10.0, 72.5, 1160.0)
    # a runt high pulse of 8 ps on ck_ep, in its long low time and midway between phases
    glitch = 1197.5
    rises["ck_ep"] = np.sort(np.append(rises["ck_ep"], glitch))
    falls["ck_ep"] = np.sort(np.append(falls["ck_ep"], glitch + 8.0))
    loads = np.array([1000.0, 1500.0])
    stop = 2100.0
    codes = [(63, 191), (191, 192)]
    result = codestep.figures(codes, rises, falls, loads, stop)
    assert result["half_step_distance_ps"] == pytest.approx(31.25, abs=1e-9)
    assert result["half_step_distance_clock"] == "ck_ep"
    assert result["edge_distance_ps"] < 1e-9
    assert result["runt_high_ps"] == pytest.approx(8.0, abs=1e-9)
    assert result["runt_high_clock"] == "ck_ep"


def two_steps(first, second):
    """Two 1-code steps whose first judged ck_dp edge lies first and second ps off."""
    rises, falls = clocks(10.0, 10.0, 0.0)
    loads = np.array([1000.0, 1500.0])
    for load, distance in zip(loads, (first, second)):
        edges = rises["ck_dp"]
        index = np.nonzero(edges > load + 100.0)[0][0]
        edges[index] += distance
    return codestep.figures([(63, 64), (64, 63)], rises, falls, loads, 2000.0)


def test_worst_step_is_picked_in_either_order():
    print("worst of two steps, in both orders")
    result = two_steps(1.0, 1.5)
    assert result["edge_distance_ps"] == pytest.approx(1.5, abs=1e-9)
    assert (result["edge_distance_from"], result["edge_distance_to"]) == (64, 63)
    result = two_steps(1.5, 1.0)
    assert result["edge_distance_ps"] == pytest.approx(1.5, abs=1e-9)
    assert (result["edge_distance_from"], result["edge_distance_to"]) == (63, 64)
    print("the narrower runt is found in either order")
    rises, falls = clocks(10.0, 10.0, 0.0)
    falls["ck_dp"][9] = rises["ck_dp"][9] + 20.0
    falls["ck_en"][12] = rises["ck_en"][12] + 30.0
    narrow = codestep.pulses(rises, falls, 0.0, 3000.0)
    assert narrow["high"][:2] == (pytest.approx(20.0), "ck_dp")
    falls["ck_en"][12] = rises["ck_en"][12] + 10.0
    narrow = codestep.pulses(rises, falls, 0.0, 3000.0)
    assert narrow["high"][:2] == (pytest.approx(10.0), "ck_en")


def test_missing_or_garbled_input_fails():
    print("a missing clock, too few reference edges and crossings out of order are refused")
    rises, falls = clocks(10.0, 12.0, 1160.0)
    loads = np.array([1000.0])
    del rises["ck_en"]
    with pytest.raises(ValueError):
        codestep.figures([(63, 64)], rises, falls, loads, 1600.0)
    rises, falls = clocks(10.0, 12.0, 1160.0, stop=1300.0)
    with pytest.raises(ValueError):
        codestep.figures([(63, 64)], rises, falls, loads, 1600.0)
    rises, falls = clocks(10.0, 12.0, 1160.0)
    falls["ck_ep"] = np.delete(falls["ck_ep"], 9)
    with pytest.raises(ValueError):
        codestep.figures([(63, 64)], rises, falls, loads, 1600.0)
    with pytest.raises(ValueError):
        codestep.figures([(63, 64), (64, 63)], rises, falls, loads, 1600.0)


def test_register_loads_need_clear_inputs():
    print("each input change is loaded by the next rclk edge, and one too near an edge is refused")
    edges = 40.0 + 500.0 * np.arange(8)
    loads = codestep.register_loads(edges, [290.0, 790.0, 1790.0])
    assert loads.tolist() == [540.0, 1040.0, 2040.0]
    with pytest.raises(ValueError):
        codestep.register_loads(edges, [290.0, 1000.0])
    with pytest.raises(ValueError):
        codestep.register_loads(edges, [290.0, 300.0])
    with pytest.raises(ValueError):
        codestep.register_loads(edges, [3800.0])


def test_kit_cells_are_renamed_for_ngspice():
    print("kit cells: M devices become N devices with junctions, a missing kit fails")
    text = codestep.kit_cells_text(KIT)
    assert text.splitlines()[0].startswith("* Kit standard cells")
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert devices and all(" l=20n nfin=" in line and "asej=" in line for line in devices)
    assert "NMM0 Y A VSS VSS nmos_rvt l=20n nfin=6" in text
    with pytest.raises(spice.SpiceError):
        codestep.kit_cells_text(KIT / "nothing")


def test_register_start_sets_each_moving_bit_to_its_first_level():
    print("register start: one set or reset bit a moving pin, at its first level, and every node given to the run")
    codes = codestep.walk(codestep.START)
    moving = codestep.toggling(codes)
    lines = codestep.register_lines(codes, "kit.sp")
    bits = [line for line in lines if line.startswith("Xr_")]
    assert len(bits) == len(moving) == len(codestep.register_instances(codes))
    for path in codestep.PATHS:
        levels = codestep.pin_levels(path, codes)
        for name in moving:
            if name not in levels:
                continue
            (bit,) = [line for line in bits if line.startswith(f"Xr_{name} ")]
            (source,) = [line for line in lines if line.startswith(f"V{name} ")]
            if levels[name][0]:
                assert " reset_n vdd " in bit and source.endswith("{vdd}")
            else:
                assert " vdd reset_n " in bit and source.endswith(" 0")
    assert "Vreset reset_n 0 0" in lines and ".option rshunt=1e9" in lines
    deck = codestep.deck_text(codes, "cells.sp", "kit.sp", "out.txt", 265.0, "start.ic")
    (tran,) = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran.endswith(" uic") and ".include start.ic" in deck
    with pytest.raises(ValueError):
        codestep.register_lines([64, 64], "kit.sp")


def test_run_ends_a_load_period_after_a_late_last_load():
    print("stop: the last load may come half a clock period late after a half-period step")
    loads = codestep.load_times(265.0, 8)
    assert loads[0] == 765.0 and loads[-1] == 4265.0
    assert codestep.stop_time(265.0, 8) == 4265.0 + codestep.LOAD_PS + codestep.PERIOD_PS / 2
