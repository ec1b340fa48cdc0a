# ==============================================================================
# feasibility.py : figures of the feasibility study (doc/feasibility.rst)
# ==============================================================================
#
# python -m aegle_size.feasibility report OUT_DIR SIZES.json DESIGN.toml
# python -m aegle_size.feasibility attenuators OUT_DIR
# python -m aegle_size.feasibility scan OUT_DIR DESIGN.toml KNOBS.json KNOB VALUE...
# python -m aegle_size.feasibility move OUT_DIR DESIGN.toml KNOBS.json KNOB VALUE TO_DIR
# python -m aegle_size.feasibility rank NAME=SIZES.json...
#
# Two estimates of the architecture's budgets, computed with the solver's
# tables and network for a sizes record:
#
#   1. The attenuator's own single-ended full scale: INN at VCM, INP swept
#      alone, and the smallest |Vid| at which VA_P - VA_N departs 5% from
#      its own small-signal line, at every corner of the specification.
#   2. The VB pole once offset at the bottom of the span sets the
#      transconductance pair's area: the pair grown, at equal W/L, until its
#      own input-referred sigma at the bottom of the span is a given share,
#      and the VB node's pole, eta * Av and the loaded gm bandwidth read
#      from the network at tt, 27 C.

import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import attenuator, circuit, ota, solver, spice, tables
from . import constraints as checks
from . import design as design_inputs
from .predict import (GRID_UM, GROUPS, IBIAS_TOP_UA, IREF_UA, IREF_WINDOW, Bench, SolverError, Sizing, at_null,
                      predict, predict_corner, setup_of)
from .report import table_text as report_table
from .sizing import BOUNDS, quantized, size_at

# ------------------------------------------------------------------------------
# Attenuator alone, single-ended
# ------------------------------------------------------------------------------
DEVIATION     = 0.05        # of the specification's full scale
SWEEP_V       = 0.9         # INP swept this far either side of VCM
STEP_V        = 0.01
FIT_DEGREE    = 7
GUARD_V       = 0.02        # the departure is left undefined at the null
ATTENUATOR_FIXED = ("VDD", "VSS", "INP", "INN")


class StudyError(ValueError):
    pass


def attenuator_rows(sizes):
    return [(f"XATT.{name}", kind, *nets, size) for name, kind, *nets, size in ota.attenuator_devices(sizes)]


def single_ended_grid():
    steps = int(round(SWEEP_V / STEP_V))
    return np.round(STEP_V * np.arange(-steps, steps + 1), 9)


def departure(vid, va):
    """Relative departure of va from its small-signal line at Vid = 0, from a polynomial fit.

    The fit smooths the piecewise-linear look-up of the tables; ngspice's
    curve is read through the same fit so that both figures are alike.
    """
    vid, va = np.asarray(vid, dtype=float), np.asarray(va, dtype=float)
    if vid.ndim != 1 or vid.shape != va.shape or len(vid) <= FIT_DEGREE + 1:
        raise StudyError(f"departure: Vid and VA differ in shape or hold {len(vid)} points, "
                         f"at least {FIT_DEGREE + 2} needed")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(va))):
        raise StudyError("departure: a point of the transfer is not finite")
    if np.any(np.diff(vid) <= 0) or not vid[0] < 0 < vid[-1]:
        raise StudyError("departure: Vid must rise through 0")
    fit = np.polynomial.Polynomial.fit(vid, va, FIT_DEGREE)
    zero = int(np.argmin(np.abs(vid)))
    slope = fit.deriv()(vid[zero])
    if not slope > 0:
        raise StudyError(f"departure: the small-signal gain {slope:.3g} is not positive")
    line = slope * (vid - vid[zero])
    with np.errstate(divide="ignore", invalid="ignore"):
        found = (fit(vid) - fit(vid[zero]) - line) / line
    found[zero] = 0.0
    return found, float(slope)


def side_reach(vid, found, sign, limit=DEVIATION):
    """|Vid| on one side at which |departure| first reaches limit, interpolated; None if it never does."""
    chosen = np.flatnonzero(sign * vid >= GUARD_V)
    chosen = chosen[np.argsort(np.abs(vid[chosen]))]
    previous = None
    for k in chosen:
        size = abs(found[k])
        if size >= limit:
            if previous is None:
                return float(abs(vid[k]))
            low_v, low = previous
            return float(low_v + (limit - low) * (abs(vid[k]) - low_v) / (size - low))
        previous = (abs(vid[k]), size)
    return None


def five_percent(vid, va):
    """(|Vid| at which the departure first reaches 5%, the side on which it does, the gain at the null).

    A transfer that stays within 5% on both sides of the sweep raises: its
    figure is only a lower bound.
    """
    found, slope = departure(vid, va)
    vid = np.asarray(vid, dtype=float)
    sides = {side: side_reach(vid, found, sign) for side, sign in (("+", 1.0), ("-", -1.0))}
    reached = {side: value for side, value in sides.items() if value is not None}
    if not reached:
        raise StudyError(f"five percent: the departure stays under {DEVIATION:.0%} out to "
                         f"{min(-vid[0], vid[-1]):g} V on both sides")
    side = min(reached, key=reached.get)
    return reached[side], side, slope


def single_ended_transfer(rows, vcm, device_tables, corner, supply_v):
    """VA_P - VA_N of attenuator legs over the grid, INN at VCM and INP swept."""
    _, process, temp = corner
    grid = single_ended_grid()
    count = len(grid)
    network = circuit.Network(rows, ATTENUATOR_FIXED, circuit.Models(device_tables, process, temp))
    fixed = {"VDD": np.full(count, supply_v), "VSS": np.zeros(count), "INP": vcm + grid, "INN": np.full(count, vcm)}
    # VA sits near the rail of the triode device
    start = 0.4 if rows[0][1] == "nmos" else supply_v - 0.4
    voltages = network.solve(fixed, {}, {"VA_P": start, "VA_N": start})
    return grid, network.voltage(voltages, "VA_P") - network.voltage(voltages, "VA_N")


def attenuator_alone(sizes, vcm, device_tables, corners, supply_v):
    """{corner: (5% point in V, side, gain)} of the attenuator alone, INN at VCM, INP swept."""
    rows = attenuator_rows(sizes)
    found = {}
    for corner in corners:
        try:
            grid, va = single_ended_transfer(rows, vcm, device_tables, corner, supply_v)
        except (circuit.CircuitError, tables.TableError) as error:
            raise StudyError(f"attenuator at {corner[0]}: {error}") from None
        found[corner[0]] = five_percent(grid, va)
    return found


def attenuator_deck(sizes, vcm, process, temp, supply_v):
    """ngspice deck of the same single-ended sweep of the attenuator alone."""
    body = attenuator.netlist(sizes).splitlines()
    lines = [f"* {attenuator.CELL} alone, single-ended: INN at VCM, INP swept",
             *spice.header(process, temp, supply_v), "", *body,
             "VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCM cm 0 {vcm:g}", "VDP inp cm 0", "VDN inn cm 0",
             f"XDUT vdd vss inp inn va_p va_n {attenuator.CELL}", "",
             ".control", *spice.control_preamble(), "set wr_singlescale", "set wr_vecnames",
             f"dc VDP {-SWEEP_V:g} {SWEEP_V:g} {STEP_V:g}",
             "let vid = v(inp) - v(inn)", "let va = v(va_p) - v(va_n)",
             "wrdata attenuator_single.txt vid va", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """Vid and VA columns of a wrdata file; a missing or garbled file raises."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise StudyError(f"{path}: no sweep written") from None
    header = lines[0].split()
    if "vid" not in header or "va" not in header:
        raise StudyError(f"{path}: columns {header}, expected vid and va")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise StudyError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise StudyError(f"{path}: rows do not hold the {len(header)} columns of the header")
    return data[:, header.index("vid")], data[:, header.index("va")]


def attenuator_ngspice(sizes, vcm, process, temp, supply_v, folder):
    spice.run(attenuator_deck(sizes, vcm, process, temp, supply_v), folder, "attenuator_single")
    return five_percent(*read_sweep(Path(folder) / "attenuator_single.txt"))


# ------------------------------------------------------------------------------
# Lever 6: the mirrored polarity's NMOS attenuator alone
# ------------------------------------------------------------------------------
# M2 in triode with its source on VSS, M1 saturated with its drain on VDD and
# its source and isolated p-well on VA, both gates on the input. The study
# runs it before anything else of the mirrored polarity, since the full
# scale rests on it: the solver's share of the attenuator is half of the 5%.
MIRRORED_B       = (0.5, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)
MIRRORED_L_UM    = (1.0, 2.0, 3.0, 6.0)
MIRRORED_VCM_V   = (1.2, 1.4, 1.65)
MIRRORED_W2_UM   = 8.0        # four fingers of 2 um
MIRRORED_FINGER  = 2.0
MIRRORED_SHARE   = 0.025      # predict.STAGE_SHARES["attenuator"] of the 5%


def grid_rows(b, length_um, kind="nmos"):
    """Attenuator legs of ratio B on the study's grid: the mirrored NMOS one, or the committed PMOS one."""
    fingers1 = max(1, round(b * MIRRORED_W2_UM / MIRRORED_FINGER))
    triode = ota.Device(kind, MIRRORED_FINGER, int(round(MIRRORED_W2_UM / MIRRORED_FINGER)), length_um)
    saturated = ota.Device(kind, MIRRORED_FINGER, fingers1, length_um)
    rail, far = ("VSS", "VDD") if kind == "nmos" else ("VDD", "VSS")
    rows = []
    for side, gate, out in (("P", "INP", "VA_P"), ("N", "INN", "VA_N")):
        rows.append((f"XATT.M2{side}", kind, out, gate, rail, rail, triode))
        rows.append((f"XATT.M1{side}", kind, far, gate, out, out, saturated))
    return rows


def reach_at(rows, vcm, device_tables, corner, supply_v, limits):
    """The least |Vid| over both sides at which the single-ended departure reaches each limit, and the gain.

    A side that stays within a limit over the whole sweep counts as the sweep's end.
    """
    grid, va = single_ended_transfer(rows, vcm, device_tables, corner, supply_v)
    found, slope = departure(grid, va)
    reaches = []
    for limit in limits:
        sides = [side_reach(grid, found, sign, limit) for sign in (1.0, -1.0)]
        reaches.append(min(SWEEP_V if value is None else value for value in sides))
    return reaches, slope


def attenuator_grid(device_tables, corners, supply_v, kind="nmos", share=MIRRORED_SHARE):
    """Each (VCM, B, L) of the grid with its least single-ended reach at 5% and at share over the corners.

    A point whose operating point or transfer fails at a corner reaches 0
    there. The rows come best first by the reach at share.
    """
    rows = []
    for vcm in MIRRORED_VCM_V:
        for b in MIRRORED_B:
            for length in MIRRORED_L_UM:
                devices = grid_rows(b, length, kind)
                reach5, reach_share, gains = [], [], []
                for corner in corners:
                    try:
                        (five, shared), slope = reach_at(devices, vcm, device_tables, corner, supply_v,
                                                         (DEVIATION, share))
                    except (StudyError, circuit.CircuitError):
                        five, shared, slope = 0.0, 0.0, float("nan")
                    reach5.append(five)
                    reach_share.append(shared)
                    gains.append(slope)
                rows.append({"vcm_v": vcm, "b": b, "l_um": length, "reach_v": min(reach5),
                             "share_v": min(reach_share),
                             "eta": float(np.nanmin(gains)) if np.any(np.isfinite(gains)) else float("nan")})
    return sorted(rows, key=lambda row: (-row["share_v"], -row["reach_v"]))


# ------------------------------------------------------------------------------
# The VB pole with the pair's area set by its offset share at the bottom
# ------------------------------------------------------------------------------
PAIR = ("ota_pair.MI1", "ota_pair.MI2")
VB_NETS = ("VB_P", "VB_N")


def grown_pair(devices, growth):
    """The devices with the transconductance pair's W and L each grown by sqrt(growth)."""
    if not growth > 0 or not math.isfinite(growth):
        raise StudyError(f"pair growth {growth} is not a positive number")
    scale = math.sqrt(growth)
    found = dict(devices)
    for key in PAIR:
        if key not in devices:
            raise StudyError(f"no size for {key}")
        size = devices[key]
        width = size.finger_um * size.fingers * scale
        fingers = max(1, math.ceil(width / size.finger_um - 1e-9))
        found[key] = replace(size, fingers=fingers, l_um=max(GRID_UM, GRID_UM * round(size.l_um * scale / GRID_UM)))
    return found


def pair_sigma(figures, span):
    terms = figures["spans"][span]["offset_devices_mv"]
    return math.sqrt(sum(value ** 2 for path, value in terms.items() if path.startswith(GROUPS["pair"])))


def vb_figures(sizing, device_tables, setup):
    """eta * Av, the pair's sigma, C and pole of VB, and the loaded gm bandwidth at tt, 27 C."""
    figures = predict_corner(sizing, circuit.Models(device_tables, "tt", 27), setup, full=True)
    found = {}
    for span in ("top", "bottom"):
        entry = figures["spans"][span]
        poles = figures["poles"][span]
        found[span] = {
            "eta_av": entry["eta"] * entry["av"],
            "pair_multiplier": 1 / (entry["eta"] * entry["av"]),
            "pair_sigma_mv": pair_sigma(figures, span),
            "offset_sigma_mv": entry["offset_sigma_mv"],
            "vb_c_ff": max(poles[net]["c_ff"] for net in VB_NETS),
            "vb_pole_mhz": min(poles[net]["mhz"] for net in VB_NETS),
            "gm_bandwidth_mhz": min(value for label, value in figures["gm_bandwidth_mhz"].items()
                                    if label.startswith(span)),
            "short_circuit_mhz": entry["short_circuit_bandwidth_mhz"],
        }
    return found


def pair_share(sizing, device_tables, setup, share_mv, rounds=3):
    """The figures before and after the pair is grown to its share of offset at the bottom.

    Since the pair's sigma falls as the square root of its area only where
    its own bias holds, the growth is found over a few rounds.
    """
    if not share_mv > 0:
        raise StudyError(f"share {share_mv:g} mV is not positive")
    before = vb_figures(sizing, device_tables, setup)
    devices, growth, after = sizing.devices, 1.0, before
    for _ in range(rounds):
        growth *= (after["bottom"]["pair_sigma_mv"] / share_mv) ** 2
        devices = grown_pair(sizing.devices, growth)
        after = vb_figures(replace(sizing, devices=devices), device_tables, setup)
    area = lambda chosen: chosen[PAIR[0]].w_um * chosen[PAIR[0]].l_um
    return {"before": before, "after": after, "growth": growth,
            "area_um2": (area(sizing.devices), area(devices)), "pair": (sizing.devices[PAIR[0]], devices[PAIR[0]])}


# ------------------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------------------
# The solver holds no constraint of its own on the output_resistance row, so
# the study reads it from the network: OUT held at VCM and linear_range_v
# either side of it, the input at its null, both span ends and both ends of
# the IREF window, 1 / G(OUT, OUT) with the inputs held.
def output_resistance(sizing, device_tables, setup, corners):
    """{corner: (least Rout in MOhm, its condition, {condition: Rout})}."""
    vcm = sizing.common_mode_v
    cases = [(span, iref, delta) for span in setup.spans for iref in IREF_WINDOW
             for delta in (-setup.linear_range_v, 0.0, setup.linear_range_v)]
    ibias = np.array([IBIAS_TOP_UA * setup.spans[span] for span, _, _ in cases])
    iref = np.array([IREF_UA * fraction for _, fraction, _ in cases])
    found = {}
    for name, process, temp in corners:
        bench = Bench(sizing, circuit.Models(device_tables, process, temp), setup.supply_v)
        voltages = bench.solve(np.full(len(cases), vcm), vcm, vcm, ibias, iref)
        voltages, _ = at_null(bench, voltages, ibias, iref)
        moved = voltages.copy()
        out = bench.network.index["OUT"]
        moved[:, out] = vcm + np.array([delta for _, _, delta in cases])
        moved = bench.network.solve({net: moved[:, bench.network.index[net]] for net in bench.network.fixed},
                                    {"IBIAS": ibias * 1e-6, "IREF": iref * 1e-6}, bench.start_from(voltages))
        values = bench.network.evaluate(moved)
        _, conductance = bench.network.stamps(values, moved)
        free = len(bench.network.free)
        g = conductance[:, :, :]
        # OUT driven with every other held net fixed and the free nets solved
        inner = g[:, :free, :free] + circuit.GMIN * np.eye(free)
        response = -np.linalg.solve(inner, g[:, :free, out][..., None])[..., 0]
        g_out = g[:, out, out] + (g[:, out, :free] * response).sum(axis=1)
        rout = 1e-6 / np.abs(g_out)
        labels = [f"{span}/iref{fraction:g}/out{delta:+.1f}" for span, fraction, delta in cases]
        worst = int(np.argmin(rout))
        found[name] = (float(rout[worst]), labels[worst], dict(zip(labels, (float(value) for value in rout))))
    return found


# ------------------------------------------------------------------------------
# One knob moved from a searched sizing
# ------------------------------------------------------------------------------
def scan(inputs, device_tables, knobs, name, values, source="design"):
    """The worst figure of every constraint at every corner, for each value of one knob."""
    if name not in BOUNDS:
        raise StudyError(f"no knob {name!r}")
    if not values:
        raise StudyError(f"no values of {name} to scan")
    setup = setup_of(inputs)
    rows = []
    for value in values:
        moved = quantized(dict(knobs, **{name: value}))
        sizing = size_at(moved, inputs, device_tables, source)
        found = checks.constraints(predict(sizing, device_tables, setup, design_inputs.spec_corners()), setup)
        rows.append((moved[name], {item.name: (item.worst, item.where, item.met) for item in found}))
    return rows


def read_knobs(path):
    """The knobs of a knob file, held to the knob set and their steps but not to its digests.

    A scan moves a knob away from the searched sizing anyway, so a knob
    file searched before a later field of the design inputs still serves.
    """
    path = Path(path)
    try:
        knobs = json.loads(path.read_text())["knobs"]
    except FileNotFoundError:
        raise StudyError(f"{path}: no knob file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: no knobs ({error!r})") from None
    if not isinstance(knobs, dict) or set(knobs) != set(BOUNDS):
        raise StudyError(f"{path}: knobs are not {sorted(BOUNDS)}")
    try:
        if quantized(knobs) != knobs:
            raise StudyError(f"{path}: a knob is off its range or step")
    except (TypeError, ValueError) as error:
        raise StudyError(f"{path}: a knob is no number ({error})") from None
    return knobs


def move(inputs, device_tables, knobs, name, value, design_path, to_dir, source):
    """The sizes record, constraint table and netlist of a knob file with one knob moved.

    The attempts of doc/feasibility.rst section 9 run the testbenches on the
    netlist in to_dir, with the bench parameters that ota.write puts beside it.
    """
    if name not in BOUNDS:
        raise StudyError(f"no knob {name!r}")
    moved = quantized(dict(knobs, **{name: value}))
    if moved[name] != value:
        raise StudyError(f"{name} = {value:g} is off its range or step, the nearest is {moved[name]:g}")
    record, corner_names = solver.solve_knobs(inputs, device_tables, moved, str(design_path),
                                              {"run": f"feasibility move {name} {value:g}"})
    to_dir = Path(to_dir)
    to_dir.mkdir(parents=True, exist_ok=True)
    (to_dir / solver.OUTPUT).write_text(json.dumps(record, indent=1) + "\n")
    (to_dir / solver.REPORT).write_text(report_table(record, corner_names) + "\n")
    ota.write(to_dir / solver.OUTPUT, to_dir / "netlist", design_path)
    return to_dir / "netlist" / "ota.spice"


def scan_text(name, rows):
    names = list(rows[0][1])
    lines = [f"{name:>10s} " + " ".join(f"{item:>17s}" for item in names)]
    for value, found in rows:
        cells = [f"{found[item][0]:16.4g}{'' if found[item][2] else '*'}" for item in names]
        lines.append(f"{value:10g} " + " ".join(f"{cell:>17s}" for cell in cells))
    return "\n".join(lines) + "\n* marks a missed constraint\n"


# ------------------------------------------------------------------------------
# Attempts in the solver's exact order
# ------------------------------------------------------------------------------
def record_key(record, where="record"):
    """The solver's exact rank of a sizes record: over the supply limit last, each tier's sorted misses,
    then the supply current."""
    try:
        tiers = record["tiers"]
        supply = next(item for item in record["constraints"] if item["name"] == "supply_current")
        misses = [[float(value) for value in tiers[tier]] for tier in ("top", "bottom")]
        met, worst = bool(supply["met"]), float(supply["worst"])
    except (KeyError, TypeError, ValueError, StopIteration) as error:
        raise StudyError(f"{where}: no tiers or supply current ({error!r})") from None
    return misses, met, worst


def ranked(records):
    """(name, key) of each named record, best first by the solver's exact order."""
    keys = {name: record_key(record, name) for name, record in records.items()}
    longest = max(len(values) for misses, _, _ in keys.values() for values in misses)
    exact = lambda item: (not item[1], *(tuple(values + [0.0] * (longest - len(values))) for values in item[0]),
                          item[2])
    return sorted(keys.items(), key=lambda pair: exact(pair[1]))


def rank_text(records):
    lines = ["Attempts in the solver's exact order: each tier's misses as log ratios, largest first, then the "
             "supply current at the top of the span",
             f"{'attempt':28s} {'top tier':34s} {'bottom tier':34s} {'supply_uA':>9s}"]
    for name, (misses, met, worst) in ranked(records):
        cells = [" ".join(f"{value:.3f}" for value in values[:4]) + (" ..." if len(values) > 4 else "")
                 for values in misses]
        lines.append(f"{name:28s} {cells[0]:34s} {cells[1]:34s} {worst:9.1f}{'' if met else '*'}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
PAIR_SHARE_MV = 5.5         # the share of design review finding 21


def report(record_path, design_path, device_tables, out_dir):
    att, devices, record = ota.read(record_path)
    inputs = replace(design_inputs.load(design_path), common_mode_v=record["common_mode_v"])
    setup = setup_of(inputs)
    corners = design_inputs.spec_corners()
    lines = [f"Feasibility figures of {record_path} (design {design_path}), VCM {inputs.common_mode_v:g} V",
             "",
             "Attenuator alone, INN at VCM and INP swept: |Vid| at which VA_P - VA_N departs 5% from its line, "
             "from the tables and from ngspice",
             f"{'corner':8s} {'five_pct_V':>10s} {'side':>4s} {'eta0':>6s} {'ngspice_V':>9s} {'side':>4s} {'eta0':>6s}"]
    solved = attenuator_alone(att, inputs.common_mode_v, device_tables, corners, inputs.supply_v)
    for name, process, temp in corners:
        value, side, slope = solved[name]
        try:
            measured = attenuator_ngspice(att, inputs.common_mode_v, process, temp, inputs.supply_v,
                                          Path(out_dir) / "feasibility" / "attenuator" / name)
        except spice.SpiceError as error:
            raise StudyError(f"attenuator at {name}: {error}") from None
        lines.append(f"{name:8s} {value:10.3f} {side:>4s} {slope:6.3f} {measured[0]:9.3f} {measured[1]:>4s} "
                     f"{measured[2]:6.3f}")
    sizing = Sizing(record["common_mode_v"], att, devices, record.get("currents", {}))
    lines += ["", "Output resistance from the network, input at its null, least over the conditions (MOhm)",
              f"{'corner':8s} {'rout_MOhm':>10s}  condition"]
    for name, (value, where, _) in output_resistance(sizing, device_tables, setup, corners).items():
        lines.append(f"{name:8s} {value:10.4g}  {where}")
    study = pair_share(sizing, device_tables, setup, PAIR_SHARE_MV)
    lines += ["",
              f"Transconductance pair grown to {PAIR_SHARE_MV:g} mV (1 sigma) of its own at the bottom of the span, "
              f"at tt, 27 C: area x {study['growth']:.3g}, {study['area_um2'][0]:.4g} -> "
              f"{study['area_um2'][1]:.4g} um2 per device",
              f"{'case':7s} {'span':7s} {'eta_Av':>7s} {'1/eta_Av':>8s} {'pair_mV':>8s} {'sigma_mV':>8s} "
              f"{'C_VB_fF':>8s} {'VB_MHz':>7s} {'gm_bw_MHz':>9s} {'short_MHz':>9s}"]
    for case in ("before", "after"):
        for span in ("top", "bottom"):
            entry = study[case][span]
            lines.append(f"{case:7s} {span:7s} {entry['eta_av']:7.3f} {entry['pair_multiplier']:8.2f} "
                         f"{entry['pair_sigma_mv']:8.2f} {entry['offset_sigma_mv']:8.2f} {entry['vb_c_ff']:8.0f} "
                         f"{entry['vb_pole_mhz']:7.2f} {entry['gm_bandwidth_mhz']:9.3g} "
                         f"{entry['short_circuit_mhz']:9.3g}")
    return "\n".join(lines) + "\n"


USAGE = ("usage: python -m aegle_size.feasibility report OUT_DIR SIZES.json DESIGN.toml\n"
         "       python -m aegle_size.feasibility attenuators OUT_DIR\n"
         "       python -m aegle_size.feasibility scan OUT_DIR DESIGN.toml KNOBS.json KNOB VALUE...\n"
         "       python -m aegle_size.feasibility move OUT_DIR DESIGN.toml KNOBS.json KNOB VALUE TO_DIR\n"
         "       python -m aegle_size.feasibility rank NAME=SIZES.json...")
GRID_CORNERS = ("tt", "ss_cold", "fs_cold", "sf_cold", "ff_hot")


def attenuators_text(device_tables):
    corners = [corner for corner in design_inputs.spec_corners() if corner[0] in GRID_CORNERS]
    lines = [f"Attenuator legs alone on the study's grid (W2 {MIRRORED_W2_UM:g} um, W1 = B W2), INN at VCM, INP "
             f"swept, least reach over {', '.join(GRID_CORNERS)}: the 5% point and the point of the solver's "
             f"{MIRRORED_SHARE:.1%} share, best five of each polarity",
             f"{'kind':5s} {'VCM_V':>5s} {'B':>4s} {'L_um':>4s} {'five_pct_V':>10s} {'share_V':>7s} {'eta_min':>7s}"]
    for kind in ("pmos", "nmos"):
        for row in attenuator_grid(device_tables, corners, 3.3, kind)[:5]:
            # a reach at the sweep's end is only a lower bound
            shown = lambda value, width: (f">={value:.3f}" if value >= SWEEP_V - 1e-9 else f"{value:.3f}").rjust(width)
            lines.append(f"{kind:5s} {row['vcm_v']:5.2f} {row['b']:4g} {row['l_um']:4g} {shown(row['reach_v'], 10)} "
                         f"{shown(row['share_v'], 7)} {row['eta']:7.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command, arguments = (argv[0], argv[1:]) if argv else (None, [])
    shapes = {"report": lambda n: n == 3, "attenuators": lambda n: n == 1, "scan": lambda n: n >= 5,
              "move": lambda n: n == 6,
              "rank": lambda n: n >= 1 and all("=" in item for item in arguments)}
    if command not in shapes or not shapes[command](len(arguments)):
        print(USAGE, file=sys.stderr)
        return 2
    if command == "rank":
        try:
            records = {}
            for item in arguments:
                name, path = item.split("=", 1)
                try:
                    records[name] = json.loads(Path(path).read_text())
                except FileNotFoundError:
                    raise StudyError(f"{path}: no sizes record") from None
            print(rank_text(records), end="")
        except (StudyError, json.JSONDecodeError) as error:
            print(f"feasibility: {error}", file=sys.stderr)
            return 1
        return 0
    out_dir = Path(arguments[0])
    try:
        device_tables = tables.shared(out_dir / "tables")
        if command == "report":
            text = report(Path(arguments[1]), Path(arguments[2]), device_tables, out_dir)
        elif command == "attenuators":
            text = attenuators_text(device_tables)
        elif command == "move":
            design_path, knob_path, name = Path(arguments[1]), Path(arguments[2]), arguments[3]
            try:
                value = float(arguments[4])
            except ValueError as error:
                raise StudyError(f"move: {error}") from None
            netlist = move(design_inputs.load(design_path), device_tables, read_knobs(knob_path), name, value,
                           design_path, arguments[5], str(design_path))
            text = f"{netlist}\n"
        else:
            design_path, knob_path, name = Path(arguments[1]), Path(arguments[2]), arguments[3]
            try:
                values = [float(value) for value in arguments[4:]]
            except ValueError as error:
                raise StudyError(f"scan: {error}") from None
            inputs = design_inputs.load(design_path)
            knobs = read_knobs(knob_path)
            text = scan_text(name, scan(inputs, device_tables, knobs, name, values, str(design_path)))
    except (StudyError, SolverError, ota.RecordError, design_inputs.DesignError, tables.TableError,
            circuit.CircuitError, json.JSONDecodeError) as error:
        print(f"feasibility: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
