import sys
from pathlib import Path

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
