from pathlib import Path

import numpy as np
import pytest

from imphase import parameters as pm, prbs, spice

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
CODES_9 = (-31, -16, -4, -1, 0, 1, 4, 16, 31)


def known_pulse():
    """A pulse with a main cursor, a precursor and a slow tail, on a 0.25 ps grid."""
    tau = np.arange(0.0, 1300e-12, 0.25e-12)
    after = np.clip(tau - 300e-12, 0, None)
    h = (0.15 * np.exp(-(((tau - 260e-12) / 22e-12) ** 2))
         + 0.03 * np.exp(-(((tau - 215e-12) / 15e-12) ** 2))
         - 0.012 * np.exp(-after / 150e-12) * (1 - np.exp(-((after / 30e-12) ** 2))))
    return {"t0_s": 0.0, "dt_s": 0.25e-12, "h_v": list(h), "dc_v": 0.0021}


def run_times(stop, seed=3):
    """Time points as a transient leaves them: a 1 ps grid and random extra points."""
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate([np.arange(0.0, stop, 1e-12), rng.uniform(0.0, stop, 800)]))


def test_pulse_fit_returns_a_known_pulse():
    print("PRBS7 through a known pulse, fitted back on the 0.5 ps grid")
    truth = known_pulse()
    bits = prbs.prbs7(60)
    t = run_times(pm.pulse_stop())
    v = pm.pulse_wave(truth, bits, pm.TX_START, t)
    pulse, residual = pm.fit_pulse(t, v, bits, pm.TX_START)

    grid = pulse["t0_s"] + pulse["dt_s"] * np.arange(len(pulse["h_v"]))
    expected = np.interp(grid, truth["t0_s"] + truth["dt_s"] * np.arange(len(truth["h_v"])), truth["h_v"])
    print(f"largest tap error {np.max(np.abs(np.array(pulse['h_v']) - expected)) * 1e3:.4f} mV")
    assert len(pulse["h_v"]) == pm.PULSE_TAPS * 125
    assert pulse["t0_s"] == pytest.approx(pm.PULSE_T0)
    assert pulse["dt_s"] == pytest.approx(0.5e-12)
    assert np.array(pulse["h_v"]) == pytest.approx(expected, abs=0.2e-3)
    assert pulse["dc_v"] == pytest.approx(0.0021, abs=0.05e-3)
    assert residual["rms_v"] < 0.1e-3
    assert residual["centre_rms_v"] < 0.1e-3


def test_pulse_fit_tells_a_doubled_pulse():
    print("the same run fitted against a pulse twice as large")
    truth = known_pulse()
    bits = prbs.prbs7(60)
    t = run_times(pm.pulse_stop())
    v = pm.pulse_wave(truth, bits, pm.TX_START, t)
    doubled = dict(truth, h_v=[2 * x for x in truth["h_v"]])
    pulse, _ = pm.fit_pulse(t, pm.pulse_wave(doubled, bits, pm.TX_START, t), bits, pm.TX_START)
    fitted = pm.pulse_wave(pulse, bits, pm.TX_START, t)
    assert np.max(np.abs(fitted - v)) > 0.1


def test_pulse_fit_reports_what_a_line_cannot_explain():
    print("a cubic compression of the output shows in the residual")
    truth = known_pulse()
    bits = prbs.prbs7(60)
    t = run_times(pm.pulse_stop())
    v = pm.pulse_wave(truth, bits, pm.TX_START, t)
    _, residual = pm.fit_pulse(t, v - 2.0 * v ** 3, bits, pm.TX_START)
    assert residual["worst_v"] > 1e-3
    assert residual["rms_v"] < residual["worst_v"]


def test_pulse_fit_refuses_bad_runs():
    print("short run, NaN, bad bits, a grid that does not divide the UI, a constant pattern")
    truth = known_pulse()
    bits = prbs.prbs7(60)
    t = run_times(pm.pulse_stop())
    v = pm.pulse_wave(truth, bits, pm.TX_START, t)
    with pytest.raises(ValueError):
        pm.fit_pulse(t[t < 1.5e-9], v[t < 1.5e-9], bits, pm.TX_START)
    broken = v.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        pm.fit_pulse(t, broken, bits, pm.TX_START)
    with pytest.raises(ValueError):
        pm.fit_pulse(t, v, [2] * 60, pm.TX_START)
    with pytest.raises(ValueError):
        pm.fit_pulse(t, v, bits[:10], pm.TX_START)
    with pytest.raises(ValueError):
        pm.fit_pulse(t, v, bits, pm.TX_START, dt=0.6e-12)

    # a pattern of period two, seen only after the start, cannot tell tap k from tap k + 2
    alternating = [1, 0] * 40
    t = run_times(4.2e-9)
    v = pm.pulse_wave(truth, alternating, pm.TX_START, t)
    late = t > 1.0e-9
    with pytest.raises(ValueError):
        pm.fit_pulse(t[late], v[late], alternating, pm.TX_START)


def square(t, rise, period=pm.PERIOD, low=0.0, high=0.7, edge=10e-12):
    """Trapezoid clock whose rising mid-level crossing falls at rise + k period."""
    phase = np.mod(t - rise + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (up - down)


@pytest.mark.parametrize("delay,expected", [(100e-12, 100e-12), (130e-12, 5e-12), (-10e-12, 115e-12),
                                            (3e-12, 3e-12)])
def test_clock_delay_has_the_right_sign_and_modulo(delay, expected):
    print(f"clock {delay * 1e12:+.0f} ps after ri_p reads {expected * 1e12:.0f} ps")
    t = np.arange(0.0, 1.5e-9, 0.25e-12)
    ref = square(t, 16.7e-12, low=0.325, high=0.575)
    clock = square(t, 16.7e-12 + delay, high=0.7)
    windows = [(0.5e-9, 0.625e-9), (1.0e-9, 1.125e-9)]
    found, changes = pm.clock_delays(t, ref, clock, 0.7, windows)
    assert found == pytest.approx([expected] * 2, abs=0.01e-12)
    assert np.all(np.isnan(changes))


def test_clock_delay_counts_from_the_source_not_the_loaded_pin():
    print("ri_p 0.8 ps behind the source: a clock 100 ps after the source reads 100 ps")
    t = np.arange(0.0, 1.5e-9, 0.25e-12)
    ref = square(t, 16.7e-12 + 0.8e-12, low=0.325, high=0.575)
    clock = square(t, 16.7e-12 + 100e-12, high=0.7)
    found, _ = pm.clock_delays(t, ref, clock, 0.7, [(0.5e-9, 0.625e-9)])
    assert found == pytest.approx([100e-12], abs=0.01e-12)


@pytest.mark.parametrize("lag", [-1e-12, 20e-12])
def test_clock_delay_refuses_a_reference_off_its_source(lag):
    print(f"ri_p {lag * 1e12:+.0f} ps from the source is refused")
    t = np.arange(0.0, 1.5e-9, 0.25e-12)
    ref = square(t, 16.7e-12 + lag, low=0.325, high=0.575)
    clock = square(t, 16.7e-12 + 100e-12, high=0.7)
    with pytest.raises(spice.SpiceError, match="ri_p"):
        pm.clock_delays(t, ref, clock, 0.7, [(0.5e-9, 0.625e-9)])


def test_clock_delay_refuses_a_window_without_a_rise():
    print("a clock held low gives no delay")
    t = np.arange(0.0, 1.5e-9, 0.25e-12)
    ref = square(t, 16.7e-12, low=0.325, high=0.575)
    with pytest.raises(spice.SpiceError):
        pm.clock_delays(t, ref, np.zeros_like(t), 0.7, [(0.5e-9, 0.625e-9)])


def test_read_clock_reads_the_last_rise_before_the_next_code():
    print("a clock that moves with the code is read before the next code, or its first half, arrives")
    codes = (5, 100)
    t = np.arange(0.0, 1.4e-9, 0.25e-12)
    table = {"time": t, "v(ri_p)": square(t, 16.7e-12, low=0.325, high=0.575)}
    # 40 ps for code 5 up to 975 ps, 90 ps for code 100 after; 931.7 ps follows the first half of the jump
    early = square(t, 16.7e-12 + 40e-12)
    late = square(t, 16.7e-12 + 90e-12)
    for _, pin in pm.CLOCK_PINS:
        table[f"v({pin})"] = np.where(t < 915e-12, early, late)
    result, drift = pm.read_clock(table, 0.7, codes=codes, settle=600.0, periods=3)
    assert result["codes"] == [5, 100]
    assert result["dp_s"] == pytest.approx([40e-12, 90e-12], abs=0.01e-12)
    assert result["en_s"] == pytest.approx([40e-12, 90e-12], abs=0.01e-12)
    assert drift == pytest.approx(0.0, abs=0.01e-12)

    # a clock 126 ps apart moves 1 ps a period
    for _, pin in pm.CLOCK_PINS:
        table[f"v({pin})"] = square(t, 16.7e-12, period=126e-12)
    result, drift = pm.read_clock(table, 0.7, codes=codes, settle=600.0, periods=3)
    assert result["dp_s"] == pytest.approx([7e-12, 10e-12], abs=0.01e-12)
    assert drift == pytest.approx(1e-12, abs=0.01e-12)


def clock_table(shifts=None, codes=(5, 100)):
    """Clocks 40 ps after ri_p at code 5 and 90 ps at code 100, each pin moved by its shift in ps."""
    shifts = shifts or {}
    t = np.arange(0.0, 1.4e-9, 0.25e-12)
    table = {"time": t, "v(ri_p)": square(t, 16.7e-12, low=0.325, high=0.575)}
    for key, pin in pm.CLOCK_PINS:
        shift = shifts.get(key, 0.0) * 1e-12
        table[f"v({pin})"] = np.where(t < 915e-12, square(t, 16.7e-12 + 40e-12 + shift),
                                      square(t, 16.7e-12 + 90e-12 + shift))
    return table


def test_load_error_is_the_largest_pin_difference():
    print("reduced deck with dp 0.05 ps late and en 0.08 ps early reads 0.08 ps, in both orders")
    full = clock_table()
    keys = [key for key, _ in pm.CLOCK_PINS]
    worst = pm.load_error(full, clock_table({keys[0]: 0.05, keys[-1]: -0.08}), 0.7, (5, 100), 3)
    assert worst == pytest.approx(0.08e-12, abs=0.005e-12)
    worst = pm.load_error(full, clock_table({keys[0]: -0.08, keys[-1]: 0.05}), 0.7, (5, 100), 3)
    assert worst == pytest.approx(0.08e-12, abs=0.005e-12)
    assert pm.load_error(full, full, 0.7, (5, 100), 3) == pytest.approx(0.0, abs=0.001e-12)

    print("a stopped clock pin in either deck fails the check")
    stopped = clock_table()
    stopped[f"v({pm.CLOCK_PINS[1][1]})"] = np.zeros_like(stopped["time"])
    with pytest.raises(spice.SpiceError):
        pm.load_error(full, stopped, 0.7, (5, 100), 3)
    with pytest.raises(spice.SpiceError):
        pm.load_error(stopped, full, 0.7, (5, 100), 3)


@pytest.mark.parametrize("worst,code", [(0.05e-12, 0), (0.1e-12, 0), (0.15e-12, 1), (float("nan"), 1)])
def test_slicer_load_check_fails_over_its_limit(monkeypatch, tmp_path, worst, code):
    print(f"slicer clock load part {worst * 1e12:g} ps off the whole slicers exits {code}")
    calls = []
    monkeypatch.setattr(pm, "check_slicer_load", lambda folder, corner, jobs: calls.append(folder) or worst)
    assert pm.main(["--check-slicer-load", "--out", str(tmp_path)]) == code
    assert calls == [tmp_path / "slicer-load"]


def test_read_windows_refuse_a_code_held_too_briefly():
    with pytest.raises(ValueError):
        pm.read_windows((5, 100), settle=600.0, periods=2)
    spans = pm.read_windows((5, 6, 100), settle=600.0, periods=(2, 3, 2))
    assert np.ravel(spans * 1e12) == pytest.approx([725.0, 850.0, 975.0, 1162.5, 1350.0, 1475.0])


def test_code_jumps_are_split_half_a_period_apart():
    print("codes 5, 38, 71 and 72 in windows of five periods after 1 ns")
    steps = pm.code_steps([5, 38, 71, 72], settle=1000.0, periods=5)
    # halves half a period apart; into quadrant 1 through codes 63 and 64; one code at once
    assert steps == [(0.0, 5), (1562.5, 21), (1625.0, 38), (2187.5, 63), (2218.75, 64), (2250.0, 71),
                     (2875.0, 72)]
    deck = pm.clock_deck("cells.spice", "clock.txt", codes=[5, 38, 71], settle=1000.0, periods=5)
    pins = {line.split()[0][1:]: line[line.index("pwl(") + 4:-1] for line in deck.splitlines()
            if line.startswith(("Vth_", "Vdl_", "Vsgn_"))}
    # th_d4 turns on with the first half of the jump to 38 (code 21, level 5)
    assert pins["th_d4"] == "0 0 1562.5p 0 1572.5p {vdd}"
    assert pins["dl_d1"] == "0 {vdd} 1625p {vdd} 1635p 0 2218.75p 0 2228.75p {vdd} 2250p {vdd} 2260p 0"
    # the sign bit flips with the step from 63 to 64, where one cell moves
    assert pins["sgn_i_d"] == "0 0 2218.75p 0 2228.75p {vdd}"


def test_clock_windows_take_a_count_for_each_code():
    windows = pm.clock_windows([5, 6, 70], settle=1000.0, periods=[7, 2, 3])
    assert windows.tolist() == [[1000.0, 1875.0], [1875.0, 2125.0], [2125.0, 2500.0]]
    assert pm.clock_windows([5, 6], settle=500.0, periods=2).tolist() == [[500.0, 750.0], [750.0, 1000.0]]
    with pytest.raises(ValueError):
        pm.clock_windows([5, 6], periods=[3])
    with pytest.raises(ValueError):
        pm.clock_windows([5, 6], periods=[3, 1])


def sar_table(trips, first, steps, warmup, upward, metastable=False):
    """Waveforms that a successive approximation leaves, for inputs that flip at trips."""
    t = np.arange(0.0, pm.sar_stop(warmup, steps), 0.5e-12)
    table = {"time": t, "v(vdd)": np.full(t.size, 0.7)}
    sizes = pm.sar_steps(first, steps)
    for index, trip in enumerate(trips):
        acc = np.zeros(t.size)
        q = np.zeros(t.size)
        value = 0.0
        for step in range(steps + 1):
            start = (warmup + step) * pm.PERIOD
            high = value < trip if upward else value > trip
            level = 0.35 if (metastable and step == steps) else 0.7 * high
            q[t >= start + 100e-12] = level
            if step < steps:
                value += sizes[step] * (1 if high == upward else -1)
                acc[t >= start + pm.SAR_WINDOW + 6e-12] = value
        table[f"v(acc{index})"] = acc
        table[f"v(q{index})"] = q
    return table


def test_trim_search_returns_known_trip_points():
    trips = [-0.0591, -0.0317, -0.0083, -0.0021, -0.0004, 0.0019, 0.0080, 0.0329, 0.0583]
    print("known trip points through a model of the search")
    table = sar_table(trips, pm.TRIM_FIRST, pm.TRIM_STEPS, pm.TRIM_WARMUP, upward=False)
    found = pm.read_trim(table, CODES_9)
    half_step = 1.01 * pm.sar_steps(pm.TRIM_FIRST, pm.TRIM_STEPS)[-1] / 2
    assert found == pytest.approx(trips, abs=half_step)
    assert pm.trim_slope(CODES_9, found) == pytest.approx(1.92e-3, rel=0.02)


def test_trim_sign_swap_shows_as_a_negative_step():
    print("a trim DAC with its sign swapped")
    trips = [-1.9e-3 * value - 0.3e-3 for value in pm.TRIM_CODES]
    table = sar_table(trips, pm.TRIM_FIRST, pm.TRIM_STEPS, pm.TRIM_WARMUP, upward=False)
    assert pm.trim_slope(pm.TRIM_CODES, pm.read_trim(table)) == pytest.approx(-1.9e-3, rel=0.02)
    assert pm.trim_slope([-4, 4], [8e-3, -8e-3]) < 0
    assert pm.trim_slope([4, -4], [-8e-3, 8e-3]) < 0
    assert pm.trim_slope([4, -4], [8e-3, -8e-3]) > 0


def test_trim_refuses_a_trip_outside_the_search():
    print("a slicer stuck at one decision runs to the end of the search")
    trips = [0.5] + [0.0] * 8
    table = sar_table(trips, pm.TRIM_FIRST, pm.TRIM_STEPS, pm.TRIM_WARMUP, upward=False)
    with pytest.raises(spice.SpiceError):
        pm.read_trim(table, CODES_9)


def test_trim_slope_refuses_bad_tables():
    with pytest.raises(ValueError):
        pm.trim_slope([1], [1e-3])
    with pytest.raises(ValueError):
        pm.trim_slope([1, 2], [1e-3, np.nan])
    with pytest.raises(ValueError):
        pm.trim_slope([1, 2], [1e-3])


def test_sar_result_halves_the_last_step_or_keeps_a_metastable_value():
    print("final decision high, low and undecided")
    sizes = [4.0, 2.0, 1.0]
    values = [0.0, -4.0, -2.0, -1.0]
    assert pm.sar_result(values, [0, 1, 1, 0.95], sizes, upward=False) == pytest.approx(-1.5)
    assert pm.sar_result(values, [0, 1, 1, 0.05], sizes, upward=False) == pytest.approx(-0.5)
    assert pm.sar_result(values, [0, 1, 1, 0.5], sizes, upward=False) == pytest.approx(-1.0)
    assert pm.sar_result(values, [0, 1, 1, 0.95], sizes, upward=True) == pytest.approx(-0.5)


def test_sar_result_refuses_a_garbled_trace():
    with pytest.raises(ValueError):
        pm.sar_result([0.0, 4.0, 9.0, 8.0], [0, 0, 1, 1], [4.0, 2.0, 1.0], upward=True)
    with pytest.raises(ValueError):
        pm.sar_result([0.0, 4.0, np.nan, 5.0], [0, 0, 1, 1], [4.0, 2.0, 1.0], upward=True)
    with pytest.raises(ValueError):
        pm.sar_result([0.0, 4.0], [0, 0], [4.0, 2.0, 1.0], upward=True)


def sampling_table(delay, lag=2.0e-12):
    """A search whose slicer takes the step at the pins delay after its clock crossing."""
    clock_rise = 44e-12
    flip = clock_rise + delay - lag - pm.SAMPLE_REF
    table = sar_table([flip / PS], pm.SAMPLE_FIRST, pm.SAMPLE_STEPS, pm.SAMPLE_WARMUP, upward=True)
    t = table["time"]
    table["v(acc)"] = table.pop("v(acc0)")
    table["v(clk0)"] = square(t, clock_rise)
    # the step at the pins, lag after the source's centre in the last period
    centre = (pm.SAMPLE_WARMUP + pm.SAMPLE_STEPS) * pm.PERIOD + pm.SAMPLE_REF + table["v(acc)"][-1] * PS
    table["v(inp)"] = 0.5 + 0.005 * np.tanh((t - centre - lag) / 2e-12)
    table["v(inn)"] = 0.5 - 0.005 * np.tanh((t - centre - lag) / 2e-12)
    return table


@pytest.mark.parametrize("delay", [1.37e-12, -2.2e-12, 9.0e-12])
def test_sampling_delay_has_the_right_sign(delay):
    print(f"slicer that samples {delay * 1e12:+.2f} ps after its clock")
    found = pm.read_sampling(sampling_table(delay))
    assert found == pytest.approx(delay, abs=0.06e-12)


def test_sampling_refuses_a_flip_outside_the_search():
    with pytest.raises(spice.SpiceError):
        pm.read_sampling(sampling_table(30e-12))


def test_sampling_refuses_a_run_that_stopped_early():
    table = sampling_table(1e-12)
    keep = table["time"] < 1.0e-9
    with pytest.raises(spice.SpiceError):
        pm.read_sampling({name: column[keep] for name, column in table.items()})


def test_divider_latency_from_release_to_the_first_ck2g_rise():
    print("div_rst falls at 632 ps, ck2g first rises at 1074 ps")
    t = np.arange(0.0, 1.35e-9, 0.5e-12)
    table = {
        "time": t,
        "v(vdd)": np.full(t.size, 0.7),
        "v(div_rst)": 0.7 * np.clip((642e-12 - t) / 20e-12, 0, 1),
        "v(clk0)": square(t, 55e-12),
        "v(ck2g)": np.where(t > 600e-12, square(t, 1074e-12, period=500e-12), 0.0),
    }
    latency, phase = pm.read_divider(table)
    assert latency == pytest.approx(1074e-12 - 632e-12, abs=0.1e-12)
    assert phase == pytest.approx(632e-12 - 555e-12, abs=0.1e-12)
    table["v(ck2g)"] = np.zeros(t.size)
    with pytest.raises(spice.SpiceError):
        pm.read_divider(table)


# edge word launch: div_rst falls at 500 ps, ck2g_e rises once before it and at 1300, 1800 and 2300 ps
LAUNCH_RISES = (1300e-12, 1800e-12, 2300e-12)


def toggles(t, times, edge=8e-12, high=0.7):
    """Logic level that starts low and changes at each mid-level crossing time."""
    level = np.zeros(t.size)
    for index, at in enumerate(times):
        step = np.clip((t - at + edge / 2) / edge, 0, 1)
        level += step if index % 2 == 0 else -step
    return high * level


def launch_table(delays, rises=LAUNCH_RISES, skew=1e-12):
    """Waveforms of the launch run: each edge output changes delays[g] after every ck2g_e rise.

    Rising changes come skew later and falling ones skew earlier. Every
    output also changes once before the release, which must not count.
    """
    t = np.arange(0.0, 2.68e-9, 0.5e-12)
    clock = [time for rise in (300e-12,) + tuple(rises) for time in (rise, rise + 250e-12)]
    table = {"time": t, "v(vdd)": np.full(t.size, 0.7),
             "v(div_rst)": 0.7 * np.clip((510e-12 - t) / 20e-12, 0, 1),
             "v(ck2g_e)": toggles(t, clock)}
    for group, (_, names) in enumerate(pm.LAUNCH_GROUPS):
        for index, name in enumerate(names):
            times = [400e-12]
            for rise in rises:
                rising = len(times) % 2 == 0
                times.append(rise + delays[group] + (skew if rising else -skew) + 0.1e-12 * index)
            table[f"v({name})"] = toggles(t, times)
    return table


@pytest.mark.parametrize("delays", [(48e-12, 216e-12), (216e-12, 48e-12), (31e-12, 229e-12)])
def test_launch_delays_of_each_group(delays):
    print(f"E0 outputs {delays[0] * 1e12:g} ps and E1 outputs {delays[1] * 1e12:g} ps after ck2g_e rises")
    read = pm.read_launch(launch_table(delays))
    print(f"read {read[0] * 1e12:.2f} and {read[1] * 1e12:.2f} ps")
    assert read == pytest.approx([delays[0] + 0.15e-12, delays[1] + 0.15e-12], abs=0.05e-12)


def test_launch_delay_is_the_mean_of_rising_and_falling_changes():
    print("rising changes 2 ps late and falling ones 2 ps early, in unequal numbers")
    read = pm.read_launch(launch_table((60e-12, 200e-12), skew=2e-12))
    assert read == pytest.approx([60.15e-12, 200.15e-12], abs=0.05e-12)


@pytest.mark.parametrize("damage", ["missing", "no_release", "no_edge", "quiet_group", "quiet_output",
                                    "late_output", "short_run", "rising_only"])
def test_launch_refuses_a_garbled_run(damage):
    print(f"refused: {damage.replace('_', ' ')}")
    table = launch_table((48e-12, 216e-12))
    t = table["time"]
    if damage == "missing":
        del table["v(eq5)"]
    elif damage == "no_release":
        table["v(div_rst)"] = np.full(t.size, 0.7)
    elif damage == "no_edge":
        table["v(ck2g_e)"] = np.where(t < 500e-12, table["v(ck2g_e)"], 0.0)
    elif damage == "quiet_group":
        for name in ("eq4", "eq5", "eq6", "eq7"):
            table[f"v({name})"] = np.where(t < 500e-12, table[f"v({name})"], 0.7)
    elif damage == "quiet_output":
        table["v(eq2)"] = np.where(t < 500e-12, table["v(eq2)"], 0.7)
    elif damage == "late_output":
        table["v(eq6)"] = launch_table((48e-12, 222e-12))["v(eq6)"]
    elif damage == "short_run":
        table = launch_table((48e-12, 216e-12), rises=LAUNCH_RISES[:2])
    elif damage == "rising_only":
        for name, rise in zip(("eq0", "eq1", "eq2", "eq3"), LAUNCH_RISES + LAUNCH_RISES[:1]):
            table[f"v({name})"] = toggles(t, [rise + 48e-12])
    with pytest.raises(spice.SpiceError):
        pm.read_launch(table)


def test_logs_parse_and_refuse():
    print("the noise log of tests/cases")
    noise = (CASES / "parameters_noise.log").read_text()
    assert pm.read_noise(noise) == pytest.approx(1.104252e-3)
    with pytest.raises(spice.SpiceError):
        pm.read_noise(noise.replace("1.104252e-03", "garbled"))
    with pytest.raises(spice.SpiceError):
        pm.read_noise(noise.replace("1.104252e-03", "0.000000e+00"))
    with pytest.raises(spice.SpiceError):
        pm.read_noise("")


def test_bias_deck_takes_the_given_netlist(tmp_path):
    print("the bias run includes the netlist given and writes its waveform")
    netlist = tmp_path / "cells.spice"
    text, plan = pm.bias_deck(netlist, "bias.txt")
    assert text.count(".include") == 1 and f".include {netlist}" in text
    assert "wrdata bias.txt " in text and plan["release"] > 0
    runs, _ = pm.build_runs(netlist, ("bias",))
    assert runs[0].waveform == "bias.txt" and runs[0].plan["consumers"] == plan["consumers"]
    with pytest.raises(spice.SpiceError):
        pm.bias_deck(netlist, "bias.txt", tmp_path / "absent.sp")


def test_decks_hold_their_loads(tmp_path):
    print("slicers and clocks of the pulse deck, codes of the trim deck, demux loads of the clock deck")
    netlist = tmp_path / "cells.spice"
    deck, bits = pm.pulse_deck(netlist, "pulse.txt")
    assert deck.count(" slicer\n") == 4 and "ck_p" in deck and "ck_n" in deck
    assert len(bits) * pm.UI > pm.pulse_stop()
    deck, _ = pm.pulse_deck(netlist, "pulse.txt", cal=True, slicers=False)
    assert " slicer\n" not in deck and "Cs_dp dp 0" in deck and "Rcal cal hi 1k" in deck

    deck = pm.trim_deck(netlist, "trim.txt", CODES_9)
    assert deck.count(" slicer\n") == len(CODES_9)
    # code -4 is slicer 2: sign bit high, magnitude 00100
    assert "Rtrim_t2_5 trim_t2_5 hi 1k" in deck and "Rtrim_t2_2 trim_t2_2 hi 1k" in deck
    assert "Rtrim_t2_3 trim_t2_3 lo 1k" in deck
    # code +16 is slicer 7: sign bit low, magnitude 10000
    assert "Rtrim_t7_5 trim_t7_5 lo 1k" in deck and "Rtrim_t7_4 trim_t7_4 hi 1k" in deck

    # the phase bench's deck, with the clock load parts
    deck = pm.clock_deck(netlist, "clock.txt")
    assert deck.count(" demux_clock_load\n") == 4 and " demux\n" not in deck
    assert deck.count(" slicer_clock_load\n") == 4 and " slicer\n" not in deck
    assert "Vpark s_park 0 pwl(0 {vdd} 20p 0)" in deck
    assert deck.startswith("* Phase sweep of both phase paths") and "tran 1p " in deck
    assert "save v(ri_p) v(ck_dp) v(ck_dn) v(ck_ep) v(ck_en)" in deck
    deck = pm.clock_deck(netlist, "clock.txt", codes=(5,), periods=3, full_demux=True, slicer_park="0",
                         full_slicer=True)
    assert deck.count(" demux\n") == 4 and "Xmd0 qd0 ck_dp" in deck
    assert deck.count(" nb_trim 0 vdd 0 slicer\n") == 4
    # whole slicers parked as in the lane, the check of the slicer clock load part
    deck = pm.clock_deck(netlist, "clock.txt", codes=(5,), periods=3, full_slicer=True)
    assert deck.count(" nb_trim park vdd 0 slicer\n") == 4 and " slicer_clock_load\n" not in deck
    assert deck.count(" demux_clock_load\n") == 4

    # the lane's four demuxes and release latch on four driven clocks
    deck = pm.launch_deck(netlist, "launch.txt")
    assert deck.count(" vdd 0 demux\n") == 4 and deck.count(" vdd 0 release_latch\n") == 1
    for line in ("Xmd0 pat_d0 ck_dp div_rst rst_d1 dq3 dq2 dq1 dq0 ck2g_d vdd 0 demux",
                 "Xmd1 pat_d1 ck_dn rst_d1 rst_d1e dq7 dq6 dq5 dq4 ck2g_d1 vdd 0 demux",
                 "Xrl rst_d1e ck_dn rst_e0 vdd 0 release_latch",
                 "Xme0 pat_e0 ck_ep rst_e0 rst_e1 eq3 eq2 eq1 eq0 ck2g_e vdd 0 demux",
                 "Xme1 pat_e1 ck_en rst_e1 rst_end eq7 eq6 eq5 eq4 ck2g_e1 vdd 0 demux"):
        assert line + "\n" in deck
    assert deck.count(" slicer_clock_load\n") == 4 and " demux_clock_load" not in deck
    for name, start in (("dp", 20), ("dn", 82.5), ("ep", 51.25), ("en", 113.75)):
        assert f"Vsrc_{name} src_{name} 0 pulse({{vdd}} 0 {start:g}p 10p 10p 52.5p 125p)" in deck
        assert f"Cw_ck_{name} ck_{name} 0 {{10f*cap_scale*wire_scale}}" in deck
    for net in ("rst_d1", "rst_d1e", "rst_e0", "rst_e1", "pat_d0", "pat_d1", "pat_e0", "pat_e1"):
        assert f"Cw_{net} {net} 0 {{3f*cap_scale*wire_scale}}" in deck
    for net in ("rst_end", "ck2g_d1", "ck2g_e1"):
        assert f"Cw_{net} {net} 0 {{0.15f*cap_scale*wire_scale}}" in deck
    for net in ("dq0", "eq7", "ck2g_d", "ck2g_e"):
        assert f"Cw_{net} {net} 0 {{5f*cap_scale*wire_scale}}" in deck and f"Cl_{net} {net} 0 5.000e-16" in deck
    assert deck.count("Rpat_") == 4 and "1000p)" in deck and " uic\n" in deck and "tran 5.000e-13 " in deck


def test_a_failed_run_raises(tmp_path):
    print("ngspice on a deck with an unknown subcircuit")
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    run = pm.Run("broken", "* broken deck\nV1 a 0 1\nX1 a 0 nokit\n.tran 1p 10p\n.end\n")
    with pytest.raises(spice.SpiceError):
        pm.run_deck(run, tmp_path, header)
