#!/usr/bin/env python3
"""Recovery of the in_use cases: a TRIM change and two input overloads."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from magpie.waves import MeasurementError, period_mean, read_wrdata

PERIOD = 10e-6
# as benches/in_use.sp
EVENT = 700e-6
EVENT_END = 800e-6
STOP = 1100e-6
CASES = {1: ("trim_16_15", EVENT), 2: ("trim_31_0", EVENT), 3: ("overload_50mv", EVENT_END), 4: ("overload_200mv", EVENT_END)}
TOLERANCE = 1e-3


def sliding_mean(time, value):
    """(end times, one-period mean ending at each), for ends one period into the record."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    ends = time[time >= time[0] + PERIOD]
    return ends, (np.interp(ends, time, area) - np.interp(ends - PERIOD, time, area)) / PERIOD


def recovery(time, value, start, target):
    """Time from start until the one-period mean stays within TOLERANCE of target, s."""
    keep = time >= start
    ends, means = sliding_mean(time[keep], value[keep])
    outside = np.flatnonzero(np.abs(means - target) > TOLERANCE * abs(target))
    if len(outside) and outside[-1] == len(ends) - 1:
        raise MeasurementError(f"not back within {TOLERANCE:.1%} by the end of the record")
    return float(ends[outside[-1] + 1] - start) if len(outside) else PERIOD


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for case, (name, start) in CASES.items():
        time, wave = read_wrdata(folder / f"in_use_{case}", ["voutp", "voutn", "vgp", "vgn", "vcmi", "pup", "vdd"], end=STOP)
        outputs = wave["voutp"] - wave["voutn"]
        before = period_mean(time, outputs, PERIOD, 5, end=EVENT)
        after = period_mean(time, outputs, PERIOD, 10, end=STOP)
        late = time >= EVENT
        ends, means = sliding_mean(time[late], outputs[late])
        excursion = np.max(np.abs(means - after))
        ground = np.max(np.abs((wave["vgp"] + wave["vgn"]) / 2 - wave["vcmi"])[late])
        closed = (wave["pup"] > wave["vdd"] / 2).astype(float)
        tee = np.trapezoid(closed[late], time[late])
        swing = min(np.min(np.minimum(wave["voutp"], wave["voutn"])[late]),
                    np.min((wave["vdd"] - np.maximum(wave["voutp"], wave["voutn"]))[late]))
        print(f"{name}_level_change_pct = {(after / before - 1) * 100:.5g}")
        print(f"{name}_recovery_us = {recovery(time, outputs, start, after) * 1e6:.4g}")
        print(f"{name}_excursion_mv = {excursion * 1e3:.4g}")
        print(f"{name}_ground_cm_mv = {ground * 1e3:.4g}")
        print(f"{name}_tee_closed_us = {tee * 1e6:.4g}")
        print(f"{name}_swing_margin_mv = {swing * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"in_use: {error}")
