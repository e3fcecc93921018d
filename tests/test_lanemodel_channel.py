"""The lane model on a channel of your own: refused inputs and known answers."""

from pathlib import Path

import numpy as np
import pytest

from imphase import spice
from lanemodel import __main__ as command, channel, scenarios
from lanemodel.params import load

CASES = Path(__file__).parent / "cases"
PADS = CASES / "channel_pads_tt.txt"
IDEAL = CASES / "channel_ideal.sp"
TT = channel.CORNERS / "tt.json"


def lines_of(path):
    return path.read_text().splitlines()


def data_rows(lines):
    return [k for k, line in enumerate(lines) if line and line[0] not in "#*"]


def refused(tmp_path, capsys, arguments, message):
    """The command fails with the message and leaves no run folder."""
    run = tmp_path / "run"
    try:
        code = command.main(arguments + ["--run", str(run), "--plots", str(run / "plots")])
    except SystemExit as stop:
        code = stop.code
    error = capsys.readouterr().err
    print(f"refused: {error.strip().splitlines()[-1]}")
    assert code == 2
    assert message in error
    assert not run.exists()


def written(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# refused inputs
def test_missing_files_are_refused(tmp_path, capsys):
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", str(tmp_path / "none.txt")], "no pulse response file")
    refused(tmp_path, capsys, ["--corner", "tt", "--deck", str(tmp_path / "none.sp")], "no channel deck file")


def test_wrong_sample_time_is_refused(tmp_path, capsys):
    lines = lines_of(PADS)
    rows = data_rows(lines)
    coarse = [lines[k] for k in range(len(lines)) if k not in rows or (k - rows[0]) % 2 == 0]
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", written(tmp_path, "coarse.txt", coarse)],
            "sampled every 1 ps, not every 0.5 ps")


def test_uneven_sampling_is_refused(tmp_path, capsys):
    lines = lines_of(PADS)
    gap = data_rows(lines)[600]
    uneven = lines[:gap] + lines[gap + 1:]
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", written(tmp_path, "uneven.txt", uneven)],
            "not uniformly sampled")


@pytest.mark.parametrize("line, message", [
    ("2.6e-10 0.15x", "is not two numbers"),
    ("2.6e-10", "holds 1 fields"),
    ("2.6e-10 0.15 0.02", "holds 3 fields"),
    ("2.6e-10 nan", "not finite"),
    ("time voltage", "is not two numbers"),
])
def test_garbled_lines_are_refused(tmp_path, capsys, line, message):
    lines = lines_of(PADS)
    garbled = list(lines)
    garbled[data_rows(lines)[400]] = line
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", written(tmp_path, "garbled.txt", garbled)], message)


def test_swapped_or_cut_pulses_are_refused(tmp_path, capsys):
    lines = lines_of(PADS)
    rows = data_rows(lines)
    swapped = [line if k not in rows else f"{line.split()[0]} {-float(line.split()[1]):.7e}"
               for k, line in enumerate(lines)]
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", written(tmp_path, "swapped.txt", swapped)],
            "padp and padn are swapped")
    cut = lines[:rows[700]]
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", written(tmp_path, "cut.txt", cut)],
            "ends before the response settles")
    empty = [line for k, line in enumerate(lines) if k not in rows]
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", written(tmp_path, "empty.txt", empty)],
            "holds no pulse response")


def test_decks_without_the_channel_subcircuit_are_refused(tmp_path, capsys):
    text = IDEAL.read_text()
    renamed = written(tmp_path, "renamed.sp", [text.replace("channel", "route")])
    refused(tmp_path, capsys, ["--corner", "tt", "--deck", renamed], "holds no subcircuit 'channel'")
    three = written(tmp_path, "three.sp", [text.replace("inp inn outp outn", "inp outp outn")])
    refused(tmp_path, capsys, ["--corner", "tt", "--deck", three], "has 3 ports")
    unended = written(tmp_path, "unended.sp", [text.replace(".ends channel", "")])
    refused(tmp_path, capsys, ["--corner", "tt", "--deck", unended], "does not end subcircuit")


@pytest.mark.parametrize("code", ["256", "-1", "0x100", "twelve"])
def test_phase_codes_out_of_range_are_refused(tmp_path, capsys, code):
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", str(PADS), "--code", code], "--code")


def test_unknown_corner_is_refused(tmp_path, capsys):
    refused(tmp_path, capsys, ["--corner", "sf", "--pulse", str(PADS)], "unknown corner 'sf'")
    refused(tmp_path, capsys, ["--corner", "slicer_residual", "--pulse", str(PADS)], "unknown corner")


def test_one_channel_and_one_parameter_source(tmp_path, capsys):
    refused(tmp_path, capsys, ["--corner", "tt", "--pulse", str(PADS), "--deck", str(IDEAL)], "one of --pulse")
    refused(tmp_path, capsys, [str(TT), "--corner", "tt", "--pulse", str(PADS)], "exactly one of")


# known answers
def test_window_and_run_follow_the_channel_delay():
    print("a pulse 1.3 ns later moves the fit window by 1.3 ns and the run's end with it")
    t, v = channel.read_pulse_response(PADS)
    assert channel.window_start(t, v) == pytest.approx(150e-12)
    assert channel.rows_for(150e-12) == 36
    later = channel.window_start(t + 1.3e-9, v)
    assert later == pytest.approx(1.45e-9)
    rows = channel.rows_for(later)
    assert 50e-12 + later + 36 * 62.5e-12 <= 50e-12 + 150e-12 + rows * 62.5e-12 < 50e-12 + later + 37 * 62.5e-12


def test_ideal_channel_gives_the_matched_pads_pulse(tmp_path):
    print("ideal 200 ps lines: half the 0.45 V source into the termination, delayed by the line and two pad poles")
    t, v = channel.pads_pulse(channel.read_deck(IDEAL), spice.header("tt"), tmp_path)
    area = v.sum() * channel.SAMPLE_S
    assert area == pytest.approx(0.225 * 62.5e-12, rel=2e-3)
    assert v.max() == pytest.approx(0.225, rel=5e-3)

    # 50 % crossing: 200 ps of line plus 25 Ohm with 150 fF and 25 Ohm with 158 fF
    rise = np.flatnonzero(v >= v.max() / 2)[0]
    crossing = np.interp(v.max() / 2, v[rise - 1:rise + 1], t[rise - 1:rise + 1])
    print(f"area {area * 1e12:.4f} ps V, peak {v.max() * 1e3:.2f} mV, 50 % at {crossing * 1e12:.2f} ps")
    assert crossing == pytest.approx(207.7e-12, abs=0.5e-12)


def test_project_channel_as_a_pulse_response_gives_the_corner_pulse(tmp_path):
    # The corner's pulse run loads the CTLE with four clocked slicers, and so does
    # this one (about 31 CPU s): their capacitive load alone moved the model's
    # margin by 3.1 mV.
    print("project channel as a pads pulse, CTLE on transistors at tt, against lanemodel/corners/tt.json")
    corner = load(TT)
    t, v = channel.read_pulse_response(PADS)
    t0 = channel.window_start(t, v)
    assert t0 == pytest.approx(corner.pulse.t0_s)
    measured = channel.transistor_runs("tt", tmp_path, t0, pads=(t, v), names=("pulse",))
    h = np.asarray(measured["pulse"]["h_v"])
    difference = h - corner.pulse.h_v
    print(f"largest difference {np.abs(difference).max() * 1e3:.2f} mV, rms {np.sqrt(np.mean(difference ** 2)) * 1e3:.2f} mV")
    assert np.abs(difference).max() < 5e-3
    assert np.sqrt(np.mean(difference ** 2)) < 0.8e-3

    # the model's margin at the corner's lane code
    table = corner.to_dict()
    table["pulse"] = measured["pulse"]
    trims = {name: 0 for name in ("d0", "d1", "e0", "e1")}
    own = scenarios.margin(corner, 22, trims, 288)["margin_v"]
    given = scenarios.margin(table, 22, trims, 288)["margin_v"]
    print(f"model margin at code 22: {given * 1e3:.1f} mV on the pulse response, {own * 1e3:.1f} mV on the corner")
    assert given == pytest.approx(own, abs=3e-3)
