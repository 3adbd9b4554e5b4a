import math
from pathlib import Path

import numpy as np
import pytest

from magpie import (MeasurementError, bandwidth, choose_code, fit_gain, gain_error_pct, period_mean, phase_margin,
                    read_wrdata, settle_time)

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-6
EDGE = 2e-9


def uneven_grid(stop, corners=(), points=4000, seed=7):
    """Random time points plus every corner of a piecewise-linear wave."""
    random = np.random.default_rng(seed).uniform(0, stop, points)
    return np.union1d(np.concatenate(([0.0, stop], random)), [corner for corner in corners if 0 <= corner <= stop])


def chopper_square(time, amplitude, delay=0.0):
    """Square wave of one chopper period with 2 ns edges, and its corners."""
    count = int(time[-1] / (PERIOD / 2)) + 3
    starts = delay + np.arange(-1, count) * PERIOD / 2
    levels = np.where(np.arange(-1, count) % 2 == 0, 1.0, -1.0)
    corners = np.ravel(np.column_stack((starts, starts + EDGE)))
    values = np.ravel(np.column_stack((-levels, levels)))
    return amplitude * np.interp(time, corners, values), corners


# wrdata reading

def test_read_two_vectors():
    time, waves = read_wrdata(CASES / "two_vectors.txt", ["a", "b"], end=5e-6)
    assert list(waves) == ["a", "b"]
    assert time.tolist() == [0, 1e-6, 2.5e-6, 3e-6, 5e-6]
    assert waves["a"][2] == 0.92
    assert waves["b"][-1] == 5e-3


def test_read_complex():
    freq, waves = read_wrdata(CASES / "ac.txt", ["out"], complex_values=True)
    assert freq[-1] == 1e6
    assert waves["out"][2] == pytest.approx(0.7169568 - 0.450477243j)


@pytest.mark.parametrize("name, names, message", [
    ("absent.txt", ["a", "b"], "no such file"),
    ("empty.txt", ["a", "b"], "empty"),
    ("truncated.txt", ["a", "b"], "3 fields, expected 4"),
    ("garbled.txt", ["a", "b"], "not a number"),
    ("nan.txt", ["a", "b"], "non-finite"),
    ("two_scales.txt", ["a", "b"], "one scale"),
    ("backwards.txt", ["a", "b"], "backwards"),
    ("two_vectors.txt", ["a", "b", "c"], "expected 6"),
    ("two_vectors.txt", ["a"], "expected 2"),
    ("ac.txt", ["out"], "3 fields, expected 2"),
])
def test_read_rejects(name, names, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, names)


def test_read_rejects_short_record():
    with pytest.raises(MeasurementError, match="stops at"):
        read_wrdata(CASES / "two_vectors.txt", ["a", "b"], end=5.1e-6)
    with pytest.raises(MeasurementError, match="at least 6"):
        read_wrdata(CASES / "two_vectors.txt", ["a", "b"], min_points=6)


# period averaging

def test_mean_is_trapezoidal_on_the_record_grid():
    time, waves = read_wrdata(CASES / "two_vectors.txt", ["a", "b"])
    assert period_mean(time, waves["a"], 5e-6, 1, end=5e-6) == pytest.approx(0.922, rel=1e-12)


def test_mean_over_whole_periods_removes_the_chopper_square():
    stop = 200e-6
    _, corners = chopper_square(np.array([0.0, stop]), 1.0, 3e-6)
    time = uneven_grid(stop, corners)
    value = 0.3 + chopper_square(time, 0.5, 3e-6)[0]
    assert period_mean(time, value, PERIOD, 4, end=103e-6) == pytest.approx(0.3, abs=1e-12)
    assert period_mean(time, value, PERIOD, 7, start=50e-6) == pytest.approx(0.3, abs=1e-12)
    high = period_mean(time, value, PERIOD / 2, 1, start=103e-6)
    low = period_mean(time, value, PERIOD / 2, 1, end=103e-6)
    assert high == pytest.approx(0.3 + 0.5 * (1 - EDGE / 5e-6), rel=1e-9)
    assert low == pytest.approx(0.3 - 0.5 * (1 - EDGE / 5e-6), rel=1e-9)


def test_mean_window_ends_or_starts_at_the_given_time():
    time = uneven_grid(100e-6)
    ramp = 1e3 * time
    assert period_mean(time, ramp, PERIOD, 2, end=50e-6) == pytest.approx(40e-3, rel=1e-12)
    assert period_mean(time, ramp, PERIOD, 2, start=50e-6) == pytest.approx(60e-3, rel=1e-12)


@pytest.mark.parametrize("where", [{"end": 5e-6}, {"start": 95e-6}, {"end": 101e-6}, {"start": -1e-6}, {}, {"end": 50e-6, "start": 30e-6}])
def test_mean_rejects_a_bad_window(where):
    time = uneven_grid(100e-6)
    with pytest.raises(MeasurementError):
        period_mean(time, np.ones_like(time), PERIOD, 1, **where)


def test_mean_rejects_a_fractional_count():
    time = uneven_grid(100e-6)
    with pytest.raises(MeasurementError):
        period_mean(time, np.ones_like(time), PERIOD, 1.5, end=50e-6)


# gain fit and code choice

def test_gain_is_the_slope_without_offset():
    assert fit_gain([4e-3, -4e-3], [0.21, -0.19]) == pytest.approx(50)
    assert fit_gain([-4e-3, 4e-3], [-0.19, 0.21]) == pytest.approx(50)
    assert fit_gain([4e-3, -4e-3], [-0.19, 0.21]) == pytest.approx(-50)
    assert fit_gain([-1, 0, 1], [-49.9, -0.2, 50.1]) == pytest.approx(50)


@pytest.mark.parametrize("inputs, outputs", [([4e-3], [0.2]), ([1e-3, 1e-3], [0.1, 0.2]), ([0, 1], [0, math.nan]), ([0, 1, 2], [0, 1])])
def test_gain_fit_rejects(inputs, outputs):
    with pytest.raises(MeasurementError):
        fit_gain(inputs, outputs)


def measured(ideal, code=16):
    """The gain at `code` for which `ideal` is the exact code giving 50."""
    return 50 * (235 + code) / (235 + ideal)


@pytest.mark.parametrize("ideal, chosen", [(17.3, 17), (17.7, 18), (16.0, 16), (3.2, 3), (2.8, 3), (29.6, 30)])
def test_code_is_the_nearest(ideal, chosen):
    assert choose_code(measured(ideal), 16) == chosen


def test_code_from_another_starting_code():
    assert choose_code(measured(20.2, code=0), 0) == 20
    assert choose_code(measured(4.6, code=31), 31) == 5


def test_code_tie_goes_to_the_lower_code():
    assert choose_code(251, 16, target=250.5) == 15
    assert choose_code(251, 16, target=251.5) == 16


def test_code_is_clamped():
    assert choose_code(40.0, 16) == 31
    assert choose_code(60.0, 16) == 0


@pytest.mark.parametrize("gain, code", [(50, 32), (50, -1), (50, 3.5), (0, 16), (-50, 16), (math.nan, 16)])
def test_code_choice_rejects(gain, code):
    with pytest.raises(MeasurementError):
        choose_code(gain, code)


def test_gain_error_is_symmetric():
    assert gain_error_pct(50.5) == pytest.approx(1.0)
    assert gain_error_pct(49.5) == pytest.approx(1.0)
    assert gain_error_pct(50.0) == 0


# settling

def approach(time, target, tau):
    return target * (1 - np.exp(-time / tau))


def settled_exponential(target, tau, tolerance):
    """Exact end of the first one-period mean of an exponential approach within tolerance."""
    return tau * math.log(tau / PERIOD * math.expm1(PERIOD / tau) / tolerance)


@pytest.mark.parametrize("target", [0.2, -0.2])
def test_settle_of_an_exponential_with_ripple(target):
    stop = 400e-6
    _, corners = chopper_square(np.array([0.0, stop]), 1.0, 1e-6)
    time = np.union1d(np.linspace(0, stop, 40001), corners[(corners >= 0) & (corners <= stop)])
    value = approach(time, target, 20e-6) + chopper_square(time, 0.05, 1e-6)[0]
    expected = settled_exponential(target, 20e-6, 1e-3)
    assert expected == pytest.approx(143.4e-6, rel=1e-3)
    assert settle_time(time, value, target, 1e-3, PERIOD) == pytest.approx(expected, abs=20e-9)


def test_settle_waits_for_the_last_excursion():
    time = np.linspace(0, 400e-6, 40001)
    value = np.interp(time, [0, 50e-6, 50.001e-6, 100e-6, 100.001e-6, 150e-6, 150.001e-6, 1],
                      [0, 0, 0.2, 0.2, 0.3, 0.3, 0.2, 0.2])
    assert settle_time(time, value, 0.2, 1e-3, PERIOD) == pytest.approx(159.98e-6, abs=20e-9)


def test_settle_includes_the_common_mode():
    time = np.linspace(0, 400e-6, 40001)
    value = approach(time, 0.2, 20e-6)
    common = 0.9 + 0.05 * np.exp(-time / 50e-6)
    alone = settle_time(time, value, 0.2, 1e-3, PERIOD)
    both = settle_time(time, value, 0.2, 1e-3, PERIOD, common=common, common_target=0.9, common_tolerance=1e-3)
    assert alone == pytest.approx(143.4e-6, rel=1e-3)
    assert both == pytest.approx(50e-6 * math.log(0.05 * 5 * math.expm1(0.2) / 1e-3), abs=20e-9)


def test_settle_from_the_start():
    time = np.linspace(0, 100e-6, 1001)
    assert settle_time(time, np.full_like(time, 0.2), 0.2, 1e-3, PERIOD) == pytest.approx(PERIOD)


@pytest.mark.parametrize("stop, message", [(100e-6, "not settled"), (150e-6, "within one period")])
def test_settle_rejects_a_short_record(stop, message):
    time = np.linspace(0, stop, int(stop / 10e-9) + 1)
    with pytest.raises(MeasurementError, match=message):
        settle_time(time, approach(time, 0.2, 20e-6), 0.2, 1e-3, PERIOD)


def test_settle_needs_the_whole_common_mode_check():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.full_like(time, 0.2), 0.2, 1e-3, PERIOD, common=np.full_like(time, 0.9))


# loop analysis

def poles(freq, gain, *corners):
    response = np.full(np.shape(freq), gain, dtype=complex)
    for corner in corners:
        response = response / (1 + 1j * np.asarray(freq) / corner)
    return response


def exact_crossing(loop):
    """Frequency where |loop(f)| = 1, by bisection on log f."""
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(loop(10 ** middle)) > 1 else (low, middle)
    return 10 ** low


@pytest.mark.parametrize("gain, corners", [(1e4, (1e3, 1e7)), (100, (1e6, 1e6, 1e6))])
def test_phase_margin_of_pole_loops(gain, corners):
    freq = np.logspace(0, 9, 91)
    crossing = exact_crossing(lambda f: poles(f, gain, *corners))
    margin = 180 + math.degrees(sum(-math.atan(crossing / corner) for corner in corners))
    found, found_margin = phase_margin(freq, poles(freq, gain, *corners))
    assert found == pytest.approx(crossing, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_phase_margin_values():
    assert phase_margin(np.logspace(0, 9, 91), poles(np.logspace(0, 9, 91), 1e4, 1e3, 1e7))[1] == pytest.approx(51.8, abs=0.5)
    assert phase_margin(np.logspace(0, 9, 91), poles(np.logspace(0, 9, 91), 100, 1e6, 1e6, 1e6))[1] == pytest.approx(-52.7, abs=0.5)


@pytest.mark.parametrize("loop, message", [
    (lambda f: -poles(f, 1e4, 1e3, 1e7), "not negative feedback"),
    (lambda f: poles(f, 0.5, 1e3), "already below"),
    (lambda f: poles(f, 1e9, 1e3), "never falls"),
])
def test_phase_margin_rejects(loop, message):
    freq = np.logspace(0, 9, 91)
    with pytest.raises(MeasurementError, match=message):
        phase_margin(freq, loop(freq))


@pytest.mark.parametrize("gain", [50, -50])
def test_bandwidth_of_one_pole(gain):
    freq = np.logspace(1, 7, 61)
    assert bandwidth(freq, poles(freq, gain, 20e3)) == pytest.approx(20e3, rel=0.005)


def test_bandwidth_with_peaking():
    freq = np.logspace(3, 7, 401)
    ratio = freq / 1e5
    response = 1 / (1 - ratio ** 2 + 1j * ratio)
    assert bandwidth(freq, response) == pytest.approx(1e5 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.002)


@pytest.mark.parametrize("response", [np.ones(11), np.zeros(11), np.ones(11) * 1j])
def test_bandwidth_rejects(response):
    with pytest.raises(MeasurementError):
        bandwidth(np.logspace(1, 5, 11), response)


def test_sweeps_must_rise():
    freq = np.logspace(1, 5, 11)[::-1]
    with pytest.raises(MeasurementError, match="rising"):
        bandwidth(freq, poles(freq, 1, 1e3))
