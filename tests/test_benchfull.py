# ==============================================================================
# test_benchfull.py : the rows, runs and worst figures of make bench-full
# ==============================================================================

import math

import numpy as np
import pytest

from aegle_size import benchfull
from aegle_size.benchfull import FullError

ROW = {"name": "full_scale", "bench": "transfer", "figure": "full_scale_v", "min": 0.6, "max": None,
       "unit": "V", "at": {"single_ended": [0, 1]}, "corners": ["tt", "ss_hot"], "samples": None,
       "statistic": None}
OFFSET = {"name": "offset", "bench": "dc", "figure": "offset_mv", "min": -20, "max": 20, "unit": "mV",
          "at": {"ibias_fraction": [0.1, 1.0]}, "corners": ["tt", "ss_hot"], "samples": 30,
          "statistic": "3sigma"}


def results(values):
    """Figures of the full-scale row keyed as run_all keys them."""
    return {("transfer", corner, (("single_ended", single),), None): {"full_scale_v": value}
            for (corner, single), value in values.items()}


def test_rows_follow_the_specification():
    table = {row["name"]: row for row in benchfull.rows()}
    assert set(table) == {"supply_current", "gm_linearity", "full_scale", "gm_bandwidth", "offset",
                          "output_resistance", "gm_error"}
    assert table["offset"]["samples"] == 30 and len(table["offset"]["corners"]) == 11
    assert table["gm_error"]["corners"] == ["tt"]


def test_short_form_counts_the_signoff_runs():
    keys = benchfull.runs(benchfull.rows(), "short")
    count = {bench: sum(1 for key in keys if key[0] == bench) for bench in ("dc", "tuning", "transfer", "ac")}
    # offset 660, output resistance 132, supply 22 and gm error 1 share the dc bench
    assert count == {"dc": 660 + 132 + 22 + 1, "tuning": 22, "transfer": 264, "ac": 132}


def test_full_form_takes_200_samples_at_tt_only():
    keys = benchfull.runs([OFFSET], "full")
    assert len(keys) == 2 * 200 and {key[1] for key in keys} == {"tt"}


@pytest.mark.parametrize("values, where", [
    ({("tt", 0): 0.7, ("tt", 1): 0.5, ("ss_hot", 0): 0.8, ("ss_hot", 1): 0.65}, "tt_single_ended1"),
    ({("tt", 0): 0.7, ("tt", 1): 0.65, ("ss_hot", 0): 0.8, ("ss_hot", 1): 0.5}, "ss_hot_single_ended1"),
])
def test_worst_in_both_orders(values, where):
    value, miss, place, failed = benchfull.judge(ROW, results(values), "short")
    assert (value, place, failed) == (0.5, where, [])
    assert miss == pytest.approx(0.1)


@pytest.mark.parametrize("value, met", [(0.6, True), (0.5999, False)])
def test_just_past_the_limit(value, met):
    values = {("tt", 0): 0.7, ("tt", 1): value, ("ss_hot", 0): 0.8, ("ss_hot", 1): 0.9}
    assert (benchfull.judge(ROW, results(values), "short")[1] <= 0) == met


def test_a_failed_run_fails_the_row():
    found = results({("tt", 0): 0.7, ("tt", 1): 0.7, ("ss_hot", 0): 0.8})
    found[("transfer", "ss_hot", (("single_ended", 1),), None)] = "transfer at ss_hot: no figure"
    value, miss, _, failed = benchfull.judge(ROW, found, "short")
    assert value is None and miss == math.inf and failed == ["transfer at ss_hot: no figure"]


def test_a_missing_condition_fails():
    with pytest.raises(FullError, match="3 of 4"):
        benchfull.judge(ROW, results({("tt", 0): 0.7, ("tt", 1): 0.7, ("ss_hot", 0): 0.8}), "short")


def test_a_missing_figure_fails():
    found = results({("tt", 0): 0.7, ("tt", 1): 0.7, ("ss_hot", 0): 0.8, ("ss_hot", 1): 0.9})
    found[("transfer", "tt", (("single_ended", 0),), None)] = {"null_mv": 1.0}
    assert benchfull.judge(ROW, found, "short")[3] == ["tt_single_ended0: no full_scale_v"]


def test_not_finite_is_the_worst():
    values = {("tt", 0): 0.7, ("tt", 1): math.nan, ("ss_hot", 0): 0.1, ("ss_hot", 1): 0.9}
    assert benchfull.judge(ROW, results(values), "short")[1] == math.inf


@pytest.mark.parametrize("shift", [5.0, -5.0])
def test_offset_judged_by_mean_and_three_sigma_in_both_signs(shift):
    rng = np.random.default_rng(1)
    found = {}
    for corner in ("tt", "ss_hot"):
        for span in (0.1, 1.0):
            draws = rng.normal(0, 2.0, 30) + (shift if (corner, span) == ("ss_hot", 0.1) else 0)
            for seed, value in enumerate(draws, start=1):
                found[("dc", corner, (("ibias_fraction", span),), seed)] = {"offset_mv": float(value)}
    value, miss, place, _ = benchfull.judge(OFFSET, found, "short")
    values = [found[("dc", "ss_hot", (("ibias_fraction", 0.1),), seed)]["offset_mv"] for seed in range(1, 31)]
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    assert place.startswith("ss_hot_ibias_fraction0.1")
    assert value == pytest.approx(mean + math.copysign(3 * sigma, shift))


def test_statistic_of_one_sample_fails():
    with pytest.raises(FullError, match="under two"):
        benchfull.statistic([1.0], "3sigma")


def test_unknown_statistic_fails():
    with pytest.raises(FullError, match="no statistic"):
        benchfull.statistic([1.0, 2.0], "sigma/mean")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "ota.limits.toml"
    path.write_text("[[spec]]\nname = 'offset'\n")
    with pytest.raises(FullError, match="no specification table"):
        benchfull.rows(path)


def test_unknown_row_fails(tmp_path, capsys):
    assert benchfull.main([str(tmp_path), "--rows", "noise"]) == 1
    assert "no row noise" in capsys.readouterr().err
