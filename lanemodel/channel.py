"""Model parameters on a channel of your own."""

import argparse
import math
import re
import shutil
import sys
import tempfile
from pathlib import Path

import numpy as np

from imphase import lane, parameters as runs, prbs, spice
from lanemodel.params import UI, ParameterError, Parameters

CORNERS = Path(__file__).resolve().parent / "corners"

# pulse response at the pads
SAMPLE_S = 0.5e-12
SAMPLE_TOLERANCE = 1e-3
SETTLED = 0.02
PEAK_RANGE_V = (1e-3, 0.5)

# channel deck
SUBCKT = "channel"
PORTS = 4

# The fit window starts 110 ps before the peak at the pads, on a 5 ps grid,
# where the parameter runs start it on the project's channel (pads peak at
# 259.5 ps, window from 150 ps). Delays beyond a nanosecond are taken out in whole
# nanoseconds, 16 UI or 8 reference periods, which moves no bit against the
# reference.
WINDOW_LEAD_S = 110e-12
WINDOW_GRID_S = 5e-12
DELAY_STEP_S = 1e-9
DELAY_KEPT_S = 1e-9

# pads run: one bit from rest through the channel into the termination at
# tt, run again for twice as long while the response has not settled
PADS_STOPS_S = (1.5e-9, 3e-9, 6e-9)
PADS_WIRE_F = 8e-15
PADS_LOAD_F = 150e-15 + PADS_WIRE_F
PADS_CORNER = "tt"
PADS_MAX_STEP_S = 1e-12

# pads drive of a pulse response, a 50 Ohm channel end sampled every 2 ps
DRIVE_OHM = 50.0
DRIVE_STEP_S = 2e-12


class ChannelError(ParameterError):
    pass


# inputs
def corner_file(name):
    """Parameter file of a named corner in lanemodel/corners."""
    known = [corner for corner in spice.corners() if (CORNERS / f"{corner}.json").is_file()]
    if name not in known:
        raise ChannelError(f"unknown corner '{name}'; the corners are {', '.join(known)}")
    return CORNERS / f"{name}.json"


def _text(path, what):
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no {what} file at {path}")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise ChannelError(f"{what} file {path} is not text") from None


def read_pulse_response(path):
    """Times and pads voltages of a pulse response file, checked.

    Two numbers a line, time in seconds and padp - padn in volts, every
    SAMPLE_S. Blank lines and lines starting with # or * are skipped.
    """
    text = _text(path, "pulse response")
    times, volts = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped[0] in "#*":
            continue
        fields = stripped.replace(",", " ").split()
        if len(fields) != 2:
            raise ChannelError(f"{path} line {number} holds {len(fields)} fields, not time and voltage: {stripped!r}")
        try:
            time, volt = float(fields[0]), float(fields[1])
        except ValueError:
            raise ChannelError(f"{path} line {number} is not two numbers: {stripped!r}") from None
        if not (math.isfinite(time) and math.isfinite(volt)):
            raise ChannelError(f"{path} line {number} holds a value that is not finite: {stripped!r}")
        times.append(time)
        volts.append(volt)
    if len(times) < 2:
        raise ChannelError(f"{path} holds no pulse response")
    t, v = np.array(times), np.array(volts)

    # sample time and uniform sampling
    steps = np.diff(t)
    step = float(np.median(steps))
    if abs(step - SAMPLE_S) > SAMPLE_TOLERANCE * SAMPLE_S:
        raise ChannelError(f"{path} is sampled every {step * 1e12:.4g} ps, not every {SAMPLE_S * 1e12:g} ps")
    uneven = np.flatnonzero(np.abs(steps - SAMPLE_S) > SAMPLE_TOLERANCE * SAMPLE_S)
    if uneven.size:
        index = int(uneven[0])
        raise ChannelError(f"{path} is not uniformly sampled: {steps[index] * 1e12:.4g} ps from "
                           f"{t[index] * 1e12:.4g} ps to {t[index + 1] * 1e12:.4g} ps")
    check_pulse(t, v, str(path))
    return t, v


def check_pulse(t, v, where):
    """Refuse a pads pulse that is too small or large, inverted, or not whole in its record."""
    peak = float(np.max(np.abs(v)))
    if not PEAK_RANGE_V[0] < peak <= PEAK_RANGE_V[1]:
        raise ChannelError(f"{where} peaks at {peak * 1e3:.4g} mV, outside "
                           f"{PEAK_RANGE_V[0] * 1e3:g} to {PEAK_RANGE_V[1] * 1e3:g} mV")
    if v[np.argmax(np.abs(v))] < 0:
        raise ChannelError(f"{where} has a negative main cursor; padp and padn are swapped")
    per_ui = int(round(UI / SAMPLE_S))
    if t.size < 4 * per_ui:
        raise ChannelError(f"{where} spans {(t[-1] - t[0]) * 1e12:.4g} ps, less than four UI")
    if abs(v[0]) > SETTLED * peak:
        raise ChannelError(f"{where} starts at {v[0] * 1e3:.4g} mV, after the response has begun")
    if np.max(np.abs(v[-per_ui:])) > SETTLED * peak:
        raise ChannelError(f"{where} ends before the response settles: its last UI holds more than "
                           f"{SETTLED * 100:g} % of the peak")


def read_deck(path):
    """Channel deck, checked for a subcircuit 'channel' with four ports."""
    text = _text(path, "channel deck")
    # join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, starts = [], []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == SUBCKT:
            found.append(fields[2:])
            starts.append(index)
    if not found:
        raise ChannelError(f"{path} holds no subcircuit '{SUBCKT}'")
    if len(found) > 1:
        raise ChannelError(f"{path} holds {len(found)} subcircuits '{SUBCKT}'")
    ports = []
    for field in found[0]:
        if "=" in field or field.lower() == "params:":
            break
        ports.append(field)
    if len(ports) != PORTS:
        raise ChannelError(f"subcircuit '{SUBCKT}' in {path} has {len(ports)} ports ({' '.join(ports)}), "
                           f"not the four inp inn outp outn")
    if not any(re.match(r"\s*\.ends\b", line, re.IGNORECASE) for line in lines[starts[0] + 1:]):
        raise ChannelError(f"{path} does not end subcircuit '{SUBCKT}' with .ends")
    return Path(path).resolve()


# pads pulse of a deck
def pads_deck(channel, stop):
    """Passive deck of one bit from rest through the channel into the termination."""
    ramp = prbs.RISE * prbs.RAMP_PER_RISE
    half = 0.45 / 2
    start = runs.TX_START
    corners = [(0, 0), (start - ramp / 2, 0), (start + ramp / 2, 1), (start + UI - ramp / 2, 1),
               (start + UI + ramp / 2, 0)]
    true = " ".join(f"{time * 1e12:.3f}p {level * half:g}" for time, level in corners)
    complement = " ".join(f"{time * 1e12:.3f}p {-level * half:g}" for time, level in corners)
    lines = [
        "* pads pulse of a channel, one bit from rest",
        f".include {channel}",
        f".include {runs.ROOT / 'spice' / 'rx_term.sp'}",
        "Vdd vdd 0 {vdd}",
        "",
        "* bench transmitter, one bit",
        f"Vtx_p tx_src_p 0 pwl({true})",
        f"Vtx_n tx_src_n 0 pwl({complement})",
        *runs.transmitter_pads(),
        "",
        "* channel and termination",
        f"Xchan txp txn padp padn {SUBCKT}",
        "Xterm padp padn inp inn vcm_in vdd 0 rx_term",
        runs.wire("inp", PADS_WIRE_F * 1e15),
        runs.wire("inn", PADS_WIRE_F * 1e15),
        "",
        ".control",
        f"tran {SAMPLE_S * 1e12:g}p {(start + stop) * 1e12:g}p 0 {PADS_MAX_STEP_S * 1e12:g}p",
        "linearize v(padp) v(padn)",
        "wrdata pads.txt v(padp) v(padn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pads_pulse(channel, header_text, work):
    """Times from the bit's start and padp - padn of one bit through a channel deck."""
    folder = Path(work) / "pads"
    for stop in PADS_STOPS_S:
        spice.run([_written(folder / "pads.sp", pads_deck(channel, stop))], folder, header_text=header_text)
        path = folder / "pads.txt"
        if not path.is_file():
            raise spice.SpiceError("the pads run wrote no pads.txt")
        table = np.loadtxt(path, ndmin=2)
        if table.shape[0] < 2 or table.shape[1] != 4 or not np.all(np.isfinite(table)):
            raise spice.SpiceError(f"the pads run wrote {table.shape} values, not rows of four")
        t = np.round((table[:, 0] - runs.TX_START) / SAMPLE_S) * SAMPLE_S
        v = table[:, 1] - table[:, 3]
        last = v[t > t[-1] - UI]
        if np.max(np.abs(last)) <= SETTLED * np.max(np.abs(v)):
            break
    return t, v


def write_pulse_response(path, t, v, title):
    lines = [f"# {line}" for line in title] + ["# time_s pads_v"]
    lines += [f"{time:.6e} {volt:.7e}" for time, volt in zip(t, v)]
    Path(path).write_text("\n".join(lines) + "\n")


def _written(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def _log_line(work):
    """The first line that voids a run in any ngspice log under work, for a message."""
    for log in sorted(Path(work).rglob("ngspice.log")):
        try:
            spice.check_log(log.read_text(errors="replace"))
        except spice.SpiceError as error:
            return f" ({log.parent.name}: {error})"
    return ""


# transistor runs
def window_start(t, v):
    """Start of the fit window, 110 ps before the pads peak, on a 5 ps grid."""
    peak = float(t[np.argmax(v)])
    return round((peak - WINDOW_LEAD_S) / WINDOW_GRID_S) * WINDOW_GRID_S


def rows_for(t0):
    """Rows of the pulse run so that it ends 36 UI after the window start."""
    return runs.PULSE_ROWS + max(0, math.ceil((t0 - runs.PULSE_T0) / UI - 1e-9))


def pads_wave(t_pulse, v_pulse, bits, times):
    """Pads voltage of the bits sent from rest, from the pads pulse of one bit."""
    result = np.zeros_like(times)
    symbols = runs.symbols(bits, len(bits))
    for n, symbol in enumerate(symbols):
        result += symbol * np.interp(times - runs.TX_START - n * UI, t_pulse, v_pulse, left=0.0, right=0.0)
    return result


def driven_deck(deck, t_pulse, v_pulse, bits, stop):
    """A pulse run's deck with the transmitter and channel replaced by a 50 Ohm source at the pads.

    A channel that ends in 50 Ohm drives the pads from an open-circuit
    voltage e = v (Z0 + Z) / Z, where v is the pads voltage into the
    termination Z alone, 50 Ohm with the pad and wire capacitance C. Then
    e = 2 v + Z0 C dv/dt, and the CTLE's own input loads the pads as it would.
    """
    times = np.arange(0.0, stop + DRIVE_STEP_S, DRIVE_STEP_S)
    wave = pads_wave(t_pulse, v_pulse, bits, times)
    source = 2 * wave + DRIVE_OHM * PADS_LOAD_F * np.gradient(wave, times)
    drive = [
        "* pads driven from 50 Ohm with the pads pulse of every bit sent",
        "Vpad_p pad_src_p vcm_in " + prbs.pwl_text(list(zip(times, source / 2))),
        "Vpad_n pad_src_n vcm_in " + prbs.pwl_text(list(zip(times, -source / 2))),
        f"Rpad_p pad_src_p padp {DRIVE_OHM:g}",
        f"Rpad_n pad_src_n padn {DRIVE_OHM:g}",
    ]
    pattern = re.compile(r"^\* transmitter and channel\n.*?^Xchan txp txn padp padn channel\n",
                         re.MULTILINE | re.DOTALL)
    if len(pattern.findall(deck)) != 1:
        raise RuntimeError("the pulse run's deck has no single transmitter and channel block")
    deck = pattern.sub(lambda match: "\n".join(drive) + "\n", deck)
    include = f".include {runs.PARTS / 'channel.sp'}\n"
    if deck.count(include) != 1:
        raise RuntimeError("the pulse run's deck does not include the channel once")
    return deck.replace(include, "")


def on_channel(deck, channel):
    include = f".include {runs.PARTS / 'channel.sp'}\n"
    if deck.count(include) != 1:
        raise RuntimeError("the run's deck does not include the channel once")
    return deck.replace(include, f".include {channel}\n")


def transistor_runs(corner, work, t0, channel=None, pads=None, slicers=True, names=("pulse", "pulse_cal")):
    """Pulse runs of the corner with the user's channel in place of the project's.

    channel is a checked deck, run as the parameter runs run the project's
    channel. pads is (t, v) of a pads pulse, and drives the pads in place of
    the transmitter and channel. Returns the pulse dicts, their fit errors,
    the noise (deck only) and the CPU seconds.
    """
    work = Path(work)
    header = _written(work / "header.spice", spice.header(corner))
    netlist = _written(work / "cells.spice", lane.netlist_text())
    rows = rows_for(t0)
    stop = runs.pulse_stop(rows)
    todo, bits = [], {}
    for name in names:
        cal = name == "pulse_cal"
        deck, bits[name] = runs.pulse_deck(netlist, f"{name}.txt", cal=cal, slicers=slicers and not cal, rows=rows)
        deck = on_channel(deck, channel) if channel else driven_deck(deck, *pads, bits[name], stop)
        todo.append(runs.Run(name, deck, f"{name}.txt"))
    if channel:
        todo.append(runs.Run("noise", on_channel(runs.noise_deck(netlist), channel)))
    done = runs.run_all(todo, work, header, jobs=1)

    result = {"cpu_s": sum(run.cpu_s for run in done.values())}
    for name in names:
        table = done[name].table
        result[name], result[f"{name}_fit"] = runs.fit_pulse(table["time"], table["v(dp)"] - table["v(dn)"],
                                                             bits[name], runs.TX_START, t0=t0)
    if channel:
        result["noise_rms_v"] = runs.read_noise(done["noise"].log)
    return result


def on_users_channel(params, pulse_file=None, deck_file=None, slicers=True):
    """The corner's parameters with pulse and pulse_cal (and, from a deck, the noise) on the user's channel.

    Returns the parameters, a summary of the runs, and the pads pulse (t, v).
    The runs go to a temporary folder that is removed, so that a failed run
    leaves nothing behind.
    """
    if (pulse_file is None) == (deck_file is None):
        raise ChannelError("give the channel as exactly one of a pulse response and a deck")
    work = Path(tempfile.mkdtemp(prefix="lanemodel-channel-"))
    try:
        if deck_file is not None:
            channel = read_deck(deck_file)
            t, v = pads_pulse(channel, spice.header(PADS_CORNER), work)
            check_pulse(t, v, f"the pads pulse of {deck_file}")
            source = f"channel deck {deck_file}"
        else:
            channel = None
            t, v = read_pulse_response(pulse_file)
            source = f"pads pulse response {pulse_file}"
        t0 = window_start(t, v)
        if t0 < -UI:
            raise ChannelError(f"{source} peaks {t[np.argmax(v)] * 1e12:.4g} ps after the bit starts, "
                               f"too early for a channel")
        measured = transistor_runs(params.corner, work, t0, channel=channel, pads=None if channel else (t, v),
                                   slicers=slicers)
    except ChannelError:
        raise
    except (spice.SpiceError, ValueError) as error:
        raise ChannelError(f"{str(error).split('; see ')[0]}{_log_line(work)}") from None
    finally:
        shutil.rmtree(work, ignore_errors=True)

    # take whole nanoseconds of delay out
    shift = DELAY_STEP_S * max(0, math.ceil((t0 - DELAY_KEPT_S) / DELAY_STEP_S - 1e-9))
    table = params.to_dict()
    for name in ("pulse", "pulse_cal"):
        table[name] = dict(measured[name], t0_s=measured[name]["t0_s"] - shift)
    if "noise_rms_v" in measured:
        table["noise_rms_v"] = measured["noise_rms_v"]
    noise = "from the noise run on the deck" if channel else "of the corner's own set, on the project's channel"
    table["source"] = (f"{params.source}; pulse and pulse_cal from the pulse runs at {params.corner} on {source}"
                       + (f", {shift * 1e9:g} ns of delay taken out" if shift else "") + f"; noise {noise}")
    summary = {
        "source": source, "corner": params.corner, "window_s": t0, "delay_out_s": shift,
        "pads_peak_v": float(np.max(v)), "pads_peak_s": float(t[np.argmax(v)]),
        "pulse_fit": measured["pulse_fit"], "pulse_cal_fit": measured["pulse_cal_fit"],
        "noise_rms_v": table["noise_rms_v"], "cpu_s": measured["cpu_s"],
    }
    return Parameters.from_dict(table), summary, (t, v)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pads pulse of a channel deck, one bit from rest")
    parser.add_argument("deck", help="ngspice deck with subcircuit 'channel' (inp inn outp outn)")
    parser.add_argument("--out", required=True, help="pulse response file to write")
    args = parser.parse_args(argv)
    try:
        channel = read_deck(args.deck)
        header = spice.header(PADS_CORNER)
        work = Path(tempfile.mkdtemp(prefix="lanemodel-pads-"))
        try:
            t, v = pads_pulse(channel, header, work)
        except spice.SpiceError as error:
            raise ChannelError(f"{str(error).split('; see ')[0]}{_log_line(work)}") from None
        finally:
            shutil.rmtree(work, ignore_errors=True)
        check_pulse(t, v, f"the pads pulse of {args.deck}")
    except (ChannelError, spice.SpiceError) as error:
        print(f"lanemodel.channel: {error}", file=sys.stderr)
        return 2
    title = [f"generated by python3 -m lanemodel.channel {args.deck} --out {args.out}",
             f"padp - padn of one bit from rest through the channel into the lane's termination at {PADS_CORNER},",
             f"0.45 Vppd bench transmitter with 25 ps edges, time from the bit's start, every {SAMPLE_S * 1e12:g} ps"]
    write_pulse_response(args.out, t, v, title)
    print(f"pads peak {np.max(v) * 1e3:.2f} mV at {t[np.argmax(v)] * 1e12:.1f} ps; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
