import math

import numpy as np
import pytest

from magpie import MeasurementError, period_mean
from magpie.model import (Parameters, compile_model, gain_by_code, integrated, noise_density, parameter_text,
                          read_parameter_file, run_model, trim_gain)

UNIT = 20e-15
PERIOD = 10e-6


def parameters(**changes):
    """Units 235/1/2/4/8/16/5 of a made-up 20 fF, an ideal loop, no ripple and no noise."""
    values = {f"ripple_{kind}{harmonic}": 0.0 for kind in "ap" for harmonic in range(1, 10)}
    for side in "pn":
        values[f"cfix_{side}"] = 235 * UNIT
        values[f"cfb_{side}"] = 5 * UNIT
        for bit in range(5):
            values[f"cbit{bit}_{side}"] = 2 ** bit * UNIT
    values.update(cp=0.0, a0=1e12, settle=0.0, bw=74.5e3, vos=20e-6, vcm=0.9, en_floor=0.0, en_flicker=0.0,
                  seed=1, step=50e-9)
    values.update(changes)
    return Parameters(**values)


def model(folder, **changes):
    """The model compiled in folder/model with the made-up figures and `changes`."""
    return compile_model(folder / "model", parameters(**changes))


def difference(folder, stop, name, stimulus=((0.0, 0.0),), options=(), **changes):
    time, voutp, voutn = run_model(model(folder, **changes), 16, list(stimulus), stop, folder, name, options=options)
    return time, voutp - voutn


# Gain

@pytest.mark.parametrize("code, gain", [(0, 47.0), (31, 53.2)])
def test_trim_gain_at_the_ends_of_the_range(tmp_path, code, gain):
    assert trim_gain(model(tmp_path), code, tmp_path) == pytest.approx(gain, rel=1e-4)


@pytest.mark.parametrize("a0, cp_units, settle", [(2000, 145, 0.0), (30000, 145, 0.0), (2000, 0, 0.0015)])
def test_loop_gain_and_settling_lower_the_gain(tmp_path, a0, cp_units, settle):
    beta = 5 / (235 + 31 + 5 + cp_units)
    measured = trim_gain(model(tmp_path, a0=a0, cp=cp_units * UNIT, settle=settle), 16, tmp_path)
    assert measured / (251 / 5) == pytest.approx(1 - 1 / (a0 * beta) - settle, abs=1e-6)


def test_gain_is_the_mean_of_the_two_sides(tmp_path):
    changes = {"cfb_n": 5.5 * UNIT, "cbit4_p": 17 * UNIT, "a0": 5000, "cp": 100 * UNIT}
    figures = parameters(**changes)
    for code in (15, 16):
        expected = (figures.side_gain("p", code) + figures.side_gain("n", code)) / 2
        assert figures.gain(code) == expected
        assert trim_gain(model(tmp_path, **changes), code, tmp_path) == pytest.approx(expected, rel=1e-6)
    assert figures.gain(16) != pytest.approx(figures.gain(15), rel=1e-3)


def test_gain_by_code_settles_at_every_code(tmp_path):
    gains = gain_by_code(model(tmp_path, bw=15e3, step=200e-9), tmp_path)
    assert gains == pytest.approx([(235 + code) / 5 for code in range(32)], rel=1e-6)


# Bandwidth

@pytest.mark.parametrize("bw", [20e3, 50e3])
def test_step_reaches_one_minus_one_over_e_at_one_time_constant(tmp_path, bw):
    tau = 1 / (2 * math.pi * bw)
    start = 20e-6
    time, output = difference(tmp_path, start + 12 * tau, "step", [(0.0, 0.0), (start, 4e-3)],
                              bw=bw, vos=0.0, step=10e-9)
    final = 4e-3 * 251 / 5
    assert output[-1] == pytest.approx(final, rel=1e-4)
    crossing = np.interp((1 - 1 / math.e) * final, output, time)
    assert crossing - start == pytest.approx(tau, rel=0.02)


# Ripple

RIPPLE = {"ripple_a1": 2e-3, "ripple_p1": 0.7, "ripple_a2": 1e-3, "ripple_p2": -1.2,
          "ripple_a3": 0.5e-3, "ripple_p3": 2.0, "ripple_a9": 0.2e-3, "ripple_p9": -0.4}


def harmonics(time, output, start, periods):
    """Complex amplitude a * exp(j p) of harmonics 1..9 over whole periods from `start`."""
    inside = (time >= start - 1e-12) & (time < start + periods * PERIOD - 1e-12)
    phase = 2 * math.pi * time[inside] / PERIOD
    return np.array([2 * np.mean(output[inside] * np.exp(-1j * h * phase)) for h in range(1, 10)])


def test_ripple_averages_to_zero_over_whole_periods_only(tmp_path):
    time, output = difference(tmp_path, 160e-6, "ripple", vos=0.0, **RIPPLE)
    assert abs(period_mean(time, output, PERIOD, 10, start=50e-6)) < 1e-6 * RIPPLE["ripple_a1"]

    # half a period from a rising edge keeps -2 a sin(p) / (h pi) of each odd harmonic
    half = period_mean(time, output, PERIOD / 2, 1, start=50e-6)
    expected = sum(-2 * RIPPLE[f"ripple_a{h}"] * math.sin(RIPPLE[f"ripple_p{h}"]) / (h * math.pi) for h in (1, 3, 9))
    assert half == pytest.approx(expected, rel=1e-3)
    assert abs(half) > 0.3 * RIPPLE["ripple_a1"]


def test_ripple_harmonics_and_their_phase_follow_the_clock(tmp_path):
    time, output = difference(tmp_path, 60e-6, "ripple", vos=0.0, **RIPPLE)
    straight = harmonics(time, output, 40e-6, 2)
    for h in range(1, 10):
        amplitude, phase = RIPPLE.get(f"ripple_a{h}", 0.0), RIPPLE.get(f"ripple_p{h}", 0.0)
        assert abs(straight[h - 1] - amplitude * np.exp(1j * phase)) < 1e-4 * RIPPLE["ripple_a1"]

    # phase B first moves every rising edge by half a period
    time, output = difference(tmp_path, 60e-6, "swapped", options=["+swap_clock"], vos=0.0, **RIPPLE)
    swapped = harmonics(time, output, 40e-6, 2)
    signs = np.array([(-1) ** h for h in range(1, 10)])
    assert np.allclose(swapped, signs * straight, rtol=0, atol=1e-4 * RIPPLE["ripple_a1"])


# Noise

def test_noise_repeats_with_its_seed_only(tmp_path):
    noisy = {"en_floor": 20e-9, "en_flicker": 30e-9, "vos": 0.0}
    _, first = difference(tmp_path, 100e-6, "first", seed=5, **noisy)
    _, again = difference(tmp_path, 100e-6, "again", seed=5, **noisy)
    _, other = difference(tmp_path, 100e-6, "other", seed=6, **noisy)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other, rtol=0, atol=1e-7)
    _, quiet = difference(tmp_path, 100e-6, "quiet", seed=5, vos=0.0)
    assert np.all(quiet == 0)

    # the testbench's override of the two noise figures
    overridden = compile_model(tmp_path / "overridden", parameters(seed=5, **noisy), quiet=True)
    time, voutp, voutn = run_model(overridden, 16, [(0.0, 0.0)], 100e-6, tmp_path, "overridden")
    assert overridden.parameters.en_floor == overridden.parameters.en_flicker == 0
    assert np.all(voutp - voutn == 0)


def test_white_floor_density(tmp_path):
    time, output = difference(tmp_path, 5e-3, "white", en_floor=20e-9, bw=2e6, step=100e-9)
    freq, density = noise_density(time, output, 4096)
    band = (freq >= 5e3) & (freq <= 100e3)
    floor = math.sqrt(np.mean(density[band] ** 2)) / (251 / 5)
    assert floor == pytest.approx(20e-9, rel=0.1)


def test_flicker_density_falls_as_one_over_f(tmp_path):
    time, output = difference(tmp_path, 0.1, "flicker", en_flicker=30e-9, bw=1e6, step=2e-6)
    freq, density = noise_density(time, output, 8192)
    product = freq * (density / (251 / 5)) ** 2
    low = np.mean(product[(freq >= 100) & (freq < 1e3)])
    high = np.mean(product[(freq >= 1e3) & (freq <= 10e3)])
    for value in (low, high):
        assert 10 * math.log10(value / (30e-9 ** 2 * 100)) == pytest.approx(0, abs=1.0)


# Density and integration, on records with a known answer

def test_density_of_known_white_noise_and_a_sine():
    interval = 1e-6
    time = np.arange(2 ** 18) * interval
    white = np.random.default_rng(3).normal(0, 1e-6, len(time))
    freq, density = noise_density(time, white, 4096)
    # sigma^2 spread over the one-sided band 0..1/(2 interval)
    assert np.sqrt(np.mean(density[10:-10] ** 2)) == pytest.approx(1e-6 * math.sqrt(2 * interval), rel=0.05)

    sine = 3e-3 * np.sin(2 * math.pi * 10e3 * time)
    freq, density = noise_density(time, sine, 4096)
    assert integrated(freq, density, 9e3, 11e3) == pytest.approx(3e-3 / math.sqrt(2), rel=0.01)


@pytest.mark.parametrize("time, values, segment, message", [
    (np.arange(100.0), np.zeros(100), 8, "at least 16"),
    (np.arange(100.0), np.zeros(100), 200, "no more than"),
    (np.arange(100.0) ** 2, np.zeros(100), 32, "not evenly sampled"),
    (np.arange(100.0), np.zeros(99), 32, "equal length"),
])
def test_density_rejects(time, values, segment, message):
    with pytest.raises(MeasurementError, match=message):
        noise_density(time, values, segment)


def test_integration_needs_two_bins():
    with pytest.raises(MeasurementError, match="two bins"):
        integrated(np.arange(10.0), np.ones(10), 3.5, 4.5)


# Parameter files and failures

def test_parameter_file_round_trip(tmp_path):
    figures = parameters(cp=2.9e-12, a0=78e3, seed=7, ripple_p4=-3.0)
    figures.write(tmp_path / "model_params.txt")
    assert Parameters.read(tmp_path / "model_params.txt") == figures
    text = parameter_text({"tt": figures}, "Generated for a test")
    assert "  parameter real A0 = 78000.0,\n" in text and "  parameter integer SEED = 7,\n" in text
    (tmp_path / "magpie_ccia_params.svh").write_text(text)
    assert read_parameter_file(tmp_path / "magpie_ccia_params.svh") == ("Generated for a test", {"tt": figures})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("a0 ", "a_0 "), "unknown parameter a_0"),
    (lambda text: text.replace("bw 74500.0", "bw 74.5k"), "not a number"),
    (lambda text: text.replace("seed 1", "seed 1.5"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("step ")), "no step"),
    (lambda text: text + "cp 0.0\n", "given twice"),
    (lambda text: text.replace("vcm 0.9", "vcm 0.9 V"), "expected 'name value'"),
    (lambda text: text.replace("a0 1000000000000.0", "a0 nan"), "not a finite number"),
    (lambda text: text.replace("step 5e-08", "step 0"), "must be positive"),
])
def test_garbled_parameter_file_fails(tmp_path, change, message):
    path = tmp_path / "model_params.txt"
    parameters().write(path)
    path.write_text(change(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        Parameters.read(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        Parameters.read(tmp_path / "model_params.txt")


@pytest.mark.parametrize("name", ["cfb_n", "cbit3_p", "ripple_p9", "en_flicker", "seed", "step"])
def test_missing_figure_stops_the_model(tmp_path, monkeypatch, name):
    import magpie.model
    text = magpie.model.parameter_text
    monkeypatch.setattr(magpie.model, "parameter_text", lambda corners, generator: "".join(
        line for line in text(corners, generator).splitlines(keepends=True) if f" {name.upper()} = " not in line))
    with pytest.raises(MeasurementError, match=rf"iverilog failed: .*`{name.upper()}'"):
        difference(tmp_path, 20e-6, "missing")


def test_garbled_stimulus_fails(tmp_path):
    with pytest.raises(MeasurementError, match="run forwards"):
        difference(tmp_path, 20e-6, "backwards", [(0.0, 0.0), (10e-6, 1e-3), (5e-6, 0.0)])
    with pytest.raises(MeasurementError, match="not one of"):
        run_model(model(tmp_path), 32, [(0.0, 0.0)], 20e-6, tmp_path, "code")


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="iverilog is not on PATH"):
        model(tmp_path)


def test_compiled_once(tmp_path):
    vvp = model(tmp_path).vvp
    stamp = vvp.stat().st_mtime_ns
    assert model(tmp_path).vvp == vvp and vvp.stat().st_mtime_ns == stamp
    assert model(tmp_path, a0=5000).vvp == vvp and vvp.stat().st_mtime_ns != stamp
