# ==============================================================================
# test_tables.py : device table builder and look-up
# ==============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aegle_size import design, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"


def builder(out_dir, *options, env=None):
    command = [sys.executable, "-m", "aegle_size.tables", str(out_dir), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, **(env or {})})


@pytest.fixture(scope="module")
def probe_table(tmp_path_factory):
    """The tt, 27 C nmos table, built with PDK naming a kit that does not exist."""
    folder = tmp_path_factory.mktemp("tables")
    result = builder(folder, "--device", "nmos", "--corner", "tt", "--temp", "27", env={"PDK": "nokit"})
    assert result.returncode == 0, result.stderr
    return tables.Tables(folder).get("nmos", "tt", 27)


@pytest.fixture(scope="module")
def built_tables():
    return tables.Tables(BUILT)


# ------------------------------------------------------------------------------
# Kit set-up
# ------------------------------------------------------------------------------
def test_probe_point_with_wrong_pdk(probe_table):
    width = 10.0
    assert probe_table.at("id", 1.0, 1.0, 1.65) * width == pytest.approx(77e-6, rel=0.02)
    assert probe_table.at("gm", 1.0, 1.0, 1.65) * width == pytest.approx(405e-6, rel=0.02)


def test_empty_pdk_root_names_model_file(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = builder(tmp_path / "out", "--device", "nmos", "--corner", "tt", "--temp", "27",
                     env={"PDK_ROOT": str(empty)})
    assert result.returncode == 1
    assert "cornerMOShv.lib" in result.stderr
    assert not (tmp_path / "out" / tables.INDEX).exists()


def test_ngspice_error_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setitem(tables.DEVICES, "nmos", "sg13_hv_nokit")
    with pytest.raises(spice.SpiceError):
        tables.build(tmp_path, devices=("nmos",), corners=("tt",), temperatures=(27,), jobs=1)
    assert not (tmp_path / tables.INDEX).exists()


def test_deck_names_the_kit():
    deck = tables.deck("pmos", "sf", 125)
    assert "cornerMOShv.lib mos_sf" in deck
    assert ".temp 125" in deck
    assert "psp103.osdi" in deck
    assert "set num_threads = 1" in deck
    assert "$PDK" not in deck


def test_pmos_is_swept_in_negative_voltages():
    deck = tables.deck("pmos", "tt", 27)
    assert "dc vd 0 -3.3 -0.075 vg 0 -3.3 -0.05" in deck
    assert "alter vb dc = 0.45" in deck


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------
def write_raw(path, names, values, points=None, count=None):
    values = np.asarray(values, dtype="<f8")
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {values.shape[0] if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def test_raw_round_trip(tmp_path):
    write_raw(tmp_path / "a.raw", ["v(v-sweep)", "i(@n.xm0.nx[ids])"], [[0.0, 1.0], [0.1, 2.0]])
    names, values = tables.read_raw(tmp_path / "a.raw")
    assert [tables.plain(name) for name in names] == ["v-sweep", "@n.xm0.nx[ids]"]
    assert values.tolist() == [[0.0, 1.0], [0.1, 2.0]]


def test_raw_missing_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no raw file"):
        tables.read_raw(tmp_path / "none.raw")


def test_raw_garbled_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nNo. Points: 2\n")
    with pytest.raises(tables.TableError, match="not a binary raw file"):
        tables.read_raw(tmp_path / "a.raw")


def test_raw_short_data_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["v(v-sweep)", "x"], [[0.0, 1.0]], points=2)
    with pytest.raises(tables.TableError, match="bytes of data"):
        tables.read_raw(tmp_path / "a.raw")


def test_raw_variable_count_mismatch_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["v(v-sweep)", "x"], [[0.0, 1.0]], count=3)
    with pytest.raises(tables.TableError, match="2 variables listed"):
        tables.read_raw(tmp_path / "a.raw")


# ------------------------------------------------------------------------------
# Tables from stand-in ngspice runs
# ------------------------------------------------------------------------------
LENGTHS = (1.0, 2.0)


def stand_in(points=None, missing=None, value=1e-5, sweep_scale=1.0, gate_scale=1.0, finger_value=None,
             finger_drain_scale=1.0):
    """A spice.run that writes the raw files that the sweeps of LENGTHS would give."""
    def run(deck, folder, name="run"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if deck.startswith("* finger table"):
            count = len(LENGTHS) * len(tables.FINGERS_UM)
            devices = [f"@n.xm{index}.nsg13_hv_nmos[{output}]"
                       for index in range(count) for output in tables.QUANTITIES.values()]
            fill = value if finger_value is None else finger_value
            for bulk in range(len(tables.FINGER_VSB)):
                for drain, vds in enumerate(tables.FINGER_VDS):
                    columns = {"v(v-sweep)": tables.VGS, "v(g)": tables.VGS,
                               "v(d)": np.full(len(tables.VGS), vds * finger_drain_scale),
                               **{name: np.full(len(tables.VGS), fill) for name in devices}}
                    names = [name for name in columns if name != missing]
                    write_raw(folder / f"finger{bulk}_{drain}.raw", names,
                              np.column_stack([columns[name] for name in names]))
            return ""
        devices = [f"@n.xm{index}.nsg13_hv_nmos[{output}]"
                   for index in range(len(LENGTHS)) for output in tables.QUANTITIES.values()]
        names = [name for name in ["v(v-sweep)", "v(g)"] + devices if name != missing]
        count = len(tables.VGS) * len(tables.VDS) if points is None else points
        sweep = np.resize(np.tile(tables.VDS, len(tables.VGS)), count) * sweep_scale
        gate = np.resize(np.repeat(tables.VGS, len(tables.VDS)), count) * gate_scale
        columns = {"v(v-sweep)": sweep, "v(g)": gate, **{name: np.full(count, value) for name in devices}}
        values = np.column_stack([columns[name] for name in names])
        for index in range(len(tables.VSB)):
            write_raw(folder / f"vsb{index}.raw", names, values)
        return ""
    return run


def test_stand_in_table_is_saved_per_width(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in())
    path = tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)
    table = tables.Table(path)
    assert table.at("id", 1.0, 1.0, 1.65) == pytest.approx(1e-5 / tables.WIDTH_UM)
    assert table.at("vth", 2.0, 1.0, 1.65) == pytest.approx(1e-5)


def test_short_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(points=len(tables.VGS) * len(tables.VDS) - 1))
    with pytest.raises(tables.TableError, match="points, expected"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_missing_vector_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(missing="@n.xm1.nsg13_hv_nmos[gds]"))
    with pytest.raises(tables.TableError, match=r"no vector @n.xm1.nsg13_hv_nmos\[gds\]"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_not_finite_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(value=float("nan")))
    with pytest.raises(tables.TableError, match="not finite"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_device_that_never_conducts_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(value=0.999e-6))
    with pytest.raises(tables.TableError, match="never conducts"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_device_just_conducting_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(value=1.001e-6))
    tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_sweep_off_the_axis_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(sweep_scale=1.01))
    with pytest.raises(tables.TableError, match="drain sweep"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_gate_sweep_off_the_axis_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(gate_scale=1.01))
    with pytest.raises(tables.TableError, match="gate sweep"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_missing_gate_voltage_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(missing="v(g)"))
    with pytest.raises(tables.TableError, match="no gate voltage"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_finger_table_is_saved_per_width(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(finger_value=2e-6))
    table = tables.Table(tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS))
    finger = tables.FINGERS_UM[0]
    assert table.at("id", 1.0, 1.0, 1.65, finger_um=finger) == pytest.approx(2e-6 / finger, rel=1e-6)
    assert table.at("id", 1.0, 1.0, 1.65) == pytest.approx(1e-5 / tables.WIDTH_UM, rel=1e-6)


def test_finger_sweep_at_a_wrong_drain_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(finger_drain_scale=1.01))
    with pytest.raises(tables.TableError, match="drain voltage is not"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_finger_sweep_missing_a_vector_fails(tmp_path, monkeypatch):
    count = len(LENGTHS) * len(tables.FINGERS_UM)
    monkeypatch.setattr(tables.spice, "run", stand_in(missing=f"@n.xm{count - 1}.nsg13_hv_nmos[cgg]"))
    with pytest.raises(tables.TableError, match=rf"no vector @n.xm{count - 1}.nsg13_hv_nmos\[cgg\]"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_finger_sweep_without_its_drain_voltage_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(missing="v(d)"))
    with pytest.raises(tables.TableError, match=r"no drain voltage v\(d\)"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_finger_sweep_not_finite_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables.spice, "run", stand_in(finger_value=float("inf")))
    with pytest.raises(tables.TableError, match="fingers: id holds values that are not finite"):
        tables.build_one("nmos", "tt", 27, tmp_path, LENGTHS)


def test_finger_deck_sweeps_every_finger_at_every_length():
    deck = tables.finger_deck("pmos", "tt", 27, LENGTHS)
    instances = [line for line in deck.splitlines() if line.startswith("xm")]
    assert len(instances) == len(LENGTHS) * len(tables.FINGERS_UM)
    assert "w=0.5u l=2u ng=1" in deck
    assert "alter vd dc = -0.3" in deck
    assert "dc vg 0 -3.3 -0.05" in deck
    assert all(len(line) < 20000 for line in deck.splitlines())


# ------------------------------------------------------------------------------
# Look-up on a table of known values
# ------------------------------------------------------------------------------
# ln(Id) and ln(gds) linear in 1/L, Vsb and Vgs, Id linear in Vds, a narrow
# finger carrying (finger / 10 um) ** 0.1 times the reference per um, and
# capacitances linear in everything: the look-up must return all of them
# exactly, at the grid points and between them, to the float32 in which tables and cuts are kept.
EXACT = 1e-5
LENGTHS_KNOWN = np.array([0.5, 1.0, 2.0])
VSB_KNOWN, VGS_KNOWN, VDS_KNOWN = np.array([0.0, 0.5]), np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])
FINGERS_KNOWN = np.array([0.5, 2.0])


def known(length, vgs, vds, vsb, finger=10.0):
    exponent = np.exp(2 * vgs - 0.5 * vsb + 1 / length) * (finger / 10.0) ** 0.1
    return {"id": 1e-6 * exponent * (1 + 0.1 * vds), "gm": 2e-6 * exponent * (1 + 0.1 * vds),
            "gmb": 0.5e-6 * exponent * (1 + 0.1 * vds), "gds": 0.1e-6 * exponent,
            "cgd": 1e-15 * (1 + 1 / length + vsb + 0.1 * vgs + 0.2 * vds)}


def known_blocks(lengths, vsb, vgs, vds, finger=10.0):
    grid = np.meshgrid(lengths, vsb, vgs, vds, indexing="ij")
    values = known(*grid[:1], grid[2], grid[3], grid[1], finger)
    return {key: values.get(key, values["cgd"]) for key in tables.QUANTITIES}


def write_known(path, **changes):
    data = {key: block for key, block in known_blocks(LENGTHS_KNOWN, VSB_KNOWN, VGS_KNOWN, VDS_KNOWN).items()}
    narrow = [known_blocks(LENGTHS_KNOWN, VSB_KNOWN, VGS_KNOWN, VDS_KNOWN[1:], finger) for finger in FINGERS_KNOWN]
    fingers = {f"finger_{key}": np.stack([block[key] for block in narrow], axis=1) for key in tables.QUANTITIES}
    arrays = dict(length_um=LENGTHS_KNOWN, vsb=VSB_KNOWN, vgs=VGS_KNOWN, vds=VDS_KNOWN, width_um=10.0,
                  finger_um=FINGERS_KNOWN, finger_vsb=VSB_KNOWN, finger_vds=VDS_KNOWN[1:], **data, **fingers)
    arrays.update(changes)
    arrays = {key: value for key, value in arrays.items() if value is not None}
    np.savez(path, **arrays)
    return path


@pytest.fixture
def known_table(tmp_path):
    return tables.Table(write_known(tmp_path / "nmos_tt_27.npz"))


@pytest.mark.parametrize("point", [(1.0, 1.0, 1.0, 0.5, 10.0), (0.5, 0.0, 0.0, 0.0, 10.0), (2.0, 2.0, 1.0, 0.5, 10.0),
                                   (1.0, 1.0, 1.0, 0.0, 2.0), (2.0, 1.0, 1.0, 0.5, 0.5)])
def test_grid_point_returns_stored_value(known_table, point):
    length, vgs, vds, vsb, finger = point
    for quantity, value in known(length, vgs, vds, vsb, finger).items():
        assert known_table.at(quantity, length, vgs, vds, vsb, finger) == pytest.approx(value, rel=EXACT, abs=0), quantity


@pytest.mark.parametrize("point", [(0.75, 1.0, 1.0, 0.0, 10.0), (1.0, 0.4, 1.0, 0.0, 10.0),
                                   (1.0, 1.0, 0.3, 0.0, 10.0), (1.0, 1.0, 1.0, 0.2, 10.0),
                                   (1.5, 1.7, 0.6, 0.1, 10.0), (1.0, 1.0, 1.0, 0.0, 1.0),
                                   (1.3, 0.7, 0.4, 0.3, 4.0), (0.6, 1.2, 0.9, 0.45, 0.7)])
def test_point_between_grid_points_is_exact(known_table, point):
    length, vgs, vds, vsb, finger = point
    for quantity, value in known(length, vgs, vds, vsb, finger).items():
        assert known_table.at(quantity, length, vgs, vds, vsb, finger) == pytest.approx(value, rel=EXACT, abs=0), quantity


def test_sensitivities_to_length_and_finger(known_table):
    assert known_table.at("dlnid_dl", 1.3, 1.0, 1.0, 0.0) == pytest.approx(-1 / 1.3 ** 2, rel=EXACT)
    assert known_table.at("dlnid_dlnw", 1.3, 1.0, 1.0, 0.0, 1.0) == pytest.approx(0.1, rel=EXACT)


@pytest.mark.parametrize("point, axis", [((0.4999, 1.0, 1.0, 0.0), "1/L"), ((2.001, 1.0, 1.0, 0.0), "1/L"),
                                         ((1.0, -0.001, 1.0, 0.0), "vgs"), ((1.0, 2.001, 1.0, 0.0), "vgs"),
                                         ((1.0, 1.0, -0.001, 0.0), "vds"), ((1.0, 1.0, 1.001, 0.0), "vds"),
                                         ((1.0, 1.0, 1.0, -0.001), "vsb"), ((1.0, 1.0, 1.0, 0.501), "vsb")])
def test_point_off_the_grid_fails(known_table, point, axis):
    with pytest.raises(tables.TableError, match=f"{axis} = .* off the table"):
        known_table.at("id", *point)


@pytest.mark.parametrize("finger", [0.4995, 10.01, 0.3])
def test_finger_off_the_swept_range_names_device_and_width(known_table, finger):
    with pytest.raises(tables.TableError, match=rf"nmos_tt_27: finger width {finger:g} um is off the swept range "
                                                r"0.5 to 10 um"):
        known_table.at("id", 1.0, 1.0, 1.0, 0.0, finger)


@pytest.mark.parametrize("finger", [0.5, 10.0])
def test_finger_range_ends_are_inside(known_table, finger):
    assert known_table.at("id", 1.0, 1.0, 1.0, 0.0, finger) == pytest.approx(known(1.0, 1.0, 1.0, 0.0, finger)["id"])


def test_unknown_quantity_and_length_fail(known_table):
    with pytest.raises(tables.TableError, match="no quantity"):
        known_table.at("beta", 1.0, 1.0, 1.0)
    with pytest.raises(tables.TableError, match="off the table"):
        known_table.at("id", 0.0, 1.0, 1.0)


def test_vgs_for_inverts_the_current(known_table):
    current = known(1.0, 1.3, 0.5, 0.0)["id"]
    assert known_table.vgs_for(current, 1.0, 0.5) == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("vgs, beyond", [(0.0, 0.999), (2.0, 1.001)])
def test_vgs_for_outside_the_sweep_fails(known_table, vgs, beyond):
    with pytest.raises(tables.TableError, match="outside the swept gate voltages"):
        known_table.vgs_for(known(1.0, vgs, 0.5, 0.0)["id"] * beyond, 1.0, 0.5)


# ------------------------------------------------------------------------------
# Monotone cubic
# ------------------------------------------------------------------------------
def test_cubic_never_turns_back_between_its_points():
    t = np.linspace(0, 1, 101)
    value, slope = tables.hermite(np.zeros_like(t), np.ones_like(t), np.full_like(t, 10.0), np.full_like(t, 10.0), t)
    assert np.all(np.diff(value) >= 0) and value[0] == 0 and value[-1] == 1
    falling, _ = tables.hermite(np.ones_like(t), np.zeros_like(t), np.full_like(t, -10.0), np.full_like(t, -10.0), t)
    assert np.all(np.diff(falling) <= 0)


def test_cubic_drops_a_slope_against_the_trend():
    t = np.linspace(0, 1, 101)
    value, _ = tables.hermite(np.zeros_like(t), np.ones_like(t), np.full_like(t, -2.0), np.ones_like(t), t)
    assert np.all(np.diff(value) >= -1e-12)


def test_cubic_slope_is_the_derivative_of_its_value():
    t = np.array([0.3, 0.3 + 1e-6])
    value, slope = tables.hermite(np.full(2, 1.0), np.full(2, 3.0), np.full(2, 1.5), np.full(2, 2.5), t)
    assert slope[0] == pytest.approx((value[1] - value[0]) / 1e-6, rel=1e-5)


# ------------------------------------------------------------------------------
# Stored tables that are not whole
# ------------------------------------------------------------------------------
def test_garbled_table_fails(tmp_path):
    (tmp_path / "x.npz").write_text("not a table")
    with pytest.raises(tables.TableError, match="not a device table"):
        tables.Table(tmp_path / "x.npz")


def test_table_of_wrong_shape_fails(tmp_path):
    with pytest.raises(tables.TableError, match="gds has shape"):
        tables.Table(write_known(tmp_path / "y.npz", gds=np.zeros((3, 2, 3, 1))))


def test_finger_table_of_wrong_shape_fails(tmp_path):
    with pytest.raises(tables.TableError, match="finger_cgg has shape"):
        tables.Table(write_known(tmp_path / "y.npz", finger_cgg=np.zeros((3, 2, 2, 3, 2))))


@pytest.mark.parametrize("missing", ["finger_gm", "finger_um", "finger_vds", "cjd"])
def test_table_missing_a_quantity_fails(tmp_path, missing):
    with pytest.raises(tables.TableError, match="not a device table"):
        tables.Table(write_known(tmp_path / "y.npz", **{missing: None}))


def test_table_with_a_value_that_is_not_finite_fails(tmp_path):
    garbled = known_blocks(LENGTHS_KNOWN, VSB_KNOWN, VGS_KNOWN, VDS_KNOWN)["id"].copy()
    garbled[1, 0, 2, 1] = np.nan
    with pytest.raises(tables.TableError, match="id holds values that are not finite"):
        tables.Table(write_known(tmp_path / "y.npz", id=garbled))


def test_finger_bias_off_the_fine_axis_fails(tmp_path):
    with pytest.raises(tables.TableError, match="finger vds of 0.9 V is not on the table's axis"):
        tables.Table(write_known(tmp_path / "y.npz", finger_vds=np.array([0.9])))


def test_folder_without_index_fails(tmp_path):
    with pytest.raises(tables.TableError, match="run make tables"):
        tables.Tables(tmp_path)


def test_index_without_the_table_fails(tmp_path):
    (tmp_path / tables.INDEX).write_text(json.dumps({"tables": {}}))
    with pytest.raises(tables.TableError, match="no table pmos_ss_125"):
        tables.Tables(tmp_path).get("pmos", "ss", 125)


# ------------------------------------------------------------------------------
# Built tables
# ------------------------------------------------------------------------------
def test_every_corner_of_the_specification_is_built(built_tables):
    pairs = {(process, temp) for _, process, temp in design.spec_corners()}
    assert len(pairs) == 11
    for device in tables.DEVICES:
        for corner, temp in pairs:
            table = built_tables.get(device, corner, temp)
            assert table.at("id", 1.0, 2.0, 1.65) > 1e-6, table.name
    assert len(built_tables.index) == 2 * len(pairs)


def test_look_up_between_grid_points_against_ngspice(built_tables, tmp_path):
    """A second simulation of a point that lies off every grid line but L."""
    length, vgs, vds, vsb = 1.25, 1.025, 1.6875, 0.05
    table = built_tables.get("pmos", "ss", 125)
    deck = "\n".join([
        "* table look-up check", *spice.header("ss", 125),
        f"vd d 0 {-vds}", f"vg g 0 {-vgs}", f"vb b 0 {vsb}",
        f"xm d g 0 b sg13_hv_pmos w={tables.WIDTH_UM:g}u l={length}u ng=1",
        ".control", *spice.control_preamble(), "op",
        "print @n.xm.nsg13_hv_pmos[ids] @n.xm.nsg13_hv_pmos[gm] @n.xm.nsg13_hv_pmos[gds]",
        ".endc", ".end", ""])
    log = spice.run(deck, tmp_path)
    for name, rel in (("ids", 0.03), ("gm", 0.03), ("gds", 0.10)):
        simulated = abs(spice.printed(log, f"@n.xm.nsg13_hv_pmos[{name}]"))
        looked_up = table.at("id" if name == "ids" else name, length, vgs, vds, vsb) * tables.WIDTH_UM
        assert looked_up == pytest.approx(simulated, rel=rel), name


def test_pmos_threshold_rises_with_back_bias(built_tables):
    table = built_tables.get("pmos", "tt", 27)
    assert table.at("vth", 3.0, 1.2, 1.0, 1.0) > table.at("vth", 3.0, 1.2, 1.0, 0.0) + 0.05


# ------------------------------------------------------------------------------
# Shared diffusions
# ------------------------------------------------------------------------------
@pytest.fixture
def junction_kit(private_kit):
    """The corner library, subcircuits and PSP cards under a PDK_ROOT of their own."""
    return private_kit(tables.SUBCIRCUIT_FILE, "sg13g2_moshv_parm.lib")


@pytest.mark.parametrize("kind", tuple(tables.DEVICES))
def test_junction_scale_follows_the_drawn_diffusions(kind):
    assert tables.junction_scale(kind, 1, 2.0, 2.0) == (1.0, 1.0)
    drain, source = tables.junction_scale(kind, 2, 10.0, 2.0)
    assert source == pytest.approx(1.0, rel=1e-12)
    assert 0.4 < drain < 0.7
    drain, source = tables.junction_scale(kind, 7, 2.0, 2.0)
    assert drain == source
    wide = tables.junction_scale(kind, 38, 10.0, 6.5)
    assert 0.4 < wide[0] < wide[1] < tables.junction_scale(kind, 24, 10.0, 6.5)[1]


@pytest.mark.parametrize("fingers", [0, -2, 2.5, 2.0, True, "6", None])
def test_garbled_finger_count_fails(fingers):
    with pytest.raises(tables.TableError, match="finger count"):
        tables.junction_scale("nmos", fingers, 2.0, 2.0)


@pytest.mark.parametrize("finger_um, length_um", [(0.0, 2.0), (2.0, -1.0), (float("nan"), 2.0)])
def test_garbled_size_fails(finger_um, length_um):
    with pytest.raises(tables.TableError, match="not a positive length"):
        tables.junction_scale("nmos", 2, finger_um, length_um)


def test_unknown_kind_fails():
    with pytest.raises(tables.TableError, match="no device kind 'nfet'"):
        tables.junction_scale("nfet", 2, 2.0, 2.0)


def test_junction_kit_copy_reads_alike(junction_kit, monkeypatch):
    copied = tables.junction_scale("pmos", 5, 2.0, 1.0)
    monkeypatch.undo()
    assert copied == tables.junction_scale("pmos", 5, 2.0, 1.0)


def edit(path, pattern, replacement):
    text = path.read_text()
    changed, found = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert found, pattern
    path.write_text(changed)


@pytest.mark.parametrize("kind, name, pattern, replacement, message", [
    ("nmos", tables.SUBCIRCUIT_FILE, r"\bz1=0\.34e-6", "z1=0.34x", "z1 = 0.34x is not a number"),
    ("nmos", tables.SUBCIRCUIT_FILE, r"^\.include sg13g2_moshv_parm\.lib", "", "names no parameter file"),
    ("nmos", "sg13g2_moshv_parm.lib", r"swjuncap      =  3\.0", "swjuncap      =  2.0", "swjuncap = 2"),
    ("nmos", "sg13g2_moshv_parm.lib", r"pgat(\s*)=", r"pgate\1=", "sets no pgat"),
    ("pmos", "cornerMOShv.lib", r"sg13g2_hv_pmos_cjorsti= 1\.0800", "sg13g2_hv_pmos_cjorsti= 1.0500",
     "scales the junction parts unequally"),
])
def test_junction_rules_that_do_not_read_fail(junction_kit, kind, name, pattern, replacement, message):
    edit(junction_kit / name, pattern, replacement)
    with pytest.raises(tables.TableError, match=re.escape(message)):
        tables.junction_scale(kind, 5, 2.0, 1.0)


def test_missing_subcircuit_file_names_it(junction_kit):
    (junction_kit / tables.SUBCIRCUIT_FILE).unlink()
    with pytest.raises(tables.TableError, match=f"{tables.SUBCIRCUIT_FILE}: kit file missing"):
        tables.junction_scale("nmos", 2, 2.0, 2.0)


@pytest.mark.parametrize("kind, finger_um, fingers, length_um, corner, temp, vsb", [
    ("nmos", 2.0, 6, 2.0, "tt", 27, 0.0),
    ("pmos", 2.0, 5, 1.0, "tt", 27, 0.5),
    ("pmos", 2.5, 4, 3.0, "ss", 125, 0.5),
    ("pmos", 4.0, 1, 2.0, "tt", 27, 0.0),
])
def test_junction_capacitance_of_shared_diffusions(built_tables, tmp_path, kind, finger_um, fingers, length_um,
                                                   corner, temp, vsb):
    """A device of several fingers shares its inner drains and sources, which the factors carry."""
    model = tables.DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    vgs, vds = 0.9, 1.0
    width = finger_um * fingers
    deck = "\n".join(["* shared diffusions", *spice.header(corner, temp),
                      f"vd d 0 {sign * vds}", f"vg g 0 {sign * vgs}", f"vb b 0 {-sign * vsb}",
                      f"xm d g 0 b {model} w={width:g}u l={length_um:g}u ng={fingers}",
                      ".control", *spice.control_preamble(), "op",
                      f"print @n.xm.n{model}[cjd] @n.xm.n{model}[cjs]", ".endc", ".end", ""])
    log = spice.run(deck, tmp_path)
    table = built_tables.get(kind, corner, temp)
    factors = dict(zip(("cjd", "cjs"), tables.junction_scale(kind, fingers, finger_um, length_um)))
    if fingers == 1:
        assert factors == {"cjd": 1.0, "cjs": 1.0}
    for name, factor in factors.items():
        simulated = abs(spice.printed(log, f"@n.xm.n{model}[{name}]"))
        looked_up = width * factor * table.at(name, length_um, vgs, vds, vsb, finger_um=finger_um)
        assert looked_up == pytest.approx(simulated, rel=0.15, abs=0), name
