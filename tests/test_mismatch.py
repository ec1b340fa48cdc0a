# ==============================================================================
# test_mismatch.py : kit mismatch terms against an ngspice Monte Carlo
# ==============================================================================

import dataclasses
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from aegle_size import mismatch, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def built_tables():
    return tables.Tables(BUILT)


@pytest.fixture(scope="module")
def built_rows():
    return mismatch.read_rows(BUILT / mismatch.OUTPUT)


def kit_value(folder, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", (folder / mismatch.PARAMETER_FILE).read_text(),
                       re.MULTILINE)
    assert len(found) == 1, name
    return float(found[0])


# ------------------------------------------------------------------------------
# Kit terms
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_terms_are_the_kit_values(kind):
    folder = spice.kit_files()["corners"].parent
    item = mismatch.terms(kind)
    prefix = f"sg13g2_hv_{kind}"
    assert item.kind == kind
    assert item.threshold_v_um == kit_value(folder, f"{prefix}_delvto_mm")
    assert item.current_factor_um == kit_value(folder, f"{prefix}_factuo_mm")
    assert item.width_sigma_um == pytest.approx(1e6 * kit_value(folder, f"{prefix}_dw_mm"), rel=1e-12)
    assert item.length_sigma_um == pytest.approx(1e6 * kit_value(folder, f"{prefix}_dl_mm"), rel=1e-12)


@pytest.fixture
def kit_copy(private_kit):
    """The three model files the terms need, under a PDK_ROOT of their own."""
    return private_kit(mismatch.PARAMETER_FILE, mismatch.USAGE_FILE)


def edit(path, pattern, replacement, count=0):
    text = path.read_text()
    changed, found = re.subn(pattern, replacement, text, count=count, flags=re.MULTILINE)
    assert found, pattern
    path.write_text(changed)


def test_kit_copy_reads_alike(kit_copy):
    for kind in ("nmos", "pmos"):
        assert mismatch.terms(kind).threshold_v_um == kit_value(kit_copy, f"sg13g2_hv_{kind}_delvto_mm")


def test_missing_parameter_names_it(kit_copy):
    edit(kit_copy / mismatch.PARAMETER_FILE, r"^\.param\s+sg13g2_hv_nmos_factuo_mm\b.*\n", "")
    with pytest.raises(mismatch.MismatchError, match="sg13g2_hv_nmos_factuo_mm is defined 0 times"):
        mismatch.terms("nmos")


def test_garbled_parameter_names_it(kit_copy):
    edit(kit_copy / mismatch.PARAMETER_FILE, r"(sg13g2_hv_nmos_delvto_mm\s*=\s*)\S+", r"\g<1>0.0x7")
    with pytest.raises(mismatch.MismatchError, match="sg13g2_hv_nmos_delvto_mm is not a plain number"):
        mismatch.terms("nmos")


def test_removed_usage_names_it(kit_copy):
    edit(kit_copy / mismatch.USAGE_FILE, r"^.*agauss\(l, sg13g2_hv_pmos_dl_mm.*\n", "")
    with pytest.raises(mismatch.MismatchError, match="sg13g2_hv_pmos_dl_mm is never used"):
        mismatch.terms("pmos")


def test_usage_missing_from_one_instance(kit_copy):
    edit(kit_copy / mismatch.USAGE_FILE, r"^.*factuo='agauss\(1, sg13g2_hv_nmos_factuo_mm.*\n", "", count=1)
    with pytest.raises(mismatch.MismatchError, match="instance 1 of sg13_hv_nmos does not draw factuo "
                                                     "as agauss of sg13g2_hv_nmos_factuo_mm"):
        mismatch.terms("nmos")


def test_other_area_scaling_fails(kit_copy):
    edit(kit_copy / mismatch.USAGE_FILE, r"sg13g2_hv_pmos_delvto_mm/sqrt\(m\*l\*w\*1e12\)",
         "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w)", count=1)
    with pytest.raises(mismatch.MismatchError, match="sg13g2_hv_pmos_delvto_mm"):
        mismatch.terms("pmos")


def test_missing_file_names_it(kit_copy):
    (kit_copy / mismatch.USAGE_FILE).unlink()
    with pytest.raises(mismatch.MismatchError, match=rf"{mismatch.USAGE_FILE}: kit file missing, "
                                                     "needed for sg13g2_hv_nmos_delvto_mm"):
        mismatch.terms("nmos")


def test_section_without_the_files_fails(kit_copy):
    edit(kit_copy / "cornerMOShv.lib", rf"^\s*\.include\s+{mismatch.USAGE_FILE}\s*\n", "")
    with pytest.raises(mismatch.MismatchError, match=f"does not include {mismatch.USAGE_FILE}"):
        mismatch.terms("pmos")


def test_unknown_kind_fails():
    with pytest.raises(mismatch.MismatchError, match="nokit"):
        mismatch.terms("nokit")


# ------------------------------------------------------------------------------
# Sigma of a device and of a pair
# ------------------------------------------------------------------------------
def only(**values):
    fields = {"threshold_v_um": 0.0, "current_factor_um": 0.0, "width_sigma_um": 0.0, "length_sigma_um": 0.0}
    return mismatch.Terms("nmos", **{**fields, **values})


def test_threshold_term_alone():
    # sqrt(W L) = 1 um, so sigma Vth = 10 mV and the current moves by 5 % at 5 /V
    value = mismatch.current_sigma(only(threshold_v_um=0.01), 2.0, 0.5, 5.0, -3.0, 0.4)
    assert value == pytest.approx(0.05, rel=1e-12)


def test_current_factor_term_alone():
    value = mismatch.current_sigma(only(current_factor_um=0.02), 4.0, 1.0, 5.0, 0.0, 0.0)
    assert value == pytest.approx(0.01, rel=1e-12)


def test_width_term_uses_the_total_width():
    # 4 nm on 2 um, raised by half again by the narrow-finger slope
    value = mismatch.current_sigma(only(width_sigma_um=0.004), 2.0, 1.0, 5.0, 0.0, 0.5)
    assert value == pytest.approx(0.003, rel=1e-12)
    assert value != pytest.approx(0.004 / 1.0 * 1.5, rel=0.01)


def test_length_term_alone():
    value = mismatch.current_sigma(only(length_sigma_um=0.005), 1.0, 0.5, 5.0, -3.0, 0.0)
    assert value == pytest.approx(0.015, rel=1e-12)


def test_terms_add_in_power():
    terms = mismatch.Terms("nmos", 0.01, 0.02, 0.004, 0.005)
    value = mismatch.current_sigma(terms, 2.0, 0.5, 5.0, -3.0, 0.5)
    assert value == pytest.approx(math.sqrt(0.05 ** 2 + 0.02 ** 2 + 0.003 ** 2 + 0.015 ** 2), rel=1e-12)


def test_small_factor_term_is_seen():
    # The factor term a tenth of the threshold term adds half a percent
    terms = mismatch.Terms("nmos", 0.01, 0.005, 0.0, 0.0)
    value = mismatch.pair_sigma(terms, 2.0, 0.5, 5.0, 0.0, 0.0)
    threshold = mismatch.threshold_pair_sigma(terms, 2.0, 0.5)
    assert value == pytest.approx(threshold * math.sqrt(1.01), rel=1e-9)
    assert value != pytest.approx(threshold, rel=0.004)


def test_larger_gm_over_id_raises_the_current_sigma():
    terms = mismatch.Terms("pmos", 0.0045, 0.004, 0.003, 0.003)
    levels = np.array([3.0, 5.0, 8.0, 12.0, 20.0])
    current = mismatch.current_sigma(terms, 1.0, 0.5, levels, -3.0, 0.1)
    gate = mismatch.gate_sigma(terms, 1.0, 0.5, levels, -3.0, 0.1)
    assert current.shape == levels.shape
    assert np.all(np.diff(current) > 0)
    assert np.all(np.diff(gate) < 0)


def test_sizes_broadcast():
    terms = mismatch.Terms("nmos", 0.007, 0.005, 0.003, 0.003)
    value = mismatch.pair_sigma(terms, np.array([[1.0], [20.0]]), np.array([0.5, 4.0, 5.0]), 5.0, -1.0, 0.0)
    assert value.shape == (2, 3)
    assert value[0, 0] > value[0, 1] > value[1, 2]


def test_threshold_only_pair():
    terms = only(threshold_v_um=0.007)
    expected = 0.007 / math.sqrt(20.0 * 5.0) * math.sqrt(2)
    assert mismatch.pair_sigma(terms, 20.0, 5.0, 12.0, -0.2, 0.02) == pytest.approx(expected, rel=1e-12)
    assert mismatch.threshold_pair_sigma(terms, 20.0, 5.0) == pytest.approx(expected, rel=1e-12)


def test_diode_conductance_lowers_the_gate_sigma():
    terms = mismatch.Terms("nmos", 0.007, 0.005, 0.003, 0.003)
    plain = mismatch.gate_sigma(terms, 1.0, 0.5, 5.0, -3.0, 0.0)
    diode = mismatch.gate_sigma(terms, 1.0, 0.5, 5.0, -3.0, 0.0, conductance_over_id=5.25)
    assert diode == pytest.approx(plain * 5.0 / 5.25, rel=1e-12)


# ------------------------------------------------------------------------------
# Inputs from a device table
# ------------------------------------------------------------------------------
class LawTable:
    """Square law, Id per um = k (Vgs - Vt)^2 / L * finger^0.2, at any Vds and Vsb."""

    name = "law"
    lengths = np.array([0.45, 1.0, 2.0, 20.0])
    axes = {"vgs": np.round(np.arange(0.0, 3.3001, 0.05), 6)}
    k, vt, power = 1e-5, 0.5, 0.2

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_um=10.0):
        assert self.lengths[0] - 1e-9 <= length_um <= self.lengths[-1] + 1e-9
        assert 0.5 - 1e-9 <= finger_um <= 10.0 + 1e-9
        overdrive = np.maximum(np.asarray(vgs) - self.vt, 0.0)
        scale = self.k / length_um * finger_um ** self.power
        return {"id": scale * overdrive ** 2, "gm": 2 * scale * overdrive, "gds": 0.0 * overdrive,
                "dlnid_dl": -1 / length_um + 0.0 * overdrive, "dlnid_dlnw": self.power + 0.0 * overdrive}[quantity]


def test_slopes_of_the_square_law():
    table = LawTable()
    slope = mismatch.slopes(table, 2.0, 2.0, table.vt + 0.4, 1.0)
    assert slope.gm_over_id == pytest.approx(5.0, rel=1e-9)
    assert slope.dlnid_dl == pytest.approx(-1 / 2.0, rel=1e-9)
    assert slope.dlnid_dlnw == pytest.approx(LawTable.power, rel=1e-9)


def test_slopes_without_current_fail():
    with pytest.raises(mismatch.MismatchError, match="no current"):
        mismatch.slopes(LawTable(), 2.0, 2.0, LawTable.vt - 0.1, 1.0)


def test_table_slopes_against_a_finite_difference(built_tables):
    """The table's own sensitivities against differences of its current, nmos at tt 27 C."""
    table = built_tables.get("nmos", "tt", 27)
    length, finger, vgs, vds = 1.7, 1.3, 0.9, 1.2
    current = lambda l_um, f_um: table.at("id", l_um, vgs, vds, finger_um=f_um)
    by_length = (math.log(current(length * 1.02, finger)) - math.log(current(length / 1.02, finger))) / (
        length * (1.02 - 1 / 1.02))
    by_finger = (math.log(current(length, finger * 1.02)) - math.log(current(length, finger / 1.02))) / (
        2 * math.log(1.02))
    assert table.at("dlnid_dl", length, vgs, vds, finger_um=finger) == pytest.approx(by_length, rel=0.15)
    assert table.at("dlnid_dlnw", length, vgs, vds, finger_um=finger) == pytest.approx(by_finger, rel=0.15,
                                                                                       abs=0.01)


def test_diode_bias_of_the_square_law():
    # gm/Id = 2 / (Vgs - Vt), so 5 /V sits 0.4 V above the threshold
    table = LawTable()
    vgs, density = mismatch.diode_bias(table, 1.0, 5.0, 1.0)
    assert vgs == pytest.approx(table.vt + 0.4, abs=1e-9)
    assert density == pytest.approx(table.k * 0.4 ** 2, rel=1e-7)


def test_diode_bias_out_of_reach_fails():
    with pytest.raises(mismatch.MismatchError, match="not reached"):
        mismatch.diode_bias(LawTable(), 1.0, 0.5, 1.0)


# ------------------------------------------------------------------------------
# Monte Carlo deck and output
# ------------------------------------------------------------------------------
def test_nmos_deck():
    deck = mismatch.deck("nmos", 1.0, 0.5, 1, 2e-5, 3, 5)
    assert deck.startswith("* mismatch nmos")
    assert f"cornerMOShv.lib {mismatch.SECTION}" in deck
    assert ".options seed=5 " in deck
    assert "set num_threads = 1" in deck
    assert "ia2 0 ga2 2e-05" in deck
    assert "xb2 gb2 gb2 0 0 sg13_hv_nmos w=1u l=0.5u ng=1" in deck
    assert "$PDK" not in deck


def test_pmos_deck_sits_on_the_supply():
    deck = mismatch.deck("pmos", 20.0, 5.0, 2, 1e-6, 2, 9, guess_v=1.0)
    assert "vdd vdd 0 {vdd}" in deck
    assert "ia0 ga0 0 1e-06" in deck
    assert "xa1 ga1 ga1 vdd vdd sg13_hv_pmos w=20u l=5u ng=2" in deck
    assert "v(ga0)=2.3" in deck


def gate_lines(pairs, value=0.9):
    return "".join(f"g{side}{index} = {value:.12e}\n" for index in range(pairs) for side in "ab")


def test_gates_round_trip(tmp_path):
    (tmp_path / "gates.txt").write_text("ga0 = 1.0\ngb0 = 0.75\n\nga1 = 2e-1\ngb1 = 3e-1\n")
    side_a, side_b = mismatch.read_gates(tmp_path / "gates.txt", 2)
    assert side_a.tolist() == [1.0, 0.2]
    assert side_b.tolist() == [0.75, 0.3]


@pytest.mark.parametrize("text, message", [
    (gate_lines(3).replace("ga1 = 9.000000000000e-01", "ga1 = 0.9x"), "unparsed line"),
    (gate_lines(3) + "false = 0.000000e+00\n", "unparsed line"),
    (gate_lines(2), "2 of 6 gate voltages missing"),
    (gate_lines(3) + "ga3 = 1.0\n", "unexpected gate ga3"),
    (gate_lines(3) + "gb0 = 1.0\n", "unexpected gate gb0"),
    (gate_lines(3).replace("9.000000000000e-01", "nan", 1), "unparsed line"),
])
def test_bad_gates_fail(tmp_path, text, message):
    (tmp_path / "gates.txt").write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_gates(tmp_path / "gates.txt", 3)


def test_no_gates_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no gate voltages"):
        mismatch.read_gates(tmp_path / "gates.txt", 3)


def test_short_output_of_a_run_fails(tmp_path, monkeypatch):
    def run(deck, folder, name="run"):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / mismatch.GATES).write_text(gate_lines(19))
        return ""
    monkeypatch.setattr(mismatch.spice, "run", run)
    with pytest.raises(mismatch.MismatchError, match="2 of 40 gate voltages missing"):
        mismatch.monte_carlo("nmos", 1.0, 0.5, 1, 2e-5, 20, 1, tmp_path / "run")


def test_same_seed_repeats(tmp_path):
    runs = [mismatch.monte_carlo("nmos", 1.0, 0.5, 1, 2e-5, 20, seed, tmp_path / f"run{number}")
            for number, seed in enumerate((3, 3, 4))]
    assert len(runs[0]) == 20
    assert np.array_equal(runs[0], runs[1])
    assert not np.allclose(runs[0], runs[2])
    assert 1e-3 < np.std(runs[0]) < 0.1


# ------------------------------------------------------------------------------
# Model against the Monte Carlo
# ------------------------------------------------------------------------------
def test_live_configuration(built_tables, tmp_path):
    """The short narrow nmos at gm/Id = 5, where every term shows."""
    table = built_tables.get("nmos", "tt", 27)
    prediction = mismatch.predict(table, mismatch.terms("nmos"), 1.0, 0.5, 1, 5.0)
    samples = mismatch.monte_carlo("nmos", 1.0, 0.5, 1, prediction["current_a"], mismatch.PAIRS, 101,
                                   tmp_path, prediction["vgs"])
    measured = 1e3 * np.std(samples, ddof=1)
    print(f"\nmodel {prediction['predicted_mv']:.3f} mV, Monte Carlo {measured:.3f} mV")
    assert prediction["predicted_mv"] / measured == pytest.approx(1.0, abs=mismatch.tolerance(mismatch.PAIRS))


def without_threshold(kind, table, folder, seed):
    """Pair sigma predicted and measured with the kit's delvto sigma set to zero in the deck."""
    kit = dataclasses.replace(mismatch.terms(kind), threshold_v_um=0.0)
    prediction = mismatch.predict(table, kit, 1.0, 4.0, 1, 5.0)
    deck = mismatch.deck(kind, 1.0, 4.0, 1, prediction["current_a"], mismatch.PAIRS, seed, prediction["vgs"])
    deck = deck.replace(".options seed", f".param sg13g2_hv_{kind}_delvto_mm = 0\n.options seed", 1)
    spice.run(deck, folder, "monte_carlo")
    side_a, side_b = mismatch.read_gates(Path(folder) / mismatch.GATES, mismatch.PAIRS)
    return prediction["predicted_mv"], 1e3 * np.std(side_a - side_b, ddof=1)


def test_the_check_tells_the_models_apart(built_tables, tmp_path):
    """With the threshold draw off, the current factor and W and L terms alone are left.

    The threshold-only model predicts nothing there, and the full model must
    still meet the bar.
    """
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {kind: pool.submit(without_threshold, kind, built_tables.get(kind, "tt", 27),
                                     tmp_path / kind, 201 + number)
                   for number, kind in enumerate(("nmos", "pmos"))}
        results = {kind: future.result() for kind, future in futures.items()}
    for kind, (predicted, measured) in results.items():
        print(f"\n{kind}: model {predicted:.3f} mV, Monte Carlo {measured:.3f} mV without the threshold draw")
        assert measured > 0.5
        assert predicted / measured == pytest.approx(1.0, abs=mismatch.tolerance(mismatch.PAIRS)), kind


def test_built_check_has_every_configuration(built_rows):
    found = {(row["device"], row["W_um"], row["L_um"], row["ng"], row["gm/Id"]) for row in built_rows}
    assert found == set(mismatch.configurations())
    assert len(built_rows) == len(found)
    assert len({row["seed"] for row in built_rows}) == len(built_rows)
    assert all(row["pairs"] >= mismatch.PAIRS for row in built_rows)


def test_built_check_meets_the_bar(built_rows):
    """Every configuration within 8 % at 1000 pairs, about 3.6 standard errors."""
    misses = [row for row in built_rows
              if abs(row["model_mV"] / row["MC_mV"] - 1) > mismatch.tolerance(row["pairs"])]
    assert not misses, misses


def test_built_check_follows_the_tables_and_kit(built_rows, built_tables):
    """A check left over from other tables or another kit fails here."""
    for row in built_rows:
        kind = row["device"]
        prediction = mismatch.predict(built_tables.get(kind, "tt", 27), mismatch.terms(kind), row["W_um"],
                                      row["L_um"], row["ng"], row["gm/Id"])
        assert row["model_mV"] == pytest.approx(prediction["predicted_mv"], rel=2e-3, abs=1e-3), row
        assert row["vth_only_mV"] == pytest.approx(prediction["threshold_mv"], rel=2e-3, abs=1e-3), row
