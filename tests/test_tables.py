# ==============================================================================
# test_tables.py : device table builder and look-up
# ==============================================================================

import json
import os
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


def stand_in(points=None, missing=None, value=1e-5, sweep_scale=1.0, gate_scale=1.0):
    """A spice.run that writes the raw files a sweep of LENGTHS would give."""
    def run(deck, folder, name="run"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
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


# ------------------------------------------------------------------------------
# Look-up on a table of known values
# ------------------------------------------------------------------------------
@pytest.fixture
def linear_table(tmp_path):
    """id = 1/L + vsb + 10 vgs + 100 vds, which the look-up must return exactly."""
    lengths = np.array([0.5, 1.0, 2.0])
    vsb, vgs, vds = np.array([0.0, 0.5]), np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])
    grid = np.meshgrid(1 / lengths, vsb, vgs, vds, indexing="ij")
    block = grid[0] + grid[1] + 10 * grid[2] + 100 * grid[3]
    data = {key: block for key in tables.QUANTITIES}
    path = tmp_path / "nmos_tt_27.npz"
    np.savez(path, length_um=lengths, vsb=vsb, vgs=vgs, vds=vds, width_um=10.0, **data)
    return tables.Table(path)


def linear(length, vgs, vds, vsb):
    return 1 / length + vsb + 10 * vgs + 100 * vds


def test_grid_point_returns_stored_value(linear_table):
    assert linear_table.at("id", 1.0, 1.0, 1.0, 0.5) == linear(1.0, 1.0, 1.0, 0.5)
    assert linear_table.at("gm", 0.5, 0.0, 0.0, 0.0) == linear(0.5, 0.0, 0.0, 0.0)
    assert linear_table.at("cgd", 2.0, 2.0, 1.0, 0.5) == linear(2.0, 2.0, 1.0, 0.5)


@pytest.mark.parametrize("point", [(0.75, 1.0, 1.0, 0.0), (1.0, 0.4, 1.0, 0.0),
                                   (1.0, 1.0, 0.3, 0.0), (1.0, 1.0, 1.0, 0.2),
                                   (1.5, 1.7, 0.6, 0.1)])
def test_point_between_grid_points_lies_between(linear_table, point):
    assert linear_table.at("id", *point) == pytest.approx(linear(*point))


def test_interpolation_runs_in_inverse_length(linear_table):
    # Halfway in 1/L between 1 and 2 um is L = 4/3 um, where 1/L is exact
    assert linear_table.at("id", 4 / 3, 0.0, 0.0) == pytest.approx(0.75)


@pytest.mark.parametrize("point, axis", [((0.4999, 1.0, 1.0, 0.0), "1/L"), ((2.001, 1.0, 1.0, 0.0), "1/L"),
                                         ((1.0, -0.001, 1.0, 0.0), "vgs"), ((1.0, 2.001, 1.0, 0.0), "vgs"),
                                         ((1.0, 1.0, -0.001, 0.0), "vds"), ((1.0, 1.0, 1.001, 0.0), "vds"),
                                         ((1.0, 1.0, 1.0, -0.001), "vsb"), ((1.0, 1.0, 1.0, 0.501), "vsb")])
def test_point_off_the_grid_fails(linear_table, point, axis):
    with pytest.raises(tables.TableError, match=f"{axis} = .* off the table"):
        linear_table.at("id", *point)


def test_grid_ends_are_inside(linear_table):
    assert linear_table.at("id", 0.5, 2.0, 1.0, 0.5) == linear(0.5, 2.0, 1.0, 0.5)
    assert linear_table.at("id", 2.0, 0.0, 0.0, 0.0) == linear(2.0, 0.0, 0.0, 0.0)


def test_unknown_quantity_and_length_fail(linear_table):
    with pytest.raises(tables.TableError, match="no quantity"):
        linear_table.at("beta", 1.0, 1.0, 1.0)
    with pytest.raises(tables.TableError, match="off the table"):
        linear_table.at("id", 0.0, 1.0, 1.0)


def test_vgs_for_inverts_the_current(linear_table):
    assert linear_table.vgs_for(linear(1.0, 1.3, 0.5, 0.0), 1.0, 0.5) == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("current", [linear(1.0, 0.0, 0.5, 0.0), linear(1.0, 2.0, 0.5, 0.0)])
def test_vgs_for_outside_the_sweep_fails(linear_table, current):
    with pytest.raises(tables.TableError, match="outside the swept gate voltages"):
        linear_table.vgs_for(current, 1.0, 0.5)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "x.npz").write_text("not a table")
    with pytest.raises(tables.TableError, match="not a device table"):
        tables.Table(tmp_path / "x.npz")


def test_table_of_wrong_shape_fails(tmp_path, linear_table):
    data = {key: np.zeros((3, 2, 3, 2)) for key in tables.QUANTITIES}
    data["gds"] = np.zeros((3, 2, 3, 1))
    np.savez(tmp_path / "y.npz", length_um=[0.5, 1.0, 2.0], vsb=[0, 0.5], vgs=[0, 1, 2], vds=[0, 1], **data)
    with pytest.raises(tables.TableError, match="gds has shape"):
        tables.Table(tmp_path / "y.npz")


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
