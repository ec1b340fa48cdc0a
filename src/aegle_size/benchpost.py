# ==============================================================================
# benchpost.py : figures of the whole-OTA testbenches in benches/
# ==============================================================================
#
# Each deck writes what it measured to files in its run folder, and
# benches/post.py BENCH prints the figures from them as "name = number".
# Every figure follows the measurement definitions of the architecture,
# section 1.6. A file that is missing, garbled or cut short, a search that did
# not settle and a sweep that stopped short each fail the run: nothing is
# printed for it and the exit status is 1.

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import loaded, spice
from .fullscale import TransferError, analyse, interpolated, read_columns

NEWTON_STEPS   = 30         # the dc deck's repeat count
NULL_STEP_V    = 1e-7       # the dc deck's last Newton step must fall under this
NULL_RESIDUE_V = 1e-6       # Io / gm left at the null
SLOPE_DELTA_V  = 1e-4       # half the spacing of the Newton step's three points
AC_START_HZ    = 1e3
AC_STOP_HZ     = 1e11


class PostError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def columns(path, names):
    try:
        found = read_columns(path, names)
    except TransferError as error:
        raise PostError(str(error)) from None
    for name, values in zip(names, found):
        if not np.all(np.isfinite(values)):
            raise PostError(f"{path}: a value of {name} is not finite")
    return found


def blocks(path, names):
    """Rows of each block of a file that wrdata appended to, one header per block."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    found, header = [], None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise PostError(f"{path}:{number}: empty line")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            header = fields
            missing = [name for name in names if name not in header]
            if missing:
                raise PostError(f"{path}:{number}: no column {', '.join(missing)}")
            found.append([])
            continue
        if header is None:
            raise PostError(f"{path}:{number}: numbers before any header")
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}:{number}: {len(values)} fields or one not finite, "
                            f"expected {len(header)} numbers")
        found[-1].append([values[header.index(name)] for name in names])
    if not found:
        raise PostError(f"{path}: no block")
    if any(not block for block in found):
        raise PostError(f"{path}: a block holds no row")
    return [np.array(block) for block in found]


def printed_value(path, name):
    """The number of a line 'name = number' that ngspice's print wrote to a file."""
    try:
        value = spice.printed(Path(path).read_text(), name)
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    except spice.SpiceError as error:
        raise PostError(f"{path}: {error}") from None
    if not math.isfinite(value):
        raise PostError(f"{path}: {name} = {value} is not finite")
    return value


# ------------------------------------------------------------------------------
# dc
# ------------------------------------------------------------------------------
def null_search(path):
    """The Newton steps of the dc deck: their count and last step, checked to have settled."""
    steps = blocks(path, ["v-sweep", "io", "slope", "step"])
    if len(steps) > NEWTON_STEPS:
        raise PostError(f"{path}: {len(steps)} Newton steps, the deck takes at most {NEWTON_STEPS}")
    for index, rows in enumerate(steps, start=1):
        if rows.shape[0] != 3:
            raise PostError(f"{path}: step {index} solved {rows.shape[0]} points, expected 3")
        if not np.allclose(np.diff(rows[:, 0]), SLOPE_DELTA_V, rtol=1e-3):
            raise PostError(f"{path}: step {index} points are not {SLOPE_DELTA_V:g} V apart")
        if rows[0, 2] == 0:
            raise PostError(f"{path}: step {index} found no slope, Io is flat")
    last = abs(steps[-1][0, 3])
    if last >= NULL_STEP_V:
        raise PostError(f"{path}: the null search stopped after {len(steps)} steps with a step of "
                        f"{last:.3g} V, not under {NULL_STEP_V:g} V")
    return len(steps), last


def dc_figures(folder):
    folder = Path(folder)
    null_search(folder / "dc_newton.txt")
    supply, vin, io = (values[0] for values in columns(folder / "dc_null.txt", ["supply", "vin", "io"]))
    gm, gout, target = (values[0] for values in columns(folder / "dc_small.txt", ["gm", "gout", "target"]))
    if gm == 0 or target <= 0:
        raise PostError(f"{folder}: gm {gm:g} S against a target of {target:g} S")
    if abs(io / gm) >= NULL_RESIDUE_V:
        raise PostError(f"{folder}: Io = {io:.3g} A at the null, {abs(io / gm):.3g} V from it")
    if gout == 0:
        raise PostError(f"{folder}: the output conductance is zero")
    # Io flows out of OUT, so it falls as OUT rises: Rout = -dV / dIo
    return {"supply_current_ua": 1e6 * supply,
            "offset_mv": 1e3 * vin,
            "gm_us": 1e6 * gm,
            "gm_error_pct": 100 * (gm / target - 1),
            "rout_mohm": -1e-6 / gout}


# ------------------------------------------------------------------------------
# tuning
# ------------------------------------------------------------------------------
def slope_error(ibias, gm):
    """Largest |gm - fit| / fit in percent, the fit a line through the origin by least squares."""
    ibias, gm = np.asarray(ibias, dtype=float), np.asarray(gm, dtype=float)
    if ibias.ndim != 1 or ibias.shape != gm.shape or len(ibias) < 2:
        raise PostError("IBIAS and gm differ in shape or hold under two points")
    if np.any(ibias <= 0) or np.any(np.diff(ibias) <= 0):
        raise PostError("IBIAS is not positive and rising")
    if not np.all(np.isfinite(gm)) or np.all(gm == 0):
        raise PostError("gm is zero at every point or not finite")
    slope = float(np.dot(ibias, gm) / np.dot(ibias, ibias))
    fit = slope * ibias
    if slope <= 0:
        raise PostError(f"the line through the origin falls ({slope:.4g} S/A)")
    return float(100 * np.max(np.abs(gm - fit) / fit)), slope


def tuning_figures(folder):
    folder = Path(folder)
    points = printed_value(folder / "tuning_points.txt", "points")
    rows = blocks(folder / "tuning.txt", ["ibias", "gm"])
    if len(rows) != points or any(block.shape[0] != 1 for block in rows):
        raise PostError(f"{folder}: {len(rows)} IBIAS points written, expected {points:g}")
    ibias, gm = np.concatenate(rows).T
    span = ibias[-1] / ibias[0]
    if not math.isclose(span, 10, rel_tol=1e-4):
        raise PostError(f"{folder}: IBIAS spans {span:.5g}:1, expected 10:1")
    error, slope = slope_error(ibias, gm)
    return {"slope_error_pct": error, "gm_top_us": 1e6 * gm[-1], "gm_bottom_us": 1e6 * gm[0],
            "gm_per_ibias": slope}


# ------------------------------------------------------------------------------
# transfer
# ------------------------------------------------------------------------------
def null_window(vin, io):
    """The stretch of the sweep between the zero crossings either side of the null.

    Far out on a single-ended sweep the output can fold back through zero,
    with INP near a rail. The null is the crossing nearest zero input, and
    the sweep is kept up to the last points before its neighbouring
    crossings. Io is zero at such a crossing and the line is not, so the 5%
    point always lies between the null and it, and the figure is the same.
    """
    nonzero = np.flatnonzero(io)
    if nonzero.size < 2:
        return vin, io, 0
    flips = np.flatnonzero(np.sign(io[nonzero[:-1]]) != np.sign(io[nonzero[1:]]))
    if flips.size < 2:
        return vin, io, int(flips.size)
    # each crossing lies between nonzero[flip] and nonzero[flip + 1]
    middles = (vin[nonzero[flips]] + vin[nonzero[flips + 1]]) / 2
    null = int(np.argmin(np.abs(middles)))
    low = nonzero[flips[null - 1] + 1] if null > 0 else 0
    high = nonzero[flips[null + 1]] + 1 if null + 1 < flips.size else len(vin)
    return vin[low:high], io[low:high], int(flips.size)


def transfer_sweep(folder):
    """Vid and Io over the whole sweep, from the halves that run outward from Vid = 0."""
    folder = Path(folder)
    end = printed_value(folder / "transfer_sweep.txt", "sweep_end")
    step = printed_value(folder / "transfer_sweep.txt", "sweep_step")
    if not (end > 0 and 0 < step <= 5e-3):
        raise PostError(f"{folder}: a sweep to {end:g} V at {step:g} V, the step must be 5 mV or less")
    halves = [columns(folder / name, ["vin", "io"]) for name in ("transfer_down.txt", "transfer_up.txt")]
    expected = round(end / step) + 1
    for name, (vin, _) in zip(("down", "up"), halves):
        if len(vin) != expected:
            raise PostError(f"{folder}: the sweep {name} stopped after {len(vin)} of {expected} points")
    (down_vin, down_io), (up_vin, up_io) = halves
    return np.concatenate([down_vin[:0:-1], up_vin]), np.concatenate([down_io[:0:-1], up_io])


def transfer_figures(folder):
    folder = Path(folder)
    vin, io = transfer_sweep(folder)
    vin, io, crossings = null_window(vin, io)
    try:
        found = analyse(vin, io)
        if found.bounded:
            raise PostError(f"{folder}: Io stays within 5% of the line up to the sweep's end, "
                            f"{found.full_scale_v:.4g} V from the null, so no figure")
        full_scale = interpolated(vin, io, found)
    except TransferError as error:
        raise PostError(f"{folder}: {error}") from None
    return {"full_scale_v": full_scale, "null_mv": 1e3 * found.null_v, "zero_crossings": crossings,
            "gm_us": 1e6 * found.slope}


# ------------------------------------------------------------------------------
# ac
# ------------------------------------------------------------------------------
def ac_figures(folder):
    folder = Path(folder)
    points = printed_value(folder / "ac_points.txt", "points")
    (gm,) = (values[0] for values in columns(folder / "ac_gm.txt", ["gm"]))
    frequency, iload, vid = columns(folder / "ac.txt", ["frequency", "iload", "vid"])
    expected = round(points * math.log10(AC_STOP_HZ / AC_START_HZ)) + 1
    if len(frequency) != expected:
        raise PostError(f"{folder}: {len(frequency)} frequencies, expected {expected}")
    if not gm > 0:
        raise PostError(f"{folder}: the DC short-circuit gm is {gm:g} S")
    if np.any(vid <= 0):
        raise PostError(f"{folder}: the AC drive is zero at some frequency")
    try:
        edge, top, own = loaded.shape(frequency, iload / (gm * vid))
    except loaded.BandError as error:
        raise PostError(f"{folder}: {error}") from None
    return {"gm_bandwidth_mhz": edge / 1e6, "gm_peaking_db": 20 * math.log10(top),
            "gm_plateau_mhz": own / 1e6, "gm_us": 1e6 * gm}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
FIGURES = {"dc": dc_figures, "tuning": tuning_figures, "transfer": transfer_figures, "ac": ac_figures}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in FIGURES:
        print(f"usage: post.py {{{','.join(FIGURES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = FIGURES[argv[0]](folder)
    except PostError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
