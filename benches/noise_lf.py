#!/usr/bin/env python3
"""Input-referred noise from 0.1 to 10 Hz of the noise bench, a .noise estimate."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

BAND = (0.1, 10.0)
FIT_BAND = (10.0, 1e3)
FLOOR_FREQUENCY = 100e3

# the device under test in benches/held.spi
TOP = "magpie_ccia"
PREFIX = "xdut"


def flicker_fit(freq, density, band=FIT_BAND):
    """(K, alpha) of density = K / f**alpha, fitted on log axes over `band` (density in V^2/Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 3 or not np.isclose(freq[inside][0], band[0]) or not np.isclose(freq[inside][-1], band[1]):
        raise model.BenchError(f"the noise sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise model.BenchError("a 1/f density after CH2 is not usable")
    slope, offset = np.polyfit(np.log(freq[inside]), np.log(density[inside]), 1)
    alpha = -slope
    if not 0 < alpha < 2:
        raise model.BenchError(f"the noise after CH2 falls as f^-{alpha:.3g}, which is no 1/f spectrum")
    return math.exp(offset), alpha


def band_power(k, alpha, band=BAND):
    """Power of K / f**alpha over `band`."""
    low, high = band
    if abs(1 - alpha) < 1e-9:
        return k * math.log(high / low)
    return k * (high ** (1 - alpha) - low ** (1 - alpha)) / (1 - alpha)


def low_frequency_noise(noise, netlist):
    """(total, 1/f part, corner frequency, slope) in 0.1..10 Hz, V rms, Hz and the 1/f exponent.

    Chopping moves the 1/f noise of the input pair and the folding sources up to the chopping
    frequency, so the band sees the white floor read at 100 kHz. Only the devices after CH2
    keep their 1/f noise in the band. Their held-phase spectrum is fitted over 10 Hz to 1 kHz
    and the fit is integrated over the band: below a few Hz the held bench loads the virtual
    grounds with the pseudo-resistors and its own DC path, which takes the feedback factor
    down and inflates the referred noise at the hot corners, while the chopped amplifier
    sees those grounds only at 100 kHz.
    """
    try:
        freq, output, referred = noise["frequency"], noise["onoise_spectrum"], noise["inoise_spectrum"]
    except KeyError:
        raise model.BenchError("the raw file holds no noise spectrum") from None
    if len(freq) < 2:
        raise model.BenchError("the noise sweep has fewer than two points")
    if not (np.isclose(freq[0], BAND[0]) and np.isclose(freq[-1], FLOOR_FREQUENCY)):
        raise model.BenchError(f"the noise sweep runs from {freq[0]:g} to {freq[-1]:g} Hz, not {BAND[0]:g} to {FLOOR_FREQUENCY:g} Hz")
    floor = float(referred[-1])
    if not (math.isfinite(floor) and floor > 0):
        raise model.BenchError(f"the input-referred floor at {FLOOR_FREQUENCY:g} Hz is {floor}")

    devices = model.after_ch2(model.subcircuits(netlist), top=TOP, prefix=PREFIX)
    vectors = model.flicker_vectors(noise, devices)
    with np.errstate(divide="ignore", invalid="ignore"):
        density = sum(np.asarray(noise[name], dtype=float) ** 2 for name in vectors) / (output / referred) ** 2
    k, alpha = flicker_fit(freq, density)
    power = band_power(k, alpha)

    # where the fitted 1/f meets the floor
    corner = (k / floor ** 2) ** (1 / alpha)
    total = math.sqrt(floor ** 2 * (BAND[1] - BAND[0]) + power)
    figures = (total, math.sqrt(power), corner, alpha)
    if not all(math.isfinite(value) for value in figures):
        raise model.BenchError(f"a figure is not finite: {figures}")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise model.BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    netlist = "\n".join([(folder / "cells.spice").read_text(errors="replace"),
                         *((ROOT / source).read_text() for source in model.SOURCES)])
    total, flicker, corner, alpha = low_frequency_noise(model.read_raw(folder / "noise.raw"), netlist)
    print(f"noise_lf_nv = {total * 1e9:.5g}")
    print(f"flicker_lf_nv = {flicker * 1e9:.5g}")
    print(f"lf_corner_hz = {corner:.5g}")
    print(f"flicker_slope = {alpha:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, OSError) as error:
        sys.exit(f"noise_lf: {error}")
