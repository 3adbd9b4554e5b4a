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
FLOOR_FREQUENCY = 100e3

# the device under test in benches/held.spi
TOP = "magpie_ccia"
PREFIX = "xdut"


def low_frequency_noise(noise, netlist):
    """(total, 1/f part, corner frequency) in 0.1..10 Hz, V rms and Hz, from the .noise plot and the netlist.

    Chopping moves the 1/f noise of the input pair and the folding sources up to the chopping
    frequency, so the band sees the white floor read at 100 kHz. Only the devices after CH2
    keep their 1/f noise in the band, referred to the input through the held noise gain.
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
        power = model.flicker_power(freq, [noise[name] for name in vectors], output / referred, band=BAND)

    # S(f) = K/f carries K ln(high/low) over the band
    corner = power / math.log(BAND[1] / BAND[0]) / floor ** 2
    total = math.sqrt(floor ** 2 * (BAND[1] - BAND[0]) + power)
    figures = (total, math.sqrt(power), corner)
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
    total, flicker, corner = low_frequency_noise(model.read_raw(folder / "noise.raw"), netlist)
    print(f"noise_lf_nv = {total * 1e9:.5g}")
    print(f"flicker_lf_nv = {flicker * 1e9:.5g}")
    print(f"lf_corner_hz = {corner:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, OSError) as error:
        sys.exit(f"noise_lf: {error}")
