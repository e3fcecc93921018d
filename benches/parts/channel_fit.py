#!/usr/bin/env python3
"""Channel ladder fit: the values of benches/parts/channel.sp."""

import os
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import brentq, nnls  # noqa: E402

Z0 = 50.0
F_LOSS = 8e9
SECTIONS = 20
DELAY = 50e-12
LOSS_DB = 6.15

# loss split at 8 GHz, dB
DC_DB = 0.15
SKIN_DB = 3.40
DIELECTRIC_DB = 2.60

# 40 fF a section rather than 50 fF centres the line on 50 Ohm in band
C_SCALE = 0.8

SKIN_CORNERS = 0.05e9 * 4.0 ** np.arange(7)
DIELECTRIC_CORNERS = 0.1e9 * 4.0 ** np.arange(6)
BAND = (0.1e9, 40e9)
NEPER_DB = 20 / np.log(10)


def highpass(freq, corner):
    x = (freq / corner) ** 2
    return x / (1 + x)


def fit_branches():
    """Whole-ladder skin resistances and dielectric conductances at their corners."""
    freq = np.logspace(7, np.log10(60e9), 400)
    band = (freq > BAND[0]) & (freq < BAND[1])

    # skin resistance rising as sqrt(f), relative weighting
    skin_target = 2 * Z0 * SKIN_DB / NEPER_DB * np.sqrt(freq / F_LOSS)
    basis = np.stack([highpass(freq, corner) for corner in SKIN_CORNERS], axis=1)
    weight = 1 / skin_target[band]
    resistances, _ = nnls(basis[band] * weight[:, None], skin_target[band] * weight)

    # dielectric conductance rising as f, relative weighting
    conductance_target = 2 * DIELECTRIC_DB / NEPER_DB / Z0 * freq / F_LOSS
    basis = np.stack([highpass(freq, corner) for corner in DIELECTRIC_CORNERS], axis=1)
    conductances, _ = nnls(basis[band] / conductance_target[band, None], np.ones(band.sum()))
    return resistances, conductances


def s21(freq, r_dc, resistances, conductances):
    """S21 of one line of symmetric T sections between 50 Ohm terminations."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    inductance = Z0 * DELAY / SECTIONS
    capacitance = C_SCALE * DELAY / Z0 / SECTIONS

    # series arm: dc resistance, skin R-L pairs, outer inductance
    skin = sum(r * s * (r / (2 * np.pi * fc)) / (r + s * r / (2 * np.pi * fc))
               for r, fc in zip(resistances, SKIN_CORNERS))
    series = (r_dc + skin) / SECTIONS + s * inductance

    # shunt arm: capacitance and dielectric R-C branches
    shunt = s * capacitance
    for g, fc in zip(conductances, DIELECTRIC_CORNERS):
        branch = g / (2 * np.pi * fc)
        shunt = shunt + s * branch / (1 + s * branch / g) / SECTIONS

    # chain the sections, half arms at both ends
    one, zero = np.ones_like(s), np.zeros_like(s)
    matrix = np.array([[one, series / 2], [zero, one]])
    for index in range(SECTIONS):
        last = index == SECTIONS - 1
        arms = (np.array([[one, zero], [shunt, one]]),
                np.array([[one, series / 2 if last else series], [zero, one]]))
        for arm in arms:
            matrix = np.einsum("ijf,jkf->ikf", matrix, arm)
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def three_digits(value):
    return float(f"{value:.3g}")


def ladder_values():
    """Per-section values as channel.sp holds them, keyed by element name."""
    r_dc = 2 * Z0 * DC_DB / NEPER_DB
    resistances, conductances = fit_branches()

    # scale the fitted losses to put the loss at 8 GHz on target
    def loss(scale):
        value = s21([F_LOSS], r_dc, resistances * scale, conductances * scale)[0]
        return -20 * np.log10(abs(value)) - LOSS_DB
    scale = brentq(loss, 0.8, 1.2)

    values = {
        "Rdc": three_digits(r_dc / SECTIONS),
        "Lext": three_digits(Z0 * DELAY / SECTIONS),
        "Cext": three_digits(C_SCALE * DELAY / Z0 / SECTIONS),
    }
    for index, (r, fc) in enumerate(zip(resistances * scale / SECTIONS, SKIN_CORNERS), 1):
        values[f"Rs{index}"] = three_digits(r)
        values[f"Ls{index}"] = three_digits(r / (2 * np.pi * fc))
    for index, (g, fc) in enumerate(zip(conductances * scale / SECTIONS, DIELECTRIC_CORNERS), 1):
        values[f"Rd{index}"] = three_digits(1 / g)
        values[f"Cd{index}"] = three_digits(g / (2 * np.pi * fc))
    return values, scale


def spice_value(value):
    """Three significant digits with a SPICE scale suffix, as 95.7k or 8.32p."""
    for suffix, unit in (("k", 1e3), ("", 1.0), ("m", 1e-3), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= unit * 0.9995:
            mantissa = value / unit
            break
    else:
        raise ValueError(f"no suffix for {value}")
    decimals = max(0, 2 - int(np.floor(np.log10(abs(mantissa)))))
    return f"{mantissa:.{decimals}f}{suffix}"


def main():
    values, scale = ladder_values()
    print(f"losses scaled by {scale:.4f} for {LOSS_DB} dB at 8 GHz", flush=True)
    for name, value in values.items():
        print(f"{name} = {spice_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
