import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)

FREQ = np.arange(1, 4001) * 10e6


def trapezoid(times, delay, ramp, width, amplitude=1.0):
    """Unit trapezoid in time, ramp 0-100 % and width between the 50 % points."""
    rise = np.clip((times - delay) / ramp, 0, 1)
    fall = np.clip((times - delay - width) / ramp, 0, 1)
    return amplitude * (rise - fall)


def test_loss_of_known_attenuation():
    s21 = np.full(FREQ.size, 10 ** (-6.15 / 20), dtype=complex)
    assert channel.loss_db(FREQ, s21, 8e9) == pytest.approx(6.15, abs=1e-9)
    # a factor of 2 in voltage is 6.02 dB, not 3.01
    assert channel.loss_db(FREQ, 0.5 * np.exp(-1j * FREQ * 1e-10), 8e9) == pytest.approx(6.0206, abs=1e-4)


def test_loss_interpolates_between_points():
    freq = np.array([7e9, 9e9])
    s21 = np.array([10 ** (-5 / 20), 10 ** (-7 / 20)])
    assert channel.loss_db(freq, s21, 8e9) == pytest.approx(6.0)
    assert channel.loss_db(freq, s21[::-1], 8.5e9) == pytest.approx(5.5)


def test_loss_outside_sweep_raises():
    with pytest.raises(channel.ChannelError):
        channel.loss_db(FREQ, np.ones(FREQ.size), 50e9)


def test_trapezoid_spectrum_matches_its_samples():
    step = 0.1e-12
    times = np.arange(0, 400e-12, step)
    wave = trapezoid(times, 20e-12, 25e-12, 62.5e-12)
    freq = np.array([0.0, 3e9, 11e9, 27e9])
    numeric = step * np.exp(-2j * np.pi * np.outer(freq, times)) @ wave
    analytic = channel.trapezoid_spectrum(freq, 20e-12, 25e-12, 62.5e-12)
    assert analytic[0] == pytest.approx(62.5e-12)
    assert np.allclose(analytic, numeric, atol=1e-3 * 62.5e-12)


def test_pulse_of_known_attenuation_and_delay():
    delay, ramp, width = 20e-12, 25e-12, 62.5e-12
    transfer = 0.5 * np.exp(-2j * np.pi * FREQ * 150e-12)
    spectrum = channel.trapezoid_spectrum(FREQ, delay, ramp, width)
    times = np.linspace(0, 1e-9, 2001)
    pulse = channel.pulse_from_transfer(FREQ, transfer, spectrum, times)
    expected = trapezoid(times, delay + 150e-12, ramp, width, 0.5)
    # the sweep stops at 40 GHz, which rounds the corners by about 5 % of the peak
    assert np.max(np.abs(pulse - expected)) < 0.03
    # a delay of the wrong sign lands the pulse before it was sent
    centre = np.sum(times * pulse) / np.sum(pulse)
    assert centre == pytest.approx(150e-12 + delay + ramp / 2 + width / 2, abs=1e-12)
    assert np.sum(pulse) * (times[1] - times[0]) == pytest.approx(0.5 * width, rel=0.01)


def test_pulse_needs_a_uniform_grid():
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_transfer(np.array([1e7, 2e7, 4e7]), np.ones(3), np.ones(3), np.zeros(2))


def test_pulse_error_is_peak_normalised():
    reference = np.array([0.0, 2.0, 0.5, 0.0])
    measured = np.array([0.0, 1.9, 0.7, 0.0])
    assert channel.pulse_error_pct(reference, measured) == pytest.approx(10.0)
    assert channel.pulse_error_pct(measured, reference) == pytest.approx(100 * 0.2 / 1.9)
    assert channel.pulse_error_pct(reference, -reference) == pytest.approx(200.0)


def test_pulse_error_rejects_bad_input():
    with pytest.raises(channel.ChannelError):
        channel.pulse_error_pct(np.zeros(4), np.zeros(4))
    with pytest.raises(channel.ChannelError):
        channel.pulse_error_pct(np.ones(4), np.ones(3))


def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.ChannelError):
        channel.read_ac(tmp_path / "channel_ac.txt")
    with pytest.raises(channel.ChannelError):
        channel.read_tran(tmp_path / "channel_tran.txt")


@pytest.mark.parametrize("text", [
    "",
    "1e7 0.5 0.0\n2e7 0.5 0.0\n",
    "1e7 0.5 0.0 1e7 1 0\n2e7 nan 0.0 2e7 1 0\n",
    "freq re im\nabc def ghi\n",
    "1e7 0.5 0.0 1e7 1 0\n",
])
def test_garbled_ac_output_raises(tmp_path, text):
    path = tmp_path / "channel_ac.txt"
    path.write_text(text)
    with pytest.raises(channel.ChannelError):
        channel.read_ac(path)


def test_ac_output_reads_transfer(tmp_path):
    path = tmp_path / "channel_ac.txt"
    path.write_text("1e7 0.25 -0.25 1e7 0.5 0\n2e7 0.1 0 2e7 1 0\n")
    freq, transfer = channel.read_ac(path)
    assert list(freq) == [1e7, 2e7]
    assert transfer[0] == pytest.approx(0.5 - 0.5j)


@pytest.mark.skipif(shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"),
                    reason="needs ngspice and the kit")
def test_bench_meets_its_limits(tmp_path):
    print("running benches/channel.py")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "channel.py")], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert 6.0 <= float(figures["loss_db"]) <= 6.3
    assert float(figures["pulse_error_pct"]) < 5
