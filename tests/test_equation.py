# ==============================================================================
# test_equation.py : attenuator equation, table eta and ngspice legs
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest
import sympy

from aegle_size import equation, spice, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
VCM = json.loads((ROOT / "build" / "sizes.json").read_text())["common_mode_v"]

SUPPLY_V        = 3.3
LENGTH_UM       = 3.0
TRIODE_WIDTH_UM = 8.0
RATIOS          = (0.5, 2, 4)
HALF_STEP_V     = 0.01


def sizes(b):
    """W1, L1, W2, L2 of a leg drawn at the ratio b."""
    return b * TRIODE_WIDTH_UM, LENGTH_UM, TRIODE_WIDTH_UM, LENGTH_UM


# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------

def test_derived_eta_is_square_law_form():
    derived = equation.derive()["eta"]
    assert sympy.simplify(derived - (1 - 1 / sympy.sqrt(1 + equation.B))) == 0


@pytest.mark.parametrize("b", [0.5, 1.5, 4])
@pytest.mark.parametrize("vin", [1.2, 1.65])
def test_root_keeps_m1_on(b, vin):
    result = equation.derive()
    values = {equation.VDD: 3.3, equation.VIN: vin, equation.VT: 0.7, equation.B: b,
              equation.K2: 1.0}
    va = float(result["va"].subs(values))
    assert vin + 0.7 < va < 3.3

    equality = result["equality"].subs(equation.K1, equation.B * equation.K2)
    balance = (equality.lhs - equality.rhs).subs(values).subs(equation.VA, va)
    assert abs(float(balance)) < 1e-12


@pytest.mark.parametrize("b", [0.5, 1.5, 2, 4])
def test_b_for_eta_inverts_eta_of_b(b):
    eta = equation.eta_of_b(b)
    assert 0 < eta < 1
    assert equation.b_for_eta(eta) == pytest.approx(b, rel=1e-12)


@pytest.mark.parametrize("eta", [0.1, 0.37, 0.9])
def test_eta_of_b_inverts_b_for_eta(eta):
    assert equation.eta_of_b(equation.b_for_eta(eta)) == pytest.approx(eta, rel=1e-12)


@pytest.mark.parametrize("w1, l1, w2, l2, expected", [
    pytest.param(12, 2, 8, 3, 2.25, id="shorter M1"),
    pytest.param(12, 3, 8, 2, 1.0, id="shorter M2"),
    pytest.param(8, 3, 12, 2, 1 / 2.25, id="devices swapped"),
])
def test_ratio_b_with_unequal_lengths(w1, l1, w2, l2, expected):
    assert equation.ratio_b(w1, l1, w2, l2) == pytest.approx(expected, rel=1e-12)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [0, -1e-9, -3, math.nan, math.inf, "3", None, True])
def test_ratio_b_refuses_bad_size(position, value):
    arguments = [12, 3, 8, 3]
    arguments[position] = value
    with pytest.raises(equation.EquationError, match="device size"):
        equation.ratio_b(*arguments)


def test_ratio_b_takes_small_size():
    assert equation.ratio_b(1e-9, 1, 1, 1) == pytest.approx(1e-9)


@pytest.mark.parametrize("b", [0, -1e-9, -2, math.nan, "2", None])
def test_eta_of_b_refuses_bad_b(b):
    with pytest.raises(equation.EquationError, match="B must be"):
        equation.eta_of_b(b)


def test_eta_of_b_takes_small_b():
    assert 0 < equation.eta_of_b(1e-9) < 1e-9


@pytest.mark.parametrize("eta", [0, -1e-9, 1, 1 + 1e-9, 1.5, math.nan, "0.3", None])
def test_b_for_eta_refuses_eta_outside_zero_to_one(eta):
    with pytest.raises(equation.EquationError, match="eta must"):
        equation.b_for_eta(eta)


@pytest.mark.parametrize("eta", [1e-9, 1 - 1e-6])
def test_b_for_eta_takes_eta_just_inside(eta):
    assert equation.b_for_eta(eta) > 0


# ------------------------------------------------------------------------------
# Bisection on model tables
# ------------------------------------------------------------------------------
# A square-law table has the equation's own eta, so the bisection and the
# central difference are held to it exactly.

class SquareLawTable:
    name = "square law"
    threshold_v = 0.7
    kp_a_v2 = 34e-6

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_um=10.0):
        assert quantity == "id" and vsb == 0.0
        overdrive = np.maximum(np.asarray(vgs) - self.threshold_v, 0.0)
        vds = np.minimum(np.asarray(vds), overdrive)
        return self.kp_a_v2 / length_um * (overdrive * vds - vds ** 2 / 2)


class FlatTable:
    name = "flat"

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_um=10.0):
        return 1e-6


@pytest.mark.parametrize("w1, l1, w2, l2", [(12, 2, 8, 3), (12, 3, 8, 2), (4, 3, 8, 3)])
def test_square_law_table_gives_equation_eta(w1, l1, w2, l2):
    table = SquareLawTable()
    b = equation.ratio_b(w1, l1, w2, l2)
    expected = equation.eta_of_b(b)
    va, leg_a = equation.table_operating_point(table, w1, l1, w2, l2, 3.3, 1.65)
    eta = equation.table_eta(table, w1, l1, w2, l2, 3.3, 1.65)
    assert eta == pytest.approx(expected, rel=1e-6), (
        f"eta at B = {b:g}: equation {expected:.6f}, square-law table {eta:.6f}")

    root = equation.derive()["va"].subs({equation.VDD: 3.3, equation.VIN: 1.65,
                                         equation.VT: table.threshold_v, equation.B: b})
    assert va == pytest.approx(float(root), abs=1e-9)
    assert leg_a == pytest.approx(w2 * table.at("id", l2, 3.3 - 1.65, 3.3 - va), rel=1e-9)


@pytest.mark.parametrize("w1, w2", [(16, 8), (8, 16)])
def test_no_balance_raises(w1, w2):
    with pytest.raises(equation.EquationError, match="no VA between"):
        equation.table_operating_point(FlatTable(), w1, 3, w2, 3, 3.3, 1.65)


@pytest.mark.parametrize("vdd, vin", [(3.3, 3.3), (3.3, 3.4), (math.nan, 1.65), (3.3, "1.65")])
def test_bad_supply_or_input_raises(vdd, vin):
    with pytest.raises(equation.EquationError, match="VIN|VDD"):
        equation.table_operating_point(SquareLawTable(), 16, 3, 8, 3, vdd, vin)


@pytest.mark.parametrize("step_v", [0, -0.01, math.nan])
def test_bad_step_raises(step_v):
    with pytest.raises(equation.EquationError, match="step"):
        equation.table_eta(SquareLawTable(), 16, 3, 8, 3, 3.3, 1.65, step_v=step_v)


def test_bad_size_in_operating_point_raises():
    with pytest.raises(equation.EquationError, match="device size"):
        equation.table_operating_point(SquareLawTable(), 16, 0, 8, 3, 3.3, 1.65)


# ------------------------------------------------------------------------------
# ngspice legs
# ------------------------------------------------------------------------------
# One deck holds a leg for each ratio, every leg on its own supply source so
# that the source current is the leg current. VIN steps 10 mV either side of
# the common mode and the slope of VA is the small-signal eta.

def legs_deck():
    lines = ["* attenuator legs at B = " + ", ".join(f"{b:g}" for b in RATIOS),
             *spice.header("tt", 27, SUPPLY_V), f"VIN in 0 {VCM:g}"]
    for index, b in enumerate(RATIOS):
        w1, l1, w2, l2 = sizes(b)
        lines += [f"VDD{index} vdd{index} 0 {SUPPLY_V:g}",
                  f"XM1_{index} 0 in va{index} va{index} sg13_hv_pmos w={w1:g}u l={l1:g}u ng=1",
                  f"XM2_{index} va{index} in vdd{index} vdd{index} sg13_hv_pmos "
                  f"w={w2:g}u l={l2:g}u ng=1"]

    lines += [".control", *spice.control_preamble(),
              f"dc VIN {VCM - HALF_STEP_V:.4f} {VCM + HALF_STEP_V:.4f} {HALF_STEP_V:g}",
              "let points = length(v(in))", "let vin_cm = v(in)[1]",
              "print points", "print vin_cm"]
    for index in range(len(RATIOS)):
        lines += [f"let eta{index} = (v(va{index})[2] - v(va{index})[0]) / (v(in)[2] - v(in)[0])",
                  f"let va{index}_cm = v(va{index})[1]",
                  f"let leg{index} = -i(vdd{index})[1]",
                  f"print eta{index}", f"print va{index}_cm", f"print leg{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def legs(tmp_path_factory):
    log = spice.run(legs_deck(), tmp_path_factory.mktemp("legs"), "legs")
    assert spice.printed(log, "points") == 3
    assert spice.printed(log, "vin_cm") == pytest.approx(VCM, abs=1e-6)
    return {b: {"eta": spice.printed(log, f"eta{index}"),
                "va": spice.printed(log, f"va{index}_cm"),
                "leg_a": spice.printed(log, f"leg{index}")}
            for index, b in enumerate(RATIOS)}


@pytest.fixture(scope="module")
def pmos_table():
    return tables.Tables(TABLES).get("pmos", "tt", 27)


def square_law_eta(b):
    return equation.eta_of_b(equation.ratio_b(*sizes(b)))


@pytest.mark.parametrize("b", [
    pytest.param(0.5, marks=pytest.mark.xfail(
        strict=True, reason="square law puts eta about 23% above ngspice at B = 0.5, tt 27 C")),
    2, 4])
def test_equation_eta_matches_ngspice(legs, b):
    predicted = square_law_eta(b)
    measured = legs[b]["eta"]
    assert predicted == pytest.approx(measured, rel=0.15), (
        f"eta at B = {b:g}: equation {predicted:.4f}, ngspice {measured:.4f}")


@pytest.mark.parametrize("b", RATIOS)
def test_table_eta_matches_ngspice(legs, pmos_table, b):
    from_table = equation.table_eta(pmos_table, *sizes(b), SUPPLY_V, VCM)
    predicted = square_law_eta(b)
    measured = legs[b]["eta"]
    message = (f"eta at B = {b:g}: equation {predicted:.4f}, table {from_table:.4f}, "
               f"ngspice {measured:.4f}")
    print(f"\nB {b:<4g}  equation eta {predicted:.4f}  table eta {from_table:.4f}  "
          f"ngspice eta {measured:.4f}")
    assert from_table == pytest.approx(measured, rel=0.05), message
    assert abs(from_table - measured) < abs(predicted - measured), message


# ------------------------------------------------------------------------------
# Table operating point
# ------------------------------------------------------------------------------
# L = 3 um lies on the length grid, so only the bias axes interpolate. Linear
# interpolation errs by at most h^2/8 of a current's curvature, about 0.2% for
# the saturated M1 on the 0.05 V gate grid and 0.6% for the triode M2 at 0.14 V
# on the 0.075 V drain grid. The table is swept at W = 10 um, and the kit's
# current per um at 4 um and 32 um differs from it by up to 1.5%. The VA node
# conductance is at least 6 times the leg current per volt, so a 2% mismatch
# between the two currents moves VA by at most about 3.5 mV.

VA_TOLERANCE_V = 5e-3
LEG_TOLERANCE  = 0.02


@pytest.mark.parametrize("b", RATIOS)
def test_table_operating_point_matches_ngspice(legs, pmos_table, b):
    va, leg_a = equation.table_operating_point(pmos_table, *sizes(b), SUPPLY_V, VCM)
    print(f"\nB {b:<4g}  VA table {va:.4f} V  ngspice {legs[b]['va']:.4f} V  "
          f"leg table {1e6 * leg_a:.3f} uA  ngspice {1e6 * legs[b]['leg_a']:.3f} uA")
    assert va == pytest.approx(legs[b]["va"], abs=VA_TOLERANCE_V), (
        f"VA at B = {b:g}: table {va:.4f} V, ngspice {legs[b]['va']:.4f} V")
    assert leg_a == pytest.approx(legs[b]["leg_a"], rel=LEG_TOLERANCE), (
        f"leg current at B = {b:g}: table {1e6 * leg_a:.3f} uA, "
        f"ngspice {1e6 * legs[b]['leg_a']:.3f} uA")


@pytest.mark.parametrize("vdd, length_um", [(3.31, 3.0), (4.0, 3.0), (3.3, 20.5), (3.3, 0.44)])
def test_point_off_the_table_raises(pmos_table, vdd, length_um):
    with pytest.raises(equation.EquationError, match="off the table"):
        equation.table_operating_point(pmos_table, 16, length_um, 8, length_um, vdd, VCM)


@pytest.mark.parametrize("length_um", [0.45, 10.0])
def test_point_at_the_table_edge_solves(pmos_table, length_um):
    va, leg_a = equation.table_operating_point(pmos_table, 16, length_um, 8, length_um,
                                               SUPPLY_V, VCM)
    assert VCM < va < SUPPLY_V and leg_a > 0


def test_missing_tables_name_make_tables(tmp_path):
    with pytest.raises(tables.TableError, match="run make tables"):
        tables.Tables(tmp_path)
