"""Bit-to-eye delay of the CTLE eye bench."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from imphase import eye, prbs

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "design" / "ctle_eye.py"
spec = importlib.util.spec_from_file_location("ctle_eye", SCRIPT)
ctle_eye = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctle_eye)


def received(delay, sign=1.0, bits=254):
    """Transmitted PRBS7 wave shifted by delay, on a 0.5 ps grid."""
    points = prbs.pwl_points(prbs.prbs7(bits), ctle_eye.LEAD, 0.1, -0.1)
    times, values = np.array(points).T
    t = np.arange(0.0, times[-1] + delay, 0.5e-12)
    return t, sign * np.interp(t - delay, times, values)


@pytest.mark.parametrize("delay", [87.5e-12, 254.8e-12])
def test_delay_recovered(delay):
    print(f"wave delayed by {delay * 1e12:.1f} ps")
    t, v = received(delay)
    result = eye.measure(t, v, settle=ctle_eye.SETTLE)

    # the lock point sits half a UI after the bit boundary
    expected = delay + eye.UI_PS * 1e-12 / 2
    assert ctle_eye.bit_to_eye(t, v, result.lock_phase) == pytest.approx(expected, abs=0.5e-12)


def test_inverted_data_raises():
    print("inverted wave decodes no lag")
    t, v = received(100e-12, sign=-1.0)
    result = eye.measure(t, v, settle=ctle_eye.SETTLE)
    with pytest.raises(ValueError):
        ctle_eye.bit_to_eye(t, v, result.lock_phase)
