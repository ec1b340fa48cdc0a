# ==============================================================================
# predict.py : figures of a sizing from the device tables
# ==============================================================================

import math
import multiprocessing
import os
from dataclasses import dataclass, field

import numpy as np

from . import attenuator, circuit, fullscale, loaded, mismatch, ota, tables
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
    "dva_load":   ("XDVA.MA3", "XDVA.MA4", "XDVA.MA5", "XDVA.MA6", "XDVA.MA7", "XDVA.MA8", "XDVA.MA9"),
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
    output_stage: str = "wilson"    # the NMOS output mirror
    dva_load: str = "diode"         # the DVA's load
    input_mirror: str = "wilson"    # the PMOS mirrors at the pair's drains


def setup_of(inputs):
    try:
        bandwidth = 1e6 * design_inputs.spec_limit("gm_bandwidth", "min")
        offset = design_inputs.spec_limit("offset", "max")
    except design_inputs.DesignError as error:
        raise SolverError(str(error)) from None
    return Setup({"top": 1.0, "bottom": 1.0 / inputs.tuning_span}, inputs.linear_range_v,
                 1e-12 * inputs.load_pf, inputs.supply_v, inputs.gm_top_us, bandwidth, offset,
                 inputs.output_stage, inputs.dva_load, inputs.input_mirror)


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
             "NIN": vdd - 1.3, "XN.B": 0.9, "XN.C": 0.9, "PB": vdd - 1.05, "IBIAS": 0.9, "IREF": 0.9,
             "VC": 1.2, "VCP": vdd - 1.5, "XDVA.VM": vdd - 1.05}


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
    current, conductance = network.stamps(network.evaluate(voltages), voltages)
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
    current, conductance = network.stamps(values, voltages)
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
        current, _ = bench.network.stamps(values, voltages)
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
    _, conductance = network.stamps(values, voltages)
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
# Every corner, one worker process per core
# ------------------------------------------------------------------------------
POOLS = {}


def run_pool(task, arguments, workers=None):
    """Tasks on one worker process per core, or on as many as given.

    A pool lives as long as the process, so its workers keep the tables
    and table cuts that they have loaded from one batch to the next.
    """
    workers = workers or len(os.sched_getaffinity(0))
    if workers < 2 or len(arguments) < 2:
        return list(map(task, arguments))
    if workers not in POOLS:
        POOLS[workers] = multiprocessing.get_context("fork").Pool(workers)
    return POOLS[workers].map(task, arguments, chunksize=1)


def corner_task(arguments):
    sizing, folder, setup, (name, process, temp), full = arguments
    return name, predict_corner(sizing, circuit.Models(tables.shared(folder), process, temp), setup, full)


def predict(sizing, device_tables, setup, corners, full=True):
    """Predicted figures of every corner, one worker process per core."""
    return dict(run_pool(corner_task, [(sizing, device_tables.folder, setup, corner, full) for corner in corners]))

