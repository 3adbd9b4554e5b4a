"""Transient records from ngspice wrdata files, and averages over chopper periods."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record or a measurement that cannot give a trustworthy number."""


def read_wrdata(path, names, *, end=None, min_points=2, complex_values=False):
    """Read a wrdata file written for the vectors `names`, in that order.

    Returns (scale, {name: values}). Each vector takes two columns (scale, value),
    or three (scale, real, imaginary) with complex_values. `end` is the last
    scale value that the caller needs, so a record stopping short of it fails.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    width = 3 if complex_values else 2
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != width * len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {width * len(names)} for {len(names)} vectors")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(row)
    table = np.array(rows).reshape(len(rows), len(names), width)

    scale = table[:, 0, 0]
    if np.any(table[:, :, 0] != scale[:, None]):
        raise MeasurementError(f"{path}: the vectors do not share one scale")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError(f"{path}: the scale runs backwards at line {int(np.argmax(np.diff(scale) < 0)) + 2}")
    if len(scale) < min_points:
        raise MeasurementError(f"{path}: {len(scale)} points, at least {min_points} needed")
    if end is not None and scale[-1] < end - 1e-9 * abs(end):
        raise MeasurementError(f"{path}: the record stops at {scale[-1]:.6g}, before {end:.6g}")

    if complex_values:
        values = table[:, :, 1] + 1j * table[:, :, 2]
    else:
        values = table[:, :, 1]
    return scale, {name: values[:, index] for index, name in enumerate(names)}


def paired(first, second, names, kind=float):
    """Two 1-D arrays of equal length, two points or more, every value finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=kind)
    if first.ndim != 1 or first.shape != second.shape or len(first) < 2:
        raise MeasurementError(f"{names[0]} and {names[1]} must be 1-D arrays of equal length, two points or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"non-finite {names[0]} or {names[1]}")
    return first, second


def _checked(time, value):
    time, value = paired(time, value, ("time", "value"))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, value


def _integral(time, value, at):
    """Trapezoidal integral of the piecewise-linear signal from time[0] to each point of `at`."""
    steps = np.diff(time)
    area = np.concatenate(([0.0], np.cumsum(steps * (value[1:] + value[:-1]) / 2)))
    at = np.asarray(at, dtype=float)
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    into = at - time[index]
    slope = np.divide(value[index + 1] - value[index], steps[index], out=np.zeros_like(into), where=steps[index] > 0)
    return area[index] + into * (value[index] + slope * into / 2)


def period_mean(time, value, period, count, *, end=None, start=None):
    """Mean of `value` over exactly `count` periods ending at `end` or starting at `start`."""
    time, value = _checked(time, value)
    if (end is None) == (start is None):
        raise MeasurementError("give exactly one of end and start")
    if not (period > 0 and int(count) == count and count >= 1):
        raise MeasurementError(f"period {period} and count {count}: need a positive period and a whole count")
    span = period * count
    low, high = (end - span, end) if start is None else (start, start + span)
    slack = 1e-9 * span
    if low < time[0] - slack or high > time[-1] + slack:
        raise MeasurementError(f"window {low:.6g}..{high:.6g} lies outside the record {time[0]:.6g}..{time[-1]:.6g}")
    low, high = max(low, time[0]), min(high, time[-1])
    first, last = _integral(time, value, [low, high])
    return float((last - first) / span)


def settle_time(time, value, target, tolerance, period, *, common=None, common_target=None, common_tolerance=None):
    """First time after which the one-period mean of `value` stays within `tolerance` of `target`.

    The tolerance is relative to |target|. With `common`, the one-period mean of
    that signal must also stay within `common_tolerance` (absolute) of
    `common_target`. A time is the end of its averaging period, and the record
    must hold one more period after it.
    """
    time, value = _checked(time, value)
    if not (target != 0 and tolerance > 0 and period > 0):
        raise MeasurementError("need a non-zero target, a positive tolerance and a positive period")
    ends = time[time >= time[0] + period]
    if len(ends) < 2:
        raise MeasurementError(f"the record is shorter than two periods of {period:.6g}")

    def means(signal):
        return (_integral(time, signal, ends) - _integral(time, signal, ends - period)) / period

    inside = np.abs(means(value) - target) <= tolerance * abs(target)
    if common is not None:
        if common_target is None or common_tolerance is None:
            raise MeasurementError("a common-mode check needs its target and tolerance")
        _, common = _checked(time, common)
        inside &= np.abs(means(common) - common_target) <= common_tolerance

    outside = np.flatnonzero(~inside)
    if len(outside) and outside[-1] == len(ends) - 1:
        raise MeasurementError(f"not settled by the end of the record at {time[-1]:.6g}")
    settled = float(ends[outside[-1] + 1]) if len(outside) else float(ends[0])
    if time[-1] < settled + period * (1 - 1e-9):
        raise MeasurementError(f"settled at {settled:.6g} but the record ends within one period of it")
    return settled
