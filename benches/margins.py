#!/usr/bin/env python3
"""Crossover and phase margin of the three loops that the loop bench probes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from magpie import MeasurementError, phase_margin, read_wrdata

LOOPS = {"t_s": "signal", "t_a": "cmfb1", "t_b": "cmfb2"}


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop.txt"
    freq, loops = read_wrdata(record, list(LOOPS), end=100e6, complex_values=True)
    for vector, name in LOOPS.items():
        crossover, margin = phase_margin(freq, loops[vector])
        print(f"fc_{name}_khz = {crossover / 1e3:.6g}")
        print(f"pm_{name}_deg = {margin:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"margins: {error}")
