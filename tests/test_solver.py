# ==============================================================================
# test_solver.py : solver constraints, figures and command
# ==============================================================================

import json
import math
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from aegle_size import circuit, constraints, design, loaded, mismatch, ota, predict, report, solver, tables

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "build" / "sizes.json"
PENDING = ROOT / "signoff" / "pending"


# ------------------------------------------------------------------------------
# Constraints on a made-up prediction
# ------------------------------------------------------------------------------
# Every value sits exactly on its limit, so each is met with zero margin.

SETUP = predict.Setup({"top": 1.0, "bottom": 0.1}, 0.6, 0.5e-12, 3.3, 50.0, 50e6, 20.0)


def corner(**changes):
    span = {"gm_us": 50.0, "offset_sigma_mv": 4.5, "offset_systematic_mv": 1.0, "eta": 0.312}
    item = {
        "spans": {"top": dict(span), "bottom": dict(span)},
        "supply_ua": 400.0,
        "dva_overdrive_v": 0.312 * 0.6 / 0.624,
        "dva_inversion": 10.0,
        "pair_inversion": 10.0,
        "slope_error_pct": {"1": 10.0, "0.85": 10.0, "1.15": 10.0},
        "margins_v": {"XDVA.MA1": (0.05, "top/case")},
        "load_swing": {"top/case": 0.5},
        "margin_sum_v": {"top/case": 0.1},
        "full_scale_v": {"top/case": 0.6},
        "gm_bandwidth_mhz": {"top/iref0.85/balanced": 50.0, "bottom/iref1.15/inp+0.6": 50.0},
        "load_fraction": {"top/iref0.85/balanced": 0.9, "bottom/iref1.15/inp+0.6": 0.9},
        "own_bandwidth_mhz": {"top/iref0.85/balanced": 60.0, "bottom/iref1.15/inp+0.6": 60.0},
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
    found = by_name(constraints.constraints(prediction(), SETUP))
    assert len(found) == 12
    assert all(item.met for item in found.values()), [item.name for item in found.values() if not item.met]


PAST = [
    ("supply_current", {"supply_ua": 400.01}),
    ("offset_sigma", {"spans/bottom/offset_sigma_mv": 4.501}),
    ("offset_systematic", {"spans/top/offset_systematic_mv": -1.001}),
    ("gm_bandwidth", {"gm_bandwidth_mhz": {"top/iref0.85/balanced": 50.0, "bottom/iref1.15/inp+0.6": 49.999}}),
    ("dva_overdrive", {"dva_overdrive_v": 0.312 * 0.6 / 0.624 - 0.001}),
    ("pair_inversion", {"pair_inversion": 9.99}),
    ("saturation_margin", {"margins_v": {"XDVA.MA1": (0.049, "top/case")}}),
    ("load_swing", {"load_swing": {"top/case": 0.501}}),
    ("margin_sum", {"margin_sum_v": {"top/case": 0.099}}),
    ("full_scale", {"full_scale_v": {"top/case": 0.599}}),
    ("slope_error", {"slope_error_pct": {"1": 10.0, "0.85": 10.01, "1.15": 10.0}}),
]


@pytest.mark.parametrize("name, changes", PAST, ids=[name for name, _ in PAST])
def test_just_past_a_limit_is_missed_there(name, changes):
    corners = {"tt": corner(), "ss_hot": corner(**changes)}
    found = by_name(constraints.constraints(corners, SETUP))
    assert not found[name].met
    assert found[name].missed == ["ss_hot"]
    assert found[name].where.startswith("ss_hot")
    assert [item.name for item in found.values() if not item.met] == [name]


@pytest.mark.parametrize("gm, met", [(55.0, True), (55.01, False), (44.99, False), (45.0, True)])
def test_gm_target_either_side(gm, met):
    corners = {"tt": corner(**{"spans/top/gm_us": gm}), "ss_hot": corner()}
    assert by_name(constraints.constraints(corners, SETUP))["gm_target"].met is met


@pytest.mark.parametrize("first, second", [(4.6, 5.0), (5.0, 4.6)])
def test_worst_corner_in_either_order(first, second):
    corners = {"tt": corner(), "tt_hot": corner(**{"spans/top/offset_sigma_mv": first}),
               "ss_hot": corner(**{"spans/bottom/offset_sigma_mv": second})}
    found = by_name(constraints.constraints(corners, SETUP))["offset_sigma"]
    worst = "tt_hot top" if first > second else "ss_hot bottom"
    assert found.worst == max(first, second)
    assert found.where == worst
    assert sorted(found.missed) == ["ss_hot", "tt_hot"]


@pytest.mark.parametrize("first, second", [(0.04, 0.02), (0.02, 0.04)])
def test_least_margin_in_either_order(first, second):
    item = corner(margins_v={"XDVA.MA1": (first, "top/a"), "XPAIR.MI1": (second, "bottom/b")})
    found = by_name(constraints.constraints({"tt": item, "ss_hot": corner()}, SETUP))["saturation_margin"]
    assert found.worst == min(first, second)
    assert found.where == ("tt XPAIR.MI1 bottom/b" if second < first else "tt XDVA.MA1 top/a")


@pytest.mark.parametrize("first, second", [(20.0, 30.0), (30.0, 20.0)])
def test_least_bandwidth_in_either_order(first, second):
    item = corner(gm_bandwidth_mhz={"top/iref0.85/balanced": first, "bottom/iref0.85/inp-0.6": second})
    found = by_name(constraints.constraints({"tt": corner(), "ff_cold": item}, SETUP))["gm_bandwidth"]
    assert found.worst == min(first, second)
    assert found.where == ("ff_cold top/iref0.85/balanced" if first < second else "ff_cold bottom/iref0.85/inp-0.6")
    assert found.missed == ["ff_cold"]


def test_bandwidth_judged_at_every_corner():
    corners = {"tt": corner(gm_bandwidth_mhz={"top/iref0.85/balanced": 10.0}), "ss_hot": corner()}
    assert by_name(constraints.constraints(corners, SETUP))["gm_bandwidth"].missed == ["tt"]


@pytest.mark.parametrize("path", ["spans/bottom/offset_sigma_mv", "gm_bandwidth_mhz"])
def test_prediction_missing_a_figure_fails(path):
    item = corner()
    *parents, last = path.split("/")
    target = item
    for key in parents:
        target = target[key]
    del target[last]
    with pytest.raises(KeyError):
        constraints.constraints({"tt": item, "ss_hot": corner()}, SETUP)


def test_prediction_without_a_bandwidth_condition_fails():
    with pytest.raises(ValueError):
        constraints.constraints({"tt": corner(gm_bandwidth_mhz={})}, SETUP)


def test_constraints_follow_the_linear_range():
    narrow = predict.Setup({"top": 1.0, "bottom": 0.1}, 0.3, 0.5e-12, 3.3, 50.0, 50e6, 20.0)
    item = corner(full_scale_v={"top/case": 0.45})
    wide = by_name(constraints.constraints({"tt": item}, SETUP))
    narrowed = by_name(constraints.constraints({"tt": item}, narrow))
    assert not wide["full_scale"].met and narrowed["full_scale"].met
    assert narrowed["dva_overdrive"].margin > wide["dva_overdrive"].margin


# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

def tiers_of(**changes):
    return constraints.tiers(constraints.constraints({"tt": corner(), "ss_hot": corner(**changes)}, SETUP))


def test_ratio_scores_by_its_log():
    found = tiers_of(supply_ua=440.0, pair_inversion=5.0)
    assert found["top"] == pytest.approx([math.log(1.1)])
    assert found["bottom"] == pytest.approx([math.log(2.0)])


def test_zero_on_a_lower_bound_scores_without_limit():
    assert tiers_of(full_scale_v={"top/case": 0.0})["top"] == [math.inf]


def test_margin_scores_by_its_shortfall_in_volts():
    assert tiers_of(margins_v={"XDVA.MA1": (0.03, "bottom/case")})["bottom"] == pytest.approx([0.2])


def test_gm_target_scores_past_its_tolerance():
    assert tiers_of(**{"spans/top/gm_us": 50.0})["top"] == []
    found = constraints.tiers(constraints.constraints({"tt": corner(**{"spans/top/gm_us": 60.0})}, SETUP))
    assert found["top"] == pytest.approx([math.log(1.2) - math.log(1.1)])


def test_sizing_that_meets_everything_has_no_misses():
    found = constraints.constraints(prediction(), SETUP)
    assert constraints.tiers(found) == {"top": [], "bottom": []}
    assert constraints.scalar(found) == pytest.approx(400.0 / 1e3)


def sizing_a_b():
    # A is dead at full scale with 60 mV of offset, B reaches 0.58 V with 61 mV
    a = corner(full_scale_v={"top/case": 0.0}, **{"spans/top/offset_sigma_mv": 60.0})
    b = corner(full_scale_v={"top/case": 0.58}, **{"spans/top/offset_sigma_mv": 61.0})
    return [constraints.constraints({"tt": item}, SETUP) for item in (a, b)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_live_stage_ranks_above_a_dead_one(order):
    found = [sizing_a_b()[k] for k in order]
    by_key = min(range(2), key=lambda k: constraints.key(found[k]))
    by_scalar = min(range(2), key=lambda k: constraints.scalar(found[k]))
    assert order[by_key] == 1 and order[by_scalar] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_top_of_the_span_ranks_first(order):
    # the same miss at the bottom ranks above it at the top
    shapes = [corner(**{"spans/top/offset_sigma_mv": 9.0}), corner(**{"spans/bottom/offset_sigma_mv": 9.0})]
    found = [constraints.constraints({"tt": shapes[k]}, SETUP) for k in order]
    best = min(range(2), key=lambda k: constraints.key(found[k]))
    assert order[best] == 1
    assert order[min(range(2), key=lambda k: constraints.scalar(found[k]))] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tier_compares_its_sorted_misses_largest_first(order):
    # [log 3, log 1.2] ranks above [log 3.3]
    shapes = [corner(**{"spans/top/offset_sigma_mv": 13.5}),
              corner(**{"spans/top/offset_sigma_mv": 4.5 * 3.3})]
    shapes[0]["spans"]["top"]["offset_systematic_mv"] = 1.2
    found = [constraints.constraints({"tt": shapes[k]}, SETUP) for k in order]
    assert order[min(range(2), key=lambda k: constraints.key(found[k]))] == 0
    assert order[min(range(2), key=lambda k: constraints.scalar(found[k]))] == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_over_supply_ranks_last(order):
    shapes = [corner(supply_ua=400.01), corner(full_scale_v={"top/case": 0.0})]
    found = [constraints.constraints({"tt": shapes[k]}, SETUP) for k in order]
    assert order[min(range(2), key=lambda k: constraints.key(found[k]))] == 1
    assert order[min(range(2), key=lambda k: constraints.scalar(found[k]))] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_zero_bandwidth_ranks_by_its_response(order):
    # neither comes within 3 dB; the one that brings more of gm to the load
    # over a wider band ranks better
    label = "top/iref0.85/balanced"
    shapes = [(0.3, 0.6), (0.55, 1.0)]
    found = []
    for fraction, own in (shapes[k] for k in order):
        item = corner(gm_bandwidth_mhz={label: 0.0}, load_fraction={label: fraction}, own_bandwidth_mhz={label: own})
        found.append(constraints.constraints({"tt": item}, SETUP))
        assert by_name(found[-1])["gm_bandwidth"].worst == 0.0
    better = order.index(1)
    assert min(range(2), key=lambda k: constraints.key(found[k])) == better
    assert constraints.tiers(found[better])["top"] == pytest.approx([math.log(50.0 / (1.0 * 0.55 / loaded.WITHIN))])


# ------------------------------------------------------------------------------
# Figures of a transfer
# ------------------------------------------------------------------------------
GRID = predict.sweep_grid(0.6)


def test_sweep_grids_of_a_linear_range():
    assert GRID == pytest.approx(np.arange(-45, 46) * 0.02, abs=1e-12)
    assert predict.peaks_grid(0.3) == pytest.approx([-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3], abs=1e-12)
    assert 0.3 in predict.sweep_grid(0.3) and -0.3 in predict.sweep_grid(0.3)


@pytest.mark.parametrize("low, high", [(4.0, 1.0), (1.0, 4.0)])
def test_linear_range_is_the_nearer_side(low, high):
    # a departure a Vid^2 reaches its share at sqrt(share / a), either side
    vid = GRID
    deviation = np.where(vid > 0, high, low) * vid ** 2
    found, bounded = predict.linear_range(vid, deviation, 0.01)
    assert found == pytest.approx(math.sqrt(0.01 / max(low, high)), abs=0.002)
    assert not bounded


@pytest.mark.parametrize("share, inside", [(0.0999, True), (0.1001, False)])
def test_linear_range_either_side_of_the_sweep_end(share, inside):
    # the departure at the sweep's end, 0.9 V, is exactly 0.1
    deviation = 0.1 * (GRID / 0.9) ** 2
    found, bounded = predict.linear_range(GRID, deviation, share)
    assert bounded is not inside
    assert bool(found < 0.9) is inside


def test_linear_range_skips_the_null():
    deviation = 0.5 * np.abs(GRID) ** 0.1 * (np.abs(GRID) < 0.015) + GRID ** 2
    assert predict.linear_range(GRID, deviation, 0.01)[0] == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("vid, deviation, share, message", [
    (GRID, np.where(GRID > 0.5, np.nan, GRID ** 2), 0.5, "not finite"),
    (GRID[::-1], GRID ** 2, 0.01, "not finite and rising"),
    (GRID[:-1], GRID ** 2, 0.01, "differ in shape"),
    (GRID, GRID ** 2, 0.0, "not positive"),
], ids=["nan", "falling", "shape", "share"])
def test_garbled_linear_range_fails(vid, deviation, share, message):
    with pytest.raises(predict.SolverError, match=message):
        predict.linear_range(vid, deviation, share)


def dynamic_corner(gm_top, gm_bottom, range_v=0.3, scales=(1.0, 2.0)):
    item = {"spans": {}, "linear_range_v": {}}
    for span, gm in (("top", gm_top), ("bottom", gm_bottom)):
        item["spans"][span] = {"gm_us": gm, "offset_devices_mv": {"XATT.M1PA": 1.0, "XDVA.MA1": 2.0,
                                                                  "XBIAS.MB1": 2.0, "XPAIR.MI1": 3.0,
                                                                  "XP1.MW1": 1.0, "XN.MW1": 1.0}}
        for condition, scale in zip("ab", scales):
            item["linear_range_v"][f"{span}/{condition}"] = {
                stage: {"volts": range_v * scale, "bounded": False} for stage in predict.STAGE_SHARES}
    return item


@pytest.mark.parametrize("order, scales", [(("ff_cold", "ss_hot"), (1.0, 2.0)), (("ss_hot", "ff_cold"), (1.0, 2.0)),
                                           (("ff_cold", "ss_hot"), (2.0, 1.0))])
def test_dynamic_range_at_the_corners_of_highest_and_lowest_gm(order, scales):
    gm = {"ff_cold": (60.0, 6.5), "ss_hot": (40.0, 4.0)}
    corners = {name: dynamic_corner(*gm[name], range_v=(0.3 if name == "ff_cold" else 0.2) / min(scales),
                                    scales=scales) for name in order}
    found = report.dynamic_ranges(corners, SETUP)
    picked = {(row["span"], row["gm"]): row["corner"] for row in found["rows"]}
    assert picked == {("top", "highest"): "ff_cold", ("top", "lowest"): "ss_hot",
                      ("bottom", "highest"): "ff_cold", ("bottom", "lowest"): "ss_hot"}
    dva = next(row for row in found["rows"] if row["stage"] == "dva" and row["corner"] == "ss_hot")
    assert dva["range_v"] == pytest.approx(0.2) and dva["where"].endswith("/a" if scales[0] < scales[1] else "/b")
    assert dva["sigma_mv"] == pytest.approx(math.sqrt(8.0))
    assert dva["ratio"] == pytest.approx(200 / math.sqrt(8.0))
    assert found["needed"] == pytest.approx(0.6 / (0.020 / 3))


def test_dynamic_range_of_a_stage_without_mismatch_fails():
    item = dynamic_corner(50.0, 5.0)
    for span in ("top", "bottom"):
        del item["spans"][span]["offset_devices_mv"]["XATT.M1PA"]
    with pytest.raises(predict.SolverError, match="attenuator has no offset sigma"):
        report.dynamic_ranges({"tt": item}, SETUP)


def test_slope_error_by_hand():
    ibias = np.array([1.0, 2.0])
    gm = np.array([1.0, 3.0])
    fit = (1 * 1 + 2 * 3) / (1 + 4)
    expected = 100 * max(abs(1 - fit) / fit, abs(3 - 2 * fit) / (2 * fit))
    assert predict.slope_error_pct(ibias, gm) == pytest.approx(expected)


@pytest.mark.parametrize("offset", [0.0, 0.004, -0.01])
def test_full_scale_of_a_tanh_from_its_null(offset):
    # tanh(x)/x falls to 0.95 at x = 0.3930
    vid = GRID
    io = np.tanh((vid - offset) / 0.5)
    expected = 0.3930 * 0.5
    # the slope fitted over eight steps each side reads a little low, which can
    # move the trip one step out
    assert predict.full_scale(vid, io) == pytest.approx(expected, abs=0.03)


def test_full_scale_through_a_look_up_ripple():
    # a 2% ripple on the local slope, as the piecewise-linear tables give,
    # must not trip the 5% test near the null
    vid = GRID
    io = np.tanh(vid / 0.5) + 0.02 * 0.05 / (2 * np.pi) * np.sin(2 * np.pi * vid / 0.05)
    assert predict.full_scale(vid, io) == pytest.approx(0.3930 * 0.5, abs=0.03)


def test_full_scale_of_a_flat_transfer_is_zero():
    assert predict.full_scale(GRID, np.ones_like(GRID)) == 0.0


# ------------------------------------------------------------------------------
# The default sizing
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record():
    return json.loads(RECORD.read_text())


def test_common_mode_chosen_within_its_range(record):
    low, high = predict.VCM_RANGE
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


def dva_device(record, name):
    """The record's key of a DVA device, in whichever DVA cell the sizing draws."""
    keys = [key for key in record["devices"] if key.split(".")[0] in ("ota_dva", "ota_dva_r") and key.endswith(f".{name}")]
    assert len(keys) == 1, keys
    return keys[0]


@pytest.mark.parametrize("span", ["top", "bottom"])
def test_dva_pair_offset_by_hand(record, span):
    # each device's Vgs error reaches the input divided by eta: the threshold,
    # and the current factor and width errors over gm/Id; L and the narrow
    # finger's slope add under 1% here and are left out
    kit = mismatch.terms("nmos")
    size = record["devices"][dva_device(record, "MA1")]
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
    size = record["devices"][dva_device(record, "MA1")]
    area = size["finger_um"] * size["fingers"] * size["l_um"]
    threshold = math.sqrt(2) * 1e3 * mismatch.terms("nmos").threshold_v_um / math.sqrt(area)
    threshold /= record["predicted"]["tt"]["top"]["eta"]
    assert record["predicted"]["tt"]["top"]["offset_sources_mv"]["dva_pair"] > 1.1 * threshold


def test_time_constant_sum_is_the_mean_of_both_paths(record):
    taus = {net: value["tau_ns"] for net, value in record["poles"]["top"].items()}
    expected = (sum(taus[net] for net in predict.PATH_P) + sum(taus[net] for net in predict.PATH_N)) / 2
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


# ------------------------------------------------------------------------------
# Design inputs, each changed alone
# ------------------------------------------------------------------------------
# The default sizing is predicted at tt with the default inputs and with one
# input changed, so each input must move the constraint that it sets.

DEFAULT = design.load()


def test_default_inputs_are_the_specification_conditions_by_value():
    rows = {row["name"]: row for row in tomllib.loads(design.LIMITS.read_text())["spec"]}
    assert DEFAULT.linear_range_v == rows["full_scale"]["min"]
    assert sorted(rows["full_scale"]["at"]["out_delta_v"]) == [-DEFAULT.linear_range_v, 0.0, DEFAULT.linear_range_v]
    assert sorted(rows["gm_bandwidth"]["at"]["input_delta_v"]) == [-DEFAULT.linear_range_v, 0.0,
                                                                     DEFAULT.linear_range_v]
    assert sorted(rows["gm_bandwidth"]["at"]["ibias_fraction"]) == [1 / DEFAULT.tuning_span, 1.0]
    assert sorted(rows["gm_bandwidth"]["at"]["iref_fraction"]) == list(predict.IREF_WINDOW)
    assert f"a {DEFAULT.load_pf:g} pF load" in rows["gm_bandwidth"]["about"]
    corners = tomllib.loads(design.LIMITS.read_text())["corner"]
    assert {corner["vdd"] for corner in corners} == {DEFAULT.supply_v}


def test_setup_follows_the_design_inputs():
    changed = design.Design(**{**DEFAULT.__dict__, "tuning_span": 20.0, "linear_range_v": 0.3, "load_pf": 5.0})
    setup = predict.setup_of(changed)
    assert setup.spans == {"top": 1.0, "bottom": 0.05}
    assert setup.linear_range_v == 0.3
    assert setup.load_f == pytest.approx(5e-12, rel=1e-12, abs=0)
    assert predict.setup_of(DEFAULT).bandwidth_hz == 50e6


@pytest.fixture(scope="module")
def screened():
    att, devices, record = ota.read(RECORD)
    sizing = predict.Sizing(record["common_mode_v"], att, devices, record["currents"])
    models = circuit.Models(tables.shared(ROOT / "build" / "tables"), "tt", 27)

    def run(**changes):
        inputs = design.Design(**{**DEFAULT.__dict__, **changes})
        setup = predict.setup_of(inputs)
        item = predict.predict_corner(sizing, models, setup, full=False)
        return item, by_name(constraints.constraints({"tt": item}, setup))
    return run


def test_default_inputs_are_the_specification_conditions(screened):
    item, _ = screened()
    labels = {label.split("/", 2)[2] for label in item["gm_bandwidth_mhz"]}
    assert labels == {"balanced", "inp-0.6", "inp+0.0", "inp+0.6"}
    assert {label.split("/")[1] for label in item["gm_bandwidth_mhz"]} == {"iref0.85", "iref1.15"}
    assert {label.rsplit("out", 1)[1] for label in item["load_swing"]} == {"-0.6", "+0.0", "+0.6"}


def test_tuning_span_sets_the_bottom(screened):
    base, found = screened()
    wide, widened = screened(tuning_span=20.0)
    assert widened["pair_inversion"].worst < found["pair_inversion"].worst
    assert wide["spans"]["bottom"]["offset_sigma_mv"] > base["spans"]["bottom"]["offset_sigma_mv"]
    assert wide["spans"]["bottom"]["gm_us"] < base["spans"]["bottom"]["gm_us"]
    assert wide["spans"]["top"]["gm_us"] == pytest.approx(base["spans"]["top"]["gm_us"], rel=1e-6)


def test_linear_range_sets_the_peaks(screened):
    _, found = screened()
    narrow, narrowed = screened(linear_range_v=0.3)
    assert narrowed["saturation_margin"].worst > found["saturation_margin"].worst
    assert narrowed["load_swing"].worst < found["load_swing"].worst
    assert {label.rsplit("inp", 1)[-1] for label in narrow["gm_bandwidth_mhz"] if "inp" in label} == \
        {"-0.3", "+0.0", "+0.3"}


@pytest.mark.parametrize("load_pf", [0.05, 5.0])
def test_load_sets_the_share_of_gm_in_the_band(screened, load_pf):
    # the load shares Io with the OTA's own output capacitance, so a larger
    # load takes more of it and a smaller one less
    base, found = screened()
    item, changed = screened(load_pf=load_pf)
    label = "top/iref0.85/balanced"
    if load_pf > 0.5:
        assert item["load_fraction"][label] > base["load_fraction"][label]
        assert changed["gm_bandwidth"].worst >= found["gm_bandwidth"].worst
    else:
        assert item["load_fraction"][label] < base["load_fraction"][label]
        assert changed["gm_bandwidth"].worst <= found["gm_bandwidth"].worst
