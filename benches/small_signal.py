#!/usr/bin/env python3
"""Figures of the held-phase AC benches: loop margins (loop) and closed-loop bandwidth (ac)."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from magpie import MeasurementError, bandwidth, phase_margin, read_wrdata

LOOPS = {"t_s": "signal", "t_a": "cmfb1", "t_b": "cmfb2"}


def loop(folder):
    freq, loops = read_wrdata(folder / "loop.txt", list(LOOPS), end=100e6, complex_values=True)
    for vector, name in LOOPS.items():
        crossover, margin = phase_margin(freq, loops[vector])
        print(f"fc_{name}_khz = {crossover / 1e3:.6g}")
        print(f"pm_{name}_deg = {margin:.6g}")


def ac(folder):
    freq, waves = read_wrdata(folder / "ac.txt", ["vd"], end=10e6, complex_values=True)
    print(f"gain_ac = {abs(waves['vd'][0]):.6g}")
    print(f"bw_khz = {bandwidth(freq, waves['vd']) / 1e3:.6g}")


BENCHES = {"loop": loop, "ac": ac}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: small_signal.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]](Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasurementError as error:
        sys.exit(f"small_signal {sys.argv[1]}: {error}")
