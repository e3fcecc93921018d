import numpy as np
import pytest

from imphase import phase_sweep as sweep
from imphase import spice

PERIOD = sweep.PERIOD_PS
STEP = PERIOD / 256
CODES = np.arange(256)


def sweep_delays(per_code, start=40.0):
    """Delays folded into one period, codes 0..255 and code 0 again."""
    rising = start + np.concatenate((per_code, [per_code[0] + PERIOD]))
    return np.mod(rising, PERIOD)


def ideal():
    return CODES * STEP


def test_ideal_sweep():
    print("ideal sweep: one turn, even steps, no INL")
    delays = sweep_delays(ideal())
    high = np.full(257, 62.5)
    result = sweep.figures(delays, np.mod(delays + 31.25, PERIOD), high)
    assert result["codes"] == 256
    assert result["turns"] == pytest.approx(1.0, abs=1e-12)
    assert result["step_ps"] == pytest.approx(STEP, abs=1e-9)
    assert result["step_min_ps"] == pytest.approx(STEP, abs=1e-9)
    assert result["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["spacing_error_ps"] == pytest.approx(0.0, abs=1e-9)
    assert result["duty_error_ps"] == pytest.approx(0.0, abs=1e-9)
    for value in range(4):
        assert result[f"mean_step_c{value}_ps"] == pytest.approx(STEP, abs=1e-9)


def test_level_boundary_and_backwards_step():
    print("planted boundary step and backwards step")
    # each level boundary 1.2 ps later, each in-level step shorter to keep one turn
    per_code = np.zeros(256)
    per_code[CODES % 4 == 0] = 1.2
    per_code[CODES % 4 != 0] = (PERIOD - 64 * 1.2) / 192
    per_code[0] = 0.0
    rising = np.cumsum(per_code)
    # code 130 steps back by 0.3 ps, code 131 makes it up
    rising[130] -= 0.3 + per_code[130]
    rising[131] = rising[129] + per_code[130] + per_code[131]
    delays = sweep_delays(rising)
    steps = sweep.steps_into(delays)
    assert steps[130] == pytest.approx(-0.3, abs=1e-9)
    assert steps[0] == pytest.approx(1.2, abs=1e-9)

    result = sweep.figures(delays, delays, np.full(257, 62.5))
    assert result["step_min_ps"] == pytest.approx(-0.3, abs=1e-9)
    assert result["step_ps"] == pytest.approx(1.2, abs=1e-9)
    assert result["boundary_step_max_ps"] == pytest.approx(1.2, abs=1e-9)
    assert result["mean_step_c0_ps"] == pytest.approx(1.2, abs=1e-9)
    in_level = (PERIOD - 64 * 1.2) / 192
    assert result["mean_step_c1_ps"] == pytest.approx(in_level, abs=1e-9)
    # code 130 has code[1:0] = 2 and code 131 takes back what it lost
    assert result["mean_step_c2_ps"] == pytest.approx(in_level - (0.3 + in_level) / 64, abs=1e-9)
    assert result["mean_step_c3_ps"] == pytest.approx(in_level + (0.3 + in_level) / 64, abs=1e-9)
    assert result["turns"] == pytest.approx(1.0, abs=1e-12)


def test_inl_known_answer():
    print("INL of a sine bow, and of a sweep short of one turn")
    bow = 1.5 * np.sin(2 * np.pi * CODES / 256)
    result = sweep.figures(sweep_delays(ideal() + bow), sweep_delays(ideal() + bow),
                           np.full(257, 62.5))
    assert result["inl_deg"] == pytest.approx(1.5 * 360 / PERIOD, rel=1e-3)

    # codes 2 % short: 0.98 of a turn, and a wrap step of 2.5 ps + 0.49 ps
    short = CODES * STEP * 0.98
    delays = np.mod(40.0 + np.concatenate((short, [PERIOD])), PERIOD)
    result = sweep.figures(delays, delays, np.full(257, 62.5))
    assert result["turns"] == pytest.approx(1.0, abs=1e-12)
    assert result["step_ps"] == pytest.approx(PERIOD - 255 * STEP * 0.98, abs=1e-9)
    # a line 2 % too shallow leaves 1 % of a period at each end
    assert result["inl_deg"] == pytest.approx(0.02 * 255 / 2 * STEP * 360 / PERIOD, rel=1e-3)


def test_turns_count_a_code_that_does_not_move():
    print("a sweep stuck at one phase makes no turn")
    delays = np.full(257, 30.0)
    result = sweep.figures(delays, delays, np.full(257, 62.5))
    assert result["turns"] == pytest.approx(0.0)
    assert result["inl_deg"] > 170


def test_worst_in_both_orders():
    print("largest step and errors wherever they lie")
    for early, late in ((10, 200), (200, 10)):
        per_code = ideal().copy()
        per_code[early:] += 1.0
        per_code[late:] += 0.4
        delays = sweep_delays(per_code)
        high = np.full(257, 62.5)
        high[early], high[late] = 64.0, 60.5
        edge = np.mod(delays + 31.25, PERIOD)
        edge[early] += 0.7
        edge[late] -= 1.1
        result = sweep.figures(delays, edge, high)
        assert result["step_ps"] == pytest.approx(STEP + 1.0, abs=1e-9)
        assert result["step_min_ps"] == pytest.approx(STEP - 1.4, abs=1e-9)
        assert result["duty_error_ps"] == pytest.approx(2.0, abs=1e-9)
        assert result["spacing_error_ps"] == pytest.approx(1.1, abs=1e-9)


def test_spacing_sign_and_codes():
    print("edge clock after the data clock, and before it")
    delays = sweep_delays(ideal())
    edge = np.mod(delays + 31.25 + 0.5 * (CODES_257 := np.arange(257)) / 256, PERIOD)
    result = sweep.figures(delays, edge, np.full(257, 62.5))
    assert result["spacing_0_ps"] == pytest.approx(31.25, abs=1e-9)
    assert result["spacing_128_ps"] == pytest.approx(31.5, abs=1e-9)
    assert result["spacing_192_ps"] == pytest.approx(31.625, abs=1e-9)
    # an edge clock 31.25 ps early is 62.5 ps wrong, not right
    result = sweep.figures(delays, np.mod(delays - 31.25, PERIOD), np.full(257, 62.5))
    assert result["spacing_64_ps"] == pytest.approx(-31.25, abs=1e-9)
    assert result["spacing_error_ps"] == pytest.approx(62.5, abs=1e-9)
    assert CODES_257.size == 257


def test_wrap_between_periods():
    print("delays that cross the period boundary")
    delays = np.array([124.8, 0.3, 1.0])
    assert sweep.unwrapped(delays) == pytest.approx([124.8, 125.3, 126.0])
    assert sweep.unwrapped([0.2, 124.9]) == pytest.approx([0.2, -0.1])


def test_missing_values_raise():
    print("missing codes and garbled delay tables")
    delays = sweep_delays(ideal())
    high = np.full(257, 62.5)
    gap = delays.copy()
    gap[77] = np.nan
    with pytest.raises(ValueError):
        sweep.figures(gap, delays, high)
    with pytest.raises(ValueError):
        sweep.figures(delays, gap, high)
    with pytest.raises(ValueError):
        sweep.figures(delays[:256], delays[:256], high[:256])
    with pytest.raises(ValueError):
        sweep.steps_into(np.zeros((257, 2)))


def clock_wave(t, delay, high=62.5, vdd=0.7):
    """Square clock with 8 ps linear edges, rising at delay + k*period."""
    phase = np.mod(t - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    ramp = 8.0
    rise = np.clip(phase / ramp + 0.5, 0, 1)
    fall = np.clip((phase - high) / ramp + 0.5, 0, 1)
    return vdd * (rise - fall)


def reference_wave(t):
    """ri_p of refclk: 0.325 to 0.575 V, rising through 0.45 V at 16.7 + k*period."""
    phase = np.mod(t - 16.7 + 16.67, PERIOD)
    ramp = 33.33
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - 62.5) / ramp, 0, 1)
    return 0.325 + 0.25 * (rise - fall)


def test_clock_timing_known_answer():
    print("delays and high times from synthetic waveforms")
    t = np.arange(0.0, 1500.0, 0.1)
    windows = sweep.spans(2, settle=500.0, periods=4)
    # clock 20 ps after the reference in window 0, 70 ps in window 1
    clock = np.where(t < 1005.0, clock_wave(t, 16.7 + 20.0), clock_wave(t, 16.7 + 70.0, high=60.0))
    delay, high, drift = sweep.clock_timing(t, reference_wave(t), clock, 0.7, windows)
    assert delay == pytest.approx([20.0, 70.0], abs=0.01)
    assert high == pytest.approx([62.5, 60.0], abs=0.01)
    assert drift == pytest.approx([0.0, 0.0], abs=0.01)

    # the complement is half a period away, not the same edge
    delay, high, _ = sweep.clock_timing(t, reference_wave(t), 0.7 - clock, 0.7, windows)
    assert delay == pytest.approx([82.5, 5.0], abs=0.01)
    assert high == pytest.approx([62.5, 65.0], abs=0.01)


def test_clock_timing_high_from_low_time():
    print("high time read from the fall before the last rise")
    t = np.arange(0.0, 1000.0, 0.1)
    windows = sweep.spans(1, settle=500.0, periods=2)
    # rises at 550 and 675, the second's fall after the window end
    clock = clock_wave(t, 50.0, high=66.0)
    delay, high, _ = sweep.clock_timing(t, reference_wave(t), clock, 0.7, windows)
    assert high[0] == pytest.approx(66.0, abs=0.01)
    assert delay[0] == pytest.approx(50.0 - 16.7, abs=0.01)


def test_stopped_clock_gives_no_value():
    print("a window without a clock edge is NaN, never a number")
    t = np.arange(0.0, 1500.0, 0.1)
    windows = sweep.spans(2, settle=500.0, periods=4)
    clock = np.where(t < 1000.0, clock_wave(t, 30.0), 0.0)
    delay, high, _ = sweep.clock_timing(t, reference_wave(t), clock, 0.7, windows)
    assert np.isfinite(delay[0]) and np.isnan(delay[1]) and np.isnan(high[1])

    # a clock at twice the rate is out of step with the period
    fast = clock_wave(np.mod(t, PERIOD / 2) * 2, 30.0)
    delay, _, _ = sweep.clock_timing(t, reference_wave(t), fast, 0.7, windows)
    assert np.all(np.isnan(delay))


def test_garbled_waveforms_raise(tmp_path):
    print("garbled and missing waveform input")
    t = np.arange(0.0, 1000.0, 0.1)
    windows = sweep.spans(1, settle=500.0, periods=2)
    with pytest.raises(ValueError):
        sweep.clock_timing(t, reference_wave(t)[:-5], clock_wave(t, 30.0), 0.7, windows)
    with pytest.raises(ValueError):
        sweep.clock_timing(t, np.full(t.size, 0.3), clock_wave(t, 30.0), 0.7, windows)
    bad = clock_wave(t, 30.0)
    bad[400] = np.nan
    with pytest.raises(ValueError):
        sweep.clock_timing(t, reference_wave(t), bad, 0.7, windows)
    with pytest.raises(ValueError):
        sweep.clock_timing(t, reference_wave(t), clock_wave(t, 30.0), 0.7, [500.0, 750.0])

    # a waveform file cut short or missing
    path = tmp_path / "phase.txt"
    path.write_text("time v(ri_p) v(ck_dp)\n0 0.4 0.0\n1e-12 0.41\n")
    with pytest.raises(spice.SpiceError):
        spice.read_table(path)
    with pytest.raises(spice.SpiceError):
        spice.read_table(tmp_path / "none.txt")


def test_pins_follow_the_code_and_edge_offset():
    print("code pins of both paths")
    levels = sweep.pin_levels("d", [0, 5, 64])
    assert levels["th_d0"] == [0, 1, 1]
    assert levels["dl_d2"] == [1, 0, 1]
    assert levels["dl_d0"] == [1, 1, 1]
    assert levels["sgn_i_d"] == [0, 0, 1]
    edge = sweep.pin_levels("e", [0, 5, 64])
    assert edge["sgn_i_e"] == [1, 1, 1]
    assert edge["sgn_q_e"] == [0, 0, 1]
    assert sum(edge[f"th_e{k}"][0] for k in range(16)) == 16


def test_pwl_holds_and_steps():
    print("PWL of a pin over the windows")
    text = sweep.pwl([0, 0, 1, 1, 0], settle=100.0, periods=2, edge=10.0)
    assert text == "0 0 600p 0 610p {vdd} 1100p {vdd} 1110p 0"


def test_pwl_at_given_times():
    print("PWL of a pin at its own change times")
    text = sweep.pwl([0, 1, 1, 0], times=[0.0, 300.0, 420.5, 700.0], edge=10.0)
    assert text == "0 0 300p 0 310p {vdd} 700p {vdd} 710p 0"
    with pytest.raises(ValueError):
        sweep.pwl([0, 1], times=[0.0])


def deck_lines(text):
    return text.splitlines()


def test_deck_has_both_paths_and_loads():
    print("deck text with the slicer and demux clock load parts")
    text = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1])
    for part in ("Xpid ", "Xpie ", "Xccd ", "Xcce ", "Xdld ", "Xdle ", "Xref ",
                 "Xsd0 dp dn ck_dp vdd 0 slicer_clock_load", "Xsd1 dp dn ck_dn vdd 0 slicer_clock_load",
                 "Xse0 dp dn ck_ep vdd 0 slicer_clock_load", "Xse1 dp dn ck_en vdd 0 slicer_clock_load",
                 "Xmd0 ck_dp vdd 0 demux_clock_load", "Xmd1 ck_dn vdd 0 demux_clock_load",
                 "Xme0 ck_ep vdd 0 demux_clock_load", "Xme1 ck_en vdd 0 demux_clock_load",
                 "Cw_ck_dp ck_dp 0 {10f", "Cw_oi_p oi_p 0 {12f", "Cw_ri_p ri_p 0 {15f",
                 "Cw_pid_p pid_p 0 {2f", "Inb_dl vbench nb_dl {20u/res_scale}", "demux_clock_load.sp",
                 "slicer_clock_load.sp", ".options method=gear klu"):
        assert part in text, part
    assert text.startswith("*")
    assert text.count(" pi\n") == 2 and text.count(" dcdb\n") == 2
    assert " slicer\n" not in text and " demux\n" not in text
    assert text.count(" slicer_clock_load\n") == 4 and "Rtrim_" not in text and "Cw_qd0 " not in text

    print("whole demuxes behind the slicer clock load parts take their data held low")
    full = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1], full_demux=True)
    for part in ("Xmd0 qd0 ck_dp rst_d0", "Xmd1 qd1 ck_dn", "Xme0 qe0 ck_ep", "Xme1 qe1 ck_en",
                 "Rrst_d0 rst_d0 hi 1k", "Rqd0 qd0 lo 1k", "Rqe1 qe1 lo 1k"):
        assert part in full, part
    assert full.count(" demux\n") == 4 and "demux_clock_load\n" not in full
    assert full.count(" slicer_clock_load\n") == 4

    print("whole slicers, with whole demuxes or the demux clock load part")
    whole = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1], full_slicer=True)
    assert whole.count(" nb_trim park vdd 0 slicer\n") == 4 and "slicer_clock_load\n" not in whole
    assert whole.count(" demux_clock_load\n") == 4 and "Rqd0 " not in whole
    assert "Xsd1 dp dn ck_dn qd1 qbd1 " in whole and "Rtrim_e1_5 trim_e1_5 lo 1k" in whole
    both = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1], full_demux=True, full_slicer=True)
    assert both.count(" slicer\n") == 4 and both.count(" demux\n") == 4 and "Rqd0 " not in both
    assert "Xmd0 qd0 ck_dp rst_d0" in both

    print("path_lines keeps whole slicers unless asked, for the benches that place their own demuxes")
    lines = sweep.path_lines("cells.spice", [(0.0, 0)], 500.0, demux=None)
    assert sum(line.endswith(" nb_trim park vdd 0 slicer") for line in lines) == 4
    lines = sweep.path_lines("cells.spice", [(0.0, 0)], 500.0, demux=None, slicer="load")
    assert sum(line.endswith(" vdd 0 slicer_clock_load") for line in lines) == 4

    print("an unknown placement is refused")
    with pytest.raises(ValueError, match="slicer"):
        sweep.path_lines("cells.spice", [(0.0, 0)], 500.0, slicer="part")


def test_deck_starts_parked_and_releases_park():
    print("park ports and the park release")
    text = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1])
    for path in ("d", "e"):
        assert f"Xcc{path} pi{path}_p pi{path}_n cm{path}_p cm{path}_n park vdd 0 cml2cmos" in text
        assert (f"Xdl{path} cm{path}_p cm{path}_n dl_{path}2 dl_{path}1 dl_{path}0 "
                f"ck_{path}p ck_{path}n park nb_dl vdd 0 dcdb") in text
    # high through the operating point, low 20 ps into the transient, from 1 kOhm
    assert "Vpark s_park 0 pwl(0 {vdd} 20p 0)" in text
    assert "Rpark s_park park 1k" in text
    assert " uic" not in text
    parked = [line for line in text.splitlines() if line.startswith("X") and " park " in line]
    assert len(parked) == 4
    assert not any("slicer" in line for line in parked)
    whole = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1], full_slicer=True)
    parked = [line for line in whole.splitlines() if line.startswith("X") and " park " in line]
    assert len(parked) == 8
    assert sum(" nb_trim park vdd 0 slicer" in line for line in parked) == 4


def pin_source(text, pin):
    line = next(line for line in text.splitlines() if line.startswith(f"V{pin} "))
    return line[line.index("pwl(") + 4:-1]


def test_deck_schedule_per_path():
    print("each path on its own schedule")
    schedule = {"d": [(0.0, 3), (500.0, 4)], "e": [(0.0, 3), (530.0, 4)]}
    text = sweep.deck_text("cells.spice", "phase.txt", schedule=schedule, stop=700.0, step_ps=2.0)
    # code 3 to 4: dl from no leg to three legs, cell 0 onto Q
    assert pin_source(text, "dl_d2") == "0 0 500p 0 510p {vdd}"
    assert pin_source(text, "th_d0") == "0 0 500p 0 510p {vdd}"
    # edge path codes 67 to 68: cell 15 leaves Q in quadrant 1
    assert pin_source(text, "dl_e0") == "0 0 530p 0 540p {vdd}"
    assert pin_source(text, "th_e15") == "0 {vdd} 530p {vdd} 540p 0"
    assert pin_source(text, "th_e14") == "0 {vdd}"
    assert "tran 2p 700p 0 2p" in text

    with pytest.raises(ValueError):
        sweep.deck_text("cells.spice", "phase.txt", schedule=schedule)
    with pytest.raises(ValueError):
        sweep.deck_text("cells.spice", "phase.txt", schedule=schedule, stop=520.0)
    with pytest.raises(ValueError):
        sweep.deck_text("cells.spice", "phase.txt", schedule=[(5.0, 3), (500.0, 4)], stop=700.0)
    with pytest.raises(ValueError):
        sweep.deck_text("cells.spice", "phase.txt", schedule=[(0.0, 3), (500.0, 4), (505.0, 5)], stop=700.0)


def test_segments_cover_the_codes_from_the_last_before():
    print("segments of the sweep")
    segments = sweep.segment_codes(4)
    assert [codes[:2] for codes in segments] == [[255, 0], [63, 64], [127, 128], [191, 192]]
    assert [codes[-1] for codes in segments] == [63, 127, 191, 255]
    assert sum((codes[1:] for codes in segments), []) == list(range(256))
    assert sweep.segment_codes(1)[0][:2] == [255, 0] and len(sweep.segment_codes(1)[0]) == 257
    with pytest.raises(ValueError):
        sweep.segment_codes(3)


def test_tracked_schedule_known_answer():
    print("code changes track the clock, two periods at a level boundary")
    assert sweep.holds([3, 4, 5, 64, 128]) == [1, 2, 1, 6, 6]
    schedule, windows, stop = sweep.tracked_schedule([62, 63, 64, 65], 9.0, settle=500.0, lag=8.0,
                                                     holds=[1, 2, 1])
    # first rise past 500 ps at 9 + 4 periods, each change a period and a code step on
    first = 9.0 + 4 * 125.0 + 8.0
    assert [value for _, value in schedule] == [62, 63, 64, 65]
    assert [at for at, _ in schedule] == pytest.approx([0.0, first, first + 125 + STEP, first + 375 + 2 * STEP])
    expected = [[0.0, first], [first, first + 125 + STEP], [first + 125 + STEP, first + 375 + 2 * STEP],
                [first + 375 + 2 * STEP, first + 500 + 3 * STEP]]
    assert np.ravel(windows) == pytest.approx(np.ravel(expected))
    assert stop == pytest.approx(first + 500 + 3 * STEP)

    # codes across the wrap rise by one too
    schedule, _, _ = sweep.tracked_schedule([255, 0, 1], 100.0, settle=0.0, lag=8.0)
    assert schedule[1] == (108.0, 0)
    for codes, options in (([5, 7], {}), ([5], {}), ([5, 6], {"lag": 70.0}), ([5, 6], {"holds": [0]}),
                           ([5, 6, 7], {"holds": [1]})):
        with pytest.raises(ValueError):
            sweep.tracked_schedule(codes, 9.0, **options)


def tracked_clock(t, changes, delays, high=62.5):
    """Clock whose delay after the reference moves to delays[k] at changes[k]."""
    clock = clock_wave(t, 16.7 + delays[0], high)
    for at, delay in zip(changes, delays[1:]):
        clock = np.where(t >= at, clock_wave(t, 16.7 + delay, high), clock)
    return clock


def test_tracked_timing_known_answer():
    print("delay, high time and lag of the last rise in each window")
    t = np.arange(0.0, 1200.0, 0.1)
    _, windows, _ = sweep.tracked_schedule([10, 11, 12], 16.7 + 40.0, settle=500.0, lag=8.0, holds=[2, 1])
    changes = windows[1:, 0]
    clock = tracked_clock(t, changes, [40.0, 40.6, 41.3], high=[62.0, 61.0, 63.0][0])
    delay, high, lag, drift = sweep.tracked_timing(t, reference_wave(t), clock, 0.7, windows)
    assert delay == pytest.approx([40.0, 40.6, 41.3], abs=0.01)
    assert high == pytest.approx([62.0, 62.0, 62.0], abs=0.01)
    assert lag == pytest.approx([8.0, 8.0 - 0.6 + STEP, 8.0 - 1.3 + 2 * STEP], abs=0.01)
    # drift where a code holds two settled rises
    assert drift[0] == pytest.approx(0.0, abs=0.01) and drift[1] == pytest.approx(0.0, abs=0.01)
    assert np.isnan(drift[2])

    # the complement reads half a period away with its own high time
    delay, high, _, _ = sweep.tracked_timing(t, reference_wave(t), 0.7 - clock, 0.7, windows - 62.5)
    assert delay == pytest.approx([102.0, 102.6, 103.3], abs=0.01)
    assert high[:2] == pytest.approx([63.0, 63.0], abs=0.01)


def test_tracked_timing_refuses_a_late_or_missing_rise():
    print("a rise after the next code change, or none, gives no value")
    t = np.arange(0.0, 1200.0, 0.1)
    _, windows, _ = sweep.tracked_schedule([10, 11, 12], 16.7 + 40.0, settle=500.0, lag=8.0)
    # code 11 rises 9 ps late, past the change to code 12
    clock = tracked_clock(t, windows[1:, 0], [40.0, 49.0, 49.5])
    delay, _, _, _ = sweep.tracked_timing(t, reference_wave(t), clock, 0.7, windows)
    assert np.isfinite(delay[0]) and np.isnan(delay[1])
    # a rise 1 ps before the change is too close to it
    clock = tracked_clock(t, windows[1:, 0], [40.0, 47.0 + STEP, 47.5])
    delay, _, lag, _ = sweep.tracked_timing(t, reference_wave(t), clock, 0.7, windows)
    assert np.isnan(delay[1]) and lag[0] == pytest.approx(8.0, abs=0.01)
    # a stopped clock
    clock = np.where(t < windows[1, 0], clock_wave(t, 56.7), 0.0)
    delay, high, _, _ = sweep.tracked_timing(t, reference_wave(t), clock, 0.7, windows)
    assert np.isfinite(delay[0]) and np.all(np.isnan(delay[1:])) and np.all(np.isnan(high[1:]))
    with pytest.raises(ValueError):
        sweep.tracked_timing(t, reference_wave(t), clock, 0.7, windows[:, 0])
    with pytest.raises(ValueError):
        sweep.tracked_timing(t, np.full(t.size, 0.3), clock, 0.7, windows)


def segment_delays(per_code, shifts=(0.0, 0.0, 0.0, 0.0)):
    """Delays of each segment, each segment's reading moved by its shift."""
    return [np.mod([per_code[value] + shift for value in codes], PERIOD)
            for codes, shift in zip(sweep.segment_codes(4), shifts)]


def test_join_segments_keeps_each_segment_steps():
    print("segments joined at their shared codes")
    per_code = 40.0 + ideal() + 0.3 * np.sin(2 * np.pi * CODES / 64)
    joined, errors = sweep.join_segments(sweep.segment_codes(4), segment_delays(per_code))
    assert joined == pytest.approx(sweep_delays(per_code - 40.0), abs=1e-9)
    assert errors == pytest.approx([0.0] * 4, abs=1e-9)

    # segment 2 read 0.05 ps late throughout: its steps stand, and its join shows it
    joined, errors = sweep.join_segments(sweep.segment_codes(4), segment_delays(per_code, (0, 0, 0.05, 0)))
    assert sweep.steps_into(joined) == pytest.approx(sweep.steps_into(sweep_delays(per_code - 40.0)), abs=1e-9)
    assert errors == pytest.approx([0.0, 0.0, 0.05, -0.05], abs=1e-9)
    _, errors = sweep.join_segments(sweep.segment_codes(4), segment_delays(per_code, (0.05, 0, 0, 0)))
    assert errors == pytest.approx([0.05, -0.05, 0.0, 0.0], abs=1e-9)

    # a late first code of segment 1 moves only the step into code 64
    delays = segment_delays(per_code)
    delays[1][0] += 0.2
    joined, errors = sweep.join_segments(sweep.segment_codes(4), delays)
    steps = sweep.steps_into(joined) - sweep.steps_into(sweep_delays(per_code - 40.0))
    assert steps[64] == pytest.approx(-0.2, abs=1e-9) and np.count_nonzero(np.abs(steps) > 1e-9) == 1
    assert errors[1] == pytest.approx(0.2, abs=1e-9)


def test_join_segments_refuses_gaps():
    print("missing segments and values")
    per_code = 40.0 + ideal()
    delays = segment_delays(per_code)
    with pytest.raises(ValueError):
        sweep.join_segments(sweep.segment_codes(4)[:3], delays[:3])
    with pytest.raises(ValueError):
        sweep.join_segments(sweep.segment_codes(4), delays[:3])
    delays[2][7] = np.nan
    with pytest.raises(ValueError):
        sweep.join_segments(sweep.segment_codes(4), delays)
    with pytest.raises(ValueError):
        sweep.spread_segments(sweep.segment_codes(4)[1:], segment_delays(per_code)[1:])
    spread = sweep.spread_segments(sweep.segment_codes(4), segment_delays(per_code))
    assert spread == pytest.approx(sweep_delays(ideal()), abs=1e-9)


def load_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "phase.py"
    spec = importlib.util.spec_from_file_location("phase_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PROBE_PHASE = {"d": 70.0, "e": 101.25}
LEAD = 48.0


def fake_runs(bench, per_code, stopped=None, error=None, trial_codes=None, shifts=None):
    """run_deck stand-in: waveforms of an ideal sweep on the bench's own schedule, in seconds."""

    def run_deck(folder, text, header_text, header_file, probes=None):
        if error and folder.name == error:
            raise spice.SpiceError("timestep too small")
        if folder.name == "probe":
            t = np.arange(0.0, bench.PROBE_STOP_PS, 0.25)
            table = {"time": t * 1e-12, "v(ri_p)": reference_wave(t)}
            for path in sweep.PATHS:
                table[f"v(ck_{path}p)"] = clock_wave(t, PROBE_PHASE[path])
                table[f"v(pi{path}_p)"] = clock_wave(t, PROBE_PHASE[path] - LEAD)
                table[f"v(pi{path}_n)"] = 0.7 - table[f"v(pi{path}_p)"]
            return table
        if folder.name.startswith("segment"):
            codes = sweep.segment_codes()[int(folder.name.removeprefix("segment"))]
        else:
            codes = trial_codes
        # both paths change 8 ps after the edge clock rises, 31.25 ps after the data clock
        phase = np.mod(PROBE_PHASE["d"] + codes[0] * STEP, PERIOD)
        _, window, end = sweep.tracked_schedule(codes, phase, lag=39.25, holds=sweep.holds(codes[1:]))
        windows = {path: window for path in sweep.PATHS}
        t = np.arange(0.0, end, 0.25)
        table = {"time": t * 1e-12, "v(ri_p)": reference_wave(t)}
        for path in sweep.PATHS:
            offset = 0 if path == "d" else 64
            shift = (shifts or {}).get(folder.name, 0.0)
            delays = [np.mod(PROBE_PHASE[path] - 16.7 + per_code[(value + offset) % 256] - per_code[offset] + shift,
                             PERIOD) for value in codes]
            clock = tracked_clock(t, windows[path][1:, 0], delays)
            if stopped is not None and stopped in codes[1:]:
                at = windows[path][codes.index(stopped)]
                clock[(t >= at[0]) & (t < at[1])] = 0.0
            table[f"v(ck_{path}p)"] = clock
        return table

    return run_deck


def run_bench(monkeypatch, tmp_path, capsys, per_code=None, stopped=None, error=None):
    bench = load_bench()
    for name, text in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        (tmp_path / text).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / text))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    per_code = ideal() if per_code is None else per_code
    monkeypatch.setattr(bench, "run_deck", fake_runs(bench, per_code, stopped, error))
    code = bench.main(["--out", str(tmp_path / "run")])
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return code, dict(line.split(" = ") for line in lines)


def test_bench_prints_the_figures(monkeypatch, tmp_path, capsys):
    print("bench on an ideal sweep, and on one with a planted quadrant step")
    code, figures = run_bench(monkeypatch, tmp_path, capsys)
    assert code == 0
    assert int(figures["codes"]) == 256
    assert float(figures["turns"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["step_ps"]) == pytest.approx(STEP, abs=0.01)
    assert float(figures["spacing_error_ps"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["delay_0_ps"]) == pytest.approx(PROBE_PHASE["d"] - 16.7, abs=0.01)
    assert float(figures["join_ps"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["lag_min_ps"]) == pytest.approx(sweep.CHANGE_LAG_PS, abs=0.01)
    assert float(figures["settle_ps"]) == pytest.approx(0.0, abs=0.01)
    assert "cpu_s" in figures

    # code 128 1.2 ps later than the line and every code after it
    per_code = ideal().copy()
    per_code[128:] += 1.2
    code, figures = run_bench(monkeypatch, tmp_path, capsys, per_code=per_code)
    assert code == 0
    assert float(figures["step_ps"]) == pytest.approx(STEP + 1.2, abs=0.01)
    assert float(figures["boundary_step_max_ps"]) == pytest.approx(STEP + 1.2, abs=0.01)
    assert float(figures["step_min_ps"]) == pytest.approx(STEP - 1.2, abs=0.01)


def test_bench_builds_the_sweep_netlist(monkeypatch, tmp_path, capsys):
    print("bench outside signoff collects only the sweep's leaves")
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(bench.spice, "header", lambda corner, overrides=None: "* tt\n")
    monkeypatch.setattr(bench, "run_deck", fake_runs(bench, ideal()))
    assert bench.main(["--out", str(tmp_path / "run")]) == 0
    text = (tmp_path / "run" / "cells.spice").read_text().lower()
    for leaf in sweep.LEAVES:
        assert f".subckt {leaf} " in text, leaf
    assert ".subckt ctle " not in text and ".subckt rx_term " not in text

    monkeypatch.setattr(sweep, "LEAVES", sweep.LEAVES + ["nothing"])
    with pytest.raises(spice.SpiceError):
        bench.main(["--out", str(tmp_path / "run")])


def test_bench_fails_without_figures(monkeypatch, tmp_path, capsys):
    print("bench with a stopped clock, a failed segment and a failed probe")
    # the clock restarts high, so the window after the stopped one fails too
    code, figures = run_bench(monkeypatch, tmp_path, capsys, stopped=100)
    assert code != 0
    assert figures["codes"] == "254"
    assert set(figures) == {"codes", "cpu_s"}

    for error in ("segment2", "probe"):
        code, figures = run_bench(monkeypatch, tmp_path, capsys, error=error)
        assert code != 0
        assert set(figures) == {"codes", "cpu_s"} and figures["codes"] == "0"


def test_bench_trial_and_demux_check(monkeypatch, tmp_path, capsys):
    print("short trial run and the check of the demux clock load")
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(bench.spice, "header", lambda corner, overrides=None: "* tt\n")
    codes = [254, 255, 0, 1]
    monkeypatch.setattr(bench, "run_deck", fake_runs(bench, ideal(), trial_codes=codes,
                                                     shifts={"demux-whole": 0.03}))
    assert bench.main(["--out", str(tmp_path / "run"), "--codes", "254-1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in lines if line[:3].strip().isdigit()]
    assert [int(row[0]) for row in rows] == codes
    delays = [float(row[1]) for row in rows]
    assert delays[2] == pytest.approx(PROBE_PHASE["d"] - 16.7, abs=0.01)
    assert np.diff(delays)[0] == pytest.approx(STEP, abs=0.01)

    assert bench.main(["--out", str(tmp_path / "run"), "--codes", "254-1", "--check-demux"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["demux_load_error_ps"]) == pytest.approx(0.03, abs=0.005)
