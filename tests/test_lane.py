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
