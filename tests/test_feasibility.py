# ==============================================================================
# test_feasibility.py : figures of the feasibility study
# ==============================================================================

import json
from pathlib import Path

import numpy as np
import pytest

from aegle_size import attenuator, feasibility, ota, tables

ROOT = Path(__file__).resolve().parents[1]
CASE_SIZES = ROOT / "tests" / "cases" / "ota_sizes.json"
TABLES = ROOT / "build" / "tables"


def even_order(vid, reach_v, sign=1.0):
    """A transfer whose departure is linear in Vid and reaches 5% at reach_v on the side of sign."""
    a = 0.05 / reach_v
    return 0.4 * vid * (1 - sign * a * vid)


# ------------------------------------------------------------------------------
# The 5% point
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sign, side", [(1.0, "-"), (-1.0, "+")])
def test_five_percent_of_an_even_order_transfer(sign, side):
    # an even-order error reaches 5% at the same |Vid| on both sides; the
    # bending term compresses one side and expands the other
    vid = feasibility.single_ended_grid()
    value, found_side, slope = feasibility.five_percent(vid, even_order(vid, 0.5, sign))
    assert value == pytest.approx(0.5, abs=1e-3)
    assert slope == pytest.approx(0.4, rel=1e-6)
    assert found_side in ("+", "-")


@pytest.mark.parametrize("first", ["+", "-"])
def test_five_percent_takes_the_nearer_side_in_either_order(first):
    vid = feasibility.single_ended_grid()
    near, far = 0.3, 0.6
    # a cubic departure of its own on each side, nearer on the first side
    reach = np.where(vid >= 0, near if first == "+" else far, near if first == "-" else far)
    va = 0.4 * vid * (1 - 0.05 * (vid / reach) ** 2)
    value, side, _ = feasibility.five_percent(vid, va)
    assert side == first
    assert value == pytest.approx(near, abs=0.02)


@pytest.mark.parametrize("reach, raises", [(0.89, False), (0.91, True)])
def test_five_percent_just_inside_and_past_the_sweep(reach, raises):
    vid = feasibility.single_ended_grid()
    va = 0.4 * vid * (1 - 0.05 * (vid / reach) ** 2)
    if raises:
        with pytest.raises(feasibility.StudyError, match="stays under 5% out to 0.9 V on both sides"):
            feasibility.five_percent(vid, va)
    else:
        assert feasibility.five_percent(vid, va)[0] == pytest.approx(reach, abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("nan", "not finite"),
    ("falling", "must rise through 0"),
    ("short", "at least 9 needed"),
    ("inverted", "gain .* is not positive"),
])
def test_garbled_transfer_fails(case, message):
    vid = feasibility.single_ended_grid()
    va = even_order(vid, 0.5)
    if case == "nan":
        va[10] = np.nan
    elif case == "falling":
        vid = vid[::-1].copy()
    elif case == "short":
        vid, va = np.array([-0.1, 0.0, 0.1]), np.array([-0.04, 0.0, 0.04])
    else:
        va = -va
    with pytest.raises(feasibility.StudyError, match=message):
        feasibility.five_percent(vid, va)


@pytest.mark.parametrize("text, message", [
    (None, "no sweep written"),
    ("vid io\n0 0\n", "columns .* expected vid and va"),
    ("vid va\n0.1 x\n", "unparsed line"),
    ("v-sweep vid va\n0.1 0.1\n", "rows do not hold the 3 columns"),
])
def test_missing_or_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(feasibility.StudyError, match=message):
        feasibility.read_sweep(path)


# ------------------------------------------------------------------------------
# The pair grown to its share
# ------------------------------------------------------------------------------
def case_devices():
    return ota.read(CASE_SIZES)[1]


def test_grown_pair_doubles_width_and_length_at_four_times_the_area():
    devices = case_devices()
    grown = feasibility.grown_pair(devices, 4.0)
    before, after = devices["ota_pair.MI1"], grown["ota_pair.MI1"]
    assert after.w_um == pytest.approx(2 * before.w_um, rel=0.2)
    assert after.l_um == pytest.approx(2 * before.l_um, abs=0.25)
    assert grown["ota_dva.MA1"] == devices["ota_dva.MA1"]


@pytest.mark.parametrize("growth", [0.0, -1.0, float("nan")])
def test_grown_pair_refuses_a_growth_that_is_no_positive_number(growth):
    with pytest.raises(feasibility.StudyError, match="not a positive number"):
        feasibility.grown_pair(case_devices(), growth)


def test_grown_pair_without_the_pair_fails():
    devices = case_devices()
    del devices["ota_pair.MI2"]
    with pytest.raises(feasibility.StudyError, match="no size for ota_pair.MI2"):
        feasibility.grown_pair(devices, 2.0)


def test_pair_share_refuses_a_share_of_zero():
    with pytest.raises(feasibility.StudyError, match="share 0 mV is not positive"):
        feasibility.pair_share(None, None, None, 0.0)


def test_report_of_a_missing_record_fails(tmp_path, capsys):
    assert feasibility.main(["report", str(ROOT / "build"), str(tmp_path / "absent.json"),
                             str(ROOT / "design" / "ota.toml")]) == 1
    assert "no sizes" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Second simulation: the attenuator's 5% point against ngspice
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_attenuator_alone_against_ngspice(tmp_path, corner):
    record = json.loads(CASE_SIZES.read_text())
    sizes = attenuator.Sizes(**record["attenuator"])
    vcm = 1.65
    process, temp = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}[corner]
    solver = feasibility.attenuator_alone(sizes, vcm, tables.shared(TABLES), [(corner, process, temp)], 3.3)[corner]
    ngspice = feasibility.attenuator_ngspice(sizes, vcm, process, temp, 3.3, tmp_path)
    assert solver[1] == ngspice[1]
    assert solver[0] == pytest.approx(ngspice[0], rel=0.05)
    assert solver[2] == pytest.approx(ngspice[2], rel=0.03)


@pytest.mark.parametrize("argv", [[], ["report", "build"], ["plot", "build"], ["scan", "build", "a", "b", "c"],
                                  ["move", "build", "a", "b", "c", "1"]])
def test_wrong_command_line_is_refused(argv, capsys):
    assert feasibility.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_scan_of_no_knob_fails():
    with pytest.raises(feasibility.StudyError, match="no knob 'ic4_ua'"):
        feasibility.scan(None, None, {}, "ic4_ua", [1.0])


def test_scan_without_values_fails():
    with pytest.raises(feasibility.StudyError, match="no values of ic3_ua"):
        feasibility.scan(None, None, {}, "ic3_ua", [])


def test_move_of_no_knob_fails(tmp_path):
    with pytest.raises(feasibility.StudyError, match="no knob 'ic4_ua'"):
        feasibility.move(None, None, {}, "ic4_ua", 1.0, "design/ota.toml", tmp_path, "design")


@pytest.mark.parametrize("value", [86.5, 201.0])
def test_move_off_the_knob_step_fails(tmp_path, value):
    from aegle_size import sizing
    with pytest.raises(feasibility.StudyError, match="off its range or step"):
        feasibility.move(None, None, sizing.quantized(sizing.KNOBS), "load_r_kohm", value, "design/ota.toml",
                         tmp_path, "design")


# ------------------------------------------------------------------------------
# The attenuator grid of both polarities
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind, rail", [("pmos", "VDD"), ("nmos", "VSS")])
def test_grid_rows_put_the_triode_device_on_its_rail(kind, rail):
    rows = {row[0]: row for row in feasibility.grid_rows(2.0, 3.0, kind)}
    assert rows["XATT.M2P"][1:6] == (kind, "VA_P", "INP", rail, rail)
    # the saturated device's well is its source, VA
    assert rows["XATT.M1P"][4] == rows["XATT.M1P"][5] == "VA_P"
    assert rows["XATT.M1P"][6].w_um == pytest.approx(2.0 * rows["XATT.M2P"][6].w_um)


def test_reach_at_share_lies_inside_the_five_percent_point():
    corner = ("tt", "tt", 27)
    (five, share), gain = feasibility.reach_at(feasibility.grid_rows(1.5, 3.0, "pmos"), 1.4, tables.shared(TABLES),
                                               corner, 3.3, (0.05, 0.025))
    assert 0 < share < five <= feasibility.SWEEP_V
    assert 0.2 < gain < 0.6


# ------------------------------------------------------------------------------
# Second simulation: output resistance against ngspice
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("delta", [-0.6, 0.0])
def test_output_resistance_against_ngspice(case_netlist, tmp_path, delta):
    from dataclasses import replace
    from aegle_size import design, otabench, predict, spice
    att, devices, record = ota.read(CASE_SIZES)
    vcm = record["common_mode_v"]
    setup = predict.setup_of(replace(design.load(), common_mode_v=vcm))
    sizing = predict.Sizing(vcm, att, devices, {})
    where = f"top/iref1.15/out{delta:+.1f}"
    solver = feasibility.output_resistance(sizing, tables.shared(TABLES), setup, [("tt", "tt", 27)])["tt"][2][where]
    ibias_ua = predict.IBIAS_TOP_UA
    iref_ua = predict.IREF_UA * 1.15
    out = vcm + delta
    body = ["VSS VSS 0 0", f"VINP INP 0 {vcm:g}", f"VINN INN 0 {vcm:g}", "VDD VDD 0 {vdd}",
            f"VOUT OUT 0 {out:g}", f"IBIAS VDD IBIAS {ibias_ua:g}u", f"IREF VDD IREF {iref_ua:g}u",
            "XOTA VDD VSS INP INN OUT IBIAS IREF ota"]
    control = ["dc VOUT {:g} {:g} 0.01".format(out - 0.01, out + 0.01),
               "let rout_mohm = 0.02 / abs(i(vout)[2] - i(vout)[0]) / 1e6", "print rout_mohm"]
    log = spice.run(otabench.deck("rout", "tt", 27, case_netlist, body, control), tmp_path, "rout")
    measured = spice.printed(log, "rout_mohm")
    # the bench holds the inputs at VCM rather than at the null, a few mV away
    print(f"{where}: solver {solver:.4g}, ngspice {measured:.4g} MOhm")
    assert solver == pytest.approx(measured, rel=0.15)


# ------------------------------------------------------------------------------
# Attempts in the solver's exact order
# ------------------------------------------------------------------------------
def ranked_record(top, bottom, supply_ua=300.0):
    return {"tiers": {"top": top, "bottom": bottom},
            "constraints": [{"name": "supply_current", "worst": supply_ua, "met": supply_ua <= 400}]}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_rank_puts_the_smaller_top_miss_first_in_either_order(order):
    records = {"a": ranked_record([1.2, 0.1], [3.0]), "b": ranked_record([1.3], [0.1])}
    chosen = {name: records[name] for name in order}
    assert [name for name, _ in feasibility.ranked(chosen)] == ["a", "b"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_rank_compares_the_next_miss_when_the_largest_ties(order):
    records = {"a": ranked_record([1.2, 0.3], []), "b": ranked_record([1.2, 0.4], [])}
    assert [name for name, _ in feasibility.ranked({name: records[name] for name in order})] == ["a", "b"]


def test_rank_puts_a_sizing_over_the_supply_limit_last():
    records = {"over": ranked_record([], [], 401.0), "missing": ranked_record([2.0], [2.0], 399.0)}
    assert [name for name, _ in feasibility.ranked(records)] == ["missing", "over"]


@pytest.mark.parametrize("record", [{}, {"tiers": {"top": []}, "constraints": []},
                                    {"tiers": {"top": ["x"], "bottom": []},
                                     "constraints": [{"name": "supply_current", "worst": 1, "met": True}]}])
def test_rank_of_a_garbled_record_fails(record):
    with pytest.raises(feasibility.StudyError, match="no tiers or supply current"):
        feasibility.ranked({"garbled": record})


def test_rank_of_a_missing_record_fails(tmp_path, capsys):
    assert feasibility.main(["rank", f"a={tmp_path / 'absent.json'}"]) == 1
    assert "no sizes record" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (None, "no knob file"),
    ("{", "no knobs"),
    ('{"knobs": {"vcm_v": 1.5}}', "knobs are not"),
    ("step", "off its range or step"),
])
def test_scan_knob_file_faults_fail(tmp_path, change, message):
    from aegle_size import sizing
    path = tmp_path / "a.knobs.json"
    if change == "step":
        path.write_text(json.dumps({"knobs": dict(sizing.quantized(sizing.KNOBS), vcm_v=1.33)}))
    elif change is not None:
        path.write_text(change)
    with pytest.raises(feasibility.StudyError, match=message):
        feasibility.read_knobs(path)


def test_scan_reads_knobs_on_their_steps(tmp_path):
    from aegle_size import sizing
    path = tmp_path / "a.knobs.json"
    knobs = sizing.quantized(sizing.KNOBS)
    path.write_text(json.dumps({"knobs": knobs}))
    assert feasibility.read_knobs(path) == knobs
