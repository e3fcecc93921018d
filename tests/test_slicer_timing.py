import pytest

from imphase import slicer_timing, spice


def test_parse_reads_the_pin_delay():
    log = "last = 1.200000e+01\nsample_delay_src_ps = 2.0e-01\nsample_delay_pin_ps = 1.9e+00\n"
    assert slicer_timing.parse(log) == pytest.approx(1.9e-12)
    negative = log.replace("1.9e+00", "-8.0e-01")
    assert slicer_timing.parse(negative) == pytest.approx(-0.8e-12)


@pytest.mark.parametrize("last", ["-1", "0", "78", "80"])
def test_parse_refuses_a_flip_outside_the_sweep(last):
    log = f"last = {last}\nsample_delay_pin_ps = 1.9\n"
    with pytest.raises(spice.SpiceError):
        slicer_timing.parse(log)


def test_parse_refuses_a_missing_figure():
    with pytest.raises(spice.SpiceError):
        slicer_timing.parse("last = 12\n")
    with pytest.raises(spice.SpiceError):
        slicer_timing.parse("")


def test_deck_takes_the_given_netlist(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("* title\n.include ../../spice/slicer.sp\nV1 a 0 1\n.end\n")
    netlist = tmp_path / "cells.spice"
    text = slicer_timing.deck_text(netlist, source)
    assert f".include {netlist.resolve()}" in text
    assert "spice/slicer.sp" not in text
    source.write_text("* title\nV1 a 0 1\n.end\n")
    with pytest.raises(spice.SpiceError):
        slicer_timing.deck_text(netlist, source)


def test_deck_holds_the_generated_step_sweep():
    line = slicer_timing.step_pwl()
    assert line in slicer_timing.DECK.read_text()
    # each period's step lands 0.5 ps later than the one before
    assert "280.00p" not in line.split()[3] and "277.50p -1 282.50p 1" in line
    assert "403.00p -1 408.00p 1" in line
