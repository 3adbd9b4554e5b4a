import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "records"))
from figures import RecordError, figures, runs, sample_number  # noqa: E402
import offset_spread  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_figures_keep_echoes_only():
    found = figures(CASES / "runs/spec/offset/tt_sample_1/run.log")
    assert found == {"offset_uv": 23.9, "offset_signed_uv": -23.9}


def test_last_figure_wins():
    assert figures(CASES / "runs/spec/offset/tt_sample_2/run.log")["offset_signed_uv"] == 12.5


def test_runs_by_sample():
    found = runs(CASES / "runs", "offset")
    assert sorted(found, key=sample_number) == ["tt_sample_1", "tt_sample_2"]
    assert sample_number("ff_hot_sample_12") == 12


@pytest.mark.parametrize("folder, bench, message", [
    ("runs", "split", "no runs of split"),
    ("garbled_runs", "offset", "not a number"),
    ("absent", "offset", "no runs"),
])
def test_bad_folders_fail(folder, bench, message):
    with pytest.raises(RecordError, match=message):
        runs(CASES / folder, bench)


def test_spread_needs_every_seed():
    with pytest.raises(RecordError, match="expected seeds 1 to 200"):
        offset_spread.spread(CASES / "runs")


def test_not_a_sample_run():
    with pytest.raises(RecordError, match="not a sample run"):
        sample_number("tt")


def test_worse_follows_the_limit():
    import crossings
    assert crossings.worse({"max": 60}, 50, 40) and not crossings.worse({"max": 60}, 40, 50)
    assert crossings.worse({"min": 250}, 300, 400) and not crossings.worse({"min": 250}, 400, 300)
    assert crossings.judge({"min": 250}, 249) == "MISSED" and crossings.judge({"max": 0.2}, 0.1) == "met"


def test_spread_needs_its_figure_and_every_seed():
    import spread
    with pytest.raises(RecordError, match="no swing_margin_mv"):
        spread.values(CASES / "runs", "offset", "swing_margin_mv")
    with pytest.raises(RecordError, match="expected seeds 1 to 200"):
        spread.values(CASES / "runs", "offset", "offset_signed_uv")
    with pytest.raises(RecordError, match="no spread named"):
        spread.main("unknown", CASES / "runs", "make", "/dev/null")


def test_mean_sigma():
    from figures import mean_sigma
    assert mean_sigma([1.0, 3.0]) == pytest.approx((2.0, 2 ** 0.5))
    assert mean_sigma([3.0, 1.0, 2.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(RecordError, match="at least 2"):
        mean_sigma([1.0])


# Model records

def model_parameters(**changes):
    from magpie.model import Parameters
    values = {f"ripple_{kind}{harmonic}": 0.0 for kind in "ap" for harmonic in range(1, 10)}
    for side in "pn":
        values.update({f"cfix_{side}": 235 * 19.8e-15, f"cfb_{side}": 5 * 19.8e-15})
        values.update({f"cbit{bit}_{side}": 2 ** bit * 19.8e-15 for bit in range(5)})
    values.update(cp=2e-12, a0=8e4, settle=1e-3, bw=74.5e3, vos=5e-6, vcm=0.9, en_floor=15e-9, en_flicker=30e-9,
                  seed=1, step=10e-9)
    values.update(changes)
    return Parameters(**values)


def test_model_run_folder_must_be_one(tmp_path):
    import model_records
    with pytest.raises(RecordError, match="0 model_params.txt"):
        model_records.run_folder(tmp_path)
    for run in ("spec/model/tt", "spec/model/ss_cold"):
        (tmp_path / run).mkdir(parents=True)
        (tmp_path / run / "model_params.txt").write_text("")
    with pytest.raises(RecordError, match="2 model_params.txt"):
        model_records.run_folder(tmp_path)
    (tmp_path / "spec/model/ss_cold/model_params.txt").unlink()
    assert model_records.run_folder(tmp_path) == tmp_path / "spec/model/tt"


def test_network_counts_from_the_parameters():
    import model_records
    layout = model_records.network(model_parameters(cfb_n=5 * 19.8e-15 * 1.001))
    assert (layout.fixed, layout.bits, layout.feedback, layout.total) == (235, [1, 2, 4, 8, 16], 5, 271)
    assert layout.unit == pytest.approx(19.8e-15, rel=1e-4)
    with pytest.raises(RecordError, match="not whole units"):
        model_records.network(model_parameters(cfb_p=5.5 * 19.8e-15))
    with pytest.raises(RecordError, match="different unit counts"):
        model_records.network(model_parameters(cfb_p=6 * 19.8e-15))


def test_unit_size_from_the_network(tmp_path):
    import model_records
    cells = tmp_path / "cells.spice"
    unit = "XC{} VGP CHP sky130_fd_pr__cap_mim_m3_1 W={} L={} MF=1 m=1\n"
    compensation = ".subckt ota_stage2 a b\n" + unit.format(9, 30, 30) + ".ends\n"
    cells.write_text(compensation + ".subckt cap_network a b\n" + unit.format(1, 3, 3) + unit.format(2, 3, 3) + ".ends\n")
    assert model_records.unit_size(cells) == ("3", "3")
    cells.write_text(".subckt cap_network a b\n" + unit.format(1, 3, 3) + unit.format(2, 4, 3) + ".ends\n")
    with pytest.raises(RecordError, match="one size"):
        model_records.unit_size(cells)
    cells.write_text(".subckt cap_network a b\nXM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n.ends\n")
    with pytest.raises(RecordError, match="none"):
        model_records.unit_size(cells)
    cells.write_text(compensation)
    with pytest.raises(RecordError, match="no subcircuit cap_network"):
        model_records.unit_size(cells)


def test_drawn_units_spread_as_the_unit_sigma():
    import model_records
    nominal = model_parameters()
    layout = model_records.network(nominal)
    first = model_records.drawn(nominal, layout, 2e-3, 7, 100e-9, False)
    assert first == model_records.drawn(nominal, layout, 2e-3, 7, 100e-9, False)
    assert first.cfb_p != model_records.drawn(nominal, layout, 2e-3, 8, 100e-9, False).cfb_p
    assert (first.step, first.seed, first.en_floor) == (100e-9, 7, 15e-9)
    assert model_records.drawn(nominal, layout, 2e-3, 7, 100e-9, True).en_flicker == 0

    # a group of n units spreads as sigma / sqrt(n)
    draws = [model_records.drawn(nominal, layout, 2e-3, index, 100e-9, False) for index in range(1, 1001)]
    for name, units in (("cfb_n", 5), ("cbit4_p", 16), ("cfix_p", 235)):
        values = np.array([getattr(draw, name) for draw in draws])
        assert values.std() / values.mean() == pytest.approx(2e-3 / math.sqrt(units), rel=0.1)
        assert values.mean() == pytest.approx(units * 19.8e-15, rel=1e-3)


def trim_copy(tmp_path):
    import shutil
    shutil.copytree(CASES / "trim_runs", tmp_path / "runs")
    return tmp_path / "runs", tmp_path / "runs/spec/trim"


def test_trim_reads_every_seed():
    import trim_record as trim
    found = trim.seeds(CASES / "trim_runs")
    assert sorted(found) == list(range(1, 9))
    assert found[6] == (17, 49.8013, 49.9996, pytest.approx(-0.0008))
    assert trim.misses(found) == []
    assert trim.worst(found) == 2


@pytest.mark.parametrize("damage, message", [
    (lambda base: (base / "tt_sample_3/command.log").unlink(), "no such log"),
    (lambda base: (base / "tt_sample_3/command.log").write_text("gain_trimmed = 49.9.1\n"), "not a number"),
    (lambda base: (base / "tt_sample_3/command.log").write_text("trim: mid.txt: no such file\n"), "no trim_code"),
    (lambda base: (base / "tt_sample_3/command.log").write_text("trim_code = 16\ngain_mid = nan\n"), "no gain_mid"),
    (lambda base: __import__("shutil").rmtree(base / "tt_sample_8"), "expected seeds 1 to 8"),
])
def test_trim_fails_on_a_bad_run(tmp_path, damage, message):
    import trim_record as trim
    folder, base = trim_copy(tmp_path)
    damage(base)
    with pytest.raises(RecordError, match=message):
        trim.seeds(folder)


def test_trim_error_must_match_the_gain(tmp_path):
    import trim_record as trim
    folder, base = trim_copy(tmp_path)
    log = base / "tt_sample_2/command.log"
    log.write_text(log.read_text().replace("gain_error_trimmed_pct = 0.1858", "gain_error_trimmed_pct = 0.0858"))
    with pytest.raises(RecordError, match="does not match"):
        trim.seeds(folder)


def test_trim_lists_its_misses(tmp_path):
    import trim_record as trim
    folder, base = trim_copy(tmp_path)
    for seed, gain in ((5, 50.13), (2, 49.86)):
        log = base / f"tt_sample_{seed}/command.log"
        error = abs(gain / 50 - 1) * 100
        log.write_text(f"trim_code = 16\ngain_mid = 50.0\ngain_trimmed = {gain:.6f}\ngain_error_trimmed_pct = {error:.4f}\n")
    found = trim.seeds(folder)
    assert trim.misses(found) == [2, 5]
    assert trim.worst(found) == 2
    trim.main(folder, "make trim", tmp_path / "trim.md")
    text = (tmp_path / "trim.md").read_text()
    assert "Misses against 0.25 %: seed 2 (-0.2800 %), seed 5 (+0.2600 %)." in text
    assert "ota_stage1 extracted, the rest schematic" in text
    assert "| 5 | 16 | 50.0000 | 50.1300 | +0.2600 |" in text


def test_trim_without_misses_says_none(tmp_path):
    import trim_record as trim
    trim.main(CASES / "trim_runs", "make trim", tmp_path / "trim.md")
    assert "Misses against 0.25 %: none." in (tmp_path / "trim.md").read_text()


def test_trim_worst_in_both_orders():
    import trim_record as trim
    first = {1: (16, 50.0, 49.95, -0.1), 2: (16, 50.0, 50.15, 0.3)}
    second = {1: (16, 50.0, 50.15, 0.3), 2: (16, 50.0, 49.95, -0.1)}
    assert first[trim.worst(first)][3] == second[trim.worst(second)][3] == 0.3
    negative = {1: (16, 50.0, 50.05, 0.1), 2: (16, 50.0, 49.85, -0.3)}
    reversed_order = {1: (16, 50.0, 49.85, -0.3), 2: (16, 50.0, 50.05, 0.1)}
    assert negative[trim.worst(negative)][3] == reversed_order[trim.worst(reversed_order)][3] == -0.3


def test_datasheet_commands_are_the_makefiles():
    import datasheet_runs
    makefile = (Path(__file__).resolve().parent.parent / "Makefile").read_text()
    for command in datasheet_runs.COMMANDS.values():
        assert f"\t{command}\n" in makefile


def test_datasheet_helpers():
    import datasheet_runs
    assert datasheet_runs.ohms("350") == 350 and datasheet_runs.ohms("10k") == 10e3
    with pytest.raises(RecordError, match="not a resistance"):
        datasheet_runs.ohms("1meg")
    assert datasheet_runs.slope([49, 50, 51], [3.0, 1.0, -1.0]) == pytest.approx(-2.0)
    assert datasheet_runs.slope([1, 2, 5], [1.0, 2.0, 5.0]) == pytest.approx(1.0)


def fake_ota_runs(folder, supply):
    for seed, idd in enumerate(supply, 1):
        run = folder / "spec" / "ota" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"a0_db = 97.5\ncmfb1_margin_pct = {40 + seed % 7}\n"
                                     f"o1_cm = 0.75\nidd_ota_ua = {idd}\n")


@pytest.mark.parametrize("swing, verdict", [(10.0, "4.01% of its mean, outside"), (2.5, "1.00% of its mean, within")])
def test_ota_spread_judges_the_supply_sigma(tmp_path, swing, verdict):
    import spread
    fake_ota_runs(tmp_path, [250 + swing * (1 if seed % 2 else -1) for seed in range(200)])
    out = tmp_path / "ota.md"
    spread.main("ota", tmp_path, "make ota-spread", out)
    text = out.read_text()
    assert verdict in text
    assert "| cmfb1_range | at least 25 % | 200 | " in text and "| 40 % | 0 |" in text


def test_loop_spread_reads_the_post_log(tmp_path):
    import spread
    for seed in range(1, 201):
        run = tmp_path / "spec" / "loop" / f"tt_sample_{seed}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("vout_cm = 0.9\n")
        (run / "post.log").write_text(f"pm_signal_deg = 87\npm_cmfb1_deg = {60 + seed % 40}\npm_cmfb2_deg = 70\n")
    out = tmp_path / "loop.md"
    spread.main("loop", tmp_path, "make loop-spread", out)
    assert "| pm_cmfb1_seeds | at least 50 deg | 200 | " in out.read_text() and "| 60 deg | 0 |" in out.read_text()
