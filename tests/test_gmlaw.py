# ==============================================================================
# test_gmlaw.py : gm at a tenth of the current against the square-root law
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from aegle_size import gmlaw, spice, tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"


@pytest.fixture(scope="module")
def built_tables():
    return tables.Tables(BUILT)


def model_table(folder, current, conductance):
    """A one-length table of a device law given as functions of vgs."""
    vgs = np.round(np.arange(0.0, 3.3001, 0.005), 6)
    shape = (2, 2, len(vgs), 2)
    block = np.broadcast_to(current(vgs)[None, None, :, None], shape)
    data = {key: np.ones(shape) for key in tables.QUANTITIES}
    data["id"], data["gm"] = block, np.broadcast_to(conductance(vgs)[None, None, :, None], shape)
    # one narrow finger that carries the reference's own law
    narrow = {f"finger_{key}": np.array(value)[:, None, :1, :, 1:] for key, value in data.items()}
    path = Path(folder) / "nmos_tt_27.npz"
    np.savez(path, length_um=[1.0, 2.0], vsb=[0.0, 1.0], vgs=vgs, vds=[0.0, 2.0], finger_um=[5.0],
             finger_vsb=[0.0], finger_vds=[2.0], **data, **narrow)
    return tables.Table(path)


def square_law(folder, k=1e-4, vt=0.5):
    return model_table(folder, lambda v: k * np.maximum(v - vt, 0) ** 2 + 1e-12 * np.exp(v),
                       lambda v: 2 * k * np.maximum(v - vt, 0) + 1e-12 * np.exp(v))


def weak_law(folder, scale=1e-12, slope=0.04):
    return model_table(folder, lambda v: scale * np.exp(v / slope),
                       lambda v: scale * np.exp(v / slope) / slope)


# ------------------------------------------------------------------------------
# Device laws of known answer
# ------------------------------------------------------------------------------
def test_square_law_keeps_the_ratio_at_one(tmp_path):
    table = square_law(tmp_path)
    assert gmlaw.law_ratio(table, 1.0, 1e-4 * 0.4 ** 2) == pytest.approx(1.0, rel=0.01)


def test_weak_inversion_gives_one_over_root_ten(tmp_path):
    table = weak_law(tmp_path)
    assert gmlaw.law_ratio(table, 1.0, 1e-8) == pytest.approx(1 / math.sqrt(10), rel=0.02)


def test_density_for_square_law(tmp_path):
    # gm/Id = 2 / (vgs - vt), so 5 /V sits 0.4 V above the threshold
    table = square_law(tmp_path)
    assert gmlaw.density_for(table, 1.0, 5.0) == pytest.approx(1e-4 * 0.4 ** 2, rel=0.01)


def test_density_beyond_the_sweep_fails(tmp_path):
    table = square_law(tmp_path)
    with pytest.raises(gmlaw.LawError, match="not reached"):
        gmlaw.density_for(table, 1.0, 0.5)


def test_current_below_the_sweep_fails(tmp_path):
    table = square_law(tmp_path)
    with pytest.raises(tables.TableError, match="outside the swept gate voltages"):
        gmlaw.law_ratio(table, 1.0, 1e-14)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(built_tables, order):
    corners = [("tt", "tt", 27), ("ss_hot", "ss", 125), ("ff_cold", "ff", -40)][::order]
    rows = gmlaw.law_rows(built_tables, corners)
    for row in rows:
        values = row["ratios"]
        assert row["least"] == (min(values, key=values.get), min(values.values()))
        assert row["greatest"] == (max(values, key=values.get), max(values.values()))
        assert row["least"][1] < row["greatest"][1]


# ------------------------------------------------------------------------------
# Built tables
# ------------------------------------------------------------------------------
def test_law_table_of_both_devices(built_tables):
    rows = gmlaw.law_rows(built_tables)
    print("\n" + gmlaw.format_rows(rows))
    assert len(rows) == 2 * len(gmlaw.LENGTHS_UM) * len(gmlaw.LEVELS)
    for row in rows:
        assert 1 / math.sqrt(10) < row["least"][1] <= row["greatest"][1] < 1.0, row


def test_moderate_inversion_departs_further(built_tables):
    rows = gmlaw.law_rows(built_tables, [("tt", "tt", 27)])
    strong = {(row["device"], row["length_um"]): row["ratios"]["tt"] for row in rows if row["level"] == "strong"}
    for row in rows:
        if row["level"] == "moderate":
            assert row["ratios"]["tt"] < strong[(row["device"], row["length_um"])], row


def test_ratio_against_a_fine_ngspice_sweep(built_tables, tmp_path):
    """The table's answer for the nmos at L = 1 um in strong inversion, from a 1 mV sweep."""
    table = built_tables.get("nmos", "tt", 27)
    density = gmlaw.density_for(table, 1.0, gmlaw.LEVELS["strong"])
    expected = gmlaw.law_ratio(table, 1.0, density)

    deck = "\n".join([
        "* gm law check", *spice.header("tt", 27),
        f"vd d 0 {gmlaw.VDS_V}", "vg g 0 0", "xm d g 0 0 sg13_hv_nmos w=10u l=1u ng=1",
        ".control", *spice.control_preamble(),
        "save @n.xm.nsg13_hv_nmos[ids] @n.xm.nsg13_hv_nmos[gm]",
        "dc vg 0.3 2.0 0.001",
        "wrdata gmlaw.txt @n.xm.nsg13_hv_nmos[ids] @n.xm.nsg13_hv_nmos[gm]",
        ".endc", ".end", ""])
    spice.run(deck, tmp_path)
    columns = np.loadtxt(tmp_path / "gmlaw.txt")
    current, conductance = columns[:, 1], columns[:, 3]
    width = 10.0
    gm_top = np.interp(density * width, current, conductance)
    gm_low = np.interp(density * width / 10, current, conductance)
    simulated = math.sqrt(10) * gm_low / gm_top
    assert expected == pytest.approx(simulated, rel=0.02), f"table {expected:.4f}, ngspice {simulated:.4f}"
    assert expected != pytest.approx(1.0, rel=0.1)
