# ==============================================================================
# test_layout.py : floorplan, rows and the placed layout
# ==============================================================================

import dataclasses
import json
from pathlib import Path

import pytest

from aegle_size import floorplan, layout
from aegle_size.floorplan import Box, LayoutError

ROOT = Path(__file__).resolve().parents[1]
SIZES = {"l_um": 3.0, "m1_finger_um": 3.0, "m1_fingers": 2, "m2_finger_um": 2.0, "m2_fingers": 4}


@pytest.fixture(scope="module")
def tech():
    return floorplan.Tech.from_kit()


# ------------------------------------------------------------------------------
# Synthetic PCell shapes, drawn like the kit's pmosHV, ntap1 and ptap1
# ------------------------------------------------------------------------------
def device(gates, finger, length, strip=0.3, gap=0.04):
    pitch = length + strip + 2 * gap
    active = Box(0, 0, gates * pitch + strip, finger)
    strips = [Box(index * pitch + 0.07, 0, index * pitch + 0.23, finger) for index in range(gates + 1)]
    polys = [Box(index * pitch + strip + gap, -0.18, index * pitch + strip + gap + length, finger + 0.18)
             for index in range(gates)]
    return {"Activ.drawing": [active], "GatPoly.drawing": polys, "Metal1.drawing": strips}


def tap(width, height):
    return {"Activ.drawing": [Box(0, 0, width, height)]}


def shapes_for(sizes, tech):
    gates1 = sizes["m1_fingers"] + 2
    gates2 = 2 * sizes["m2_fingers"] + 2
    return {
        floorplan.M1_CELL: device(gates1, sizes["m1_finger_um"], sizes["l_um"]),
        floorplan.M2_CELL: device(gates2, sizes["m2_finger_um"], sizes["l_um"]),
        floorplan.TAP_CELLS[floorplan.M1_CELL]: tap(floorplan.tap_width(tech), sizes["m1_finger_um"]),
        floorplan.TAP_CELLS[floorplan.M2_CELL]: tap(floorplan.tap_width(tech), sizes["m2_finger_um"]),
    }


# ------------------------------------------------------------------------------
# Kit tables
# ------------------------------------------------------------------------------
def test_kit_rules_by_name(tech):
    assert tech["Cnt_a"] == pytest.approx(0.16)
    assert tech.layer("Metal1.drawing") == (8, 0)
    assert tech.layer("Metal3.text") == (30, 25)


def test_missing_rule_fails(tech):
    with pytest.raises(LayoutError, match="Cnt_zz"):
        tech["Cnt_zz"]


def test_garbled_rule_fails(tech):
    broken = dataclasses.replace(tech, rules={**tech.rules, "Cnt_a": "wide"})
    with pytest.raises(LayoutError, match="not a number"):
        broken["Cnt_a"]


def test_empty_kit_folder_names_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="sg13g2_tech.json"):
        floorplan.Tech.from_kit(str(tmp_path))


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        floorplan.Tech.from_kit()


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def test_m2_row_is_abba_with_dummies():
    gates, strips = floorplan.m2_row(SIZES)
    assert gates == ["VDD", "INP", "INP", "INN", "INN", "INN", "INN", "INP", "INP", "VDD"]
    assert strips == ["VDD", "VDD", "VA_P", "VDD", "VA_N", "VDD", "VA_N", "VDD", "VA_P", "VDD", "VDD"]


def test_m1_row_has_source_ends_and_dummies():
    gates, strips = floorplan.m1_row("N", SIZES)
    assert gates == ["VA_N", "INN", "INN", "VA_N"]
    assert strips == ["VA_N", "VA_N", "VSS", "VA_N", "VA_N"]


def test_rows_are_common_centroid():
    names = [name for name, *_ in floorplan.rows(SIZES)]
    assert names == ["M1PA", "M1NA", "M2", "M1NB", "M1PB"]


@pytest.mark.parametrize("key, value", [("m1_fingers", 3), ("m2_fingers", 3), ("m2_fingers", 0)])
def test_odd_finger_counts_fail(key, value):
    with pytest.raises(LayoutError, match=key):
        floorplan.rows({**SIZES, key: value})


def test_pcell_parameters_are_strings(tech):
    variants = floorplan.pcell_variants(SIZES, tech)
    assert variants[floorplan.M1_CELL] == ("pmosHV", {"w": "12u", "l": "3u", "ng": "4"})
    assert variants[floorplan.M2_CELL] == ("pmosHV", {"w": "20u", "l": "3u", "ng": "10"})
    assert all(isinstance(value, str) for _, params in variants.values() for value in params.values())


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
def test_plan_centres_rows_and_mirrors_m1(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    rows = plan.rows
    for active in rows.values():
        assert active.cx == pytest.approx(0, abs=tech.grid)
    p_centre = (rows["M1PA"].cy + rows["M1PB"].cy) / 2
    n_centre = (rows["M1NA"].cy + rows["M1NB"].cy) / 2
    assert p_centre == pytest.approx(n_centre, abs=tech.grid)
    assert p_centre == pytest.approx(rows["M2"].cy, abs=tech.grid)


def test_plan_wells_clear_of_each_other(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    wells = sorted((box for layer, box in plan.shapes if layer == "NWell.drawing"), key=lambda b: b.y0)
    assert len(wells) == 5
    for lower, upper in zip(wells, wells[1:]):
        assert upper.y0 - lower.y1 >= tech["NW_b1"] - 1e-9


def test_plan_labels_every_port(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    assert sorted(text for _, text, _, _ in plan.labels) == sorted(
        ["VDD", "VSS", "INP", "INN", "VA_P", "VA_N"])


def test_plan_ring_encloses_everything(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    for _, box in plan.shapes:
        assert plan.ring.x0 <= box.x0 and box.x1 <= plan.ring.x1
        assert plan.ring.y0 <= box.y0 and box.y1 <= plan.ring.y1


def test_tracks_that_do_not_fit_fail(tech):
    # Three tracks need (n + 1) pitches of at least Mn.a + Mn.b in the M2 row
    fits = {**SIZES, "m2_finger_um": 2.0}
    floorplan.plan(fits, tech, shapes_for(fits, tech))
    tight = {**SIZES, "m2_finger_um": 1.5}
    with pytest.raises(LayoutError, match="tracks do not fit"):
        floorplan.plan(tight, tech, shapes_for(tight, tech))


def test_missing_cell_fails(tech):
    shapes = shapes_for(SIZES, tech)
    del shapes[floorplan.M2_CELL]
    with pytest.raises(LayoutError, match="ota_attenuator_m2"):
        floorplan.plan(SIZES, tech, shapes)


def test_wrong_gate_count_fails(tech):
    shapes = shapes_for(SIZES, tech)
    shapes[floorplan.M1_CELL]["GatPoly.drawing"].pop()
    with pytest.raises(LayoutError, match="expected 4 gates"):
        floorplan.plan(SIZES, tech, shapes)


def test_tap_of_wrong_height_fails(tech):
    shapes = shapes_for(SIZES, tech)
    shapes[floorplan.TAP_CELLS[floorplan.M2_CELL]] = tap(1.0, 3.0)
    with pytest.raises(LayoutError, match="ntap_m2"):
        floorplan.plan(SIZES, tech, shapes)


def test_contacts_fit_a_gate(tech):
    xs = floorplan.contacts_across(Box(0, 0, 3.0, 1), tech)
    pitch = tech["Cnt_a"] + tech["Cnt_b"]
    assert len(xs) == int((3.0 - 2 * tech["Cnt_d"] + tech["Cnt_b"]) // pitch)
    assert xs[0] - tech["Cnt_a"] / 2 >= tech["Cnt_d"] - 1e-9
    assert xs[-1] + tech["Cnt_a"] / 2 <= 3.0 - tech["Cnt_d"] + 1e-9
    with pytest.raises(LayoutError, match="no contact"):
        floorplan.contacts_across(Box(0, 0, tech["Cnt_a"] + 2 * tech["Cnt_d"] - 0.01, 1), tech)


# ------------------------------------------------------------------------------
# Placed layout
# ------------------------------------------------------------------------------
PCELLS = ROOT / "build" / "gds" / "ota_attenuator_pcells.gds"
BUILT_SIZES = ROOT / "build" / "netlist" / "ota_attenuator.json"


def test_layout_from_built_pcells(tmp_path):
    if not PCELLS.is_file():
        pytest.fail(f"{PCELLS} is missing: run make layout first")
    out = tmp_path / "ota_attenuator.gds"
    assert layout.main([str(BUILT_SIZES), str(PCELLS), str(out)]) == 0
    library, cells, _ = layout.read_cells(out, floorplan.Tech.from_kit())
    top = cells[floorplan.CELL]
    assert sorted(label.text for label in top.labels) == sorted(
        ["VDD", "VSS", "INP", "INN", "VA_P", "VA_N"])


def test_layout_rejects_pcells_of_other_sizes(tmp_path):
    if not PCELLS.is_file():
        pytest.fail(f"{PCELLS} is missing: run make layout first")
    record = json.loads(BUILT_SIZES.read_text())
    record["sizes"]["l_um"] = record["sizes"]["l_um"] + 1
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(record))
    assert layout.main([str(sizes), str(PCELLS), str(tmp_path / "out.gds")]) == 1


def test_layout_fails_on_missing_pcells(tmp_path):
    assert layout.main([str(BUILT_SIZES), str(tmp_path / "none.gds"), str(tmp_path / "out.gds")]) == 1


def test_largest_box_in_either_order():
    small, big = Box(0, 0, 1, 1), Box(0, 0, 2, 3)
    assert floorplan.largest([small, big]) == big
    assert floorplan.largest([big, small]) == big
