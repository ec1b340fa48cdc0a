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

import sympy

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
def ratio_b(w1_um, l1_um, w2_um, l2_um):
    """B = (W1/L1) / (W2/L2), saturated device 1 over triode device 2."""
    for value in (w1_um, l1_um, w2_um, l2_um):
        if not value > 0:
            raise EquationError(f"device sizes must be positive, got {value!r}")
    return (w1_um * l2_um) / (w2_um * l1_um)


def eta_of_b(b):
    if not b > 0:
        raise EquationError(f"B must be positive, got {b!r}")
    return float(eta_function()(b))


def b_for_eta(eta):
    if not 0 < eta < 1:
        raise EquationError(f"eta must lie between 0 and 1, got {eta!r}")
    return float(b_function()(eta))


def multipliers(b):
    """Input-referred weights of the M1 and M2 threshold errors."""
    eta = eta_of_b(b)
    return b / ((1 + b) * eta), (b / (1 + b) - eta) / eta

