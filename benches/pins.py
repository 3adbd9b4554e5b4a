#!/usr/bin/env python3
"""Gain, output common mode, swing, square wave and edge spikes of the pins record."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from magpie.waves import MeasurementError, period_mean, read_wrdata

PERIOD = 10e-6
HALF = PERIOD / 2
QUARTER = HALF / 4
# as benches/pins.sp
CLOCK_START = 60e-6
MEASURE = 600e-6
STEP = 150e-6
END = 900e-6
LEVEL = 4e-3
# ten periods at each level, after 50 us of settling
WINDOWS = ((MEASURE + 50e-6, MEASURE + STEP), (MEASURE + STEP + 50e-6, END))
# the window must have closed this long before the first level
MARGIN = 100e-6
SETTLE_BAND = 1e-3


def half_periods(start, end):
    """(edge, phase) of each half period from start to end, phase 'a' with CLK high."""
    count = int(round((end - start) / HALF))
    first = int(round((start - CLOCK_START) / HALF))
    if not np.isclose(CLOCK_START + first * HALF, start):
        raise MeasurementError(f"{start:.6g} s is not a clock edge")
    return [(CLOCK_START + (first + index) * HALF, "a" if (first + index) % 2 == 0 else "b") for index in range(count)]


def window_close(time, pup, vdd):
    """The last time the power-up tee opened, in s."""
    closed = pup > vdd / 2
    if closed[-1]:
        raise MeasurementError("the power-up tee is still closed at the end of the record")
    falls = np.flatnonzero(closed[:-1] & ~closed[1:])
    if not len(falls):
        raise MeasurementError("the power-up tee never closed")
    return float(time[falls[-1] + 1])


def edge_figures(time, wave, outputs):
    """(square wave, largest spike of either output, settling of a sample pair), V, V and s.

    A pair is one sample in phase A and one in the next phase B at the same delay after their
    edges. Its mean cancels the square wave, which settles alike in both phases, so what is
    left is the spikes and the signal.
    """
    squares, spike, settle = [], 0.0, 0.0
    delay = np.linspace(0.0, HALF, 5001)
    for start, end in WINDOWS:
        tails = {}
        halves = half_periods(start, end)
        for edge, phase in halves:
            tail = period_mean(time, outputs, QUARTER, 1, end=edge + HALF)
            tails.setdefault(phase, []).append(tail)
            inside = (time >= edge) & (time <= edge + HALF)
            for name in ("voutp", "voutn"):
                level = period_mean(time, wave[name], QUARTER, 1, end=edge + HALF)
                spike = max(spike, float(np.max(np.abs(wave[name][inside] - level))))
        for (edge, phase), (next_edge, _) in zip(halves[:-1], halves[1:]):
            if phase != "a":
                continue
            pair = (np.interp(edge + delay, time, outputs) + np.interp(next_edge + delay, time, outputs)) / 2
            outside = np.flatnonzero(np.abs(pair - pair[-len(delay) // 4:].mean()) > SETTLE_BAND)
            if len(outside):
                settle = max(settle, float(delay[outside[-1]]))
        squares.append(np.mean(tails["a"]) - np.mean(tails["b"]))
    return float(np.mean(squares)), spike, settle


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "pins.txt"
    time, wave = read_wrdata(record, ["voutp", "voutn", "vdd", "phase", "pup"], end=END)
    outputs = wave["voutp"] - wave["voutn"]
    common = (wave["voutp"] + wave["voutn"]) / 2

    closed = window_close(time, wave["pup"], wave["vdd"])
    if closed > MEASURE - MARGIN:
        raise MeasurementError(f"the window closed at {closed * 1e6:.1f} us, less than {MARGIN * 1e6:.0f} us before +4 mV")

    levels = [period_mean(time, outputs, PERIOD, 10, start=start) for start, _ in WINDOWS]
    gain = (levels[0] - levels[1]) / (2 * LEVEL)

    common_error = 0.0
    for start, _ in WINDOWS:
        offset = period_mean(time, common, PERIOD, 10, start=start) - period_mean(time, wave["vdd"], PERIOD, 10, start=start) / 2
        common_error = max(common_error, abs(offset))

    keep = (time >= MEASURE) & (time <= END)
    lowest = min(wave["voutp"][keep].min(), wave["voutn"][keep].min())
    headroom = np.min(wave["vdd"][keep] - np.maximum(wave["voutp"][keep], wave["voutn"][keep]))

    square, spike, settle = edge_figures(time, wave, outputs)
    print(f"window_us = {closed * 1e6:.6g}")
    print(f"gain = {gain:.6g}")
    print(f"vout_cm_err_mv = {common_error * 1e3:.6g}")
    print(f"swing_margin_mv = {min(lowest, headroom) * 1e3:.6g}")
    print(f"square_wave_mv = {abs(square) * 1e3:.6g}")
    print(f"spike_mv = {spike * 1e3:.6g}")
    print(f"pair_settle_ns = {settle * 1e9:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"pins: {error}")
