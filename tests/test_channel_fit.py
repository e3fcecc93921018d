import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("channel_fit", ROOT / "benches" / "parts" / "channel_fit.py")
channel_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel_fit)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def netlist_values():
    """Element values of channel.sp, with the k of the half arms taken out."""
    text = (ROOT / "benches" / "parts" / "channel.sp").read_text()
    values = {}
    for match in re.finditer(r"^([RLC]\w+)\s+\S+\s+\S+\s+\{?(?:k\*)?([0-9.]+)([fpnumk]?)\}?\s*$",
                             text, re.MULTILINE):
        values[match.group(1)] = float(match.group(2)) * SUFFIX[match.group(3)]
    return values


def test_script_values_are_the_netlist():
    print("channel_fit values against channel.sp")
    fitted, scale = channel_fit.ladder_values()
    held = netlist_values()
    assert scale == pytest.approx(0.995, abs=0.001)
    assert len(fitted) == 29
    for name, value in fitted.items():
        assert held[name] == pytest.approx(value, rel=1e-9), name


def test_fitted_ladder_loss():
    print("ladder loss at 8 GHz from the rounded values")
    values, _ = channel_fit.ladder_values()
    skin = [values[f"Rs{k}"] * channel_fit.SECTIONS for k in range(1, 8)]
    dielectric = [channel_fit.SECTIONS / values[f"Rd{k}"] for k in range(1, 7)]
    r_dc = values["Rdc"] * channel_fit.SECTIONS
    s21 = channel_fit.s21([8e9], r_dc, skin, dielectric)[0]
    assert -20 * channel_fit.np.log10(abs(s21)) == pytest.approx(6.15, abs=0.02)


def test_spice_value_format():
    print("SPICE value format")
    assert channel_fit.spice_value(95.7e3) == "95.7k"
    assert channel_fit.spice_value(9.0e3) == "9.00k"
    assert channel_fit.spice_value(8.32e-12) == "8.32p"
    assert channel_fit.spice_value(11.0) == "11.0"
    assert channel_fit.spice_value(0.0863) == "86.3m"
