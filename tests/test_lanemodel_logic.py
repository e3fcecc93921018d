"""The RTL through Verilator: build, harness and events."""

import os
import time

import numpy as np
import pytest

from lanemodel import logic
from lanemodel.clock import decode_pins
from lanemodel.logic import EVENT, Logic, LogicError


@pytest.fixture(scope="session")
def library():
    print("building (or reusing) the Verilator library of rtl/")
    return logic.build()


@pytest.fixture
def unit(library):
    device = Logic(library)
    device.set("rst_n", 1)
    device.set("rst_n", 0)
    for _ in range(4):
        device.tick()
    device.set("rst_n", 1)
    for _ in range(4):
        device.tick()
    yield device
    device.close()


def test_reset_state(unit):
    print("after reset: powered down, parked, dividers held, legal codes")
    assert unit.outputs(["pd", "park", "div_rst", "cal", "locked", "idle"]) == {
        "pd": 1, "park": 1, "div_rst": 1, "cal": 0, "locked": 0, "idle": 0}
    decode_pins(unit.get("sgn_i_d"), unit.get("sgn_q_d"), unit.get("th_d"), unit.get("dl_d"))
    decode_pins(unit.get("sgn_i_e"), unit.get("sgn_q_e"), unit.get("th_e"), unit.get("dl_e"))


def test_register_write_and_read(unit):
    print("bias wait register: write 25, read back 25 and then 10 again")
    assert unit.read(0x01) == 10
    unit.write(0x01, 25)
    assert unit.read(0x01) == 25
    unit.write(0x01, 10)
    assert unit.read(0x01) == 10


def test_control_run_stops_at_a_change(unit):
    unit.set("lane_en", 1)
    edges = unit.control(1000, stop=True)
    print(f"pd fell after {edges} clk_ctl edges")
    assert 1 <= edges < 20
    assert unit.get("pd") == 0 and unit.get("park") == 1
    assert unit.control(4, stop=False) == 8


def test_events_give_words_on_rclk(unit):
    unit.set("lane_en", 1)
    unit.control(40, stop=False)
    kinds, values = [], []
    for _ in range(8):
        kinds += [EVENT["d_rise"], EVENT["dq_set"], EVENT["d_fall"], EVENT["e_rise"],
                  EVENT["eq_set"], EVENT["e_fall"]]
        values += [0, 0xA5, 0, 0, 0x5A, 0]
    kinds = np.array(kinds, dtype=np.int32)
    values = np.array(values, dtype=np.uint32)
    # go on after every stop at a changed output
    start, seen, stops = 0, [], 0
    while start < kinds.size:
        stop, words, indices = unit.events(kinds[start:].copy(), values[start:].copy())
        seen += [start + index for index in indices]
        stops += stop < kinds.size - start
        start += stop + 1
    print(f"{len(seen)} words from 8 ck2g_d periods, {stops} stops at changed outputs")
    assert len(seen) == 4
    assert all(kinds[index] == EVENT["d_rise"] for index in seen)
    assert unit.get("th_e") != unit.get("th_d")


def test_unknown_event_raises(unit):
    with pytest.raises(LogicError):
        unit.events(np.array([99], dtype=np.int32), np.array([0], dtype=np.uint32))
    with pytest.raises(LogicError):
        unit.events(np.array([0], dtype=np.int64), np.array([0], dtype=np.uint32))


def test_missing_verilator_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(LogicError, match="verilator"):
        logic.build(folder=tmp_path)


def test_broken_source_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module rx_logic (input logic a\nendmodule\n")
    with pytest.raises(LogicError, match="failed"):
        logic.build([source], folder=tmp_path)
    with pytest.raises(LogicError):
        logic.build([tmp_path / "none.sv"], folder=tmp_path)


def test_library_is_rebuilt_when_a_source_is_newer(tmp_path):
    library = tmp_path / "lib.so"
    source = tmp_path / "a.sv"
    source.write_text("")
    library.write_text("")
    old = time.time() - 100
    os.utime(source, (old, old))
    assert not logic._stale(library, [source])
    os.utime(source, None)
    assert logic._stale(library, [source])
    assert logic._stale(tmp_path / "none.so", [source])
