# ==============================================================================
# solver.py : whole-OTA sizing and predicted figures from the tables
# ==============================================================================

import json
import math
import multiprocessing
import os
import sys
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import attenuator, circuit, equation, fullscale, loaded, mismatch, ota, tables
from . import design as design_inputs

# ------------------------------------------------------------------------------
# Fixed choices
# ------------------------------------------------------------------------------
IBIAS_TOP_UA   = 10.0
IREF_UA        = 10.0
BIAS_FINGERS   = 2          # fingers of each input diode
BIAS_FINGER_UM = 2.0
BIAS_L_UM      = 2.0
GRID_UM        = 0.5
SQUARE_LAW_5   = 0.624      # Vid / Vov of a square-law pair at 5% compression
IREF_WINDOW    = (0.85, 1.15)
SPAN_NAMES     = ("top", "bottom")
LAW_POINTS     = 10
VCM_RANGE      = (1.2, 1.65)

# ------------------------------------------------------------------------------
# Limits of the solver's own constraints
# ------------------------------------------------------------------------------
OFFSET_SIGMA_MV  = 4.5
OFFSET_SYST_MV   = 1.0
SAT_MARGIN_V     = 0.05
LOAD_SWING       = 0.5
SUPPLY_UA        = 400.0
IC_FLOOR         = 10.0     # inversion coefficient of both pairs at the bottom
GM_TOLERANCE     = 0.10
SLOPE_ERROR_PCT  = 10.0

# n-well to substrate, outer well of the kit's diodes.lib (doutcaparea_mod),
# with the well drawn 1 um outside a row of fingers at 1 um pitch beyond L
WELL_CJ_F_UM2    = 70.13e-18
WELL_VJ          = 0.3357
WELL_MJ          = 0.3874
WELL_CJSW_F_UM   = 236.0e-18
WELL_MJSW        = 0.18
WELL_PHP         = 0.2
WELL_MARGIN_UM   = 1.0
ROW_PITCH_UM     = 1.0

FIXED   = ("VDD", "VSS", "INP", "INN", "OUT")
# The N half of the signal reaches OUT through one more mirror; the two halves
# add at OUT, so the time constants are the mean of the two paths' sums.
PATH_P  = ("VA_N", "VB_P", "DP", "XP1.B", "XP1.C")
PATH_N  = ("VA_P", "VB_N", "DN", "XP2.B", "XP2.C", "NIN", "XN.B", "XN.C")
GROUPS  = {
    "attenuator": ("XATT.",),
    "dva_pair":   ("XDVA.MA1", "XDVA.MA2"),
    "dva_load":   ("XDVA.MA3", "XDVA.MA4", "XDVA.MA5", "XDVA.MA6", "XDVA.MA7", "XDVA.MA8"),
    "pair":       ("XPAIR.MI1", "XPAIR.MI2"),
    "mirror_p":   ("XP1.", "XP2."),
    "mirror_n":   ("XN.",),
    "bias":       ("XBIAS.", "XDVA.MA0", "XPAIR.MI0"),
}
CASES = {
    "balanced": lambda vcm, vid: (vcm + vid / 2, vcm - vid / 2),
    "single":   lambda vcm, vid: (vcm + vid, np.full_like(vid, vcm)),
}
STEP_HALVINGS = 4
SWEEP_STEPS   = 30          # per linear range, out to 1.5 times it each way


class SolverError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
@dataclass
class Sizing:
    common_mode_v: float
    att: attenuator.Sizes
    devices: dict
    currents: dict = field(default_factory=dict)

    def rows(self):
        return ota.flat(self.att, self.devices)


@dataclass(frozen=True)
class Setup:
    """What the design inputs fix in every prediction."""
    spans: dict                 # IBIAS over IBIAS_TOP at each end of the span
    linear_range_v: float       # differential peak, and OUT either side of VCM
    load_f: float
    supply_v: float
    gm_top_us: float
    bandwidth_hz: float         # least loaded gm bandwidth of the specification
    offset_mv: float            # limit of mean plus 3 sigma of the specification


def setup_of(inputs):
    try:
        bandwidth = 1e6 * design_inputs.spec_limit("gm_bandwidth", "min")
        offset = design_inputs.spec_limit("offset", "max")
    except design_inputs.DesignError as error:
        raise SolverError(str(error)) from None
    return Setup({"top": 1.0, "bottom": 1.0 / inputs.tuning_span}, inputs.linear_range_v,
                 1e-12 * inputs.load_pf, inputs.supply_v, inputs.gm_top_us, bandwidth, offset)


TERMS = {}


def mismatch_terms(kind):
    """The kit's mismatch terms of one device kind, read once per process."""
    if kind not in TERMS:
        try:
            TERMS[kind] = mismatch.terms(kind)
        except mismatch.MismatchError as error:
            raise SolverError(str(error)) from None
    return TERMS[kind]


def well_capacitance(size, volts):
    length = size.fingers * (size.l_um + ROW_PITCH_UM) + ROW_PITCH_UM + 2 * WELL_MARGIN_UM
    width = size.finger_um + 2 * WELL_MARGIN_UM
    area, perimeter = length * width, 2 * (length + width)
    volts = max(volts, 0.0)
    return (area * WELL_CJ_F_UM2 / (1 + volts / WELL_VJ) ** WELL_MJ
            + perimeter * WELL_CJSW_F_UM / (1 + volts / WELL_PHP) ** WELL_MJSW)


def wells(rows, volts):
    """Capacitance to VSS of every n-well that is not on VDD, by net."""
    found = {}
    for path, kind, drain, gate, source, bulk, size in rows:
        if kind == "pmos" and bulk != "VDD":
            found[bulk] = found.get(bulk, 0.0) + well_capacitance(size, volts.get(bulk, 2.0))
    return found


# ------------------------------------------------------------------------------
# Operating points of a batch of cases
# ------------------------------------------------------------------------------
def guess(vdd):
    """A rough start of the operating point, from the supply."""
    return {"VA_P": vdd - 0.4, "VA_N": vdd - 0.4, "VB_P": vdd - 1.05, "VB_N": vdd - 1.05,
             "XDVA.SA": vdd - 2.15, "XPAIR.SI": vdd - 2.4, "DP": vdd - 1.9, "DN": vdd - 1.9,
             "XP1.B": vdd - 1.0, "XP1.C": vdd - 1.0, "XP2.B": vdd - 1.0, "XP2.C": vdd - 1.0,
             "NIN": vdd - 1.3, "XN.B": 0.9, "XN.C": 0.9, "PB": vdd - 1.05, "IBIAS": 0.9, "IREF": 0.9}


class Bench:
    """The sized OTA at one corner, solved from the tables."""

    def __init__(self, sizing, models, vdd):
        self.sizing = sizing
        self.vdd = vdd
        self.rows = sizing.rows()
        self.network = circuit.Network(self.rows, FIXED, models)

    def solve(self, vinp, vinn, vout, ibias_ua, iref_ua, start=None):
        vinp = np.atleast_1d(np.asarray(vinp, dtype=float))
        count = len(vinp)
        full = lambda value: np.broadcast_to(np.asarray(value, dtype=float), (count,)).copy()
        fixed = {"VDD": full(self.vdd), "VSS": full(0.0), "INP": vinp, "INN": full(vinn), "OUT": full(vout)}
        injected = {"IBIAS": full(ibias_ua) * 1e-6, "IREF": full(iref_ua) * 1e-6}
        return self.network.solve(fixed, injected, start or guess(self.vdd))

    def start_from(self, voltages):
        return {net: voltages[:, self.network.index[net]] for net in self.network.free}

    def well_values(self, voltages):
        mean = {net: float(np.mean(voltages[:, self.network.index[net]])) for net in self.network.free}
        return wells(self.rows, mean)


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------
def differential(network, conductance):
    """Io and every node's response to 1 V of balanced Vid with OUT held, per case."""
    free = len(network.free)
    drive = np.zeros(len(network.nets))
    drive[network.index["INP"]], drive[network.index["INN"]] = 0.5, -0.5
    g = conductance[:, :free, :free] + circuit.GMIN * np.eye(free)
    nodes = np.linalg.solve(g, -(conductance[:, :free, free:] @ drive[free:])[..., None])[..., 0]
    full = np.concatenate([nodes, np.broadcast_to(drive[free:], (len(nodes), len(drive) - free))], axis=1)
    io = -(conductance[:, network.index["OUT"], :] * full).sum(axis=1)
    return io, full


def null_of(bench, voltages):
    """Balanced Vid of each case that nulls Io, one Newton step from where it stands."""
    network = bench.network
    current, conductance = network.stamps(network.evaluate(voltages))
    io, _ = differential(network, conductance)
    return current[:, network.index["OUT"]] / io


def at_null(bench, voltages, ibias_ua, iref_ua):
    """Operating points moved to the input null, OUT held at VCM."""
    vcm = bench.sizing.common_mode_v
    null = null_of(bench, voltages)
    moved = bench.solve(vcm + null / 2, vcm - null / 2, vcm, ibias_ua, iref_ua, bench.start_from(voltages))
    return moved, null + null_of(bench, moved)


def small_signal(bench, voltages, null=None):
    """eta, Av, gm1, AI, gm, supply and offsets of every case at its operating point.

    Each device's mismatch is a current across its channel, one term at a
    time (threshold, current factor, W and L with the kit's own sigmas),
    and reaches the input through the network's response at the null.
    """
    network = bench.network
    values = network.evaluate(voltages)
    current, conductance = network.stamps(values)
    io, full = differential(network, conductance)
    free = len(network.free)
    conductance[:, :free, :free] += circuit.GMIN * np.eye(free)
    index = network.index
    out = index["OUT"]

    def device_current(path):
        number = [row[0] for row in network.rows].index(path)
        quantity = {name: values[number, circuit.QUANTITIES.index(name)] for name in ("gm", "gds", "gmb")}
        drain, gate, source, bulk = network.terminals[number]
        return (quantity["gm"] * full[:, gate] + quantity["gds"] * full[:, drain]
                - (quantity["gm"] + quantity["gds"] + quantity["gmb"]) * full[:, source]
                + quantity["gmb"] * full[:, bulk])

    va = full[:, index["VA_P"]] - full[:, index["VA_N"]]
    vb = full[:, index["VB_P"]] - full[:, index["VB_N"]]
    pair = device_current("XPAIR.MI1") - device_current("XPAIR.MI2")
    figures = {"eta": va, "av": vb / va, "gm1_us": 1e6 * pair / vb, "ai": io / pair, "gm_us": 1e6 * io}

    # systematic offset and supply
    figures["offset_systematic_mv"] = 1e3 * (current[:, out] / io if null is None else null)
    figures["vdd_ua"] = 1e6 * current[:, index["VDD"]]

    # Io of a unit current from each device's drain to its source
    inverse = np.linalg.inv(conductance[:, :free, :free])
    slot = {name: circuit.QUANTITIES.index(name) for name in ("id", "gm", "dlnid_dl", "dlnid_dlnw")}
    sigma, terms = {}, {name: 0.0 for name in mismatch.TERM_NAMES}
    for number, row in enumerate(network.rows):
        path, kind, size = row[0], row[1], row[6]
        drain, gate, source, bulk = network.terminals[number]
        current = values[number, slot["id"]]
        push = np.zeros((len(io), len(network.nets)))
        push[:, drain] += 1.0
        push[:, source] -= 1.0
        response = -(inverse @ push[:, :free, None])[..., 0]
        change = -(conductance[:, out, :free] * response).sum(axis=1) - push[:, out]
        referred = 1e3 * np.abs(change / io) * current
        parts = mismatch.current_terms(mismatch_terms(kind), size.w_um, size.l_um,
                                       values[number, slot["gm"]] / current,
                                       values[number, slot["dlnid_dl"]], values[number, slot["dlnid_dlnw"]])
        for name, relative in parts.items():
            terms[name] = terms[name] + (referred * relative) ** 2
        sigma[path] = referred * np.sqrt(sum(relative ** 2 for relative in parts.values()))
    figures["offset_devices_mv"] = sigma
    figures["offset_terms_mv"] = {name: np.sqrt(value) for name, value in terms.items()}
    figures["gm_over_id"] = {row[0]: values[number, slot["gm"]] / values[number, slot["id"]]
                             for number, row in enumerate(network.rows)}
    figures["offset_sigma_mv"] = np.sqrt(sum(value ** 2 for value in sigma.values()))
    return figures, values, conductance, full


def impedance_poles(g, c):
    """Frequency at which each node's driving-point |Z| falls to 1/sqrt(2) of its DC value."""
    resistance = np.diagonal(np.linalg.inv(g), axis1=1, axis2=2)
    frequencies = np.logspace(4, 10.5, 261)
    magnitude = np.empty((len(frequencies),) + resistance.shape)
    for number, frequency in enumerate(frequencies):
        magnitude[number] = np.abs(np.diagonal(np.linalg.inv(g + 2j * math.pi * frequency * c),
                                               axis1=1, axis2=2))
    ratio = magnitude / np.abs(resistance)[None]
    target = 1 / math.sqrt(2)
    poles = np.full(resistance.shape, np.nan)
    for case in range(resistance.shape[0]):
        for net in range(resistance.shape[1]):
            below = np.flatnonzero(ratio[:, case, net] < target)
            if below.size and below[0] > 0:
                k = below[0]
                x0, x1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
                y0, y1 = ratio[k - 1, case, net], ratio[k, case, net]
                poles[case, net] = 10 ** (x0 + (target - y0) * (x1 - x0) / (y1 - y0))
    return resistance, poles


def node_poles(bench, voltages, values, conductance):
    """Driving-point R, C, R C and the pole of every free net, with and without the n-wells.

    The schematic has no n-well to substrate junction, so its AC run is
    compared with the poles without them.
    """
    network = bench.network
    free = len(network.free)
    network.wells = {}
    bare = network.capacitance(values)
    network.wells = bench.well_values(voltages)
    capacitance = network.capacitance(values)
    g = conductance[:, :free, :free]
    c = capacitance[:, :free, :free]
    resistance, poles = impedance_poles(g, c)
    _, bare_poles = impedance_poles(g, bare[:, :free, :free])
    node_c = np.diagonal(c, axis1=1, axis2=2)
    return {"r_ohm": resistance, "c_f": node_c, "tau_s": resistance * node_c, "pole_hz": poles,
            "schematic_pole_hz": bare_poles, "capacitance": capacitance}


def short_circuit_bandwidth(bench, values, conductance, capacitance):
    """-3 dB frequency of the short-circuit gm, OUT held, from the same network."""
    network = bench.network
    free = len(network.free)
    out = network.index["OUT"]
    drive = np.zeros(len(network.nets))
    drive[network.index["INP"]], drive[network.index["INN"]] = 0.5, -0.5
    frequencies = loaded.FREQUENCIES
    gains = []
    for frequency in frequencies:
        matrix = conductance + 2j * math.pi * frequency * capacitance
        rhs = -(matrix[:, :free, free:] @ drive[free:])
        nodes = np.linalg.solve(matrix[:, :free, :free], rhs[..., None])[..., 0]
        full = np.concatenate([nodes, np.broadcast_to(drive[free:], (len(nodes), len(drive) - free))], axis=1)
        gains.append(np.abs((matrix[:, out, :] * full).sum(axis=1)))
    gains = np.array(gains)
    try:
        return np.array([loaded.band_edge(frequencies, gains[:, case] / gains[0, case])
                         for case in range(gains.shape[1])])
    except loaded.BandError as error:
        raise circuit.CircuitError(f"short-circuit gm bandwidth: {error}") from None


# ------------------------------------------------------------------------------
# Large-signal sweeps
# ------------------------------------------------------------------------------
def device_number(bench, path):
    return [row[0] for row in bench.network.rows].index(path)


def drain_currents(bench, values, paths):
    return {path: values[device_number(bench, path), circuit.QUANTITIES.index("id")] for path in paths}


TRIODE = ("XATT.M2",)        # in triode by design, never held to a saturation margin


def margins(bench, voltages, values):
    """Vds - Vdsat of every device, (devices, cases)."""
    vgs, vds, vsb = bench.network.biases(voltages)
    vdsat = values[:, circuit.QUANTITIES.index("vdsat")]
    return {row[0]: vds[number] - vdsat[number] for number, row in enumerate(bench.network.rows)}


def sweep_grid(range_v):
    """Vid of the full sweeps, in steps of 1/30 of the linear range out to 1.5 times it."""
    return np.round(range_v * np.arange(-1.5 * SWEEP_STEPS, 1.5 * SWEEP_STEPS + 1) / SWEEP_STEPS, 9)


def peaks_grid(range_v):
    """Vid of the screening sweeps: thirds of the linear range."""
    return np.round(range_v * np.arange(-3, 4) / 3, 9)


def sweep(bench, conditions, grid, peak_v):
    """Io, each stage's output and the solved points over grid for every condition.

    conditions is a list of (drive, ibias_ua, iref_ua, vout). The sweep runs
    out from Vid = 0 each way, each point starting from the last. Margins
    are kept at Vid = 0 and +/- peak_v.
    """
    vcm = bench.sizing.common_mode_v
    count = len(conditions)
    drive = [condition[0] for condition in conditions]
    ibias = np.array([condition[1] for condition in conditions])
    iref = np.array([condition[2] for condition in conditions])
    vout = np.array([condition[3] for condition in conditions])

    def inputs(vid):
        pairs = [CASES[name](vcm, np.array([vid]))[0:2] for name in drive]
        return (np.array([float(np.atleast_1d(p)[0]) for p, _ in pairs]),
                np.array([float(np.atleast_1d(n)[0]) for _, n in pairs]))

    def solve(vid, out, start):
        vinp, vinn = inputs(vid)
        return bench.network.solve(
            {"VDD": np.full(count, bench.vdd), "VSS": np.zeros(count), "INP": vinp, "INN": vinn, "OUT": out},
            {"IBIAS": ibias * 1e-6, "IREF": iref * 1e-6}, start)

    def step(vid_from, vid_to, out_from, out_to, start, depth=0):
        """Solve at the far point, halving the step where Newton finds nothing."""
        try:
            return solve(vid_to, out_to, start)
        except circuit.CircuitError:
            if depth == STEP_HALVINGS:
                raise
        middle = step(vid_from, (vid_from + vid_to) / 2, out_from, (out_from + out_to) / 2, start, depth + 1)
        return step((vid_from + vid_to) / 2, vid_to, (out_from + out_to) / 2, out_to,
                    bench.start_from(middle), depth + 1)

    # OUT moves from VCM to its value first, then Vid from 0 each way
    zero = int(np.argmin(np.abs(grid)))
    order = list(range(zero + 1, len(grid))) + list(range(zero - 1, -1, -1))
    at_vcm = solve(0.0, np.full(count, vcm), guess(bench.vdd))
    solved = {zero: step(0.0, 0.0, np.full(count, vcm), vout, bench.start_from(at_vcm))}
    previous = zero
    for position in order:
        if position == zero - 1:
            previous = zero
        solved[position] = step(grid[previous], grid[position], vout, vout, bench.start_from(solved[previous]))
        previous = position

    index = bench.network.index
    points = {"io": [], "va": [], "vb": [], "pair": [], "load3": [], "load4": []}
    peaks = {}
    for position in range(len(grid)):
        voltages = solved[position]
        values = bench.network.evaluate(voltages)
        current, _ = bench.network.stamps(values)
        found = drain_currents(bench, values, ("XPAIR.MI1", "XPAIR.MI2", "XDVA.MA3", "XDVA.MA4"))
        points["io"].append(-current[:, index["OUT"]])
        points["va"].append(voltages[:, index["VA_P"]] - voltages[:, index["VA_N"]])
        points["vb"].append(voltages[:, index["VB_P"]] - voltages[:, index["VB_N"]])
        points["pair"].append(found["XPAIR.MI1"] - found["XPAIR.MI2"])
        points["load3"].append(found["XDVA.MA3"])
        points["load4"].append(found["XDVA.MA4"])
        if abs(abs(grid[position]) - peak_v) < 1e-9 or position == zero:
            peaks[round(float(grid[position]), 9)] = margins(bench, voltages, values)
    return {name: np.array(value).T for name, value in points.items()}, peaks, solved


# Each stage's own share of the 5% by which Io may depart from its line at
# full scale. The attenuator's even-order error cannot be cancelled behind
# it, so it takes half.
CHAIN         = (("attenuator", None, "va"), ("dva", "va", "vb"), ("pair", "vb", "pair"),
                 ("mirrors", "pair", "io"))
STAGE_SHARES  = {"attenuator": 0.5, "dva": 0.2, "pair": 0.2, "mirrors": 0.1}
STAGE_DEVICES = {"attenuator": ("XATT.",), "dva": ("XDVA.", "XBIAS."), "pair": ("XPAIR.",),
                 "mirrors": ("XP1.", "XP2.", "XN.")}


def stage_deviations(curves, grid):
    """Each stage's relative departure from its own small-signal line, {stage: (cases, points)}.

    Each stage's output is fitted against its input as full_scale() does,
    and the slope is taken from the fit at Vid = 0, where the departure is
    left undefined.
    """
    zero = int(np.argmin(np.abs(grid)))
    deviations = {}
    for name, source, target in CHAIN:
        x = np.broadcast_to(grid, curves[target].shape) if source is None else curves[source]
        y = curves[target]
        found = np.full(y.shape, np.nan)
        for case in range(y.shape[0]):
            fit = np.polynomial.Polynomial.fit(x[case], y[case], FIT_DEGREE)
            slope = fit.deriv()(x[case, zero])
            line = slope * (x[case] - x[case, zero])
            with np.errstate(divide="ignore", invalid="ignore"):
                found[case] = (fit(x[case]) - fit(x[case, zero]) - line) / line
            found[case, zero] = np.nan
        deviations[name] = found
    return deviations


def stage_errors(deviations, grid, at_v):
    """Each stage's departure at +/- at_v, the larger of the two, per condition."""
    ends = [int(np.argmin(np.abs(grid - peak))) for peak in (at_v, -at_v)]
    errors = {}
    for name, found in deviations.items():
        pair = found[:, ends]
        errors[name] = pair[np.arange(len(pair)), np.argmax(np.abs(pair), axis=1)]
    return errors


def linear_range(vid, deviation, share, guard=None):
    """Smallest |Vid| past the guard at which |deviation| reaches share, and whether the sweep ended first.

    Between two points the crossing is interpolated linearly in |deviation|.
    A sweep that never reaches the share gives its own end as a lower bound.
    """
    guard = NULL_GUARD_V if guard is None else guard
    vid = np.asarray(vid, dtype=float)
    deviation = np.asarray(deviation, dtype=float)
    if vid.ndim != 1 or vid.shape != deviation.shape or len(vid) < 3:
        raise SolverError("linear range: Vid and the departure differ in shape or hold under three points")
    if not np.all(np.isfinite(vid)) or np.any(np.diff(vid) <= 0):
        raise SolverError("linear range: Vid is not finite and rising")
    if not share > 0:
        raise SolverError(f"linear range: share {share} is not positive")
    zero = int(np.argmin(np.abs(vid)))
    found = []
    for order in (range(zero + 1, len(vid)), range(zero - 1, -1, -1)):
        previous, value = None, None
        for k in order:
            if abs(vid[k]) < guard:
                continue
            if not np.isfinite(deviation[k]):
                raise SolverError(f"linear range: departure at Vid = {vid[k]:g} V is not finite")
            size = abs(deviation[k])
            if size >= share:
                if previous is None:
                    value = abs(vid[k])
                else:
                    low_v, low = previous
                    value = low_v + (share - low) * (abs(vid[k]) - low_v) / (size - low)
                break
            previous = (abs(vid[k]), size)
        found.append((value, False) if value is not None else (abs(vid[order[-1]]) if len(order) else 0.0, True))
    value, bounded = min(found, key=lambda item: item[0])
    return float(value), bounded


NULL_GUARD_V = 0.02
FIT_DEGREE   = 7


def full_scale(vid, io):
    """Full scale as the specification defines it, from a table-based sweep.

    The look-up is piecewise linear, which puts a ripple of a few percent on
    the local slope, so the transfer is first fitted with one polynomial over
    the whole sweep and the 5% point is read from the fit. A transfer without
    a null or without a slope of the right sign gives 0.
    """
    try:
        transfer = fullscale.analyse(vid, io)
    except fullscale.TransferError:
        return 0.0
    fit = np.polynomial.Polynomial.fit(vid, io, FIT_DEGREE)
    roots = fit.roots()
    roots = roots[np.abs(roots.imag) < 1e-9].real
    if not roots.size:
        return 0.0
    null = roots[np.argmin(np.abs(roots - transfer.null_v))]
    slope = fit.deriv()(null)
    if slope * transfer.slope <= 0:
        return 0.0
    fine = np.linspace(vid[0], vid[-1], 20 * (len(vid) - 1) + 1)
    dv = fine - null
    line = slope * dv
    kept = np.abs(dv) >= NULL_GUARD_V
    tripped = kept & (np.abs(fit(fine) - line) >= fullscale.DEVIATION * np.abs(line))
    sides = []
    for side in (dv > 0, dv < 0):
        hits = np.abs(dv[side & tripped])
        sides.append(hits.min() if hits.size else np.abs(dv[side]).max())
    return float(min(sides))


def full_scales(curves, grid):
    return np.array([full_scale(grid, io) for io in curves["io"]])


# ------------------------------------------------------------------------------
# Predicted figures at one corner
# ------------------------------------------------------------------------------
def law_currents(setup):
    """IBIAS of the gm-law points, log-spaced over the span, bottom first."""
    return np.logspace(math.log10(setup.spans["bottom"]), 0, LAW_POINTS) * IBIAS_TOP_UA


def slope_error_pct(ibias, gm):
    fit = np.dot(ibias, gm) / np.dot(ibias, ibias)
    return 100 * float(np.max(np.abs(gm - fit * ibias) / (fit * ibias)))


def inversion(bench, voltages, values, path):
    """Inversion coefficient of one device from gm/Id against its weak-inversion gm/Id."""
    number = device_number(bench, path)
    vgs, vds, vsb = (bias[number] for bias in bench.network.biases(voltages))
    model = bench.network.models[number]
    gm_id = values[number, circuit.QUANTITIES.index("gm")] / values[number, circuit.QUANTITIES.index("id")]
    vth = values[number, circuit.QUANTITIES.index("vth")]
    weak = model.lookup(vth - 0.25, vds, vsb)
    ratio = (weak[..., circuit.QUANTITIES.index("gm")] / weak[..., circuit.QUANTITIES.index("id")]) / gm_id
    return ((2 * ratio - 1) ** 2 - 1) / 4


def overdrive(bench, voltages, values, path):
    number = device_number(bench, path)
    vgs = bench.network.biases(voltages)[0][number]
    return vgs - values[number, circuit.QUANTITIES.index("vth")]


def predict_corner(sizing, models, setup, full=True):
    bench = Bench(sizing, models, setup.supply_v)
    vcm = sizing.common_mode_v
    ibias_points = law_currents(setup)
    fractions = (1.0,) + IREF_WINDOW
    ibias = np.tile(ibias_points, len(fractions))
    iref = np.repeat(np.array(fractions) * IREF_UA, LAW_POINTS)
    count = len(ibias)
    voltages = bench.solve(np.full(count, vcm), vcm, vcm, ibias, iref)
    voltages, null = at_null(bench, voltages, ibias, iref)
    figures, values, conductance, _ = small_signal(bench, voltages, null)
    figures["supply_ua"] = figures["vdd_ua"] + ibias + iref

    top, bottom = LAW_POINTS - 1, 0
    result = {"spans": {}, "slope_error_pct": {}}
    for span, number in (("top", top), ("bottom", bottom)):
        entry = {name: float(figures[name][number])
                 for name in ("eta", "av", "gm1_us", "ai", "gm_us", "supply_ua",
                              "offset_systematic_mv", "offset_sigma_mv")}
        for key in ("offset_devices_mv", "offset_terms_mv", "gm_over_id"):
            entry[key] = {path: float(value[number]) for path, value in figures[key].items()}
        result["spans"][span] = entry
    result["iref"] = {}
    for position, fraction in enumerate(fractions):
        chosen = slice(position * LAW_POINTS, (position + 1) * LAW_POINTS)
        result["slope_error_pct"][f"{fraction:g}"] = slope_error_pct(ibias[chosen], figures["gm_us"][chosen])
        if fraction != 1.0:
            result["iref"][f"{fraction:g}"] = {
                span: {name: float(figures[name][position * LAW_POINTS + number])
                       for name in ("eta", "av", "gm1_us", "ai", "gm_us", "supply_ua", "offset_systematic_mv")}
                for span, number in (("top", top), ("bottom", bottom))}
    result["supply_ua"] = float(max(figures["supply_ua"][k * LAW_POINTS + top] for k in range(len(fractions))))
    result["dva_overdrive_v"] = float(overdrive(bench, voltages, values, "XDVA.MA1")[bottom])
    result["dva_inversion"] = float(inversion(bench, voltages, values, "XDVA.MA1")[bottom])
    result["pair_inversion"] = float(inversion(bench, voltages, values, "XPAIR.MI1")[bottom])

    # node poles and time constants at both ends of the span, iref nominal,
    # printed as diagnostics beside the loaded bandwidth
    spans = [top, bottom]
    chosen_voltages = voltages[spans]
    chosen_values, chosen_g = values[:, :, spans], conductance[spans]
    poles = node_poles(bench, chosen_voltages, chosen_values, chosen_g)
    bandwidth = short_circuit_bandwidth(bench, chosen_values, chosen_g, poles["capacitance"])
    result["poles"] = {}
    for position, span in enumerate(("top", "bottom")):
        entry = {}
        for number, net in enumerate(bench.network.free):
            entry[net] = {"mhz": float(poles["pole_hz"][position, number] / 1e6),
                          "schematic_mhz": float(poles["schematic_pole_hz"][position, number] / 1e6),
                          "r_kohm": float(poles["r_ohm"][position, number] / 1e3),
                          "c_ff": float(poles["c_f"][position, number] * 1e15),
                          "tau_ns": float(poles["tau_s"][position, number] * 1e9)}
        result["poles"][span] = entry
        paths = [sum(entry[net]["tau_ns"] for net in path) for path in (PATH_P, PATH_N)]
        result["spans"][span]["tau_sum_ns"] = float(np.mean(paths))
        result["spans"][span]["short_circuit_bandwidth_mhz"] = float(bandwidth[position] / 1e6)

    result.update(large_signal(bench, setup, full))
    return result


def ac_label(span, iref, drive, delta=0.0):
    return f"{span}/iref{iref:g}/balanced" if drive == "balanced" else f"{span}/iref{iref:g}/inp{delta:+.1f}"


def loaded_bandwidths(bench, setup, solved, grid, positions):
    """Loaded gm bandwidth in MHz of every AC condition, with and without the n-wells.

    positions maps an AC label to the (condition, Vid) of the sweep whose
    operating point it takes.
    """
    network = bench.network
    labels = list(positions)
    voltages = np.array([solved[int(np.argmin(np.abs(grid - vid)))][condition]
                         for condition, vid in positions.values()])
    drives = [{"INP": 0.5, "INN": -0.5} if label.endswith("balanced") else {"INP": 1.0} for label in labels]
    values = network.evaluate(voltages)
    _, conductance = network.stamps(values)
    network.wells = {}
    bare = network.capacitance(values)
    network.wells = bench.well_values(voltages)
    capacitance = network.capacitance(values)
    found = {}
    for prefix, matrix in (("", capacitance), ("schematic_", bare)):
        edge, top, own = loaded.bandwidths(network, conductance, matrix, drives, setup.load_f)
        found[f"{prefix}gm_bandwidth_mhz"] = {label: float(value / 1e6) for label, value in zip(labels, edge)}
        found[f"{prefix}load_fraction"] = {label: float(value) for label, value in zip(labels, top)}
        found[f"{prefix}own_bandwidth_mhz"] = {label: float(value / 1e6) for label, value in zip(labels, own)}
    return found


def large_signal(bench, setup, full=True):
    vcm = bench.sizing.common_mode_v
    swing = setup.linear_range_v
    conditions, labels, positions = [], [], {}
    for span, fraction in setup.spans.items():
        for iref in IREF_WINDOW:
            for drive in CASES:
                for delta in (-swing, 0.0, swing):
                    if delta == 0.0:
                        peaks = (0.0,) if drive == "balanced" else (-swing, 0.0, swing)
                        for vid in peaks:
                            positions[ac_label(span, iref, drive, vid)] = (len(conditions), vid)
                    conditions.append((drive, fraction * IBIAS_TOP_UA, iref * IREF_UA, vcm + delta))
                    labels.append(f"{span}/iref{iref:g}/{drive}/out{delta:+.1f}")
    grid = sweep_grid(swing) if full else peaks_grid(swing)
    curves, peaks, solved = sweep(bench, conditions, grid, swing)

    zero = int(np.argmin(np.abs(grid)))
    load_swing = np.zeros(len(conditions))
    for name in ("load3", "load4"):
        for peak in (swing, -swing):
            k = int(np.argmin(np.abs(grid - peak)))
            load_swing = np.maximum(load_swing, np.abs(curves[name][:, k] / curves[name][:, zero] - 1))

    worst_margin = {}
    sums = np.full(len(conditions), np.inf)
    for peak, table in peaks.items():
        if peak == 0.0:
            continue
        for path, values in table.items():
            if path.startswith(TRIODE):
                continue
            k = int(np.argmin(values))
            if path not in worst_margin or values[k] < worst_margin[path][0]:
                worst_margin[path] = (float(values[k]), f"{labels[k]}/vid{peak:+.2g}")
        sums = np.minimum(sums, np.minimum(table["XDVA.MA1"] + table["XPAIR.MI2"],
                                           table["XDVA.MA2"] + table["XPAIR.MI1"]))
    result = {
        "load_swing": {label: float(value) for label, value in zip(labels, load_swing)},
        "margins_v": worst_margin,
        "margin_sum_v": {label: float(value) for label, value in zip(labels, sums)},
    }
    result.update(loaded_bandwidths(bench, setup, solved, grid, positions))
    if full:
        deviations = stage_deviations(curves, grid)
        errors = stage_errors(deviations, grid, swing)
        result["full_scale_v"] = {label: float(value) for label, value in zip(labels, full_scales(curves, grid))}
        result["stage_errors_pct"] = {label: {name: float(100 * errors[name][k]) for name in errors}
                                      for k, label in enumerate(labels)}
        result["linear_range_v"] = {}
        for k, label in enumerate(labels):
            result["linear_range_v"][label] = {}
            for name in deviations:
                value, bounded = linear_range(grid, deviations[name][k],
                                              STAGE_SHARES[name] * fullscale.DEVIATION)
                result["linear_range_v"][label][name] = {"volts": float(value), "bounded": bounded}
    return result


# ------------------------------------------------------------------------------
# Sizing rules
# ------------------------------------------------------------------------------
# The free choices of one sizing. Currents are at the top of the span; the
# overdrives are Vgs - Vth at tt, 27 C, and the offset target sets the areas.
KNOBS = {
    "id_ua":           40.0,     # DVA tail
    "ic3_ua":          10.0,     # DVA load current from IREF
    "k":               0.0,      # extra load current per unit ID
    "load_vov_v":      0.35,
    "load_l_um":       2.0,
    "dva_l_um":        8.0,
    "pair_vov_v":      0.5,
    "pair_l_um":       4.0,
    "ai":              2,
    "mirror_p_vov_v":  0.25,
    "mirror_n_vov_v":  0.25,
    "mirror_l_um":     1.0,
    "offset_mv":       OFFSET_SIGMA_MV,
    "bias_l_um":       BIAS_L_UM,
}
FLOOR_MARGIN     = 1.2      # DVA pair overdrive at the bottom over its floor
MAX_FINGER_UM    = 10.0
MAX_L_UM         = 20.0
PB_FINGERS       = 4        # the PMOS diode of the cancel sources
OFFSET_GROUPS    = ("dva_pair", "dva_load", "pair", "mirror_p", "mirror_n")


def grid_up(value):
    return GRID_UM * math.ceil(value / GRID_UM - 1e-9)


def shaped(kind, width_um, length_um, down=False):
    """A device of about width_um on the finger grid, fingers no wider than MAX_FINGER_UM."""
    width_um = max(width_um, GRID_UM)
    fingers = max(1, math.ceil(width_um / MAX_FINGER_UM - 1e-9))
    rounded = GRID_UM * math.floor(width_um / fingers / GRID_UM + 1e-9) if down else grid_up(width_um / fingers)
    finger = max(rounded, GRID_UM)
    return ota.Device(kind, finger, fingers, min(grid_up(length_um), MAX_L_UM))


def density(table, length_um, vov, vds=None, vsb=0.0, finger_um=tables.WIDTH_UM):
    """Drain current per um at Vgs = Vth + vov; a diode when vds is None."""
    read = lambda quantity, vgs: table.at(quantity, length_um, vgs, vgs if vds is None else vds, vsb,
                                          finger_um=finger_um)
    vgs = read("vth", 1.0) + vov
    for _ in range(3):
        vgs = read("vth", vgs) + vov
    return read("id", vgs)


def sized(kind, table, current_a, length_um, vov, vds=None, vsb=0.0, down=False, grow=1.0):
    """A device that carries current_a at the overdrive, read at its own finger width.

    The width is found at the reference finger first and once more at the
    finger that it gave, since narrow fingers carry up to half as much
    again per um. grow scales the width and the length alike.
    """
    # the first guess reads the nearest table length, whose cut is shared by every trial
    nearest = float(table.lengths[np.argmin(np.abs(1 / table.lengths - 1 / min(length_um, MAX_L_UM)))])
    width = current_a / density(table, nearest, vov, vds, vsb)
    finger = shaped(kind, width * grow, length_um * grow, down).finger_um
    width = current_a / density(table, min(length_um, MAX_L_UM), vov, vds, vsb, finger)
    return shaped(kind, width * grow, length_um * grow, down)


def bias_device(kind, fingers, finger_um=BIAS_FINGER_UM, length_um=BIAS_L_UM):
    if fingers < 1:
        raise SolverError(f"a bias {kind} needs at least one finger, the currents give {fingers}")
    return ota.Device(kind, finger_um, int(fingers), length_um)


def ratio_fingers(current_ua, reference_ua, reference_fingers, what):
    fingers = current_ua / reference_ua * reference_fingers
    if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
        raise SolverError(f"{what} of {current_ua:g} uA is not a whole number of "
                          f"{reference_ua / reference_fingers:g} uA fingers")
    return int(round(fingers))


def devices_for(knobs, eta, device_tables, it_ua, pair_width_um, areas, setup):
    """Every device but the attenuator's, from the knobs at tt, 27 C."""
    nmos, pmos = device_tables.get("nmos", "tt", 27), device_tables.get("pmos", "tt", 27)
    id_ua, ic3_ua, k, ai = knobs["id_ua"], knobs["ic3_ua"], knobs["k"], int(knobs["ai"])
    floor = eta * setup.linear_range_v / SQUARE_LAW_5 * FLOOR_MARGIN
    scale = lambda group: math.sqrt(areas.get(group, 1.0))
    devices = {}

    # bias inputs and tails; the load's references grow with the load group,
    # since their mirrors must keep the reference's finger and L
    grown = scale("dva_load")
    load_finger = min(grid_up(BIAS_FINGER_UM * grown), MAX_FINGER_UM)
    # a finger held at the widest that the tables read takes its area in L
    load_length = min(grid_up(BIAS_L_UM * grown * BIAS_FINGER_UM * grown / load_finger), MAX_L_UM)
    devices["ota_bias.MB1"] = bias_device("nmos", BIAS_FINGERS)
    devices["ota_bias.MB2"] = bias_device("nmos", BIAS_FINGERS)
    devices["ota_bias.MB3"] = bias_device("pmos", PB_FINGERS, load_finger, load_length)
    devices["ota_bias.MR1"] = bias_device("nmos", BIAS_FINGERS, load_finger, load_length)
    devices["ota_dva.MA0"] = bias_device("nmos", ratio_fingers(id_ua, IBIAS_TOP_UA, BIAS_FINGERS, "ID"))
    devices["ota_pair.MI0"] = bias_device("nmos", ratio_fingers(it_ua, IBIAS_TOP_UA, BIAS_FINGERS, "IT"))

    # DVA pair, held to its overdrive floor at the bottom of the span, where
    # its source sits near 1.5 V and its drain about 0.8 V above it
    length = knobs["dva_l_um"] * scale("dva_pair")
    # rounded down, so the density and with it the overdrive only rise
    pair = sized("nmos", nmos, id_ua / 2 * setup.spans["bottom"] * 1e-6, length, floor, 0.8, 1.5, down=True)
    devices["ota_dva.MA1"] = devices["ota_dva.MA2"] = pair

    # DVA loads, cancel sources and sinks
    load_ua = ic3_ua + k * id_ua
    length = knobs["load_l_um"] * scale("dva_load")
    load = sized("pmos", pmos, load_ua * 1e-6, length, knobs["load_vov_v"])
    devices["ota_dva.MA3"] = devices["ota_dva.MA4"] = load
    cancel = ratio_fingers((1 - 2 * k) * id_ua / 2, IBIAS_TOP_UA, PB_FINGERS, "cancel current")
    devices["ota_dva.MA5"] = devices["ota_dva.MA6"] = bias_device("pmos", cancel, load_finger, load_length)
    devices["ota_dva.MA7"] = devices["ota_dva.MA8"] = bias_device(
        "nmos", ratio_fingers(ic3_ua, IREF_UA, BIAS_FINGERS, "IC3"), load_finger, load_length)

    # transconductance pair
    if pair_width_um is None:
        pair = sized("nmos", nmos, it_ua / 2 * 1e-6, knobs["pair_l_um"], knobs["pair_vov_v"], 0.6, 1.0,
                     grow=scale("pair"))
    else:
        pair = shaped("nmos", pair_width_um * scale("pair"), knobs["pair_l_um"] * scale("pair"))
    devices["ota_pair.MI1"] = devices["ota_pair.MI2"] = pair

    # improved Wilson mirrors, AI in the PMOS pair, 1:1 in the NMOS
    length = knobs["mirror_l_um"] * scale("mirror_p")
    unit = sized("pmos", pmos, it_ua / 2 * 1e-6, length, knobs["mirror_p_vov_v"])
    wide = ota.Device("pmos", unit.finger_um, unit.fingers * ai, unit.l_um)
    devices["ota_mirror_p.MW1"] = devices["ota_mirror_p.MW4"] = unit
    devices["ota_mirror_p.MW2"] = devices["ota_mirror_p.MW3"] = wide
    length = knobs["mirror_l_um"] * scale("mirror_n")
    unit = sized("nmos", nmos, ai * it_ua / 2 * 1e-6, length, knobs["mirror_n_vov_v"])
    for name in ("MW1", "MW2", "MW3", "MW4"):
        devices[f"ota_mirror_n.{name}"] = unit
    return devices


def group_sigma(offsets, group):
    prefixes = GROUPS[group]
    return math.sqrt(sum(value ** 2 for path, value in offsets.items() if path.startswith(prefixes)))


BASE_LENGTHS = {"dva_pair": "dva_l_um", "dva_load": "bias_l_um", "pair": "pair_l_um",
                "mirror_p": "mirror_l_um", "mirror_n": "mirror_l_um"}


def tt_figures(sizing, models, setup):
    bench = Bench(sizing, models, setup.supply_v)
    vcm = sizing.common_mode_v
    ibias = IBIAS_TOP_UA * np.array([setup.spans["top"], setup.spans["bottom"]])
    voltages = bench.solve(np.full(2, vcm), vcm, vcm, ibias, IREF_UA)
    figures = small_signal(bench, voltages)[0]
    return figures


def attenuator_at(vcm, inputs, device_tables, source="design"):
    """Attenuator sizes and its table eta at tt, 27 C, at one common mode."""
    try:
        att = attenuator.sizes_for(replace(inputs, common_mode_v=vcm), source, folder=device_tables.folder)
        eta = attenuator.table_eta(device_tables.get("pmos", "tt", 27), att.b, att.l_um,
                                   replace(inputs, common_mode_v=vcm), attenuator.fingers_of(att))
    except attenuator.SizingError as error:
        raise SolverError(str(error)) from None
    return att, eta


def size_at(vcm, knobs, inputs, device_tables, source="design", stage=None):
    """A whole sizing at one common mode, from the knobs."""
    setup = setup_of(inputs)
    att, eta = stage or attenuator_at(vcm, inputs, device_tables, source)
    models = circuit.Models(device_tables, "tt", 27)
    target = inputs.gm_top_us
    it_ua, pair_width, areas = 40.0, None, {}
    for round_number in range(6):
        devices = devices_for(knobs, eta, device_tables, it_ua, pair_width, areas, setup)
        sizing = Sizing(vcm, att, devices)
        figures = tt_figures(sizing, models, setup)
        gm = float(figures["gm_us"][0])
        if not gm > 0:
            raise SolverError(f"{source}: the sizing at VCM = {vcm:g} V has no transconductance")
        if round_number < 3:
            # areas for equal shares of the offset target at the bottom of the
            # span, and the pair's tail on its 5 uA steps toward the target gm
            bottom = {path: value[1] for path, value in figures["offset_devices_mv"].items()}
            attenuator_sigma = group_sigma(bottom, "attenuator")
            share = math.sqrt(max(knobs["offset_mv"] ** 2 - attenuator_sigma ** 2, 0.01) / len(OFFSET_GROUPS))
            for group in OFFSET_GROUPS:
                limit = (MAX_L_UM / knobs[BASE_LENGTHS[group]]) ** 2
                growth = (group_sigma(bottom, group) / share) ** 2
                areas[group] = float(np.clip(areas.get(group, 1.0) * growth, 0.25, limit))
            it_ua = max(5.0, 5.0 * round(it_ua * target / gm / 5.0))
            pair_width = None
        else:
            # then the pair's width, as gm follows its square root at a fixed current
            pair_width = devices["ota_pair.MI1"].w_um / math.sqrt(areas.get("pair", 1.0)) * (target / gm) ** 2
    devices = devices_for(knobs, eta, device_tables, it_ua, pair_width, areas, setup)
    currents = {"ibias_top_ua": IBIAS_TOP_UA, "iref_ua": IREF_UA, "id_ua": knobs["id_ua"],
                "ic3_ua": knobs["ic3_ua"], "k": knobs["k"], "it_ua": it_ua, "ai": int(knobs["ai"])}
    return Sizing(vcm, att, devices, currents)


# ------------------------------------------------------------------------------
# Operating points of the op testbench
# ------------------------------------------------------------------------------
OP_CASES = {
    "balanced_0":    ("balanced", 0.0),
    "balanced_+0.6": ("balanced", 0.6),
    "balanced_-0.6": ("balanced", -0.6),
    "single_+0.6":   ("single", 0.6),
    "single_-0.6":   ("single", -0.6),
}


def op_cases(sizing, models, vdd, fraction):
    """Vds - Vdsat of every device and the DVA load currents in each op case, OUT at VCM."""
    bench = Bench(sizing, models, vdd)
    vcm = sizing.common_mode_v
    names = list(OP_CASES)
    count = len(names)
    start = guess(vdd)
    for step in (0.0, 0.25, 0.5, 0.75, 1.0):
        vinp, vinn = [], []
        for name in names:
            drive, vid = OP_CASES[name]
            p, n = CASES[drive](vcm, np.array([step * vid]))
            vinp.append(float(np.atleast_1d(p)[0]))
            vinn.append(float(np.atleast_1d(n)[0]))
        voltages = bench.network.solve(
            {"VDD": np.full(count, vdd), "VSS": np.zeros(count), "INP": np.array(vinp),
             "INN": np.array(vinn), "OUT": np.full(count, vcm)},
            {"IBIAS": np.full(count, fraction * IBIAS_TOP_UA * 1e-6), "IREF": np.full(count, IREF_UA * 1e-6)},
            start)
        start = bench.start_from(voltages)
    values = bench.network.evaluate(voltages)
    found = margins(bench, voltages, values)
    loads = drain_currents(bench, values, ("XDVA.MA3", "XDVA.MA4"))
    return ({name: {path: float(found[path][k]) for path in found} for k, name in enumerate(names)},
            {name: {path: float(1e6 * loads[path][k]) for path in loads} for k, name in enumerate(names)})


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------
@dataclass
class Constraint:
    name: str
    limit: str
    unit: str
    worst: float
    margin: float            # positive when met
    where: str
    by_corner: dict
    missed: list
    bound: float = 0.0
    sense: str = "max"
    rank: float | None = None    # the figure that the merit weighs, when it is not the worst

    @property
    def met(self):
        return self.margin >= 0


def constraints(corners, setup):
    """The solver's own constraints over every corner of a prediction."""
    found = []

    def add(name, limit, unit, per_corner, sense, bound):
        # per_corner maps corner -> (value, where); sense is "max" or "min"
        if not per_corner:
            raise SolverError(f"{name}: no corner of the prediction judges it")
        pick = max if sense == "max" else min
        corner = pick(per_corner, key=lambda name_: per_corner[name_][0])
        value, where = per_corner[corner]
        margin = bound - value if sense == "max" else value - bound
        missed = [key for key, item in per_corner.items() if (item[0] > bound if sense == "max" else item[0] < bound)]
        found.append(Constraint(name, limit, unit, value, margin, f"{corner} {where}".strip(),
                                {key: item[0] for key, item in per_corner.items()}, missed, bound, sense))

    target = setup.gm_top_us
    tt = corners["tt"]["spans"]["top"]["gm_us"]
    margin = GM_TOLERANCE * target - abs(tt - target)
    found.append(Constraint("gm_target", f"within {100 * GM_TOLERANCE:g}% of {target:g}", "uS", tt,
                            margin, "tt top", {"tt": tt}, [] if margin >= 0 else ["tt"], target, "near"))
    add("supply_current", f"<= {SUPPLY_UA:g}", "uA",
        {name: (item["supply_ua"], "top") for name, item in corners.items()}, "max", SUPPLY_UA)

    def worst_span(item, key, absolute=False):
        spans = item["spans"]
        span = max(spans, key=lambda s: abs(spans[s][key]) if absolute else spans[s][key])
        value = spans[span][key]
        return (abs(value) if absolute else value, span)

    add("offset_sigma", f"<= {OFFSET_SIGMA_MV:g}", "mV",
        {name: worst_span(item, "offset_sigma_mv") for name, item in corners.items()}, "max", OFFSET_SIGMA_MV)
    add("offset_systematic", f"<= {OFFSET_SYST_MV:g}", "mV",
        {name: worst_span(item, "offset_systematic_mv", True) for name, item in corners.items()},
        "max", OFFSET_SYST_MV)
    def least(item, key):
        label = min(item[key], key=item[key].get)
        return item[key][label], label

    # A response that never comes within 3 dB reads 0 whatever its shape, so
    # the merit weighs it by its own -3 dB frequency times its plateau's share
    # of the bound, and a sizing that brings more of gm to the load ranks better
    def ranked(item):
        return min(value if value > 0 else
                   item["own_bandwidth_mhz"][label] * item["load_fraction"][label] / loaded.WITHIN
                   for label, value in item["gm_bandwidth_mhz"].items())

    megahertz = setup.bandwidth_hz / 1e6
    add("gm_bandwidth", f">= {megahertz:g}", "MHz",
        {name: least(item, "gm_bandwidth_mhz") for name, item in corners.items()}, "min", megahertz)
    found[-1].rank = min(ranked(item) for item in corners.values())
    floor = setup.linear_range_v / SQUARE_LAW_5
    add("dva_overdrive", ">= floor", "V",
        {name: (item["dva_overdrive_v"] - item["spans"]["bottom"]["eta"] * floor, "bottom")
         for name, item in corners.items()}, "min", 0.0)
    add("pair_inversion", f">= {IC_FLOOR:g}", "IC",
        {name: (min(item["dva_inversion"], item["pair_inversion"]), "bottom") for name, item in corners.items()},
        "min", IC_FLOOR)
    if "margins_v" in next(iter(corners.values())):
        def lowest(item):
            path = min(item["margins_v"], key=lambda p: item["margins_v"][p][0])
            value, where = item["margins_v"][path]
            return value, f"{path} {where}"
        add("saturation_margin", f">= {SAT_MARGIN_V:g}", "V",
            {name: lowest(item) for name, item in corners.items()}, "min", SAT_MARGIN_V)

        def extreme(item, key, pick):
            label = pick(item[key], key=item[key].get)
            return item[key][label], label
        add("load_swing", f"<= {LOAD_SWING:g}", "of DC",
            {name: extreme(item, "load_swing", max) for name, item in corners.items()}, "max", LOAD_SWING)
        add("margin_sum", f">= {2 * SAT_MARGIN_V:g}", "V",
            {name: extreme(item, "margin_sum_v", min) for name, item in corners.items()}, "min", 2 * SAT_MARGIN_V)
        if "full_scale_v" in next(iter(corners.values())):
            add("full_scale", f">= {setup.linear_range_v:g}", "V",
                {name: extreme(item, "full_scale_v", min) for name, item in corners.items()}, "min",
                setup.linear_range_v)
    add("slope_error", f"<= {SLOPE_ERROR_PCT:g}", "%",
        {name: (max(item["slope_error_pct"].values()), "") for name, item in corners.items()},
        "max", SLOPE_ERROR_PCT)
    return found


# Misses of these constraints count by the factor they are off, so that one
# far beyond its limit cannot outweigh all the others; the rest count in volts
RATIO_MISSES = ("supply_current", "offset_sigma", "offset_systematic", "gm_bandwidth", "pair_inversion",
                "load_swing", "full_scale", "slope_error")
VOLT_SCALE   = {"gm_target": 5.0, "dva_overdrive": 0.1, "saturation_margin": 0.1, "margin_sum": 0.1}
RATIO_FLOOR  = 0.01         # of the limit, for a figure at or near zero


def merit(found):
    """Sum of the misses: the log of the factor off for ratios, margin over scale for volts."""
    total = 0.0
    for item in found:
        if item.met:
            continue
        if item.name in RATIO_MISSES:
            value = max(abs(item.worst if item.rank is None else item.rank), RATIO_FLOOR * item.bound)
            total += abs(math.log(value / item.bound))
        else:
            total += -item.margin / VOLT_SCALE[item.name]
    return total


# ------------------------------------------------------------------------------
# Whole prediction and search
# ------------------------------------------------------------------------------
SCREEN_CORNERS = ("tt", "ss_hot", "fs_cold", "ff_cold")
SEARCH_VCM     = (1.2, 1.35, 1.5, 1.65)
SEARCH_OFFSET  = (OFFSET_SIGMA_MV, 3 * OFFSET_SIGMA_MV, 9 * OFFSET_SIGMA_MV)


def corner_task(arguments):
    sizing, folder, setup, (name, process, temp), full = arguments
    return name, predict_corner(sizing, circuit.Models(tables.shared(folder), process, temp), setup, full)


def predict(sizing, device_tables, setup, corners, full=True):
    """Predicted figures of every corner, one worker process per core."""
    return dict(run_pool(corner_task, [(sizing, device_tables.folder, setup, corner, full) for corner in corners]))


# Then each knob alone is moved from the best so far, pass by pass
SEARCH_STEPS = {
    "ai":         (1, 2, 3),
    "ic3_ua":     (5.0, 10.0, 20.0),
    "k":          (0.0, 0.25),
    "id_ua":      (30.0, 40.0, 60.0),
    "pair_vov_v": (0.35, 0.5, 0.7),
}
SEARCH_PASSES = 2


def trial_task(arguments):
    """One trial: size at a common mode with its knobs and screen the result."""
    vcm, knobs, inputs, folder, stage, screen, source = arguments
    device_tables = tables.shared(folder)
    try:
        setup = setup_of(inputs)
        sizing = size_at(vcm, knobs, inputs, device_tables, source, stage)
        found = constraints({name: predict_corner(sizing, circuit.Models(device_tables, process, temp),
                                                  setup, full=False)
                             for name, process, temp in screen}, setup)
    except (SolverError, circuit.CircuitError, tables.TableError) as error:
        return None, str(error), []
    # the supply limit is held in every trial, the rest weighed by merit
    supply = next(item for item in found if item.name == "supply_current")
    missed = [item.name for item in found if not item.met]
    return (not supply.met, merit(found), sizing.currents["it_ua"]), sizing, missed


def stage_task(arguments):
    """The attenuator at one common mode, or the reason it has none."""
    vcm, inputs, folder, source = arguments
    try:
        return attenuator_at(vcm, inputs, tables.shared(folder), source)
    except SolverError as error:
        return str(error)


POOL = []


def run_pool(task, arguments):
    """Tasks on one worker process per core.

    The pool lives as long as the process, so its workers keep the tables
    and table cuts that they have loaded from one batch to the next.
    """
    workers = len(os.sched_getaffinity(0))
    if workers < 2 or len(arguments) < 2:
        return list(map(task, arguments))
    if not POOL:
        POOL.append(multiprocessing.get_context("fork").Pool(workers))
    return POOL[0].map(task, arguments, chunksize=1)


def run_trials(tasks):
    return run_pool(trial_task, tasks)


def search(inputs, device_tables, corners, source="design"):
    """The sizing of least merit over common modes, offset targets and single knob moves."""
    choices = (inputs.common_mode_v,) if inputs.common_mode_v is not None else SEARCH_VCM
    screen = [corner for corner in corners if corner[0] in SCREEN_CORNERS] or corners[:1]
    # The equation and the screening tables are made here once, so that
    # every worker process inherits them instead of making its own
    equation.eta_function()
    for _, process, temp in screen:
        for kind in ("nmos", "pmos"):
            device_tables.get(kind, process, temp)

    stages, errors = {}, []
    for vcm, stage in zip(choices, run_pool(stage_task, [(vcm, inputs, device_tables.folder, source)
                                                         for vcm in choices])):
        if isinstance(stage, str):
            errors.append(f"VCM = {vcm:g} V: {stage}")
        else:
            stages[vcm] = stage
    if not stages and len(choices) == 1:
        raise SolverError(errors[0].split(": ", 1)[1])
    if not stages:
        raise SolverError(f"{source}: no common mode from {choices[0]:g} to {choices[-1]:g} V "
                          f"gives a sizing ({'; '.join(errors)})")

    def arguments(vcm, knobs):
        return (vcm, knobs, inputs, device_tables.folder, stages[vcm], screen, source)

    best, trials = None, []

    def weigh(batch):
        nonlocal best
        for (vcm, knobs, *_), (score, outcome, missed) in zip(batch, run_trials(batch)):
            changed = {key: value for key, value in knobs.items() if KNOBS.get(key) != value}
            trials.append({"common_mode_v": vcm, "knobs": changed,
                           "merit": None if score is None else score[1],
                           "over_supply": None if score is None else score[0],
                           "missed": missed, "error": outcome if score is None else ""})
            if score is not None and (best is None or score < best[0]):
                best = (score, outcome, knobs)

    weigh([arguments(vcm, dict(KNOBS, offset_mv=offset)) for vcm in stages for offset in SEARCH_OFFSET])
    if best is None:
        raise SolverError(f"{source}: no trial gives an operating point ({trials[0]['error']})")
    for _ in range(SEARCH_PASSES):
        centre = best
        moves = [dict(centre[2], **{name: value}) for name, values in SEARCH_STEPS.items()
                 for value in values if centre[2][name] != value]
        weigh([arguments(centre[1].common_mode_v, knobs) for knobs in moves])
        if best is centre:
            break
    return best[1], best[2], trials


def stage_sigma(offsets, stage):
    prefixes = STAGE_DEVICES[stage]
    return math.sqrt(sum(value ** 2 for path, value in offsets.items() if path.startswith(prefixes)))


def dynamic_ranges(corners_found, setup):
    """Each stage's linear range over its input-referred sigma, at both span ends
    and at the corners of highest and lowest gm there.

    The linear range is the least over the conditions of that span end.
    """
    rows = []
    for span in SPAN_NAMES:
        gm = {name: item["spans"][span]["gm_us"] for name, item in corners_found.items()}
        for which, name in (("highest", max(gm, key=gm.get)), ("lowest", min(gm, key=gm.get))):
            item = corners_found[name]
            ranges = {label: value for label, value in item["linear_range_v"].items()
                      if label.startswith(f"{span}/")}
            if not ranges:
                raise SolverError(f"{name}: no linear range at the {span} of the span")
            for stage in STAGE_SHARES:
                label = min(ranges, key=lambda key: ranges[key][stage]["volts"])
                volts, bounded = ranges[label][stage]["volts"], ranges[label][stage]["bounded"]
                sigma = stage_sigma(item["spans"][span]["offset_devices_mv"], stage)
                if not sigma > 0:
                    raise SolverError(f"{name}, {span}: the {stage} has no offset sigma")
                rows.append({"span": span, "gm": which, "corner": name, "gm_us": gm[name], "stage": stage,
                             "share_pct": 100 * STAGE_SHARES[stage] * fullscale.DEVIATION,
                             "range_v": volts, "bounded": bounded, "where": label,
                             "sigma_mv": sigma, "ratio": 1e3 * volts / sigma})
    return {"needed": setup.linear_range_v / (1e-3 * setup.offset_mv / 3), "rows": rows}


def record_for(sizing, knobs, corners_found, op_figures, found, trials, source, setup):
    predicted = {}
    for name, item in corners_found.items():
        predicted[name] = {}
        for span, entry in item["spans"].items():
            predicted[name][span] = {key: value for key, value in entry.items()
                                     if key not in ("offset_devices_mv", "gm_over_id")}
            predicted[name][span]["offset_sources_mv"] = {
                group: group_sigma(entry["offset_devices_mv"], group) for group in GROUPS}
        predicted[name]["slope_error_pct"] = item["slope_error_pct"]
        predicted[name]["iref"] = item["iref"]
        predicted[name]["supply_ua"] = item["supply_ua"]
        for key in ("dva_overdrive_v", "dva_inversion", "pair_inversion"):
            predicted[name][key] = item[key]
        for key in ("full_scale_v", "stage_errors_pct", "linear_range_v", "load_swing", "margin_sum_v",
                    *(f"{prefix}{figure}" for prefix in ("", "schematic_")
                      for figure in ("gm_bandwidth_mhz", "load_fraction", "own_bandwidth_mhz"))):
            predicted[name][key] = item[key]
        predicted[name]["stage_sigma_mv"] = {
            span: {stage: stage_sigma(item["spans"][span]["offset_devices_mv"], stage) for stage in STAGE_SHARES}
            for span in SPAN_NAMES}
        predicted[name]["margins_v"] = {path: {"volts": value, "case": where}
                                        for path, (value, where) in item["margins_v"].items()}
    tt = corners_found["tt"]
    return {
        "design": str(source),
        "common_mode_v": sizing.common_mode_v,
        "ibias_top_ua": IBIAS_TOP_UA,
        "iref_ua": IREF_UA,
        "span_fractions": dict(setup.spans),
        "linear_range_v": setup.linear_range_v,
        "load_pf": 1e12 * setup.load_f,
        "currents": sizing.currents,
        "knobs": knobs,
        "attenuator": asdict(sizing.att),
        "devices": ota.device_record(sizing.devices),
        "predicted": predicted,
        "offset_devices_mv": {span: tt["spans"][span]["offset_devices_mv"] for span in SPAN_NAMES},
        "gm_over_id": {span: tt["spans"][span]["gm_over_id"] for span in SPAN_NAMES},
        "poles": tt["poles"],
        "dynamic_range": dynamic_ranges(corners_found, setup),
        "margins": {span: op_figures[span][0] for span in SPAN_NAMES},
        "load_currents_ua": {span: op_figures[span][1] for span in SPAN_NAMES},
        "constraints": [{"name": item.name, "limit": item.limit, "unit": item.unit, "worst": item.worst,
                         "margin": item.margin, "met": item.met, "where": item.where,
                         "by_corner": item.by_corner, "missed": item.missed} for item in found],
        "search": trials,
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def table_text(record, corner_names):
    lines = []
    width = 9
    header = f"{'constraint':18s} {'limit':>16s} " + " ".join(f"{name:>{width}s}" for name in corner_names)
    lines.append(header)
    lines.append("-" * len(header))
    for item in record["constraints"]:
        cells = []
        for name in corner_names:
            if name not in item["by_corner"]:
                cells.append(f"{'':>{width}s}")
                continue
            value = item["by_corner"][name]
            mark = "*" if name in item["missed"] else " "
            cells.append(f"{value:>{width - 1}.4g}{mark}")
        lines.append(f"{item['name']:18s} {item['limit'] + ' ' + item['unit']:>16s} " + " ".join(cells))
    lines.append("")
    lines.append("* marks a corner that misses the constraint")
    lines.append("")
    for item in record["constraints"]:
        state = "met   " if item["met"] else "MISSED"
        lines.append(f"{state} {item['name']:18s} worst {item['worst']:.4g} {item['unit']}, "
                     f"margin {item['margin']:+.4g}, at {item['where']}")
    lines += ["", *dynamic_text(record["dynamic_range"], record["linear_range_v"]),
              "", *diagnostic_text(record)]
    return "\n".join(lines)


def dynamic_text(dynamic, range_v):
    lines = [f"Dynamic range of each stage: the Vid at which its own error reaches its share of the 5% "
             f"(least over the conditions), over its input-referred offset sigma. "
             f"{range_v:g} V of full scale with the offset limit at 3 sigma need {dynamic['needed']:.3g}.",
             f"{'span':7s} {'gm':8s} {'corner':8s} {'gm_uS':>7s} {'stage':11s} {'share_%':>7s} {'range_V':>8s} "
             f"{'sigma_mV':>8s} {'range/sigma':>11s}  condition"]
    for row in dynamic["rows"]:
        shown = (">=" if row["bounded"] else "") + f"{row['range_v']:.3g}"
        lines.append(f"{row['span']:7s} {row['gm']:8s} {row['corner']:8s} {row['gm_us']:7.4g} {row['stage']:11s} "
                     f"{row['share_pct']:7.2g} {shown:>8s} {row['sigma_mv']:8.3g} {row['ratio']:11.3g}  "
                     f"{row['where']}")
    return lines


def diagnostic_text(record):
    tt = record["predicted"]["tt"]
    lines = ["Diagnostics at tt, not judged: the sum of node time constants along the signal paths, "
             "and the short-circuit gm bandwidth with OUT held."]
    for span in SPAN_NAMES:
        lines.append(f"{span:7s} time constants {tt[span]['tau_sum_ns']:.4g} ns, short-circuit bandwidth "
                     f"{tt[span]['short_circuit_bandwidth_mhz']:.4g} MHz, offset terms "
                     + ", ".join(f"{name} {value:.3g} mV" for name, value in tt[span]["offset_terms_mv"].items()))
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
OUTPUT = "sizes.json"
REPORT = "sizes.txt"


def solve(inputs, device_tables, source="design"):
    corners = design_inputs.spec_corners()
    setup = setup_of(inputs)
    sizing, knobs, trials = search(inputs, device_tables, corners, source)
    try:
        found = predict(sizing, device_tables, setup, corners, full=True)
        models = circuit.Models(device_tables, "tt", 27)
        op_figures = {span: op_cases(sizing, models, inputs.supply_v, fraction)
                      for span, fraction in setup.spans.items()}
    except (circuit.CircuitError, tables.TableError) as error:
        raise SolverError(f"{source}: {error}") from None
    checked = constraints(found, setup)
    record = record_for(sizing, knobs, found, op_figures, checked, trials, source, setup)
    return record, [c[0] for c in corners]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m aegle_size.solver OUT_DIR [DESIGN.toml]", file=sys.stderr)
        return 2
    out_dir = Path(argv[0])
    source = Path(argv[1]) if len(argv) > 1 else design_inputs.DEFAULT
    for name in (OUTPUT, REPORT):
        (out_dir / name).unlink(missing_ok=True)
    try:
        inputs = design_inputs.load(source)
        device_tables = tables.shared(out_dir / "tables")
        record, corner_names = solve(inputs, device_tables, source)
    except (design_inputs.DesignError, SolverError, tables.TableError) as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    text = table_text(record, corner_names)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / OUTPUT).write_text(json.dumps(record, indent=1) + "\n")
    (out_dir / REPORT).write_text(text + "\n")
    changed = {key: value for key, value in record["knobs"].items() if KNOBS.get(key) != value}
    print(f"common mode {record['common_mode_v']:g} V, IT {record['currents']['it_ua']:g} uA, "
          f"{len(record['search'])} trials, knobs moved from their defaults: {changed or 'none'}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
