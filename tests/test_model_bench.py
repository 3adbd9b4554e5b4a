import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

NETWORK = (CASES / "cap_network_small.spice").read_text()
HIERARCHY = (CASES / "after_ch2.spice").read_text()


@pytest.mark.parametrize("text, value", [("3", 3.0), ("150f", 150e-15), ("1.5meg", 1.5e6), ("2M", 2e-3), ("-4e-3", -4e-3), ("10uF", 10e-6)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "w", "3x3", "{w*2}"])
def test_spice_number_rejects(text):
    with pytest.raises(bench.BenchError, match="not a SPICE number"):
        bench.spice_number(text)


# capacitor units

def test_units_per_side_and_bit():
    network = bench.count_units(NETWORK)
    assert (network.width, network.length) == (3.0, 3.0)
    assert network.sides["p"] == bench.Side(4, 2, [1, 2, 3, 1, 1])
    assert network.sides["n"] == bench.Side(5, 2, [1, 2, 4, 1, 1])


def test_units_follow_the_switch_not_the_plate_name():
    swapped = NETWORK.replace("XT2 VGP plate_p0", "XT2 VGP plate_p1")
    assert bench.count_units(swapped).sides["p"].bits == [1, 1, 3, 2, 1]


def test_missing_cap_network_fails():
    with pytest.raises(bench.BenchError, match="no cap_network"):
        bench.count_units(NETWORK.replace("cap_network", "cap_array"))


def test_bit_without_switch_fails():
    with pytest.raises(bench.BenchError, match="bit 2 has no switch between CHP"):
        bench.count_units(NETWORK.replace("XS2 plate_p4 TRIM2 CHP", "XS2 plate_p4 TRIM2 CHN"))


def test_unit_on_an_unknown_plate_fails():
    with pytest.raises(bench.BenchError, match="xt8 joins VGP to plate_p9"):
        bench.count_units(NETWORK.replace("XT8 VGP plate_p2", "XT8 VGP plate_p9"))


@pytest.mark.parametrize("first, second", [("W=3 L=3", "W=3 L=4"), ("W=3 L=4", "W=3 L=3")])
def test_mixed_unit_sizes_fail(first, second):
    text = NETWORK.replace("XF1 VGP CHP sky130_fd_pr__cap_mim_m3_1 W=3 L=3", f"XF1 VGP CHP sky130_fd_pr__cap_mim_m3_1 {first}")
    text = text.replace("XT17 VGN plate_n4 sky130_fd_pr__cap_mim_m3_1 W=3 L=3", f"XT17 VGN plate_n4 sky130_fd_pr__cap_mim_m3_1 {second}")
    with pytest.raises(bench.BenchError, match="mixes unit sizes"):
        bench.count_units(text)


def test_multiplied_unit_fails():
    with pytest.raises(bench.BenchError, match="xb3 has m=2"):
        bench.count_units(NETWORK.replace("XB3 VGN FBN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
                                          "XB3 VGN FBN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=2"))


def test_side_without_feedback_fails():
    text = NETWORK.replace("XB1 VGP FBP", "XB1 VDD FBP").replace("XB2 VGP FBP", "XB2 VDD FBP")
    with pytest.raises(bench.BenchError, match="side p: 4 fixed, 0 feedback"):
        bench.count_units(text)


# devices after CH2

def test_devices_after_ch2():
    prefixes = bench.after_ch2(bench.subcircuits(HIERARCHY))
    assert prefixes == ["xdut.xota.xstage1.x1", "xdut.xota.xstage1.x2", "xdut.xota.xstage1.x4",
                        "xdut.xota.xcmfb1", "xdut.xota.xstage2", "xdut.xota.xcmfb2"]


def test_no_device_after_ch2_in_stage1_fails():
    text = HIERARCHY.replace("VBPC cp", "VBNC cp").replace("VBNS O1P", "VBNC O1P").replace("vbns sp", "vbnc sp")
    with pytest.raises(bench.BenchError, match="gate on VBPC or VBNS"):
        bench.after_ch2(bench.subcircuits(text))


def test_missing_cell_fails():
    with pytest.raises(bench.BenchError, match="no cmfb2 subcircuit"):
        bench.after_ch2(bench.subcircuits(HIERARCHY.replace(".subckt cmfb2", ".subckt cmfb3")))


NAMES = [
    "frequency", "inoise_spectrum", "onoise_spectrum",
    "onoise.m.xdut.xota.xstage1.x1.msky130_fd_pr__pfet_01v8_lvt.1overf",
    "onoise.m.xdut.xota.xstage1.x1.msky130_fd_pr__pfet_01v8_lvt.id",
    "onoise.m.xdut.xota.xstage1.x10.msky130_fd_pr__pfet_01v8_lvt.1overf",
    "onoise.m.xdut.xota.xstage1.x0.msky130_fd_pr__nfet_01v8.1overf",
    "onoise.m.xdut.xota.xcmfb1.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf",
    "onoise_r.xdut.xota.xstage2.xr1.x0.rbody_1overf",
    "onoise_r.xdut.xota.xstage2.xr1.x0.rbody_thermal",
    "onoise_rbn_1overf",
]


def test_flicker_vectors_by_prefix():
    chosen = bench.flicker_vectors(NAMES, ["xdut.xota.xstage1.x1", "xdut.xota.xcmfb1", "xdut.xota.xstage2"])
    assert chosen == [NAMES[3], NAMES[7], NAMES[8]]


def test_a_device_without_its_vector_fails():
    with pytest.raises(bench.BenchError, match="first xdut.xota.xcmfb2"):
        bench.flicker_vectors(NAMES, ["xdut.xota.xstage1.x1", "xdut.xota.xcmfb2"])


# flicker integral

FREQ = 10 ** np.arange(1, 5.01, 0.1)


def test_flicker_integral_of_a_1_over_f_spectrum():
    density = 50e-9 / np.sqrt(FREQ / 100)
    gain = np.full_like(FREQ, 40.0)
    # two devices sharing the output power
    output = [gain * density * math.sqrt(0.25), gain * density * math.sqrt(0.75)]
    power = bench.flicker_power(FREQ, output, gain)
    assert power == pytest.approx((50e-9) ** 2 * 100 * math.log(100), rel=1e-9)
    assert bench.flicker_density(power) == pytest.approx(50e-9, rel=1e-9)


def test_flicker_integral_refers_through_the_gain_at_each_frequency():
    gain = 50 / np.sqrt(1 + (FREQ / 200) ** 2)
    power = bench.flicker_power(FREQ, [gain * 1e-8 / np.sqrt(FREQ)], gain)
    assert power == pytest.approx(1e-16 * math.log(100), rel=1e-9)


def test_flicker_integral_needs_the_whole_band():
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.flicker_power(FREQ[FREQ > 20], [1e-8 / np.sqrt(FREQ[FREQ > 20])], np.ones(np.sum(FREQ > 20)))


# ASCII raw file

RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
Values:
 0\t1.0e+01
\t2.0e-08

 1\t1.0e+02
\t1.0e-08
"""


def test_read_raw(tmp_path):
    (tmp_path / "noise.raw").write_text(RAW)
    values = bench.read_raw(tmp_path / "noise.raw")
    assert list(values) == ["frequency", "inoise_spectrum"]
    assert values["inoise_spectrum"] == pytest.approx([2e-8, 1e-8])


@pytest.mark.parametrize("text, message", [
    (RAW.replace("\t1.0e-08\n", ""), "3 values for 2 variables"),
    (RAW.replace("2.0e-08", "nan?"), "not a number"),
    (RAW.replace("Flags: real", "Flags: complex"), "real variables"),
    ("", "not an ngspice raw file"),
])
def test_read_raw_rejects(tmp_path, text, message):
    (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_raw(tmp_path / "noise.raw")


def test_read_raw_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.read_raw(tmp_path / "noise.raw")


# ripple

PERIOD = 10e-6


def clocked_record(edge=3e-6, periods=12):
    """A ripple of harmonics 1 and 3 locked to a clock that rises at edge + k * PERIOD, unevenly sampled."""
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate(([0.0, periods * PERIOD], rng.uniform(0, periods * PERIOD, 40000))))
    phase = 2 * np.pi * (time - edge) / PERIOD
    value = 0.2 + 0.03 * np.cos(phase + 0.7) + 0.01 * np.cos(3 * phase - 2.0)
    clock = np.where(np.mod(time - edge, PERIOD) < PERIOD / 2, 1.8, 0.0)
    return time, value, clock


def test_rising_edges():
    time, _, clock = clocked_record()
    edges = bench.rising_edges(time, clock, 0.9, PERIOD)
    assert edges[0] == pytest.approx(3e-6, abs=5e-9)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, PERIOD), abs=1e-8)


def test_rising_edges_at_the_wrong_period_fail():
    time, _, clock = clocked_record()
    with pytest.raises(bench.BenchError, match="not 2e-05 s apart"):
        bench.rising_edges(time, clock, 0.9, 2 * PERIOD)


def test_ripple_amplitude_and_phase():
    time, value, _ = clocked_record()
    amplitudes, phases = bench.ripple_harmonics(time, value, 13e-6, PERIOD, 10)
    assert amplitudes[:3] == pytest.approx([0.03, 0, 0.01], abs=1e-6)
    assert phases[0] == pytest.approx(0.7, abs=1e-4)
    assert phases[2] == pytest.approx(-2.0, abs=1e-4)
    assert max(amplitudes[3:]) < 1e-6


def test_ripple_from_the_other_clock_turns_odd_harmonics_over():
    time, value, _ = clocked_record()
    amplitudes, phases = bench.ripple_harmonics(time, value, 13e-6 + PERIOD / 2, PERIOD, 10)
    assert amplitudes[0] == pytest.approx(0.03, abs=1e-6)
    assert math.cos(phases[0]) == pytest.approx(math.cos(0.7 + math.pi), abs=1e-4)
    assert math.cos(phases[2]) == pytest.approx(math.cos(-2.0 + 3 * math.pi), abs=1e-4)


def test_ripple_of_a_square_wave():
    knots = np.arange(9) * PERIOD / 2
    levels = np.where(np.arange(9) % 2 == 0, 1.0, -1.0)
    time = np.ravel(np.column_stack((knots - 1e-13, knots)))[1:]
    value = np.ravel(np.column_stack((-levels, levels)))[1:]
    amplitudes, phases = bench.ripple_harmonics(time, value, 0.0, PERIOD, 4)
    assert amplitudes[:3] == pytest.approx([4 / np.pi, 0, 4 / (3 * np.pi)], abs=1e-6)
    # a square wave high in the first half is a sine: cos(phase - pi/2)
    assert phases[0] == pytest.approx(-np.pi / 2, abs=1e-6)


def test_ripple_window_outside_the_record_fails():
    time, value, _ = clocked_record()
    with pytest.raises(bench.BenchError, match="outside the record"):
        bench.ripple_harmonics(time, value, 13e-6, PERIOD, 12)


def test_ripple_peak_to_peak():
    assert bench.ripple_peak_to_peak([0.03, 0, 0.01], [0.7, 0, -2.0]) == pytest.approx(
        np.ptp(0.03 * np.cos(np.linspace(0, 2 * np.pi, 100001) + 0.7) + 0.01 * np.cos(3 * np.linspace(0, 2 * np.pi, 100001) - 2.0)), rel=1e-4)


# code steps

@pytest.mark.parametrize("gains, largest, smallest", [
    ([50.0, 50.3, 50.4], 0.6, 100 * (50.4 / 50.3 - 1)),
    ([50.0, 50.1, 50.4], 100 * (50.4 / 50.1 - 1), 0.2),
])
def test_code_steps_in_both_orders(gains, largest, smallest):
    steps = bench.code_steps_pct(gains)
    assert steps.max() == pytest.approx(largest)
    assert steps.min() == pytest.approx(smallest)


# logs and the wire estimate

def test_figures_of_a_log(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\ncu = 1.98506E-14\nsettle_error_pct = 0.1332\n")
    assert bench.figures(tmp_path / "run.log", ["cu"]) == {"cu": pytest.approx(1.98506e-14)}
    with pytest.raises(bench.BenchError, match="no number for bw"):
        bench.figures(tmp_path / "run.log", ["cu", "bw"])


def test_wire_estimate_of_the_macro():
    assert bench.wire_estimate("vgp") > 0
    with pytest.raises(bench.BenchError, match="no wire estimate on VINP"):
        bench.wire_estimate("vinp")
