# ==============================================================================
# equation.py : attenuator equation from the device equations
# ==============================================================================
#
# M1 is saturated with its source and well on VA, M2 is in triode with its
# source and well on VDD, and both gates are the input. Both carry the leg
# current, so the square-law equality is solved for VA here rather than taken
# from the paper, whose printed form of it is garbled.

import functools
import math
import numbers

import numpy as np
import sympy

from . import tables

# ------------------------------------------------------------------------------
# Derivation
# ------------------------------------------------------------------------------
VDD, VIN, VA, VT = sympy.symbols("V_DD V_IN V_A V_T", real=True)
K1, K2, B = sympy.symbols("k_1 k_2 B", positive=True)
ETA = sympy.Symbol("eta", positive=True)


class EquationError(ValueError):
    pass


@functools.cache
def derive():
    """Drain-current equality, its root for VA, and eta as a function of B."""
    overdrive = VDD - VIN - VT
    saturated = K1 / 2 * (VA - VIN - VT) ** 2
    triode = K2 * (overdrive * (VDD - VA) - (VDD - VA) ** 2 / 2)
    equality = sympy.Eq(saturated, triode)

    # The root that keeps M1 on has VA below VDD and above VIN + |Vt|
    roots = sympy.solve(equality.subs(K1, B * K2), VA)
    sample = {VDD: 3.3, VIN: 1.65, VT: 0.7, B: 1.5, K2: 1.0}
    kept = [root for root in roots
            if float((VIN + VT).subs(sample)) < float(root.subs(sample)) < float(VDD.subs(sample))]
    if len(kept) != 1:
        raise EquationError(f"{len(kept)} roots of the current equality keep both devices on")
    va = sympy.simplify(kept[0])

    eta = sympy.simplify((VDD - va) / overdrive)
    b_of_eta = sympy.solve(sympy.Eq(eta, ETA), B)
    if len(b_of_eta) != 1:
        raise EquationError(f"{len(b_of_eta)} values of B give one eta")
    return {"equality": equality, "va": va, "eta": eta, "b": sympy.simplify(b_of_eta[0])}


@functools.cache
def eta_function():
    return sympy.lambdify(B, derive()["eta"], "math")


@functools.cache
def b_function():
    return sympy.lambdify(ETA, derive()["b"], "math")


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
def real(value, label):
    """A finite real number; booleans, text and NaN raise."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise EquationError(f"{label} must be a finite number, got {value!r}")
    return float(value)


def check_sizes(*sizes_um):
    for value in sizes_um:
        if not real(value, "device size") > 0:
            raise EquationError(f"device sizes must be positive, got {value!r}")


def ratio_b(w1_um, l1_um, w2_um, l2_um):
    """B = (W1/L1) / (W2/L2), saturated device 1 over triode device 2."""
    check_sizes(w1_um, l1_um, w2_um, l2_um)
    return (w1_um * l2_um) / (w2_um * l1_um)


def eta_of_b(b):
    if not real(b, "B") > 0:
        raise EquationError(f"B must be positive, got {b!r}")
    return float(eta_function()(b))


def b_for_eta(eta):
    if not 0 < real(eta, "eta") < 1:
        raise EquationError(f"eta must lie between 0 and 1, got {eta!r}")
    return float(b_function()(eta))


def multipliers(b):
    """Input-referred weights of the M1 and M2 threshold errors."""
    eta = eta_of_b(b)
    return b / ((1 + b) * eta), (b / (1 + b) - eta) / eta


# ------------------------------------------------------------------------------
# Table-based operating point
# ------------------------------------------------------------------------------
# The tables hold the pmos in magnitudes, so M1 reads source-gate VA - VIN and
# source-drain VA, and M2 reads VDD - VIN and VDD - VA. Both wells sit on
# their sources, so both read zero bulk-source voltage.

GRID_POINTS = 65
REFINEMENTS = 3
REFERENCE_FINGERS = (tables.WIDTH_UM, tables.WIDTH_UM)


def leg_currents(table, w1_um, l1_um, w2_um, l2_um, vdd, vin, va, fingers=REFERENCE_FINGERS):
    """Drain currents in A of the saturated M1 and the triode M2 at each VA.

    fingers gives the finger widths of M1 and M2 in um.
    """
    va = np.asarray(va, dtype=float)
    try:
        saturated = w1_um * table.at("id", l1_um, va - vin, va, 0.0, finger_um=fingers[0])
        triode = w2_um * table.at("id", l2_um, vdd - vin, vdd - va, 0.0, finger_um=fingers[1])
    except tables.TableError as error:
        raise EquationError(f"{table.name}: VDD = {vdd:g} V, VIN = {vin:g} V, "
                            f"VA {np.min(va):.4f} to {np.max(va):.4f} V: {error}") from None
    return saturated, triode


def table_operating_point(table, w1_um, l1_um, w2_um, l2_um, vdd, vin, fingers=REFERENCE_FINGERS):
    """VA and the leg current in A where the two drain currents of a leg agree.

    The excess of M1's current over M2's rises with VA, so its zero is
    bracketed on a grid of VA, the bracket narrowed on finer grids, and
    the last one split by its chord.
    """
    check_sizes(w1_um, l1_um, w2_um, l2_um)
    vdd, vin = real(vdd, "VDD"), real(vin, "VIN")
    if not vin < vdd:
        raise EquationError(f"VIN = {vin:g} V must lie below VDD = {vdd:g} V")

    def excess(va):
        saturated, triode = leg_currents(table, w1_um, l1_um, w2_um, l2_um, vdd, vin, va, fingers)
        return np.array(np.broadcast_to(saturated - triode, np.shape(va)))

    # M1 is off with VA on VIN and M2 carries nothing with VA on VDD
    low, high = vin, vdd
    low_value, high_value = excess(np.array([low, high]))
    if not low_value < 0 < high_value:
        raise EquationError(f"{table.name}: no VA between VIN = {vin:g} V and VDD = {vdd:g} V "
                            f"balances the leg currents")
    for _ in range(REFINEMENTS):
        grid = np.linspace(low, high, GRID_POINTS)
        values = excess(grid)
        values[0], values[-1] = low_value, high_value
        crossing = int(np.argmax(values >= 0))
        low, high = grid[crossing - 1], grid[crossing]
        low_value, high_value = values[crossing - 1], values[crossing]

    va = float(low - low_value * (high - low) / (high_value - low_value))
    saturated, triode = leg_currents(table, w1_um, l1_um, w2_um, l2_um, vdd, vin, va, fingers)
    return va, float(saturated + triode) / 2


def table_eta(table, w1_um, l1_um, w2_um, l2_um, vdd, vin, step_v=0.1, fingers=REFERENCE_FINGERS):
    """dVA/dVIN from two table operating points step_v either side of VIN.

    The default step of two gate grid points makes eta the chord over the
    same 0.2 V that the attenuator's tests take from ngspice.
    """
    if not real(step_v, "step") > 0:
        raise EquationError(f"step must be positive, got {step_v!r}")
    va_low, _ = table_operating_point(table, w1_um, l1_um, w2_um, l2_um, vdd, vin - step_v, fingers)
    va_high, _ = table_operating_point(table, w1_um, l1_um, w2_um, l2_um, vdd, vin + step_v, fingers)
    return (va_high - va_low) / (2 * step_v)
