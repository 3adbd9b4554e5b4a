"""Gain fit and trim-code choice."""

import math

import numpy as np

from .waves import MeasurementError, paired

TARGET = 50.0
CODES = 32
BASE_UNITS = 235

# Trim timing, shared by the trim bench and the model
PERIOD = 10e-6
SETTLE_PERIODS = 10
AVERAGE_PERIODS = 20
MID_CODE = 16
LEVELS = (4e-3, -4e-3)
FIRST_STEP = 20e-6

STEPS = [FIRST_STEP + index * (SETTLE_PERIODS + AVERAGE_PERIODS) * PERIOD for index in range(len(LEVELS))]
WINDOW_ENDS = [step + (SETTLE_PERIODS + AVERAGE_PERIODS) * PERIOD for step in STEPS]
STOP = WINDOW_ENDS[-1]


def fit_gain(inputs, outputs):
    """Least-squares slope of `outputs` against `inputs` (two or more levels)."""
    inputs, outputs = paired(inputs, outputs, ("input levels", "output levels"))
    spread = inputs - inputs.mean()
    if not np.any(spread):
        raise MeasurementError("the input levels are all equal")
    return float(np.dot(spread, outputs - outputs.mean()) / np.dot(spread, spread))


def choose_code(gain, code, target=TARGET):
    """The code whose predicted gain is nearest `target`, given `gain` measured at `code`.

    The gain is taken as proportional to BASE_UNITS + code. Where two codes are
    equally near, the lower one is chosen. The result is clamped to 0..31.
    """
    if int(code) != code or not 0 <= code < CODES:
        raise MeasurementError(f"code {code} is not one of 0..{CODES - 1}")
    if not (math.isfinite(gain) and gain > 0 and target > 0):
        raise MeasurementError(f"gain {gain} and target {target} must be positive")
    ideal = target * (BASE_UNITS + code) / gain - BASE_UNITS
    nearest = math.ceil(ideal - 0.5)
    return int(min(max(nearest, 0), CODES - 1))


def gain_error_pct(gain, target=TARGET):
    """|gain / target - 1| in percent."""
    if not math.isfinite(gain):
        raise MeasurementError(f"gain {gain} is not finite")
    return abs(gain / target - 1) * 100
