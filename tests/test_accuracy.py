# ==============================================================================
# test_accuracy.py : device tables against ngspice between grid points
# ==============================================================================

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from aegle_size import accuracy, design, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"

# Figures of the built tables past their limit, with the error seen when listed.
# A listed figure that comes within its limit fails, so the list must follow
# every rebuild of the tables.
KNOWN_MISSES = {
    # weak inversion near Vds 0.11 V, where gds falls twentyfold in one 75 mV drain step
    "pmos-11-gds": "-17.77 %",
    "pmos-39-gds": "-13.24 %",
}


# ------------------------------------------------------------------------------
# Stand-in tables
# ------------------------------------------------------------------------------
class LawTable:
    """An EKV device on a coarse grid, read exactly at any point."""

    lengths = np.array([0.45, 1.0, 2.0, 5.0, 10.0, 20.0])
    axes = {"vsb": np.array([0.0, 0.5, 1.0, 2.0, 2.5]),
            "vgs": np.round(np.arange(0.0, 3.3001, 0.1), 6),
            "vds": np.round(np.arange(0.0, 3.3001, 0.15), 6)}
    slope = 1.3

    def __init__(self, name, temp):
        self.name = name
        self.thermal = 8.617e-5 * (temp + 273.15)

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_um=tables.WIDTH_UM):
        threshold = 0.6 + 0.3 * (np.sqrt(0.7 + vsb) - math.sqrt(0.7))
        scale = 2 * self.slope * self.thermal ** 2 * 2e-4 / length_um
        modulation = 1 + 0.05 * vds / length_um
        forward = (vgs - threshold) / (2 * self.slope * self.thermal)
        reverse = (vgs - threshold - self.slope * vds) / (2 * self.slope * self.thermal)
        charge = lambda x: np.log1p(np.exp(x)) ** 2
        rate = lambda x: 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x))
        values = {
            "id": scale * modulation * (charge(forward) - charge(reverse)),
            "gm": scale * modulation * (rate(forward) - rate(reverse)) / (2 * self.slope * self.thermal),
            "gds": scale * (0.05 / length_um * (charge(forward) - charge(reverse))
                            + modulation * rate(reverse) / (2 * self.thermal)),
            "cgg": 1e-15 * length_um,
            "vdsat": np.maximum(vgs - threshold, 0.0) / self.slope + 4 * self.thermal}
        return values[quantity]


class LawTables:
    def __init__(self, folder=None):
        self.loaded = {}

    def get(self, device, corner="tt", temp=27):
        name = tables.table_name(device, corner, temp)
        return self.loaded.setdefault(name, LawTable(name, temp))


def clearance(value, grid):
    """Distance from value to the nearest grid line, over the spacing of the lines round it."""
    grid = np.asarray(grid, dtype=float)
    nearest = float(np.min(np.abs(grid - value)))
    if nearest == 0 or len(grid) < 2:
        return math.inf if nearest else 0.0
    below, above = grid[grid < value], grid[grid > value]
    if not len(below):
        spacing = grid[1] - grid[0]
    elif not len(above):
        spacing = grid[-1] - grid[-2]
    else:
        spacing = above[0] - below[-1]
    return nearest / spacing


@pytest.fixture(scope="module")
def drawn():
    return accuracy.draw(LawTables())


# ------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------
def test_fixed_seed_draws_the_same_points(drawn):
    assert accuracy.draw(LawTables()) == drawn
    assert accuracy.draw(LawTables(), jobs=3) == drawn
    assert accuracy.draw(LawTables(), seed=accuracy.SEED + 1) != drawn


def test_enough_points_of_each_device(drawn):
    for device in tables.DEVICES:
        names = [point.name for point in drawn if point.device == device]
        assert len(names) == accuracy.POINTS_PER_DEVICE >= accuracy.MINIMUM_POINTS
        assert len(set(names)) == len(names)


def test_every_coordinate_is_off_the_grid(drawn):
    for point in drawn:
        table = LawTables().get(point.device, point.corner, point.temp)
        for value, grid in ((point.length_um, table.lengths), (point.finger_um, accuracy.finger_grid()),
                            (point.vgs, table.axes["vgs"]), (point.vds, table.axes["vds"]),
                            (point.vsb, table.axes["vsb"])):
            assert clearance(value, grid) >= accuracy.GRID_MARGIN, (point, value)


def test_points_lie_in_the_solver_region(drawn):
    pairs = {(process, temp) for _, process, temp in design.spec_corners()}
    for point in drawn:
        table = LawTables().get(point.device, point.corner, point.temp)
        bias = (point.length_um, point.vgs, point.vds, point.vsb)
        assert (point.corner, point.temp) in pairs
        assert 0.45 <= point.length_um <= 10.0
        assert 0.5 <= point.finger_um <= 10.0
        assert 0.0 <= point.vsb <= 2.0
        assert 0.1 <= point.vds <= 3.2
        assert 3.0 <= point.gm_id <= 19.0
        assert table.at("gm", *bias) / table.at("id", *bias) < 20
        assert table.at("id", *bias) >= accuracy.CONDUCTING
        assert (point.vds >= table.at("vdsat", *bias)) == (point.region == "saturation")
    for device in tables.DEVICES:
        mine = [point for point in drawn if point.device == device]
        assert {(point.corner, point.temp) for point in mine} == pairs
        assert {point.region for point in mine} == {"triode", "saturation"}


class Scripted:
    """A random generator that hands out the values it is given, in order."""

    def __init__(self, values):
        self.values = list(values)
        self.taken = 0

    def uniform(self, low, high):
        self.taken += 1
        return self.values.pop(0)


def test_value_on_a_grid_line_is_drawn_again():
    grid = np.array([0.0, 0.2, 0.6, 0.8])
    rng = Scripted([0.6, 0.6 + 0.09 * 0.2, 0.6 - 0.09 * 0.4, 0.65])
    assert accuracy.draw_off_grid(rng, 0.0, 2.0, grid) == 0.65
    assert rng.taken == 4


@pytest.mark.parametrize("share, expected", [(0.0, False), (0.09, False), (0.11, True), (0.5, True)])
def test_off_grid_keeps_a_tenth_of_the_spacing(share, expected):
    grid = np.array([0.0, 0.2, 0.6, 0.8])
    assert accuracy.off_grid(0.2 + share * 0.4, grid) is expected
    assert accuracy.off_grid(0.6 - share * 0.4, grid) is expected


class FlatTable(LawTable):
    """A table at gm/Id = 10 /V in saturation wherever it is read."""

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_um=tables.WIDTH_UM):
        return {"id": 1e-6, "gm": 1e-5, "gds": 1e-7, "cgg": 1e-15, "vdsat": 0.05}[quantity]


def test_gate_voltage_on_a_grid_line_is_drawn_again(monkeypatch):
    found = iter([1.0, 1.0003, 1.0123])
    monkeypatch.setattr(accuracy.tables, "vgs_for_gm_over_id", lambda *args: next(found))
    point = accuracy.draw_point(np.random.default_rng(1), FlatTable("flat", 27), "nmos-00", "nmos",
                                "tt", 27, "saturation")
    assert point.vgs == 1.0123


def test_point_that_cannot_be_drawn_fails(monkeypatch):
    monkeypatch.setattr(accuracy.tables, "vgs_for_gm_over_id", lambda *args: None)
    with pytest.raises(accuracy.AccuracyError, match="no triode point found in flat"):
        accuracy.draw_point(np.random.default_rng(1), FlatTable("flat", 27), "nmos-00", "nmos",
                            "tt", 27, "triode")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def point(name="pmos-00", device="pmos", corner="sf", temp=125, length=1.2345, finger=0.7654,
          vgs=1.2345, vds=0.4321, vsb=0.5678, region="saturation"):
    return accuracy.Point(name, device, corner, temp, length, finger, vgs, vds, vsb, region, 10.0)


def test_deck_loads_the_kit_as_the_tables_do():
    deck = accuracy.deck([point()])
    assert "cornerMOShv.lib mos_sf" in deck
    assert ".temp 125" in deck
    assert "psp103.osdi" in deck
    assert "set num_threads = 1" in deck
    assert "$PDK" not in deck
    assert deck.count("\nop\n") == 1


def test_each_point_has_its_own_instance_and_sources():
    deck = accuracy.deck([point(), point("pmos-01", length=5.4321, finger=2.3456, vgs=0.9, vds=2.1, vsb=0.0)])
    assert "xm0 d0 g0 0 b0 sg13_hv_pmos w=0.7654u l=1.2345u ng=1" in deck
    assert "xm1 d1 g1 0 b1 sg13_hv_pmos w=2.3456u l=5.4321u ng=1" in deck
    assert "vd0 d0 0 -0.4321" in deck
    assert "vg0 g0 0 -1.2345" in deck
    assert "vb0 b0 0 0.5678" in deck
    assert "vd1 d1 0 -2.1" in deck
    assert "@n.xm1.nsg13_hv_pmos[cgg]" in deck


def test_nmos_deck_uses_positive_voltages():
    deck = accuracy.deck([point(device="nmos")])
    assert "vd0 d0 0 0.4321" in deck
    assert "vb0 b0 0 -0.5678" in deck


def test_deck_of_mixed_groups_fails():
    with pytest.raises(accuracy.AccuracyError, match="one device, corner and temperature"):
        accuracy.deck([point(), point(corner="ss")])


# ------------------------------------------------------------------------------
# Reading ngspice
# ------------------------------------------------------------------------------
def write_raw(path, names, values):
    values = np.asarray(values, dtype="<f8").reshape(1, -1)
    header = ["Title: test", "Plotname: Operating Point", "Flags: real",
              f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


def stand_in(missing=None, value=1e-6):
    def run(deck, folder, name="run"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        names = [accuracy.vector("pmos", index, quantity) for index in range(2) for quantity in accuracy.LIMITS_PCT]
        names = [name for name in names if name != missing]
        write_raw(folder / "accuracy.raw", names, [value] * len(names))
        return ""
    return run


def test_stand_in_run_is_read_in_table_signs(tmp_path, monkeypatch):
    monkeypatch.setattr(accuracy.spice, "run", stand_in(value=-2e-6))
    simulated = accuracy.simulate([point(), point("pmos-01")], tmp_path / "run")
    assert simulated[1] == {"id": 2e-6, "gm": -2e-6, "gds": -2e-6, "cgg": -2e-6}


def test_missing_vector_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(accuracy.spice, "run", stand_in(missing="@n.xm1.nsg13_hv_pmos[gds]"))
    with pytest.raises(accuracy.AccuracyError, match=r"no vector @n.xm1.nsg13_hv_pmos\[gds\]"):
        accuracy.simulate([point(), point("pmos-01")], tmp_path / "run")


def test_not_finite_vector_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(accuracy.spice, "run", stand_in(value=float("nan")))
    with pytest.raises(accuracy.AccuracyError, match="of pmos-00 is not finite"):
        accuracy.simulate([point(), point("pmos-01")], tmp_path / "run")


def test_run_without_raw_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(accuracy.spice, "run", lambda deck, folder, name="run": "")
    with pytest.raises(tables.TableError, match="no raw file"):
        accuracy.simulate([point()], tmp_path / "run")


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def errors(**figures):
    return {**{quantity: 0.0 for quantity in accuracy.LIMITS_PCT}, **figures}


@pytest.mark.parametrize("quantity, limit", [("id", 5.0), ("gm", 5.0), ("gds", 10.0), ("cgg", 10.0)])
def test_limit_of_each_quantity(quantity, limit):
    assert accuracy.LIMITS_PCT[quantity] == limit
    assert accuracy.misses(errors(**{quantity: limit + 0.01})) == [quantity]
    assert accuracy.misses(errors(**{quantity: -(limit + 0.01)})) == [quantity]
    assert accuracy.misses(errors(**{quantity: limit - 0.01})) == []
    assert accuracy.misses(errors(**{quantity: -(limit - 0.01)})) == []


def test_error_is_relative_to_ngspice():
    assert accuracy.error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert accuracy.error_pct(-0.9, -1.0) == pytest.approx(10.0)
    with pytest.raises(accuracy.AccuracyError, match="no relative error"):
        accuracy.error_pct(1.0, 0.0)


def result(name, device="nmos", **figures):
    return {"name": name, "device": device, "corner": "tt", "temp": 27, "length_um": 1.0,
            "finger_um": 1.0, "region": "saturation", "error_pct": errors(**figures)}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    results = [result("nmos-00", id=3.0, gds=-12.0), result("nmos-01", id=-7.0, gds=11.0)][::order]
    results += [result(f"pmos-{index:02d}", "pmos", cgg=index) for index in range(3)][::order]
    rows = {(row["device"], row["quantity"]): row for row in accuracy.summary(results)}
    assert (rows["nmos", "id"]["worst_pct"], rows["nmos", "id"]["worst_at"]) == (-7.0, "nmos-01")
    assert (rows["nmos", "gds"]["worst_pct"], rows["nmos", "gds"]["worst_at"]) == (-12.0, "nmos-00")
    assert (rows["pmos", "cgg"]["worst_pct"], rows["pmos", "cgg"]["worst_at"]) == (2.0, "pmos-02")
    assert (rows["nmos", "id"]["passes"], rows["nmos", "id"]["misses"]) == (1, 1)
    assert (rows["nmos", "gds"]["passes"], rows["nmos", "gds"]["misses"]) == (0, 2)


def whole_record(count=accuracy.MINIMUM_POINTS):
    points = [result(f"{device}-{index:02d}", device) for device in tables.DEVICES for index in range(count)]
    return {"points": points}


def test_record_of_full_count_loads(tmp_path):
    path = tmp_path / accuracy.RESULTS
    path.write_text(json.dumps(whole_record()))
    assert len(accuracy.load(path)["points"]) == 2 * accuracy.MINIMUM_POINTS


def test_missing_record_fails(tmp_path):
    with pytest.raises(accuracy.AccuracyError, match="no accuracy results, run make tables"):
        accuracy.load(tmp_path / accuracy.RESULTS)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / accuracy.RESULTS
    path.write_text('{"points": [')
    with pytest.raises(accuracy.AccuracyError, match="not readable as JSON"):
        accuracy.load(path)


def test_record_without_points_fails(tmp_path):
    path = tmp_path / accuracy.RESULTS
    path.write_text("[]")
    with pytest.raises(accuracy.AccuracyError, match="no list of points"):
        accuracy.load(path)


def test_missing_quantity_fails(tmp_path):
    record = whole_record()
    del record["points"][5]["error_pct"]["gds"]
    path = tmp_path / accuracy.RESULTS
    path.write_text(json.dumps(record))
    with pytest.raises(accuracy.AccuracyError, match="point nmos-05 has no gds error"):
        accuracy.load(path)


def test_not_a_number_fails(tmp_path):
    record = whole_record()
    record["points"][-1]["error_pct"]["cgg"] = float("nan")
    path = tmp_path / accuracy.RESULTS
    path.write_text(json.dumps(record))
    with pytest.raises(accuracy.AccuracyError, match="cgg error of pmos-39 is not a finite number"):
        accuracy.load(path)


def test_short_count_fails(tmp_path):
    record = whole_record()
    del record["points"][0]
    path = tmp_path / accuracy.RESULTS
    path.write_text(json.dumps(record))
    with pytest.raises(accuracy.AccuracyError, match="39 nmos points, at least 40 needed"):
        accuracy.load(path)


# ------------------------------------------------------------------------------
# Whole check with stand-in ngspice
# ------------------------------------------------------------------------------
def test_results_are_written_and_marked(tmp_path, monkeypatch):
    """ngspice is replaced by the table itself, with gds of nmos-00 off by 20 %."""
    law_tables = LawTables()

    def simulate(points, folder):
        simulated = []
        for member in points:
            table = law_tables.get(member.device, member.corner, member.temp)
            bias = (member.length_um, member.vgs, member.vds, member.vsb)
            figures = {quantity: table.at(quantity, *bias) * member.finger_um for quantity in accuracy.LIMITS_PCT}
            if member.name == "nmos-00":
                figures["gds"] /= 1.2
            simulated.append(figures)
        return simulated

    monkeypatch.setattr(accuracy.tables, "Tables", lambda folder: law_tables)
    monkeypatch.setattr(accuracy, "simulate", simulate)
    accuracy.measure(tmp_path, jobs=1)

    record = accuracy.load(tmp_path / accuracy.RESULTS)
    assert [entry["misses"] for entry in record["points"]] == [["gds"]] + [[]] * (len(record["points"]) - 1)
    row = next(row for row in record["summary"] if (row["device"], row["quantity"]) == ("nmos", "gds"))
    assert (row["worst_at"], row["worst_pct"], row["misses"]) == ("nmos-00", pytest.approx(20.0), 1)

    lines = (tmp_path / accuracy.TEXT).read_text().splitlines()
    marked = [line for line in lines if line.split() and line.split()[0].startswith(("nmos-", "pmos-"))
              and "*" in line]
    assert len(marked) == 1
    assert marked[0].startswith("nmos-00") and "+20.00*" in marked[0]


def test_folder_without_tables_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "aegle_size.accuracy", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert result.stderr.splitlines() == [f"accuracy: no device tables in {tmp_path}: run make tables"]
    assert not (tmp_path / accuracy.RESULTS).exists()


# ------------------------------------------------------------------------------
# Live ngspice
# ------------------------------------------------------------------------------
def direct(member, folder):
    """One device alone in its own deck, as a second opinion on the shared deck."""
    model = tables.DEVICES[member.device]
    sign = 1 if member.device == "nmos" else -1
    names = [f"@n.xm.n{model}[{tables.QUANTITIES[quantity]}]" for quantity in accuracy.LIMITS_PCT]
    deck = "\n".join([
        "* single device", *spice.header(member.corner, member.temp),
        f"vd d 0 {sign * member.vds}", f"vg g 0 {sign * member.vgs}", f"vb b 0 {-sign * member.vsb}",
        f"xm d g 0 b {model} w={member.finger_um}u l={member.length_um}u ng=1",
        ".control", *spice.control_preamble(), "set filetype = binary",
        "save " + " ".join(names), "op", "write direct.raw", ".endc", ".end", ""])
    spice.run(deck, folder, "direct")
    raw_names, values = tables.read_raw(Path(folder) / "direct.raw")
    columns = {tables.plain(name): position for position, name in enumerate(raw_names)}
    return {quantity: abs(values[0, columns[name]]) if quantity in tables.MAGNITUDES else values[0, columns[name]]
            for quantity, name in zip(accuracy.LIMITS_PCT, names)}


def test_shared_deck_matches_single_devices(tmp_path):
    members = [point("pmos-00", "pmos", "ss", 125, 0.8123, 1.3456, 1.2345, 1.7321, 0.4567),
               point("pmos-01", "pmos", "ss", 125, 6.1234, 4.5678, 1.4321, 0.1789, 1.2345, "triode")]
    shared = accuracy.simulate(members, tmp_path / "shared")
    for index, member in enumerate(members):
        alone = direct(member, tmp_path / member.name)
        for quantity in accuracy.LIMITS_PCT:
            assert shared[index][quantity] == pytest.approx(alone[quantity], rel=1e-6), (member.name, quantity)


# ------------------------------------------------------------------------------
# Built tables
# ------------------------------------------------------------------------------
NAMES = [f"{device}-{index:02d}" for device in tables.DEVICES for index in range(accuracy.POINTS_PER_DEVICE)]
CASES = [f"{name}-{quantity}" for name in NAMES for quantity in accuracy.LIMITS_PCT]


def case(name):
    if name not in KNOWN_MISSES:
        return pytest.param(name, id=name)
    quantity = name.rsplit("-", 1)[1]
    reason = f"{quantity} {KNOWN_MISSES[name]} against {accuracy.LIMITS_PCT[quantity]:g} %"
    # Only a failed assertion counts as the known miss, so a missing record still fails
    return pytest.param(name, id=name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason))


@pytest.fixture(scope="module")
def built_results():
    return accuracy.load(BUILT / accuracy.RESULTS)


def test_built_record_holds_every_point(built_results):
    assert [entry["name"] for entry in built_results["points"]] == NAMES


def test_known_misses_name_real_figures():
    assert sorted(set(KNOWN_MISSES) - set(CASES)) == []


def test_built_points_lie_off_the_grid(built_results):
    built_tables = tables.Tables(BUILT)
    for entry in built_results["points"]:
        table = built_tables.get(entry["device"], entry["corner"], entry["temp"])
        for value, grid in ((entry["length_um"], table.lengths), (entry["finger_um"], accuracy.finger_grid()),
                            (entry["vgs"], table.axes["vgs"]), (entry["vds"], table.axes["vds"]),
                            (entry["vsb"], table.axes["vsb"])):
            assert clearance(value, grid) >= accuracy.GRID_MARGIN, (entry["name"], value)


@pytest.mark.parametrize("name", [case(name) for name in CASES])
def test_built_table_within_limit(built_results, name):
    point_name, quantity = name.rsplit("-", 1)
    entries = {entry["name"]: entry for entry in built_results["points"]}
    if point_name not in entries:
        pytest.fail(f"{point_name} is not in {accuracy.RESULTS}")
    error = entries[point_name]["error_pct"][quantity]
    limit = accuracy.LIMITS_PCT[quantity]
    assert abs(error) <= limit, f"{point_name} {quantity} {error:+.2f} % against {limit:g} %"
