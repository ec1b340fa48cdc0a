# ==============================================================================
# fullscale.py : null, small-signal slope and full scale
# ==============================================================================
#
# Full scale is measured from the null, never from the origin, because any
# offset Vos otherwise trips the 5% test for every input below 20 Vos.

from dataclasses import dataclass

import numpy as np

DEVIATION    = 0.05
FIT_POINTS   = 8         # each side of the null, for the slope
FIT_ORDER    = 3
SLOPE_SPREAD = 2.0       # fitted slope against the chord, either way


class TransferError(ValueError):
    pass


@dataclass(frozen=True)
class Transfer:
    null_v: float
    slope: float
    full_scale_v: float
    bounded: bool        # the sweep's end came first, so a lower bound


def read_columns(path, names):
    """Columns of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TransferError(f"{path}: {error.strerror}") from None
    if not lines:
        raise TransferError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise TransferError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TransferError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TransferError(f"{path}:{number}: not a number: {line.strip()}") from None
    data = np.array(rows)
    return [data[:, header.index(name)] for name in names]


def _check(vin, out):
    vin = np.asarray(vin, dtype=float)
    out = np.asarray(out, dtype=float)
    if vin.ndim != 1 or vin.shape != out.shape:
        raise TransferError("input and output sweeps differ in shape")
    if len(vin) < 2 * FIT_POINTS + 1:
        raise TransferError(f"sweep has {len(vin)} points, needs {2 * FIT_POINTS + 1}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(out))):
        raise TransferError("sweep holds a value that is not finite")
    if np.any(np.diff(vin) <= 0):
        raise TransferError("input sweep is not strictly rising")
    return vin, out


def _zero_runs(out):
    zeros = np.flatnonzero(out == 0)
    if not zeros.size:
        return []
    breaks = np.flatnonzero(np.diff(zeros) > 1) + 1
    return np.split(zeros, breaks)


def find_null(vin, out):
    """Null, with the nonzero samples either side of the crossing."""
    nonzero = np.flatnonzero(out)
    sign = np.sign(out[nonzero])
    flips = np.flatnonzero(sign[:-1] != sign[1:])
    if not flips.size:
        raise TransferError("output never crosses zero")
    if flips.size > 1:
        places = ", ".join(f"{vin[nonzero[flip]]:.4g}" for flip in flips)
        raise TransferError(f"output crosses zero more than once (near {places} V)")
    before, after = nonzero[flips[0]], nonzero[flips[0] + 1]

    # one exact zero at the crossing is the null, any other zero is refused
    for run in _zero_runs(out):
        if run.size > 1:
            raise TransferError(f"output sits at zero from {vin[run[0]]:.4g} "
                                f"to {vin[run[-1]]:.4g} V")
        if not before < run[0] < after:
            raise TransferError(f"output touches zero at {vin[run[0]]:.4g} V "
                                f"without crossing it")

    if after - before == 2:
        return vin[before + 1], before, after
    fraction = out[before] / (out[before] - out[after])
    return vin[before] + fraction * (vin[after] - vin[before]), before, after


def analyse(vin, out):
    vin, out = _check(vin, out)
    null, before, after = find_null(vin, out)

    # slope fit
    low, high = before - FIT_POINTS + 1, after + FIT_POINTS
    if low < 0 or high > len(vin):
        raise TransferError(f"null at {null:.4g} V is too close to the sweep's end, "
                            f"the fit needs {FIT_POINTS} samples each side")
    coefficients = np.polyfit(vin[low:high] - null, out[low:high], FIT_ORDER)
    slope = coefficients[-2]
    if slope == 0:
        raise TransferError("slope at the null is zero")

    # slope against the crossing and the chord
    if np.sign(slope) != np.sign(out[after]):
        direction = "rises" if out[after] > 0 else "falls"
        raise TransferError(f"slope at the null ({slope:.4g}) has the wrong sign, "
                            f"the output {direction} through zero")
    chord = (out[high - 1] - out[low]) / (vin[high - 1] - vin[low])
    if not (chord * slope > 0 and 1 / SLOPE_SPREAD <= slope / chord <= SLOPE_SPREAD):
        raise TransferError(f"slope at the null ({slope:.4g}) is not within a factor of "
                            f"{SLOPE_SPREAD:g} of the chord across the fit window ({chord:.4g})")

    # full scale
    dv = vin - null
    line = slope * dv
    tripped = np.abs(out - line) >= DEVIATION * np.abs(line)
    tripped[np.abs(dv) < 1e-12 * max(1.0, np.max(np.abs(vin)))] = False

    # nearest trip on each side, else that side's end as a lower bound
    candidates = []
    for side in (dv > 0, dv < 0):
        hits = np.abs(dv[side & tripped])
        if hits.size:
            candidates.append((hits.min(), False))
        else:
            candidates.append((np.abs(dv[side]).max(), True))
    full_scale, bounded = min(candidates)
    return Transfer(null_v=float(null), slope=float(slope),
                    full_scale_v=float(full_scale), bounded=bounded)


def interpolated(vin, out, transfer):
    """Full scale of a transfer that analyse() found, interpolated between the two
    sweep points that bracket the 5% crossing on its nearer side.

    The excess abs(Io - gm0 dV) - 5% abs(gm0 dV) is negative inside and
    reaches zero at the crossing; each side's crossing lies between its
    first tripped point and the point before it, or the null itself.
    """
    if transfer.bounded:
        return transfer.full_scale_v
    vin, out = _check(vin, out)
    dv = vin - transfer.null_v
    line = transfer.slope * dv
    excess = np.abs(out - line) - DEVIATION * np.abs(line)
    crossings = []
    for order in (np.flatnonzero(dv > 0), np.flatnonzero(dv < 0)[::-1]):
        tripped = np.flatnonzero(excess[order] >= 0)
        if not tripped.size:
            continue
        first = tripped[0]
        outer = order[first]
        if first == 0:
            # the crossing lies between the null, where the excess is zero, and
            # the first point, so the first point is the nearest bound
            crossings.append(abs(dv[outer]))
            continue
        inner = order[first - 1]
        fraction = -excess[inner] / (excess[outer] - excess[inner])
        crossings.append(abs(dv[inner] + fraction * (dv[outer] - dv[inner])))
    if not crossings:
        raise TransferError("no 5% crossing on either side of a transfer that is not bounded")
    return float(min(crossings))
