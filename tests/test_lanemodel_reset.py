"""The reset of the Verilator library reaches every flip-flop without a clock."""

from lanemodel import logic
from lanemodel.clock import decode_pins
from lanemodel.logic import Logic


def codes(unit):
    return [decode_pins(*(unit.get(f"{pin}_{path}") for pin in ("sgn_i", "sgn_q", "th", "dl")))
            for path in ("d", "e")]


def test_reset_acts_with_no_clock_edge():
    unit = Logic(logic.build())
    unit.set("rst_n", 0)
    state = {name: unit.get(name) for name in ("pd", "park", "div_rst", "cal", "locked", "rclk", "word")}
    print(f"after rst_n fell, no clock: {state}, codes {codes(unit)}")
    assert state == {"pd": 1, "park": 1, "div_rst": 1, "cal": 0, "locked": 0, "rclk": 0, "word": 0}
    assert codes(unit) == [0, 64]
    unit.close()
