"""Measurements for the magpie-bridge testbenches."""

from .gain import choose_code, fit_gain, gain_error_pct
from .loop import bandwidth, phase_margin
from .waves import MeasurementError, period_mean, read_wrdata, settle_time

__all__ = [
    "MeasurementError",
    "bandwidth",
    "choose_code",
    "fit_gain",
    "gain_error_pct",
    "period_mean",
    "phase_margin",
    "read_wrdata",
    "settle_time",
]
