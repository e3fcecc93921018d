#!/usr/bin/env python3
"""Channel loss and pulse response."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# keep numpy on one thread, as ngspice is
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from imphase import spice  # noqa: E402

CHANNEL = ROOT / "benches" / "parts" / "channel.sp"
PLOT = ROOT / "doc" / "img" / "channel_loss.png"

F_LOSS = 8e9
F_STEP = 10e6
F_POINTS = 4000
PULSE_DELAY = 20e-12
PULSE_RAMP = 25e-12
PULSE_WIDTH = 62.5e-12
PULSE_STOP = 2e-9
PULSE_LIMIT_PCT = 5.0

# The ac grid is f = k * 10 MHz for k = 1..4000, so it can be summed as an
# inverse Fourier series over a 100 ns window.
DECK = """\
* channel: one line between 50 Ohm terminations, ac and pulse
.include {channel}

Vsrc src 0 dc 0 ac 1 pulse(0 1 {delay} {ramp} {ramp} {flat} 10n)
Rsrc src inp 50
Xchannel inp inn outp outn channel
Rload outp 0 50

* other line terminated at both ends
Rsrc_n inn 0 50
Rload_n outn 0 50

.control
ac lin {points} {fstart} {fstop}
wrdata channel_ac.txt v(outp) v(src)
tran 0.5p {stop} 0 0.5p
wrdata channel_tran.txt v(outp)
.endc
.end
"""

# the same channel, differential, into the receiver's own termination
PADS_DECK = """\
* channel: both lines, differential, into rx_term
.include {channel}
.include {netlist}

Vsup vdd 0 {{vdd}}
Vsrc_p src_p 0 dc 0 ac 0.5
Vsrc_n src_n 0 dc 0 ac -0.5
Rsrc_p src_p inp 50
Rsrc_n src_n inn 50
Xchannel inp inn padp padn channel
Xterm padp padn rxp rxn vcm_in vdd 0 rx_term

.control
ac lin {points} {fstart} {fstop}
wrdata channel_pads.txt v(padp) v(padn)
.endc
.end
"""


class ChannelError(RuntimeError):
    pass


# These files carry no vector names and hold real and imaginary ac columns, so spice.read_table cannot read them.
def read_table(path, columns):
    """Numeric columns of a wrdata file; raise if it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no output file {path}")
    if not path.read_text().strip():
        raise ChannelError(f"empty output file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ChannelError(f"garbled output file {path}: {exc}") from exc
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ChannelError(f"{path} holds {table.shape} values, not rows of {columns}")
    if not np.all(np.isfinite(table)):
        raise ChannelError(f"{path} holds values that are not finite")
    return table


def read_ac(path):
    """Frequencies and transfer v(out)/v(src) from the ac wrdata file."""
    table = read_table(path, 6)
    freq = table[:, 0]
    out = table[:, 1] + 1j * table[:, 2]
    src = table[:, 4] + 1j * table[:, 5]
    if np.any(np.abs(src) == 0) or np.any(np.diff(freq) <= 0):
        raise ChannelError(f"{path} is not an ac sweep")
    return freq, out / src


def read_tran(path):
    table = read_table(path, 2)
    if np.any(np.diff(table[:, 0]) < 0):
        raise ChannelError(f"{path} is not a transient")
    return table[:, 0], table[:, 1]


def loss_db(freq, s21, at):
    """Insertion loss in dB at frequency at, interpolated linearly."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ChannelError(f"{at:g} Hz is outside the sweep")
    loss = -20 * np.log10(np.abs(s21))
    return float(np.interp(at, freq, loss))


def trapezoid_spectrum(freq, delay, ramp, width):
    """Fourier transform of a unit trapezoid that starts at delay.

    ramp is the 0-100 % time of each edge and width the time between the
    50 % points, so the trapezoid is a box of width convolved with a unit-area
    box of ramp.
    """
    freq = np.asarray(freq, dtype=float)
    centre = delay + ramp / 2 + width / 2
    return width * np.sinc(freq * width) * np.sinc(freq * ramp) * np.exp(-2j * np.pi * freq * centre)


def pulse_from_transfer(freq, transfer, spectrum, times):
    """Time response to a source of the given spectrum, by inverse Fourier series.

    freq must be the grid k * df for k = 1..n. The dc term is taken as the
    magnitude at the first point.
    """
    freq = np.asarray(freq, dtype=float)
    step = freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ChannelError("the ac grid must be k * df from k = 1")
    response = np.asarray(transfer) * np.asarray(spectrum)
    dc = abs(transfer[0]) * abs(spectrum[0])
    times = np.asarray(times, dtype=float)
    result = np.empty_like(times)
    for start in range(0, times.size, 256):
        chunk = times[start:start + 256]
        phase = np.exp(2j * np.pi * np.outer(chunk, freq))
        result[start:start + 256] = step * (dc + 2 * (phase @ response).real)
    return result


def pulse_error_pct(reference, measured):
    """Largest difference as a percentage of the reference's peak magnitude."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != measured.shape or reference.size == 0:
        raise ChannelError("pulses of different lengths")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ChannelError("reference pulse is zero")
    return float(100 * np.max(np.abs(measured - reference)) / peak)


def plot_loss(freq, s21, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    keep = freq <= 20e9
    loss = -20 * np.log10(np.abs(s21))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(freq[keep] / 1e9, loss[keep], color="tab:blue")
    at = loss_db(freq, s21, F_LOSS)
    axes.plot([F_LOSS / 1e9], [at], "o", color="tab:red")
    axes.annotate(f"{at:.2f} dB at 8 GHz", (F_LOSS / 1e9, at), xytext=(10, -15),
                  textcoords="offset points")
    axes.set_xlim(0, 20)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Channel, one line between 50 Ohm terminations")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(ROOT)}")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "channel")
    folder.mkdir(parents=True, exist_ok=True)

    # write and run the deck
    deck = folder / "channel_tb.sp"
    deck.write_text(DECK.format(
        channel=CHANNEL, delay=PULSE_DELAY, ramp=PULSE_RAMP, flat=PULSE_WIDTH - PULSE_RAMP,
        points=F_POINTS, fstart=F_STEP, fstop=F_STEP * F_POINTS, stop=PULSE_STOP,
    ))
    print(f"running ac and pulse in {folder}", flush=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.spice"
        header.write_text(spice.header("tt"))
    spice.run([deck], folder, header_file=header)

    # loss at 8 GHz
    freq, transfer = read_ac(folder / "channel_ac.txt")
    s21 = 2 * transfer
    loss = -20 * np.log10(np.abs(s21))
    if np.any(np.diff(loss) <= 0):
        worst = freq[1:][np.argmin(np.diff(loss))]
        raise ChannelError(f"loss is not monotonic near {worst / 1e9:.2f} GHz")
    for mark in (1e9, 4e9, 8e9, 16e9, 20e9, 40e9):
        print(f"loss at {mark / 1e9:g} GHz is {loss_db(freq, s21, mark):.3f} dB")

    # pulse against the ac sweep
    times, pulse = read_tran(folder / "channel_tran.txt")
    spectrum = trapezoid_spectrum(freq, PULSE_DELAY, PULSE_RAMP, PULSE_WIDTH)
    reference = pulse_from_transfer(freq, transfer, spectrum, times)
    error = pulse_error_pct(reference, pulse)
    peak = np.argmax(reference)
    print(f"pulse peak {reference[peak] * 1e3:.1f} mV at {times[peak] * 1e12:.1f} ps "
          f"from the ac sweep, {pulse[np.argmax(pulse)] * 1e3:.1f} mV at "
          f"{times[np.argmax(pulse)] * 1e12:.1f} ps in the transient")

    # differential loss into the pads
    netlist = os.environ.get("SIGNOFF_NETLIST") or ROOT / "spice" / "rx_term.sp"
    pads_deck = folder / "channel_pads_tb.sp"
    pads_deck.write_text(PADS_DECK.format(
        channel=CHANNEL, netlist=Path(netlist).resolve(),
        points=F_POINTS, fstart=F_STEP, fstop=F_STEP * F_POINTS,
    ))
    print("running the channel into rx_term", flush=True)
    spice.run([pads_deck], folder / "pads", header_file=Path(header).resolve())
    pads = read_table(folder / "pads" / "channel_pads.txt", 6)
    # a 1 V differential source sends a 0.5 V wave into 100 Ohm
    pads_s21 = 2 * ((pads[:, 1] - pads[:, 4]) + 1j * (pads[:, 2] - pads[:, 5]))
    pads_loss = loss_db(pads[:, 0], pads_s21, F_LOSS)

    if args.plot:
        plot_loss(freq, s21, PLOT)
        print(f"wrote {PLOT.relative_to(ROOT)}")

    print(f"loss_db = {loss_db(freq, s21, F_LOSS):.3f}")
    print(f"loss_pads_db = {pads_loss:.3f}")
    print(f"pulse_error_pct = {error:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if error > PULSE_LIMIT_PCT:
        print(f"pulse error {error:.2f} % is over {PULSE_LIMIT_PCT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChannelError, spice.SpiceError) as exc:
        print(f"channel: {exc}", file=sys.stderr)
        sys.exit(1)
