# ==============================================================================
# test_otabench.py : loaded bandwidth and offset Monte Carlo benches
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from aegle_size import circuit, design, ota, otabench, predict, spice, tables
from aegle_size.fullscale import analyse, read_columns

ROOT = Path(__file__).resolve().parents[1]
CASE_SIZES = ROOT / "tests" / "cases" / "ota_sizes.json"
DRIVES = ("balanced", "inp-0.6", "inp+0.0", "inp+0.6")


def case_record():
    return json.loads(CASE_SIZES.read_text())


# ------------------------------------------------------------------------------
# Output files
# ------------------------------------------------------------------------------

def write_offsets(path, rows):
    copies = len(rows[0]) - 1
    lines = [" ".join(["v-sweep", *(f"v(vid{index})" for index in range(copies))])]
    lines += [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_rows(last, previous=None):
    """Rows of a loop gain sweep whose last two steps hold previous and last."""
    start, stop, step = otabench.LOOP_DECADES
    gains = np.arange(start, stop + step / 2, step)
    previous = last if previous is None else previous
    rows = [[gain, *(0.5 * np.array(last))] for gain in gains[:-2]]
    return rows + [[gains[-2], *previous], [gains[-1], *last]]


def write_loaded(path, frequency, ratio):
    lines = ["frequency ratio"] + [f"{f:.12e} {r:.12e}" for f, r in zip(frequency, ratio)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_frequencies():
    start, stop = otabench.LOAD_SWEEP_HZ
    return np.logspace(math.log10(start), math.log10(stop),
                       otabench.sweep_points(start, stop, otabench.LOAD_POINTS))


def test_offsets_read_at_the_last_gain(tmp_path):
    path = write_offsets(tmp_path / "offsets.txt", loop_rows([0.012, -0.004]))
    assert otabench.read_offsets(path, 2) == pytest.approx([0.012, -0.004])


def test_missing_offsets_fail(tmp_path):
    with pytest.raises(otabench.BenchError, match="absent.txt"):
        otabench.read_offsets(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("-0.004", "x0.004"), "not a number"),
    (lambda text: text.replace("-0.004", "nan"), "not finite"),
    (lambda text: text.replace("v(vid1)", "v(vid7)"), "no column v\\(vid1\\)"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "loop gain swept over 20 steps"),
    (lambda text: text.rsplit("-0.004", 1)[0] + "-0.004 7\n", "fields, expected"),
    (lambda text: "", "empty"),
], ids=["text", "nan", "column", "short sweep", "extra field", "empty"])
def test_garbled_offsets_fail(tmp_path, change, message):
    path = write_offsets(tmp_path / "offsets.txt", loop_rows([0.012, -0.004]))
    path.write_text(change(path.read_text()))
    with pytest.raises(otabench.BenchError, match=message):
        otabench.read_offsets(path, 2)


def test_unsettled_copy_fails(tmp_path):
    path = write_offsets(tmp_path / "offsets.txt", loop_rows([0.012, -0.004], [0.012, -0.0039]))
    with pytest.raises(otabench.BenchError, match="copy 1 still moves"):
        otabench.read_offsets(path, 2)


def test_copy_at_the_loop_bound_fails(tmp_path):
    path = write_offsets(tmp_path / "offsets.txt", loop_rows([0.012, -0.29]))
    with pytest.raises(otabench.BenchError, match="copy 1 sits at -0.29 V"):
        otabench.read_offsets(path, 2)


def test_band_edge_of_one_pole(tmp_path):
    frequency = sweep_frequencies()
    ratio = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)
    path = write_loaded(tmp_path / "loaded.txt", frequency, ratio)
    edge, plateau, own = otabench.read_loaded(path)
    assert edge == pytest.approx(1e6, rel=1e-3)
    assert plateau == pytest.approx(1.0, rel=1e-6)
    assert own == pytest.approx(1e6, rel=1e-3)


def test_plateau_below_3_db(tmp_path):
    frequency = sweep_frequencies()
    ratio = 0.55 / np.sqrt(1 + (frequency / 1e6) ** 2)
    path = write_loaded(tmp_path / "loaded.txt", frequency, ratio)
    edge, plateau, own = otabench.read_loaded(path)
    assert edge == 0.0
    assert plateau == pytest.approx(0.55, rel=1e-6)
    assert own == pytest.approx(1e6, rel=1e-3)


def test_missing_loaded_sweep_fails(tmp_path):
    with pytest.raises(otabench.BenchError, match="absent.txt"):
        otabench.read_loaded(tmp_path / "absent.txt")


@pytest.mark.parametrize("cut, value, message", [
    (None, "1.0e+00x", "not a number"),
    (None, "inf", "not finite"),
    (-1, None, "320 frequencies, expected 321"),
    (None, "1.0", "still within 3 dB"),
], ids=["text", "inf", "short sweep", "undecided"])
def test_garbled_loaded_sweep_fails(tmp_path, cut, value, message):
    frequency = sweep_frequencies()
    ratio = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)
    path = write_loaded(tmp_path / "loaded.txt", frequency[:cut], ratio[:cut])
    if value is not None:
        lines = path.read_text().splitlines()
        lines[1:] = [f"{line.split()[0]} {value}" for line in lines[1:]]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(otabench.BenchError, match=message):
        otabench.read_loaded(path)


# ------------------------------------------------------------------------------
# Record and drives
# ------------------------------------------------------------------------------

def test_span_fractions_set_ibias():
    record = case_record()
    record["span_fractions"] = {"top": 0.9, "bottom": 0.2}
    assert otabench.conditions(record, "top") == pytest.approx((1.5, 9.0, 10.0))
    assert otabench.conditions(record, "bottom") == pytest.approx((1.5, 2.0, 10.0))


@pytest.mark.parametrize("measure", [
    lambda record, netlist, folder: otabench.loaded_bandwidth(record, netlist, "tt", "top", "balanced",
                                                              0.85, folder),
    lambda record, netlist, folder: otabench.offset_samples(record, netlist, "top", 2, 1, folder),
], ids=["loaded_bandwidth", "offset_samples"])
def test_record_without_span_fractions_fails(case_netlist, tmp_path, measure):
    record = case_record()
    del record["span_fractions"]
    with pytest.raises(otabench.BenchError, match="no span_fractions"):
        measure(record, case_netlist, tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("fractions, message", [
    ({"top": 1.0}, "span_fractions has no bottom"),
    ({"top": 1.0, "bottom": 0}, "span_fractions: bottom = 0 is not a positive number"),
    ({"top": 1.0, "bottom": "0.1"}, "span_fractions: bottom = '0.1' is not a positive number"),
    ([1.0, 0.1], "no span_fractions"),
], ids=["missing span", "zero", "text", "list"])
def test_garbled_span_fractions_fail(fractions, message):
    record = case_record()
    record["span_fractions"] = fractions
    with pytest.raises(otabench.BenchError, match=message):
        otabench.conditions(record, "bottom")


def test_drive_labels_follow_linear_range():
    assert tuple(otabench.loaded_drives(case_record())) == DRIVES
    record = case_record()
    record["linear_range_v"] = 0.5
    assert otabench.loaded_drives(record) == {"balanced": None, "inp-0.5": -0.5, "inp+0.0": 0.0,
                                              "inp+0.5": 0.5}


@pytest.mark.parametrize("drive", ["inp+0.3", "single", "inp+0.6 "])
def test_unknown_drive_fails(case_netlist, tmp_path, drive):
    expected = "no drive .* expected one of balanced, inp-0.6, inp\\+0.0, inp\\+0.6"
    with pytest.raises(otabench.BenchError, match=expected):
        otabench.loaded_bandwidth(case_record(), case_netlist, "tt", "top", drive, 0.85, tmp_path)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("key", ["load_pf", "linear_range_v"])
def test_record_without_load_or_range_fails(case_netlist, tmp_path, key):
    record = case_record()
    del record[key]
    with pytest.raises(otabench.BenchError, match=f"sizes record has no {key}"):
        otabench.loaded_bandwidth(record, case_netlist, "tt", "top", "balanced", 0.85, tmp_path)


@pytest.mark.parametrize("fraction", [0, -0.85, "0.85", True])
def test_garbled_iref_fraction_fails(case_netlist, tmp_path, fraction):
    with pytest.raises(otabench.BenchError, match="IREF fraction"):
        otabench.loaded_bandwidth(case_record(), case_netlist, "tt", "top", "balanced", fraction, tmp_path)


@pytest.mark.parametrize("samples", [1, 0, 2.5, True])
def test_garbled_sample_count_fails(case_netlist, tmp_path, samples):
    with pytest.raises(otabench.BenchError, match="no Monte Carlo"):
        otabench.offset_samples(case_record(), case_netlist, "top", samples, 1, tmp_path)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_decks_split_by_count_with_a_seed_each(tmp_path):
    tasks = otabench.offset_tasks(case_record(), tmp_path / "ota.spice", "top", 60, 5, tmp_path)
    assert list(tasks) == ["seed5", "seed6", "seed7"]


def test_offset_deck_draws_the_kit_mismatch(case_netlist):
    text = otabench.offset_deck(case_record(), case_netlist, "bottom", 3, 11)
    lines = text.splitlines()
    assert [line.split()[-1] for line in lines if line.startswith(".lib")] == ["mos_tt_mismatch"]
    assert ".options seed=11 reltol=1e-6 vntol=1e-9 abstol=1e-15" in lines
    assert [line.split()[0] for line in lines if line.endswith(" ota")] == ["X0", "X1", "X2"]
    assert "IBIAS2 VDD IBIAS2 1u" in lines


def test_loaded_deck_holds_out_at_dc_only(case_netlist):
    lines = otabench.loaded_deck(case_record(), case_netlist, "tt", "top", "inp-0.6", 1.15).splitlines()
    assert "VDP   INP CM -0.6 AC 1" in lines
    assert "VDN   INN CM 0" in lines
    assert f"LHOLD LOAD OUT_LOAD {otabench.HOLD_H:g}" in lines
    assert "CLOAD CAP VSS 0.5p" in lines
    assert "IREF_LOAD  VDD_LOAD IREF_LOAD 11.5u" in lines


# ------------------------------------------------------------------------------
# ngspice runs on the case sizes
# ------------------------------------------------------------------------------

def test_offset_copies_differ_and_repeat(case_netlist, tmp_path):
    first = otabench.offset_run(case_record(), case_netlist, "top", 2, 3, tmp_path / "first")
    again = otabench.offset_run(case_record(), case_netlist, "top", 2, 3, tmp_path / "again")
    other = otabench.offset_run(case_record(), case_netlist, "top", 2, 4, tmp_path / "other")
    assert abs(first[0] - first[1]) > 1e-3
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


@pytest.mark.parametrize("span", otabench.SPANS)
def test_offset_loop_meets_a_dc_sweep(case_netlist, tmp_path, span):
    record = case_record()
    loop = otabench.offset_run(record, case_netlist, span, 2, 3, tmp_path / "loop")
    spice.run(otabench.offset_deck(record, case_netlist, span, 2, 3, sweep=(-0.1, 0.1, 0.001)),
              tmp_path / "sweep", "sweep")
    vid, *currents = read_columns(tmp_path / "sweep" / otabench.OFFSET_FILE,
                                  ["v-sweep", "i(vout0)", "i(vout1)"])
    nulls = [analyse(vid, current).null_v for current in currents]
    assert loop == pytest.approx(nulls, rel=1e-3, abs=1e-6)


def test_loaded_bench_gm_meets_small_signal(case_netlist, tmp_path):
    record = case_record()
    loaded = otabench.loaded_bandwidth(record, case_netlist, "tt", "bottom", "balanced", 1.0,
                                       tmp_path / "loaded")
    small = otabench.small_signal(record, case_netlist, "tt", "bottom", tmp_path / "small")
    assert loaded["gm_us"] == pytest.approx(small["gm_us"], rel=1e-4)


# ------------------------------------------------------------------------------
# Solver against the bench on a sizing within 3 dB
# ------------------------------------------------------------------------------
# The default sizing never comes within 3 dB, so a sizing of small devices
# holds a figure that is not 0 against ngspice as well.

@pytest.fixture(scope="module")
def case_prediction():
    att, devices, record = ota.read(CASE_SIZES)
    sizing = predict.Sizing(record["common_mode_v"], att, devices, {})
    models = circuit.Models(tables.shared(ROOT / "build" / "tables"), "tt", 27)
    return predict.predict_corner(sizing, models, predict.setup_of(design.load()), full=False)


@pytest.mark.parametrize("label", ["top/iref0.85/balanced", "top/iref0.85/inp+0.6",
                                   "bottom/iref0.85/balanced", "bottom/iref0.85/inp-0.6"])
def test_case_loaded_bandwidth_against_ngspice(case_netlist, case_prediction, tmp_path, label):
    span, iref, drive = label.split("/")
    measured = otabench.loaded_bandwidth(case_record(), case_netlist, "tt", span, drive, 0.85, tmp_path)
    predicted = case_prediction["schematic_gm_bandwidth_mhz"][label]
    print(f"case sizing, {label}: solver {predicted:.4g} MHz, ngspice {measured['mhz']:.4g} MHz")
    assert measured["mhz"] > 0
    assert predicted == pytest.approx(measured["mhz"], rel=0.15)
