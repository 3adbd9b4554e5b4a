import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "noise_lf.py"

spec = importlib.util.spec_from_file_location("noise_lf", SCRIPT)
noise_lf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_lf)

HIERARCHY = (CASES / "after_ch2.spice").read_text()

FLOOR = 20e-9
# input-referred 1/f of the one noisy device after CH2: 30 nV/rtHz at 1 Hz, so K = 9e-16 V^2
FLICKER_AT_1HZ = 30e-9
PAIR_AT_1HZ = 200e-9
DEVICE = "onoise.m.xdut.xota.xstage1.x1.msky130_fd_pr__pfet_01v8_lvt.1overf"
QUIET = [
    "onoise.m.xdut.xota.xstage1.x2.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdut.xota.xstage1.x4.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdut.xota.xcmfb1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
    "onoise.m.xdut.xota.xstage2.xm1.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdut.xota.xcmfb2.xm1.msky130_fd_pr__nfet_01v8.1overf",
]
PAIR = "onoise.m.xdut.xota.xstage1.x0.msky130_fd_pr__nfet_01v8.1overf"

# by hand: P = K ln(100) = 4.1447e-15 V^2, floor^2 * 9.9 = 3.96e-15 V^2, corner K / floor^2
FLICKER_NV = 64.379
TOTAL_NV = 90.026
CORNER_HZ = 2.25


def spectra(start=0.1, stop=100e3):
    """{name: values} of a held-phase .noise plot, 10 points a decade, the noise gain falling above 1 kHz."""
    freq = 10 ** (np.arange(round(10 * math.log10(start)), round(10 * math.log10(stop)) + 1) / 10)
    gain = 100 / np.sqrt(1 + (freq / 1e3) ** 2)
    device = FLICKER_AT_1HZ / np.sqrt(freq)
    # the pair's 1/f, which chopping moves away, shows in the held spectrum below 100 Hz
    referred = np.where(freq < 100, np.hypot(FLOOR, PAIR_AT_1HZ / np.sqrt(freq)), FLOOR)
    values = {"frequency": freq, "inoise_spectrum": referred, "onoise_spectrum": gain * referred,
              DEVICE: gain * device, PAIR: gain * PAIR_AT_1HZ / np.sqrt(freq), DEVICE.replace("1overf", "id"): gain * FLOOR}
    values.update({name: np.zeros_like(freq) for name in QUIET})
    return values


def raw_text(values):
    """An ngspice ASCII raw file of one real plot."""
    names = list(values)
    points = len(values["frequency"])
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency grid=3' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{values[names[0]][point]:.15e}")
        lines += [f"\t{values[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def run_folder(path, values=None, cells=HIERARCHY):
    path.mkdir(exist_ok=True)
    (path / "cells.spice").write_text(cells)
    if values is not None:
        (path / "noise.raw").write_text(raw_text(values))
    return path


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


# known answer

def test_low_frequency_noise_by_hand():
    total, flicker, corner, alpha = noise_lf.low_frequency_noise(spectra(), HIERARCHY)
    assert flicker * 1e9 == pytest.approx(FLICKER_NV, rel=1e-4)
    assert total * 1e9 == pytest.approx(TOTAL_NV, rel=1e-4)
    assert corner == pytest.approx(CORNER_HZ, rel=1e-3)
    assert alpha == pytest.approx(1.0, abs=1e-6)


def test_shallower_slope_by_hand():
    # 30 nV/rtHz at 1 Hz falling as f^-0.8 in power: P = K (10^0.2 - 0.1^0.2) / 0.2
    values = spectra()
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    values[DEVICE] = gain * FLICKER_AT_1HZ / values["frequency"] ** 0.4
    total, flicker, corner, alpha = noise_lf.low_frequency_noise(values, HIERARCHY)
    power = FLICKER_AT_1HZ ** 2 * (10 ** 0.2 - 0.1 ** 0.2) / 0.2
    assert alpha == pytest.approx(0.8, abs=1e-6)
    assert flicker == pytest.approx(math.sqrt(power), rel=1e-4)
    assert corner == pytest.approx((FLICKER_AT_1HZ / FLOOR) ** (2 / 0.8), rel=1e-3)


def test_fit_ignores_the_held_bench_below_the_fit_band():
    # a steeper rise below 10 Hz, as the held bench shows at the hot corners, moves nothing
    values = spectra()
    steep = values["frequency"] < 10
    values[DEVICE] = np.where(steep, values[DEVICE] * 10 / values["frequency"], values[DEVICE])
    assert noise_lf.low_frequency_noise(values, HIERARCHY)[1] * 1e9 == pytest.approx(FLICKER_NV, rel=1e-4)


def test_post_prints_the_figures(tmp_path):
    values = spectra()
    result = post(run_folder(tmp_path / "run", values))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["noise_lf_nv", "flicker_lf_nv", "lf_corner_hz", "flicker_slope"]
    assert float(figures["noise_lf_nv"]) == pytest.approx(TOTAL_NV, rel=1e-4)
    assert float(figures["flicker_lf_nv"]) == pytest.approx(FLICKER_NV, rel=1e-4)
    assert float(figures["lf_corner_hz"]) == pytest.approx(CORNER_HZ, rel=1e-3)


# failures

def failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("noise_lf: ")
    assert message in lines[0]


def test_missing_raw_fails(tmp_path):
    failed(post(run_folder(tmp_path / "run")), "no such file")


def test_sweep_from_1hz_fails(tmp_path):
    values = spectra(start=1.0)
    failed(post(run_folder(tmp_path / "run", values)), "runs from 1 to 100000 Hz")


def test_sweep_to_10khz_fails(tmp_path):
    values = spectra(stop=10e3)
    failed(post(run_folder(tmp_path / "run", values)), "runs from 0.1 to 10000 Hz")


def test_garbled_raw_fails(tmp_path):
    folder = run_folder(tmp_path / "run", spectra())
    text = (folder / "noise.raw").read_text()
    (folder / "noise.raw").write_text(text.replace("\t2.000000000000000e-08", "\t2.0000000000000x0e-08", 1))
    failed(post(folder), "not a number")


def test_truncated_raw_fails(tmp_path):
    folder = run_folder(tmp_path / "run", spectra())
    text = (folder / "noise.raw").read_text()
    (folder / "noise.raw").write_text(text[:len(text) // 2])
    failed(post(folder), "values for")


def test_no_device_after_ch2_fails(tmp_path):
    cells = HIERARCHY.replace("VBPC cp", "VBNC cp").replace("VBNS O1P", "VBNC O1P").replace("vbns sp", "vbnc sp")
    failed(post(run_folder(tmp_path / "run", spectra(), cells)), "gate on VBPC or VBNS")


def test_non_finite_floor_fails(tmp_path):
    values = spectra()
    values["inoise_spectrum"][-1] = np.nan
    failed(post(run_folder(tmp_path / "run", values)), "floor")


def test_non_finite_flicker_fails(tmp_path):
    values = spectra()
    values[DEVICE][25] = np.inf
    failed(post(run_folder(tmp_path / "run", values)), "not usable")


def test_white_noise_after_ch2_fails(tmp_path):
    values = spectra()
    values[DEVICE] = values["onoise_spectrum"] / values["inoise_spectrum"] * FLOOR
    failed(post(run_folder(tmp_path / "run", values)), "no 1/f spectrum")
