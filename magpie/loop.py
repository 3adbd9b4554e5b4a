"""Crossover, phase margin and bandwidth from AC sweeps."""

import numpy as np

from .waves import MeasurementError, paired


def _sweep(freq, response):
    freq, response = paired(freq, response, ("frequency", "response"), complex)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    return freq, response


def _falls_through(freq, magnitude, level):
    """(index, fraction along log f) of the first fall of `magnitude` through `level`."""
    below = magnitude < level
    if below[0]:
        raise MeasurementError(f"already below {level:.6g} at the lowest frequency {freq[0]:.6g} Hz")
    if not np.any(below):
        raise MeasurementError(f"never falls below {level:.6g} up to {freq[-1]:.6g} Hz")
    index = int(np.argmax(below)) - 1
    decibels = 20 * np.log10(np.maximum(magnitude[index:index + 2], 1e-300) / level)
    return index, decibels[0] / (decibels[0] - decibels[1])


def _at(freq, index, fraction):
    low, high = np.log10(freq[index:index + 2])
    return float(10 ** (low + fraction * (high - low)))


def phase_margin(freq, loop):
    """(unity-gain crossover in Hz, phase margin in degrees) of the return ratio `loop`.

    `loop` is taken so that the closed loop is 1 / (1 + loop), so its phase is
    near 0 degrees at low frequency. The first fall of |loop| through 1 is used.
    """
    freq, loop = _sweep(freq, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop phase is {phase[0]:.1f} deg at {freq[0]:.6g} Hz, so the loop is not negative feedback as given")
    index, fraction = _falls_through(freq, np.abs(loop), 1.0)
    crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    return _at(freq, index, fraction), float(180 + crossing)


def bandwidth(freq, response):
    """Frequency in Hz where |response| first falls 3 dB (to 1/sqrt(2)) below its lowest-frequency value."""
    freq, response = _sweep(freq, response)
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise MeasurementError("zero response at the lowest frequency")
    index, fraction = _falls_through(freq, magnitude, magnitude[0] / np.sqrt(2))
    return _at(freq, index, fraction)
