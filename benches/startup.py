#!/usr/bin/env python3
"""Settling time of the start-up record, against the gain that the same record shows."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from magpie.waves import MeasurementError, period_mean, read_wrdata, settle_time

PERIOD = 10e-6
FLIP = 1300e-6
END = 1600e-6
STEP = 20e-3


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    time, wave = read_wrdata(record, ["voutp", "voutn", "vgp", "vgn"], end=END)
    out = wave["voutp"] - wave["voutn"]
    common = (wave["voutp"] + wave["voutn"]) / 2
    ground = wave["vgp"] - wave["vgn"]

    # reference gain from the +10 mV and -10 mV plateaus
    positive = period_mean(time, out, PERIOD, 20, end=FLIP)
    negative = period_mean(time, out, PERIOD, 20, end=END)
    gain = (positive - negative) / STEP
    common_final = period_mean(time, common, PERIOD, 20, end=FLIP)
    ground_mv = 1000 * period_mean(time, ground, PERIOD, 20, end=FLIP)
    print(f"gain_ref = {gain:.6g}")
    print(f"vg_dc_mv = {abs(ground_mv):.6g}")

    # A record that never settles, or that settles with charge left on the
    # virtual grounds, reports its own length so that the row fails.
    keep = time <= FLIP
    try:
        settled = settle_time(time[keep], out[keep], STEP / 2 * gain, 0.01, PERIOD,
                              common=common[keep], common_target=common_final, common_tolerance=0.02)
    except MeasurementError as error:
        print(f"note: {error}")
        settled = FLIP
    if abs(ground_mv) > 0.5:
        print(f"note: {abs(ground_mv):.3g} mV left between the virtual grounds")
        settled = FLIP
    print(f"settle_us = {settled * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"startup: {error}")
