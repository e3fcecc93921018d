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


def test_deck_has_both_paths_and_loads():
    print("deck text")
    text = sweep.deck_text("cells.spice", "phase.txt", codes=[0, 1])
    for part in ("Xpid ", "Xpie ", "Xccd ", "Xcce ", "Xdld ", "Xdle ", "Xref ",
                 "Xsd0 dp dn ck_dp", "Xsd1 dp dn ck_dn", "Xse0 dp dn ck_ep", "Xse1 dp dn ck_en",
                 "Xmd0 qd0 ck_dp", "Xmd1 qd1 ck_dn", "Xme0 qe0 ck_ep", "Xme1 qe1 ck_en",
                 "Cw_ck_dp ck_dp 0 {10f", "Cw_oi_p oi_p 0 {12f", "Cw_ri_p ri_p 0 {15f",
                 "Cw_pid_p pid_p 0 {2f", "Rrst_d0 rst_d0 hi 1k", "Inb_dl vbench nb_dl {20u/res_scale}"):
        assert part in text, part
    assert text.startswith("*")
    assert text.count(" pi\n") == 2 and text.count(" dcdb\n") == 2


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


def load_bench():
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "phase.py"
    spec = importlib.util.spec_from_file_location("phase_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_table(stopped=None):
    """Waveforms of an ideal sweep as ngspice would write them, in seconds."""
    windows = sweep.spans(257)
    t = np.arange(0.0, windows[-1, 1], 0.25)
    # each code reaches the clock 20 ps after its window opens
    index = np.clip(((t - 20.0 - windows[0, 0]) // (windows[0, 1] - windows[0, 0])).astype(int), 0, 256)
    codes = np.array(sweep.sweep_codes())[index]
    delay = 16.7 + 40.0 + codes * STEP
    data = clock_wave(t, delay)
    edge = clock_wave(t, delay + 31.25)
    if stopped is not None:
        data[index == stopped] = 0.0
    return {"time": t * 1e-12, "v(ri_p)": reference_wave(t), "v(ck_dp)": data, "v(ck_ep)": edge}


def run_bench(monkeypatch, tmp_path, capsys, table=None, error=None):
    bench = load_bench()
    for name, text in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        (tmp_path / text).write_text("* stand-in\n")
        monkeypatch.setenv(name, str(tmp_path / text))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")

    def run(*args, **kwargs):
        if error:
            raise spice.SpiceError(error)
        return ""

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "read_table", lambda path: table)
    code = bench.main(["--out", str(tmp_path / "run")])
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return code, dict(line.split(" = ") for line in lines)


def test_bench_prints_the_figures(monkeypatch, tmp_path, capsys):
    print("bench on an ideal sweep")
    code, figures = run_bench(monkeypatch, tmp_path, capsys, table=sweep_table())
    assert code == 0
    assert int(figures["codes"]) == 256
    assert float(figures["turns"]) == pytest.approx(1.0, abs=1e-3)
    assert float(figures["step_ps"]) == pytest.approx(STEP, abs=0.01)
    assert float(figures["spacing_error_ps"]) == pytest.approx(0.0, abs=0.01)
    assert float(figures["delay_0_ps"]) == pytest.approx(40.0, abs=0.01)
    assert "cpu_s" in figures


def test_bench_builds_the_sweep_netlist(monkeypatch, tmp_path, capsys):
    print("bench outside signoff collects only the sweep's leaves")
    bench = load_bench()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(bench.spice, "header", lambda corner, overrides=None: "* tt\n")
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: "")
    monkeypatch.setattr(bench.spice, "read_table", lambda path: sweep_table())
    assert bench.main(["--out", str(tmp_path / "run")]) == 0
    text = (tmp_path / "run" / "cells.spice").read_text().lower()
    for leaf in sweep.LEAVES:
        assert f".subckt {leaf} " in text, leaf
    assert ".subckt ctle " not in text and ".subckt rx_term " not in text

    monkeypatch.setattr(sweep, "LEAVES", sweep.LEAVES + ["nothing"])
    with pytest.raises(spice.SpiceError):
        bench.main(["--out", str(tmp_path / "run")])


def test_bench_fails_without_figures(monkeypatch, tmp_path, capsys):
    print("bench with a stopped clock and with a failed run")
    code, figures = run_bench(monkeypatch, tmp_path, capsys, table=sweep_table(stopped=100))
    assert code != 0
    assert figures["codes"] == "255"
    assert "turns" not in figures and "step_ps" not in figures

    code, figures = run_bench(monkeypatch, tmp_path, capsys, error="timestep too small")
    assert code != 0
    assert "codes" not in figures and "inl_deg" not in figures
