# ==============================================================================
# test_solver.py : solver constraints, figures and command
# ==============================================================================

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aegle_size import mismatch, solver

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "build" / "sizes.json"
PENDING = ROOT / "signoff" / "pending"


# ------------------------------------------------------------------------------
# Constraints on a made-up prediction
# ------------------------------------------------------------------------------
# Every value sits exactly on its limit, so each is met with zero margin.

def corner(**changes):
    span = {"gm_us": 50.0, "offset_sigma_mv": 4.5, "offset_systematic_mv": 1.0, "tau_sum_ns": solver.TAU_SUM_NS,
            "eta": 0.312}
    item = {
        "spans": {"top": dict(span), "bottom": dict(span)},
        "supply_ua": 400.0,
        "dva_overdrive_v": 0.312 * 0.6 / 0.624,
        "dva_inversion": 10.0,
        "pair_inversion": 10.0,
        "slope_error_pct": {"1": 10.0, "0.85": 10.0, "1.15": 10.0},
        "margins_v": {"XDVA.MA1": (0.05, "case")},
        "load_swing": {"case": 0.5},
        "margin_sum_v": {"case": 0.1},
        "full_scale_v": {"case": 0.6},
    }
    for path, value in changes.items():
        target = item
        keys = path.split("/")
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return item


def prediction():
    return {"tt": corner(), "ss_hot": corner()}


def by_name(found):
    return {item.name: item for item in found}


def test_every_constraint_met_on_its_limit():
    found = by_name(solver.constraints(prediction(), 50.0))
    assert len(found) == 12
    assert all(item.met for item in found.values()), [item.name for item in found.values() if not item.met]


PAST = [
    ("supply_current", {"supply_ua": 400.01}),
    ("offset_sigma", {"spans/bottom/offset_sigma_mv": 4.501}),
    ("offset_systematic", {"spans/top/offset_systematic_mv": -1.001}),
    ("time_constants", {"spans/bottom/tau_sum_ns": solver.TAU_SUM_NS + 0.001}),
    ("dva_overdrive", {"dva_overdrive_v": 0.312 * 0.6 / 0.624 - 0.001}),
    ("pair_inversion", {"pair_inversion": 9.99}),
    ("saturation_margin", {"margins_v": {"XDVA.MA1": (0.049, "case")}}),
    ("load_swing", {"load_swing": {"case": 0.501}}),
    ("margin_sum", {"margin_sum_v": {"case": 0.099}}),
    ("full_scale", {"full_scale_v": {"case": 0.599}}),
    ("slope_error", {"slope_error_pct": {"1": 10.0, "0.85": 10.01, "1.15": 10.0}}),
]


@pytest.mark.parametrize("name, changes", PAST, ids=[name for name, _ in PAST])
def test_just_past_a_limit_is_missed_there(name, changes):
    corners = {"tt": corner(), "ss_hot": corner(**changes)}
    found = by_name(solver.constraints(corners, 50.0))
    assert not found[name].met
    assert found[name].missed == ["ss_hot"]
    assert found[name].where.startswith("ss_hot")
    assert [item.name for item in found.values() if not item.met] == [name]


@pytest.mark.parametrize("gm, met", [(55.0, True), (55.01, False), (44.99, False), (45.0, True)])
def test_gm_target_either_side(gm, met):
    corners = {"tt": corner(**{"spans/top/gm_us": gm}), "ss_hot": corner()}
    assert by_name(solver.constraints(corners, 50.0))["gm_target"].met is met


@pytest.mark.parametrize("first, second", [(4.6, 5.0), (5.0, 4.6)])
def test_worst_corner_in_either_order(first, second):
    corners = {"tt": corner(), "tt_hot": corner(**{"spans/top/offset_sigma_mv": first}),
               "ss_hot": corner(**{"spans/bottom/offset_sigma_mv": second})}
    found = by_name(solver.constraints(corners, 50.0))["offset_sigma"]
    worst = "tt_hot top" if first > second else "ss_hot bottom"
    assert found.worst == max(first, second)
    assert found.where == worst
    assert sorted(found.missed) == ["ss_hot", "tt_hot"]


@pytest.mark.parametrize("first, second", [(0.04, 0.02), (0.02, 0.04)])
def test_least_margin_in_either_order(first, second):
    item = corner(margins_v={"XDVA.MA1": (first, "a"), "XPAIR.MI1": (second, "b")})
    found = by_name(solver.constraints({"tt": item, "ss_hot": corner()}, 50.0))["saturation_margin"]
    assert found.worst == min(first, second)
    assert found.where == ("tt XPAIR.MI1 b" if second < first else "tt XDVA.MA1 a")


def test_time_constants_only_at_hot_corners():
    corners = {"tt": corner(**{"spans/top/tau_sum_ns": 100.0}), "ss_hot": corner()}
    assert by_name(solver.constraints(corners, 50.0))["time_constants"].met


def test_prediction_missing_a_figure_fails():
    item = corner()
    del item["spans"]["bottom"]["offset_sigma_mv"]
    with pytest.raises(KeyError):
        solver.constraints({"tt": item, "ss_hot": corner()}, 50.0)


def test_prediction_without_a_hot_corner_fails():
    with pytest.raises(solver.SolverError, match="time_constants"):
        solver.constraints({"tt": corner()}, 50.0)


def test_merit_counts_each_ratio_by_its_factor():
    corners = {"tt": corner(), "ss_hot": corner(supply_ua=440.0, pair_inversion=5.0)}
    assert solver.merit(solver.constraints(corners, 50.0)) == pytest.approx(math.log(1.1) + math.log(2.0))


def test_merit_counts_a_zero_figure_at_its_floor():
    corners = {"tt": corner(), "ss_hot": corner(full_scale_v={"case": 0.0})}
    assert solver.merit(solver.constraints(corners, 50.0)) == pytest.approx(math.log(1 / solver.RATIO_FLOOR))


def test_merit_counts_margins_in_volts():
    corners = {"tt": corner(), "ss_hot": corner(margins_v={"XDVA.MA1": (0.03, "case")})}
    assert solver.merit(solver.constraints(corners, 50.0)) == pytest.approx(0.02 / 0.1)


def test_merit_of_a_sizing_that_meets_everything_is_zero():
    assert solver.merit(solver.constraints(prediction(), 50.0)) == 0.0


# ------------------------------------------------------------------------------
# Figures of a transfer
# ------------------------------------------------------------------------------

def test_slope_error_by_hand():
    ibias = np.array([1.0, 2.0])
    gm = np.array([1.0, 3.0])
    fit = (1 * 1 + 2 * 3) / (1 + 4)
    expected = 100 * max(abs(1 - fit) / fit, abs(3 - 2 * fit) / (2 * fit))
    assert solver.slope_error_pct(ibias, gm) == pytest.approx(expected)


@pytest.mark.parametrize("offset", [0.0, 0.004, -0.01])
def test_full_scale_of_a_tanh_from_its_null(offset):
    # tanh(x)/x falls to 0.95 at x = 0.3930
    vid = solver.SWEEP_V
    io = np.tanh((vid - offset) / 0.5)
    expected = 0.3930 * 0.5
    # the slope fitted over eight steps each side reads a little low, which can
    # move the trip one step out
    assert solver.full_scale(vid, io) == pytest.approx(expected, abs=0.03)


def test_full_scale_through_a_look_up_ripple():
    # a 2% ripple on the local slope, as the piecewise-linear tables give,
    # must not trip the 5% test near the null
    vid = solver.SWEEP_V
    io = np.tanh(vid / 0.5) + 0.02 * 0.05 / (2 * np.pi) * np.sin(2 * np.pi * vid / 0.05)
    assert solver.full_scale(vid, io) == pytest.approx(0.3930 * 0.5, abs=0.03)


def test_full_scale_of_a_flat_transfer_is_zero():
    assert solver.full_scale(solver.SWEEP_V, np.ones_like(solver.SWEEP_V)) == 0.0


# ------------------------------------------------------------------------------
# The default sizing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


def test_common_mode_chosen_within_its_range(record):
    low, high = solver.VCM_RANGE
    assert low <= record["common_mode_v"] <= high


def test_every_corner_predicted(record):
    assert len(record["predicted"]) == 11
    for item in record["predicted"].values():
        assert set(item["top"]) >= {"eta", "av", "gm1_us", "ai", "gm_us", "supply_ua", "tau_sum_ns"}
        assert len(item["full_scale_v"]) == 24


def test_pending_names_each_missed_constraint(record):
    rows = {line.split()[0] for line in PENDING.read_text().splitlines() if line.startswith("aegle:solver")}
    missed = {f"aegle:solver:{item['name']}" for item in record["constraints"] if not item["met"]}
    assert rows == missed


@pytest.mark.parametrize("span", ["top", "bottom"])
def test_dva_pair_offset_by_hand(record, span):
    # each device's Vgs error reaches the input divided by eta: the threshold,
    # and the current factor and width errors over gm/Id; L and the narrow
    # finger's slope add under 1% here and are left out
    kit = mismatch.terms("nmos")
    size = record["devices"]["ota_dva.MA1"]
    width = size["finger_um"] * size["fingers"]
    area = width * size["l_um"]
    eta = record["predicted"]["tt"][span]["eta"]
    over = 1 / record["gm_over_id"][span]["XDVA.MA1"]
    vgs = math.sqrt(kit.threshold_v_um ** 2 / area
                    + over ** 2 * (kit.current_factor_um ** 2 / area + (kit.width_sigma_um / width) ** 2))
    expected = 1e3 * math.sqrt(2) * vgs / eta
    assert record["predicted"]["tt"][span]["offset_sources_mv"]["dva_pair"] == pytest.approx(expected, rel=0.03)


def test_offset_counts_more_than_the_threshold(record):
    # the threshold term alone, 7 mV um for the nmos, falls short of the whole
    size = record["devices"]["ota_dva.MA1"]
    area = size["finger_um"] * size["fingers"] * size["l_um"]
    threshold = math.sqrt(2) * 1e3 * mismatch.terms("nmos").threshold_v_um / math.sqrt(area)
    threshold /= record["predicted"]["tt"]["top"]["eta"]
    assert record["predicted"]["tt"]["top"]["offset_sources_mv"]["dva_pair"] > 1.1 * threshold


def test_time_constant_sum_is_the_mean_of_both_paths(record):
    taus = {net: value["tau_ns"] for net, value in record["poles"]["top"].items()}
    expected = (sum(taus[net] for net in solver.PATH_P) + sum(taus[net] for net in solver.PATH_N)) / 2
    assert record["predicted"]["tt"]["top"]["tau_sum_ns"] == pytest.approx(expected)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def run(tmp_path, text):
    out = tmp_path / "build"
    (out / "tables").parent.mkdir(parents=True, exist_ok=True)
    (out / "tables").symlink_to(ROOT / "build" / "tables")
    (out / solver.OUTPUT).write_text("stale\n")
    design = tmp_path / "mine.toml"
    if text is not None:
        design.write_text(text)
    result = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), "-m", "aegle_size.solver",
                             str(out), str(design)], capture_output=True, text=True)
    return result, out, design


@pytest.mark.parametrize("text, reason", [
    pytest.param("gm_top_us 50\n", "not valid TOML", id="garbled"),
    pytest.param(None, "no such design file", id="missing"),
    pytest.param((ROOT / "design" / "ota.toml").read_text() + "common_mode_v = 2.62\n",
                 "overdrive = -0.0045 V", id="no overdrive"),
])
def test_design_that_cannot_be_sized_writes_nothing(tmp_path, text, reason):
    result, out, design = run(tmp_path, text)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1
    assert str(design) in result.stderr and reason in result.stderr
    assert not (out / solver.OUTPUT).exists()
