# ==============================================================================
# test_layout.py : floorplan, rows and the placed layout
# ==============================================================================

import dataclasses
import json
import subprocess
from pathlib import Path

import gdstk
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
    return {"Activ.drawing": [Box(0, 0, width, height)], "Metal1.drawing": [Box(0.1, 0.1, width - 0.1, height - 0.1)]}


def shapes_for(sizes, tech, m1_drawn=None, tap_drawn=None):
    gates1 = sizes["m1_fingers"] + 2
    gates2 = 2 * sizes["m2_fingers"] + 2
    finger1 = sizes["m1_finger_um"] if m1_drawn is None else m1_drawn
    tap1 = finger1 if tap_drawn is None else tap_drawn
    return {
        floorplan.M1_CELL: device(gates1, finger1, sizes["l_um"]),
        floorplan.M2_CELL: device(gates2, sizes["m2_finger_um"], sizes["l_um"]),
        floorplan.TAP_CELLS[floorplan.M1_CELL]: tap(floorplan.tap_width(tech), tap1),
        floorplan.TAP_CELLS[floorplan.M2_CELL]: tap(floorplan.tap_width(tech), sizes["m2_finger_um"]),
    }


def ring_bar(width, length, inset_x, inset_y):
    # The kit's ptap1 stops its Metal1 short of the bar's ends
    return {"Activ.drawing": [Box(0, 0, width, length)],
            "Metal1.drawing": [Box(inset_x, inset_y, width - inset_x, length - inset_y)]}


def ring_shapes(plan, grow=(0.0, 0.0, 0.0, 0.0)):
    (width_h, length_h), (width_v, length_v) = plan.ring_sizes
    return {
        floorplan.RING_CELLS[0]: ring_bar(width_h + grow[0], length_h + grow[1], 0.215, 0.03),
        floorplan.RING_CELLS[1]: ring_bar(width_v + grow[2], length_v + grow[3], 0.08, 0.17),
    }


def open_plan(tech, sizes=SIZES):
    shapes = shapes_for(sizes, tech)
    plan = floorplan.plan(sizes, tech, shapes)
    shapes.update(ring_shapes(plan))
    return plan, shapes


def closed_plan(tech, sizes=SIZES):
    plan, shapes = open_plan(tech, sizes)
    return floorplan.close_ring(plan, shapes, tech), shapes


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


def test_trunk_labels_step_apart(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    pins = [box for layer, box in plan.shapes if layer == "Metal3.pin"]
    labels = [(x, y) for layer, _, x, y in plan.labels if layer == "Metal3.text"]
    assert len(labels) == len(pins) == 5
    for x, y in labels:
        assert any(pin.x0 <= x <= pin.x1 and pin.y0 <= y <= pin.y1 for pin in pins)
    step = pins[0].height / (len(pins) + 1)
    ys = sorted(y for _, y in labels)
    assert min(upper - lower for lower, upper in zip(ys, ys[1:])) >= step - tech.grid


def test_plan_ring_encloses_everything(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    for _, box in plan.shapes:
        assert plan.ring.x0 <= box.x0 and box.x1 <= plan.ring.x1
        assert plan.ring.y0 <= box.y0 and box.y1 <= plan.ring.y1


def track_fit(tech, tracks):
    wire = tech.snap(max(tech["Mn_a"], tech["V1_a"] + 2 * tech["Mn_c"]), up=True)
    return tech.snap((tracks + 1) * (wire + tech["Mn_b"])), wire


@pytest.mark.parametrize("key, row, tracks", [("m2_finger_um", "M2", 3),
                                              ("m1_finger_um", "M1PA", 2)])
def test_tracks_fit_exactly(tech, key, row, tracks):
    # Tracks spaced exactly Mn.b, where 0.41 - 0.2 gives 0.20999999999999996 in floats
    fit, wire = track_fit(tech, tracks)
    sizes = {**SIZES, key: fit}
    plan = floorplan.plan(sizes, tech, shapes_for(sizes, tech))
    active = plan.rows[row]
    ys = sorted({box.cy for layer, box in plan.shapes if layer == "Metal2.drawing"
                 and box.height == pytest.approx(wire) and active.y0 < box.cy < active.y1})
    assert len(ys) == tracks
    spaces = [upper - lower - wire for lower, upper in zip(ys, ys[1:])]
    assert min(spaces) == pytest.approx(tech["Mn_b"], abs=1e-9)


@pytest.mark.parametrize("key, tracks", [("m2_finger_um", 3), ("m1_finger_um", 2)])
def test_tracks_one_grid_step_short_fail(tech, key, tracks):
    fit, _ = track_fit(tech, tracks)
    tight = {**SIZES, key: round(fit - tech.grid, 6)}
    with pytest.raises(LayoutError, match="tracks do not fit"):
        floorplan.plan(tight, tech, shapes_for(tight, tech))


def test_tracks_that_do_not_fit_fail(tech):
    # Three tracks need (n + 1) pitches of at least Mn.a + Mn.b in the M2 row
    fits = {**SIZES, "m2_finger_um": 2.0}
    floorplan.plan(fits, tech, shapes_for(fits, tech))
    tight = {**SIZES, "m2_finger_um": 1.5}
    with pytest.raises(LayoutError, match="tracks do not fit"):
        floorplan.plan(tight, tech, shapes_for(tight, tech))


# ------------------------------------------------------------------------------
# Drawn sizes against the sizes file
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.9e-4, -0.9e-4])
def test_finger_just_inside_tolerance_passes(tech, offset):
    drawn = SIZES["m1_finger_um"] + offset
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech, m1_drawn=drawn))
    assert plan.rows["M1PA"].height == pytest.approx(drawn)


@pytest.mark.parametrize("offset", [1.1e-4, -1.1e-4])
def test_finger_just_past_tolerance_fails(tech, offset):
    drawn = SIZES["m1_finger_um"] + offset
    with pytest.raises(LayoutError, match="rebuild the PCells"):
        floorplan.plan(SIZES, tech, shapes_for(SIZES, tech, m1_drawn=drawn))


@pytest.mark.parametrize("offset", [0.9e-6, -0.9e-6])
def test_tap_just_inside_tolerance_passes(tech, offset):
    drawn = SIZES["m1_finger_um"] + offset
    floorplan.plan(SIZES, tech, shapes_for(SIZES, tech, tap_drawn=drawn))


@pytest.mark.parametrize("offset", [1.1e-6, -1.1e-6])
def test_tap_just_past_tolerance_fails(tech, offset):
    drawn = SIZES["m1_finger_um"] + offset
    with pytest.raises(LayoutError, match="ntap_m1 is"):
        floorplan.plan(SIZES, tech, shapes_for(SIZES, tech, tap_drawn=drawn))


# ------------------------------------------------------------------------------
# Sizes on the kit grid
# ------------------------------------------------------------------------------
OFF_GRID = "m2_finger_um = 2.3333 um is off the 0.005 um grid"


@pytest.mark.parametrize("key", floorplan.GRID_SIZES)
def test_off_grid_size_named_by_pcell_variants(tech, key):
    with pytest.raises(LayoutError, match=f"^{key} = 2.3333 um is off the 0.005 um grid$"):
        floorplan.pcell_variants({**SIZES, key: 2.3333}, tech)


@pytest.mark.parametrize("key", floorplan.GRID_SIZES)
def test_off_grid_size_named_by_plan(tech, key):
    sizes = {**SIZES, key: 2.3333}
    with pytest.raises(LayoutError, match=f"^{key} = 2.3333 um is off the 0.005 um grid$"):
        floorplan.plan(sizes, tech, shapes_for(sizes, tech))


@pytest.mark.parametrize("value", [2.335, 2.335 + 0.5e-9, 2.335 - 0.5e-9])
def test_size_just_inside_grid_tolerance_passes(tech, value):
    assert floorplan.grid_sizes({**SIZES, "m2_finger_um": value}, tech)["m2_finger_um"] == value


@pytest.mark.parametrize("value", [2.335 + 2e-9, 2.335 - 2e-9, 2.336])
def test_size_just_past_grid_tolerance_fails(tech, value):
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        floorplan.grid_sizes({**SIZES, "m2_finger_um": value}, tech)


@pytest.mark.parametrize("value, message", [("wide", "not a number"), (None, "not a number"),
                                            (-3.0, "not a positive length"),
                                            (float("nan"), "not a positive length")])
def test_garbled_size_fails(tech, value, message):
    with pytest.raises(LayoutError, match=f"l_um .*{message}"):
        floorplan.grid_sizes({**SIZES, "l_um": value}, tech)


def test_missing_size_fails(tech):
    sizes = dict(SIZES)
    del sizes["m1_finger_um"]
    with pytest.raises(LayoutError, match="no m1_finger_um"):
        floorplan.pcell_variants(sizes, tech)


def test_pcells_script_names_off_grid_size(tmp_path):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sizes": {**SIZES, "m2_finger_um": 2.3333}}))
    out = tmp_path / "pcells.gds"
    run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py"),
                          "-rd", f"sizes={sizes}", "-rd", f"out={out}"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert f"pcells.py: {sizes}: {OFF_GRID}" in run.stderr
    assert "rebuild" not in run.stderr
    assert not out.exists()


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
# Ring Metal1
# ------------------------------------------------------------------------------
def single_loop(boxes):
    """Boxes joined in one chain that closes on itself, each touching exactly two others."""
    links = {index: {other for other in range(len(boxes)) if other != index
                     and floorplan.touching(boxes[index], boxes[other])}
             for index in range(len(boxes))}
    if any(len(neighbours) != 2 for neighbours in links.values()):
        return False
    reached, queue = {0}, [0]
    while queue:
        for other in links[queue.pop()] - reached:
            reached.add(other)
            queue.append(other)
    return len(reached) == len(boxes)


def test_ring_metal_is_one_closed_loop(tech):
    plan, _ = closed_plan(tech)
    assert len(plan.ring_corners) == 4
    assert single_loop(list(plan.ring_metal.values()) + plan.ring_corners)
    assert floorplan.open_corners(plan.ring_metal, plan.ring_corners) == []
    pieces = [box for layer, box in plan.shapes if layer == "Metal1.drawing"]
    assert all(piece in pieces for piece in plan.ring_corners)


def test_ptap_metal_alone_leaves_the_corners_open(tech):
    plan, _ = closed_plan(tech)
    assert not single_loop(list(plan.ring_metal.values()))
    assert len(floorplan.open_corners(plan.ring_metal, [])) == 4


@pytest.mark.parametrize("corner", range(4))
def test_ring_without_a_corner_piece_is_open(tech, corner):
    plan, _ = closed_plan(tech)
    pieces = plan.ring_corners[:corner] + plan.ring_corners[corner + 1:]
    assert not single_loop(list(plan.ring_metal.values()) + pieces)
    horizontal, vertical = floorplan.RING_CORNERS[corner]
    assert floorplan.open_corners(plan.ring_metal, pieces) == [f"{horizontal} {vertical}"]


def test_corner_pieces_meet_metal1_rules(tech):
    plan, _ = closed_plan(tech)
    for piece in plan.ring_corners:
        assert min(piece.width, piece.height) >= tech["M1_a"] - 1e-9
    for (horizontal, vertical), piece in zip(floorplan.RING_CORNERS, plan.ring_corners):
        along = plan.ring_metal[vertical]
        assert (piece.x0, piece.x1) == (along.x0, along.x1)
        overlap = min(piece.y1, along.y1) - max(piece.y0, along.y0)
        assert overlap == pytest.approx(tech["M1_a"])


def test_every_vss_track_ends_on_the_ring(tech):
    plan, _ = closed_plan(tech)
    vss_rows = [name for name, _, _, strips in floorplan.rows(SIZES) if "VSS" in strips]
    assert len(plan.ring_ties) == len(vss_rows) == 4
    right = plan.ring_metal["right"]
    for tie in plan.ring_ties:
        assert floorplan.contains(right, tie)
        assert any(layer == "Metal2.drawing" and box.x1 >= tie.x1 and box.y0 <= tie.cy <= box.y1
                   for layer, box in plan.shapes)


def test_vss_tie_off_the_ring_fails(tech):
    plan, shapes = open_plan(tech)
    plan.ring_ties[0] = plan.ring_ties[0].moved(-floorplan.tap_width(tech), 0)
    with pytest.raises(LayoutError, match="1 of 4 VSS ties miss"):
        floorplan.close_ring(plan, shapes, tech)


def test_ring_with_no_vss_tie_fails(tech):
    plan, shapes = open_plan(tech)
    plan.ring_ties = []
    with pytest.raises(LayoutError, match="no VSS track"):
        floorplan.close_ring(plan, shapes, tech)


def test_ring_cell_with_no_metal1_fails(tech):
    plan, shapes = open_plan(tech)
    del shapes[floorplan.RING_CELLS[1]]["Metal1.drawing"]
    with pytest.raises(LayoutError, match="ring_v has no Metal1"):
        floorplan.close_ring(plan, shapes, tech)


def test_ring_metal_that_cannot_be_joined_fails(tech):
    # Top and bottom Metal1 held back past the side bars, so no corner piece reaches it
    plan, shapes = open_plan(tech)
    (width, length), _ = plan.ring_sizes
    shapes[floorplan.RING_CELLS[0]] = ring_bar(width, length, width / 4, 0.03)
    corners = "bottom left, bottom right, top left, top right"
    with pytest.raises(LayoutError, match=f"open at the {corners} corner"):
        floorplan.close_ring(plan, shapes, tech)


def test_plan_without_ring_cannot_be_closed(tech):
    with pytest.raises(LayoutError, match="no ring"):
        floorplan.close_ring(floorplan.Plan(), {}, tech)


@pytest.mark.parametrize("first, second, joined", [
    (Box(0, 0, 1, 1), Box(0.5, 0.5, 2, 2), True),      # overlap
    (Box(0, 0, 1, 1), Box(1, 0.2, 2, 0.8), True),      # shared edge
    (Box(0, 0, 1, 1), Box(1, 1, 2, 2), False),         # a point only
    (Box(0, 0, 1, 1), Box(1.001, 0, 2, 1), False),     # one database unit apart
])
def test_touching_in_both_orders(first, second, joined):
    assert floorplan.touching(first, second) is joined
    assert floorplan.touching(second, first) is joined


# ------------------------------------------------------------------------------
# Ring PCell sizes
# ------------------------------------------------------------------------------
def ring_off_by(tech, axis, error):
    """Plan and shapes with one ring PCell dimension drawn off by error."""
    shapes = shapes_for(SIZES, tech)
    plan = floorplan.plan(SIZES, tech, shapes)
    grow = [0.0] * 4
    grow[axis] = error
    shapes.update(ring_shapes(plan, grow))
    return plan, shapes


@pytest.mark.parametrize("axis", range(4))
@pytest.mark.parametrize("error", [0.0024, -0.0024])
def test_ring_pcell_just_inside_half_grid_passes(tech, axis, error):
    layout.check_ring(*ring_off_by(tech, axis, error), tech)


@pytest.mark.parametrize("axis", range(4))
@pytest.mark.parametrize("error", [0.0026, -0.0026, 0.5])
def test_ring_pcell_past_half_grid_fails(tech, axis, error):
    name = floorplan.RING_CELLS[axis // 2]
    with pytest.raises(LayoutError, match=f"{name} is .*rebuild the PCells"):
        layout.check_ring(*ring_off_by(tech, axis, error), tech)


# ------------------------------------------------------------------------------
# Layout from synthetic PCells
# ------------------------------------------------------------------------------
def write_pcells(path, shapes, tech):
    library = gdstk.Library(unit=1e-6, precision=tech.dbu * 1e-6)
    for name, layers in shapes.items():
        cell = library.new_cell(name)
        for layer_name, boxes in layers.items():
            layer, datatype = tech.layer(layer_name)
            for box in boxes:
                cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1),
                                         layer=layer, datatype=datatype))
    library.write_gds(str(path))


def synthetic_inputs(tmp_path, tech, grow=(0.0, 0.0, 0.0, 0.0)):
    shapes = shapes_for(SIZES, tech)
    shapes.update(ring_shapes(floorplan.plan(SIZES, tech, shapes), grow))
    pcells = tmp_path / "pcells.gds"
    write_pcells(pcells, shapes, tech)
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sizes": SIZES}))
    return sizes, pcells


def test_layout_from_synthetic_pcells(tmp_path, tech):
    sizes, pcells = synthetic_inputs(tmp_path, tech)
    out = tmp_path / "ota_attenuator.gds"
    plan = layout.build(sizes, pcells, out, tech)
    _, cells, shapes = layout.read_cells(out, tech)

    # Ring Metal1 as written: the bars' own Metal1 and top-cell Metal1 over the ring
    bars = {}
    for reference in cells[floorplan.CELL].references:
        name = reference.cell.name
        if name in floorplan.RING_CELLS:
            metal = floorplan.largest(shapes[name]["Metal1.drawing"])
            bars[len(bars)] = metal.moved(*reference.origin)
    assert len(bars) == 4
    order = sorted(bars.values(), key=lambda box: (box.width < box.height, box.cx + box.cy))
    sides = dict(zip(("bottom", "top", "left", "right"), order))
    inner = plan.ring.grown(-floorplan.tap_width(tech))
    over_ring = [box for box in shapes[floorplan.CELL]["Metal1.drawing"]
                 if floorplan.contains(plan.ring, box) and not floorplan.contains(inner, box)]
    assert floorplan.open_corners(sides, over_ring) == []
    assert floorplan.open_corners(sides, []) != []
    notes = json.loads(layout.notes_path(out).read_text())
    assert notes["cell"] == floorplan.CELL
    assert list(notes["rows"]) == ["M1PA", "M1NA", "M2", "M1NB", "M1PB"]
    assert sorted(notes["pins"]) == sorted(["VDD", "VSS", "INP", "INN", "VA_P", "VA_N"])
    assert notes["width_um"] == pytest.approx(plan.ring.width)


@pytest.mark.parametrize("grow", [(0.5, 0, 0, 0), (0, 0, 0, -0.5), (0.0026, 0, 0, 0)])
def test_layout_refuses_ring_pcells_of_other_sizes(tmp_path, tech, grow):
    sizes, pcells = synthetic_inputs(tmp_path, tech, grow)
    with pytest.raises(LayoutError, match="rebuild the PCells"):
        layout.build(sizes, pcells, tmp_path / "out.gds", tech)


def test_render_draws_from_plan_notes_and_needs_them(tmp_path, tech):
    sizes, pcells = synthetic_inputs(tmp_path, tech)
    out = tmp_path / "ota_attenuator.gds"
    layout.build(sizes, pcells, out, tech)
    picture = tmp_path / "ota_attenuator.png"
    command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "render.py"),
               "-rd", f"gds={out}", "-rd", f"out={picture}"]
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert picture.stat().st_size > 0

    picture.unlink()
    layout.notes_path(out).write_text("{}")
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "plan notes" in run.stderr
    assert not picture.exists()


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


def test_layout_fails_on_missing_pcells(tmp_path, capsys):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sizes": SIZES}))
    missing = tmp_path / "none.gds"
    assert layout.main([str(sizes), str(missing), str(tmp_path / "out.gds")]) == 1
    assert f"{missing}: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.gds").exists()


def test_largest_box_in_either_order():
    small, big = Box(0, 0, 1, 1), Box(0, 0, 2, 3)
    assert floorplan.largest([small, big]) == big
    assert floorplan.largest([big, small]) == big


# ------------------------------------------------------------------------------
# Latch-up reach of the rows
# ------------------------------------------------------------------------------
def tie_shapes(sizes, tech, shapes, cell=floorplan.M2_CELL, grow=0.0):
    """The ntap1 along a row, as long as its end taps span."""
    gates = 2 * sizes["m2_fingers"] + 2
    span = gates * (sizes["l_um"] + 0.38) + 0.3 + 2 * (floorplan.tap_gap(tech) + floorplan.tap_width(tech))
    width = floorplan.tap_width(tech)
    shapes[floorplan.TIE_CELLS[cell]] = {"Activ.drawing": [Box(0, 0, span + grow, width)],
                                         "Metal1.drawing": [Box(0.1, 0.1, span + grow - 0.1, width - 0.1)]}
    return shapes


@pytest.mark.parametrize("length, ties", [(3.44, False), (3.445, True)])
def test_row_just_past_latchup_reach_gets_ties(tech, length, ties):
    # the synthetic rows put 0.38 um of diffusion between gates and 0.3 um at the ends,
    # so the M2 row's middle lies 19.99 and 20.015 um from its end taps
    sizes = dict(SIZES, l_um=length)
    plan = floorplan.plan(sizes, tech, tie_shapes(sizes, tech, shapes_for(sizes, tech)))
    placed = [instance for instance in plan.instances if instance[0] == floorplan.TIE_CELLS[floorplan.M2_CELL]]
    assert len(placed) == (2 if ties else 0)


def test_ties_sit_beside_the_row_within_its_well(tech):
    sizes = dict(SIZES, l_um=4.0)
    plan = floorplan.plan(sizes, tech, tie_shapes(sizes, tech, shapes_for(sizes, tech)))
    row = plan.rows["M2"]
    ties = sorted(y for cell, _, y in plan.instances if cell == floorplan.TIE_CELLS[floorplan.M2_CELL])
    wells = [box for layer, box in plan.shapes if layer == "NWell.drawing" and box.y0 <= row.y0 <= box.y1]
    assert ties[0] + floorplan.tap_width(tech) <= row.y0 - floorplan.tap_gap(tech)
    assert ties[1] >= row.y1 + floorplan.tap_gap(tech)
    assert wells and wells[0].y0 < ties[0] and wells[0].y1 > ties[1] + floorplan.tap_width(tech)


def test_long_row_without_its_ties_fails(tech):
    sizes = dict(SIZES, l_um=4.0)
    with pytest.raises(LayoutError, match="row M2: its Activ lies up to .* past LU.a of 20 um, and no "
                                          "ota_attenuator_ntap_m2_tie is drawn"):
        floorplan.plan(sizes, tech, shapes_for(sizes, tech))


def test_tie_of_the_wrong_length_fails(tech):
    sizes = dict(SIZES, l_um=4.0)
    with pytest.raises(LayoutError, match="ota_attenuator_ntap_m2_tie is .* um long"):
        floorplan.plan(sizes, tech, tie_shapes(sizes, tech, shapes_for(sizes, tech), grow=0.01))


@pytest.mark.parametrize("length, ties", [(3.0, False), (3.5, True)])
def test_tie_variant_follows_the_reach(tech, length, ties):
    variants = floorplan.pcell_variants(dict(SIZES, l_um=length), tech)
    assert (floorplan.TIE_CELLS[floorplan.M2_CELL] in variants) == ties
    assert floorplan.TIE_CELLS[floorplan.M1_CELL] not in variants


def test_row_length_follows_the_built_pcell(tech):
    notes = json.loads((ROOT / "build" / "gds" / "ota_attenuator.plan.json").read_text())
    sizes = json.loads((ROOT / "build" / "netlist" / "ota_attenuator.json").read_text())
    sizes = sizes.get("sizes", sizes)
    x0, _, x1, _ = notes["rows"]["M2"]
    gates = 2 * sizes["m2_fingers"] + 2
    assert x1 - x0 == pytest.approx(floorplan.row_length(tech, gates, sizes["l_um"]), abs=1e-6)


# ------------------------------------------------------------------------------
# Contacts across the ring's joints
# ------------------------------------------------------------------------------
# Worked out from the kit's DrawContArray: Cnt_a 0.16, Cnt_b 0.18 and
# Cnt_c 0.07 um, so a bar holds floor((L - 0.14 + 0.18) / 0.34) contacts and
# splits the rest between its ends, truncated to the 5 nm grid.

@pytest.mark.parametrize("length, gap", [(1.06, 0.11), (0.98, 0.07), (1.31, 0.235), (0.32, 0.08),
                                         (43.16, 0.08), (43.20, 0.10)])
def test_contact_end_gap_by_hand(tech, length, gap):
    assert floorplan.contact_end_gap(length, tech) == pytest.approx(gap, abs=1e-9)


def test_bar_without_room_for_a_contact_fails(tech):
    with pytest.raises(floorplan.LayoutError, match="holds no contact"):
        floorplan.contact_end_gap(0.29, tech)


def test_ring_contacts_keep_their_space_across_the_joints(tech):
    plan = floorplan.plan(SIZES, tech, shapes_for(SIZES, tech))
    (_, width), (_, height) = plan.ring_sizes
    gap = floorplan.contact_end_gap(height, tech) + floorplan.contact_end_gap(width, tech)
    assert gap >= tech["Cnt_b"] - 1e-9


def test_built_ring_contacts_keep_their_space_across_the_joints(tech):
    # the default's sizes first gave side bars of 43.16 um, whose contacts
    # came 0.16 um from the top bar's
    notes = ROOT / "build" / "gds" / "ota_attenuator.plan.json"
    if not notes.is_file():
        pytest.fail(f"{notes} is missing: run make layout first")
    x0, y0, x1, y1 = json.loads(notes.read_text())["ring"]
    width = floorplan.tap_width(tech)
    height = round(y1 - y0 - 2 * width, 6)
    gap = floorplan.contact_end_gap(height, tech) + floorplan.contact_end_gap(width, tech)
    assert gap >= tech["Cnt_b"] - 1e-9
