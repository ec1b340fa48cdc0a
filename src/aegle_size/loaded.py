# ==============================================================================
# loaded.py : loaded gm bandwidth of the small-signal network
# ==============================================================================
#
# OUT is held at the common mode at DC only. In AC it drives the load to VSS,
# and the figure is the load's current over Vid against the DC short-circuit
# gm of the same operating point. Below about 1 / (2 pi Rout C) the load
# current is small as well, so the band has a low edge too, and the figure
# is its high edge.

import math

import numpy as np

from . import circuit

WITHIN       = 10 ** (-3.0103 / 20)     # 3 dB
ROLL_OFF     = 0.1
FREQUENCIES  = np.logspace(3, 11, 8 * 40 + 1)


class BandError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Band edge
# ------------------------------------------------------------------------------
def checked(frequency, ratio):
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or len(frequency) < 2:
        raise BandError("frequency and magnitude differ in shape or hold under two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))):
        raise BandError("a value of the response is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BandError("frequency is not positive and rising")
    if np.any(ratio < 0):
        raise BandError("a magnitude is negative")
    return frequency, ratio


def band_edge(frequency, ratio):
    """Frequency at which ratio leaves 3 dB of 1 after first coming within it, in Hz.

    ratio is |I(load)| / (|Vid| gm at DC). The crossing is interpolated in
    log-log between the last point within 3 dB and the next one. A response
    that rolls off (see roll_off) before it comes within 3 dB gives 0. One
    still within 3 dB at the sweep's end, or one that neither came within
    3 dB nor rolled off, is undecided and raises.
    """
    frequency, ratio = checked(frequency, ratio)
    band = first_band(frequency, ratio)
    return 0.0 if band is None else crossing(frequency, ratio, band[1] - 1)


def roll_off(ratio):
    """Index at which the response has rolled off, or None.

    Far above the roll-off the gate-drain capacitances carry the input
    straight to the load and the ratio climbs again, so the response counts
    as rolled off once it has fallen to ROLL_OFF of its largest value so
    far, or once it rises again after falling 3 dB below that value.
    """
    largest, falling = 0.0, False
    for k, value in enumerate(ratio):
        if falling and value > ratio[k - 1]:
            return k
        largest = max(largest, value)
        if value < ROLL_OFF * largest:
            return k
        falling = falling or value < WITHIN * largest
    return None


def first_band(frequency, ratio):
    """(first, past) indices of the first stretch within 3 dB, or None if the ratio rolls off first."""
    inside = (ratio >= WITHIN) & (ratio <= 1 / WITHIN)
    end = roll_off(ratio)
    first = None
    for k in range(len(frequency)):
        if inside[k]:
            first = k if first is None else first
            continue
        if first is not None:
            return first, k
        if end is not None and k >= end:
            return None
    if first is not None:
        raise BandError(f"still within 3 dB at the sweep's end, {frequency[-1]:.4g} Hz")
    raise BandError(f"neither within 3 dB nor rolled off by the sweep's end, {frequency[-1]:.4g} Hz")


def plateau(frequency, ratio):
    """Largest ratio before the roll-off: the share of gm that reaches the load in the band."""
    frequency, ratio = checked(frequency, ratio)
    end = roll_off(ratio)
    if end is None:
        raise BandError(f"no roll-off by the sweep's end, {frequency[-1]:.4g} Hz")
    return float(np.max(ratio[:end]))


def shape(frequency, ratio):
    """The figure, the plateau and the -3 dB frequency from the plateau.

    The plateau is the largest ratio before the roll-off and the own edge
    is where the ratio falls 3 dB below it, whether or not the response
    comes within 3 dB of gm. A response that peaks into its feedthrough
    without rolling off has neither, so its plateau is the largest ratio
    of its band and its own edge the figure.
    """
    frequency, ratio = checked(frequency, ratio)
    edge = band_edge(frequency, ratio)
    end = roll_off(ratio)
    if end is None:
        if edge == 0:
            raise BandError(f"no roll-off by the sweep's end, {frequency[-1]:.4g} Hz")
        first, past = first_band(frequency, ratio)
        return edge, float(np.max(ratio[first:past])), edge
    top = float(np.max(ratio[:end]))
    return edge, top, band_edge(frequency, ratio / top) if top > 0 else 0.0


def crossing(frequency, ratio, last):
    """Where the response crosses the bound it passes between points last and last + 1."""
    bound = WITHIN if ratio[last + 1] < WITHIN else 1 / WITHIN
    if ratio[last + 1] == 0:
        return float(frequency[last])
    f0, f1 = np.log(frequency[last:last + 2])
    r0, r1 = np.log(ratio[last:last + 2])
    return float(math.exp(f0 + (math.log(bound) - r0) * (f1 - f0) / (r1 - r0)))


# ------------------------------------------------------------------------------
# Response of the network
# ------------------------------------------------------------------------------
def response(network, conductance, capacitance, drive, load_f, frequencies=FREQUENCIES):
    """|I(load)| over the DC short-circuit gm, (frequencies, cases), and that gm in S.

    conductance and capacitance are (cases, nets, nets) over the network's
    nets, with OUT among the fixed ones; drive maps a fixed input net to its
    AC volts, and Vid is taken as V(INP) - V(INN) of the drive.
    """
    if "OUT" not in network.fixed:
        raise circuit.CircuitError("the network holds no OUT, so it has no load to drive")
    if not load_f > 0:
        raise circuit.CircuitError(f"load of {load_f} F is not positive")
    unknown = sorted(set(drive) - set(network.fixed))
    if unknown:
        raise circuit.CircuitError(f"drive on {', '.join(unknown)}, which no source holds")
    vid = drive.get("INP", 0.0) - drive.get("INN", 0.0)
    if vid == 0:
        raise circuit.CircuitError("the drive has no differential part")

    # OUT joins the solved nets in AC; the rest of the fixed nets carry the drive
    out = network.index["OUT"]
    solved = list(range(len(network.free))) + [out]
    held = [network.index[net] for net in network.fixed if net != "OUT"]
    applied = np.array([drive.get(network.nets[index], 0.0) for index in held])
    cases = conductance.shape[0]
    gmin = circuit.GMIN * np.eye(len(solved))

    # DC short-circuit gm, OUT held
    free = len(network.free)
    g = conductance[:, :free, :free] + circuit.GMIN * np.eye(free)
    nodes = np.linalg.solve(g, -(conductance[:, :free][:, :, held] @ applied)[..., None])[..., 0]
    io = -((conductance[:, out, :free] * nodes).sum(axis=1) + conductance[:, out, held] @ applied)
    gm = io / vid
    if not np.all(np.abs(gm) > 0):
        raise circuit.CircuitError("the network has no transconductance at DC")

    ratio = np.empty((len(frequencies), cases))
    for number, frequency in enumerate(frequencies):
        omega = 2j * math.pi * frequency
        matrix = conductance + omega * capacitance
        system = matrix[:, solved][:, :, solved] + gmin
        system[:, -1, -1] += omega * load_f
        rhs = -(matrix[:, solved][:, :, held] @ applied)
        volts = np.linalg.solve(system, rhs[..., None])[..., 0]
        ratio[number] = np.abs(omega * load_f * volts[:, -1]) / np.abs(gm * vid)
    return ratio, gm


def bandwidths(network, conductance, capacitance, drives, load_f, frequencies=FREQUENCIES):
    """Loaded gm bandwidth in Hz, plateau and own -3 dB frequency in Hz of every case, each with its own drive."""
    result = np.empty((3, len(drives)))
    groups = {}
    for case, drive in enumerate(drives):
        groups.setdefault(tuple(sorted(drive.items())), []).append(case)
    for key, cases in groups.items():
        ratio, _ = response(network, conductance[cases], capacitance[cases], dict(key), load_f, frequencies)
        for column, case in enumerate(cases):
            try:
                result[:, case] = shape(frequencies, ratio[:, column])
            except BandError as error:
                raise circuit.CircuitError(f"loaded gm bandwidth of case {case}: {error}") from None
    return result
