#!/usr/bin/env python3
"""Closed-loop -3 dB bandwidth and in-band gain of the ac bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from magpie import MeasurementError, bandwidth, read_wrdata


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ac.txt"
    freq, waves = read_wrdata(record, ["vd"], end=10e6, complex_values=True)
    print(f"gain_ac = {abs(waves['vd'][0]):.6g}")
    print(f"bw_khz = {bandwidth(freq, waves['vd']) / 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"bandwidth: {error}")
