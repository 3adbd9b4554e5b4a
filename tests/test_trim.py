import importlib.util
from pathlib import Path

import numpy as np
import pytest

from magpie import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def write_record(path, gain, offset=1e-3, ground=30e-6, stop=trim.STOP, tau=5e-6):
    """A wrdata record of the bench: settling steps, chopper ripple and a DC offset."""
    edges = np.arange(0, stop + trim.PERIOD, trim.PERIOD / 2) + 3e-6
    corners = np.ravel(np.column_stack((edges, edges + 2e-9)))
    levels = np.where(np.arange(len(edges)) % 2 == 0, 1.0, -1.0)
    values = 5e-3 * np.ravel(np.column_stack((-levels, levels)))
    time = np.union1d(np.linspace(0, stop, 20001), corners[corners <= stop])
    ripple = np.interp(time, corners, values)

    level = np.zeros_like(time)
    previous = 0.0
    for step, value in zip(trim.STEPS, trim.LEVELS):
        after = time >= step
        level[after] += (value - previous) * -np.expm1(-(time[after] - step) / tau)
        previous = value

    output = gain * level + offset + ripple
    waves = [0.9 + output / 2, 0.9 - output / 2, 0.9 + ground + 2e-3 * level, 0.9 + 1e-3 * level]
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]), fmt="%.9e")
    return path


def test_timeline():
    settle = trim.SETTLE_PERIODS * trim.PERIOD
    average = trim.AVERAGE_PERIODS * trim.PERIOD
    assert trim.STEPS[0] == pytest.approx(20e-6)
    for step, end in zip(trim.STEPS, trim.WINDOW_ENDS):
        assert end - average == pytest.approx(step + settle)
    assert trim.STEPS[1] == pytest.approx(trim.WINDOW_ENDS[0])
    assert trim.STOP == trim.WINDOW_ENDS[-1]


def test_trim_deck_overrides_temperature_and_supply_after_the_header():
    lines = trim.deck("mid", "/run/header.spice", "/run/cells.spice", 16, (".temp 27", ".param vdd=1.8")).splitlines()
    assert lines[0].startswith("*")
    assert lines[1:5] == ['.include "/run/header.spice"', ".temp 27", ".param vdd=1.8", '.include "/run/cells.spice"']
    assert lines[5:8] == [f'.include "{ROOT / name}"' for name in trim.SOURCES]
    assert ".save v(voutp) v(voutn) v(xdut.vgp) v(xdut.vgn)" in lines
    assert any(line.startswith(".param code=16 ") for line in lines)
    assert lines[-1] == ".end"


def test_corner_deck_keeps_the_corner():
    text = trim.deck("corner", "/run/header.spice", "/run/cells.spice", 21)
    assert ".temp" not in text and "vdd" not in text
    assert ".param code=21 " in text


def test_measure_gain_and_virtual_ground(tmp_path):
    gain, ground = trim.measure(write_record(tmp_path / "mid.txt", 49.6))
    assert gain == pytest.approx(49.6, rel=1e-6)
    assert ground == pytest.approx(30e-6 + 4e-6, rel=1e-6)


def test_virtual_ground_is_the_larger_magnitude(tmp_path):
    _, ground = trim.measure(write_record(tmp_path / "mid.txt", 49.6, ground=-30e-6))
    assert ground == pytest.approx(30e-6 + 4e-6, rel=1e-6)


def test_measure_rejects_a_short_record(tmp_path):
    with pytest.raises(MeasurementError, match="stops at"):
        trim.measure(write_record(tmp_path / "mid.txt", 49.6, stop=trim.STOP - trim.PERIOD))


@pytest.mark.parametrize("gain, code", [(50 * 251 / 252.3, 17), (50 * 251 / 252.7, 18), (50 * 251 / 248.6, 14)])
def test_choose_writes_an_ngspice_script(tmp_path, gain, code):
    trim.choose(str(write_record(tmp_path / "mid.txt", gain)), str(tmp_path / "choose.cir"))
    assert (tmp_path / "choose.cir").read_text() == f"*ng_script\n.control\nalterparam code={code}\n.endc\n"


def test_log_at_the_asked_temperature_passes():
    trim.check_log(CASES / "trim_good.log", 27.0, 2)


@pytest.mark.parametrize("name, temperature, analyses, message", [
    ("trim_hot.log", 27.0, 2, "ran at"),
    ("trim_good.log", 85.0, 2, "ran at"),
    ("trim_one_run.log", 27.0, 2, "ran at"),
    ("trim_vector.log", 27.0, 2, "no such vector"),
])
def test_log_rejects(name, temperature, analyses, message):
    with pytest.raises(trim.BenchError, match=message):
        trim.check_log(CASES / name, temperature, analyses)


def test_corner_run_is_skipped_only_at_the_trim_conditions():
    assert trim.at_trim_conditions(27.0, 1.8)
    assert not trim.at_trim_conditions(-40.0, 1.8)
    assert not trim.at_trim_conditions(27.0, 1.71)
    assert not trim.at_trim_conditions(85.0, 1.89)
