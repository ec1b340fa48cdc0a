# ==============================================================================
# attenuator.py : attenuator sizes and netlist
# ==============================================================================
#
# Each leg is a PMOS pair sharing its gate (the input). M2 is in triode with
# its source on VDD, M1 is saturated with its source and well on VA, and
# eta = 1 - 1/sqrt(1 + B) follows from the square law (equation.py).
#
# The sizes come from the pmos table at tt, 27 C, with the inputs at the
# common mode:
#
#   1. B is the ratio at which the table's dVA/dVIN, taken 0.1 V either side
#      of the common mode, equals the target eta. Real devices fall short of the square law, so this B is
#      larger than 1/(1 - eta)^2 - 1.
#   2. The offset share of the design's 4.5 mV (1 sigma) is split equally over
#      five sources. M1's threshold reaches the input through B / ((1 + B) eta)
#      and M2's through (B / (1 + B) - eta) / eta, which sets M1's least area.
#   3. The finger widths draw a ratio near B on the layout grid whose table
#      eta lies within 5% of the target, no narrower than their rows' tracks
#      allow, and L then sets the leg current. Both devices share
#      L, so B is the ratio of the finger widths.
#
# M1 is drawn in two halves, each in its own n-well, for the A B B A
# common centroid. M2 has four fingers for the interdigitated row.

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import design as design_inputs
from . import equation, floorplan, tables

TOP = Path(__file__).resolve().parents[2]
CELL = "ota_attenuator"
PORTS = ("VDD", "VSS", "INP", "INN", "VA_P", "VA_N")

# ------------------------------------------------------------------------------
# Targets and ranges
# ------------------------------------------------------------------------------
ETA_TARGET      = 0.37
LEG_CURRENT_UA  = 25.0
AVT_MV_UM       = 4.5      # sg13_hv_pmos threshold mismatch
OFFSET_TOTAL_MV = 4.5
OFFSET_SOURCES  = 5
GRID_UM         = 0.5      # drawn lengths and finger widths
M1_FINGERS      = 2        # per half
M2_FINGERS      = 4
ETA_TOLERANCE   = 0.05     # table eta of the drawn B against the target
REFERENCE_L_UM  = 3.0      # threshold and first B, before L is known

# Ranges in which the sizing holds. The overdrive floor keeps M1 in strong
# inversion, and the leg current is half the attenuator's share of the
# supply budget (30 to 80 uA at tt for both legs).
OVERDRIVE_V     = (0.15, 1.2)
LENGTH_UM       = (GRID_UM, 20.0)
FINGER_UM       = (GRID_UM, 20.0)
LEG_RANGE_UA    = (15.0, 40.0)
B_RANGE         = (0.2, 10.0)
B_BISECTIONS    = 20       # B to a few ppm, far finer than the finger grid


@dataclass(frozen=True)
class Sizes:
    l_um: float
    m1_finger_um: float
    m1_fingers: int          # per half, two halves per leg
    m2_finger_um: float
    m2_fingers: int

    @property
    def w1_um(self):
        return 2 * self.m1_fingers * self.m1_finger_um

    @property
    def w2_um(self):
        return self.m2_fingers * self.m2_finger_um

    @property
    def b(self):
        return equation.ratio_b(self.w1_um, self.l_um, self.w2_um, self.l_um)

    @property
    def eta(self):
        return equation.eta_of_b(self.b)


class SizingError(ValueError):
    pass


def grid_up(value):
    return GRID_UM * math.ceil(value / GRID_UM - 1e-9)


def finger_floors():
    try:
        tech = floorplan.Tech.from_kit()
    except floorplan.LayoutError as error:
        raise SizingError(str(error)) from None
    return floorplan.finger_floors(tech, M1_FINGERS, M2_FINGERS)


def device_tables(folder=None):
    try:
        return tables.shared(folder or TOP / tables.DEFAULT_DIR)
    except tables.TableError as error:
        raise SizingError(str(error)) from None


# ------------------------------------------------------------------------------
# Table figures of one leg
# ------------------------------------------------------------------------------
def threshold(table):
    """|Vtp| at zero back bias, L of reference, 1 V on gate and drain."""
    return table.at("vth", REFERENCE_L_UM, 1.0, 1.0, 0.0)


def operating_point(table, sizes, inputs):
    """VA and the leg current in A."""
    return equation.table_operating_point(table, sizes.w1_um, sizes.l_um, sizes.w2_um, sizes.l_um,
                                          inputs.supply_v, inputs.common_mode_v, fingers=fingers_of(sizes))


def fingers_of(sizes):
    return sizes.m1_finger_um, sizes.m2_finger_um


def table_eta(table, b, length_um, inputs, fingers=equation.REFERENCE_FINGERS):
    """eta of legs at ratio B, each device read at its finger width."""
    return equation.table_eta(table, b, length_um, 1.0, length_um, inputs.supply_v, inputs.common_mode_v,
                              fingers=fingers)


def b_for_target(table, length_um, inputs, cause="design", eta=ETA_TARGET):
    """B at which the table gives the target eta, by bisection."""
    low, high = B_RANGE
    if not table_eta(table, low, length_um, inputs) < eta < table_eta(table, high, length_um, inputs):
        raise SizingError(f"{cause}: no B from {low:g} to {high:g} gives eta = {eta:g} "
                          f"at L = {length_um:g} um")
    for _ in range(B_BISECTIONS):
        middle = math.sqrt(low * high)
        if table_eta(table, middle, length_um, inputs) < eta:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def area_needed(b):
    m1, m2 = equation.multipliers(b)
    share_mv = OFFSET_TOTAL_MV / math.sqrt(OFFSET_SOURCES)
    return 2 * AVT_MV_UM ** 2 * (m1 ** 2 + b * m2 ** 2) / share_mv ** 2


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
def check(cause, name, value, bounds, unit):
    low, high = bounds
    if not low <= value <= high:
        shown = round(value, 6) + 0.0
        raise SizingError(f"{cause} give the attenuator {name} = {shown:.4g} {unit}, "
                          f"outside {low:g} to {high:g} {unit}")


def sizes_for(inputs, source="design", floors=None, folder=None, eta=ETA_TARGET, leg_ua=LEG_CURRENT_UA):
    """Sizes for the design inputs at a target eta and leg current; a design outside the stated ranges raises.

    The whole-OTA solver moves eta and the leg current as knobs, so B and L
    follow the attenuator's share of the single-ended full scale.
    """
    if inputs.common_mode_v is None:
        raise SizingError(f"{source}: common_mode_v is not set, so the attenuator alone cannot be sized; "
                          f"make sizes chooses it")
    cause = f"{source}: supply_v = {inputs.supply_v:g}, common_mode_v = {inputs.common_mode_v:g}"
    everything = device_tables(folder)
    try:
        table = everything.get("pmos", "tt", 27)
        available = (inputs.supply_v - inputs.common_mode_v - threshold(table)) * (1 - eta)
        check(cause, "overdrive", available, OVERDRIVE_V, "V")
        floors = finger_floors() if floors is None else floors

        # B depends a little on L, so the first pass takes L of reference
        length = REFERENCE_L_UM
        for _ in range(2):
            sizes = draw(table, b_for_target(table, length, inputs, cause, eta), inputs, floors, cause, length,
                         eta, leg_ua)
            length = sizes.l_um

        check(cause, "leg current", 1e6 * operating_point(table, sizes, inputs)[1], LEG_RANGE_UA, "uA")
    except (tables.TableError, equation.EquationError) as error:
        raise SizingError(f"{cause}: {error}") from None
    return sizes


def nearest_current(table, candidates, inputs, leg_ua=LEG_CURRENT_UA):
    """The candidate, in rising L, whose leg current lies nearest leg_ua.

    The leg current falls as L rises, so the target is bracketed by
    bisection and the nearer of the two bracketing lengths is taken.
    """
    current = lambda position: 1e6 * operating_point(table, candidates[position], inputs)[1]
    low, high = 0, len(candidates) - 1
    if current(low) <= leg_ua:
        return candidates[low]
    if current(high) >= leg_ua:
        return candidates[high]
    while high - low > 1:
        middle = (low + high) // 2
        if current(middle) > leg_ua:
            low = middle
        else:
            high = middle
    nearer = low if abs(current(low) - leg_ua) <= abs(current(high) - leg_ua) else high
    return candidates[nearer]


def draw(table, b, inputs, floors, cause, length=REFERENCE_L_UM, eta=ETA_TARGET, leg_ua=LEG_CURRENT_UA):
    """Finger widths near B, and the L that sets the leg current nearest its target.

    The narrowest M2 finger whose grid offers an M1 finger within the eta
    tolerance is taken, because the finer ratios of wider fingers cost area
    and VA capacitance for a precision that the tuning makes up anyway.
    """
    lengths = [GRID_UM * step for step in range(1, int(LENGTH_UM[1] / GRID_UM + 1e-9) + 1)
               if GRID_UM * step >= max(LENGTH_UM[0], table.lengths[0])
               and GRID_UM * step <= table.lengths[-1]]
    if not lengths:
        raise SizingError(f"{cause}: no L on the {GRID_UM:g} um grid from {LENGTH_UM[0]:g} to "
                          f"{LENGTH_UM[1]:g} um lies within the tables")

    finger2 = max(grid_up(floors["m2_finger_um"]), GRID_UM)
    while True:
        check(cause, "M2 finger width", finger2, FINGER_UM, "um")
        options = {GRID_UM * math.floor(finger2 * b / GRID_UM), GRID_UM * math.ceil(finger2 * b / GRID_UM)}
        errors = {finger1: abs(table_eta(table, finger1 / finger2, length, inputs, (finger1, finger2)) / eta - 1)
                  for finger1 in sorted(options) if finger1 >= max(floors["m1_finger_um"], GRID_UM)}
        if errors and min(errors.values()) <= ETA_TOLERANCE:
            finger1 = min(errors, key=errors.get)
            check(cause, "M1 finger width", finger1, FINGER_UM, "um")
            candidates = [Sizes(l_um=length, m1_finger_um=finger1, m1_fingers=M1_FINGERS,
                                m2_finger_um=finger2, m2_fingers=M2_FINGERS) for length in lengths]
            sizes = nearest_current(table, candidates, inputs, leg_ua)
            if sizes.w1_um * sizes.l_um >= area_needed(sizes.b):
                return sizes
        finger2 += GRID_UM


# ------------------------------------------------------------------------------
# Predicted figures
# ------------------------------------------------------------------------------
def estimate(sizes, inputs, folder=None):
    try:
        return predicted(sizes, inputs, device_tables(folder))
    except (tables.TableError, equation.EquationError, design_inputs.DesignError) as error:
        raise SizingError(f"predicted figures: {error}") from None


def predicted(sizes, inputs, everything):
    typical = everything.get("pmos", "tt", 27)
    va, current = operating_point(typical, sizes, inputs)
    m1, m2 = equation.multipliers(sizes.b)
    area1 = sizes.w1_um * sizes.l_um
    area2 = sizes.w2_um * sizes.l_um
    sigma_mv = math.sqrt(2) * AVT_MV_UM * math.hypot(m1 / math.sqrt(area1), m2 / math.sqrt(area2))
    vsg1 = va - inputs.common_mode_v
    overdrive = vsg1 - typical.at("vth", sizes.l_um, vsg1, va, 0.0)

    corners = {}
    for name, process, temp in design_inputs.spec_corners():
        table = everything.get("pmos", process, temp)
        eta = equation.table_eta(table, sizes.w1_um, sizes.l_um, sizes.w2_um, sizes.l_um,
                                 inputs.supply_v, inputs.common_mode_v, fingers=fingers_of(sizes))
        corners[name] = {"eta": eta, "eta_error_pct": 100 * (eta / sizes.eta - 1),
                         "leg_current_ua": 1e6 * operating_point(table, sizes, inputs)[1]}
    return {
        "b": sizes.b,
        "eta": sizes.eta,
        "eta_table": corners["tt"]["eta"],
        "m1_multiplier": m1,
        "m2_multiplier": m2,
        "offset_sigma_mv": sigma_mv,
        "offset_share_mv": OFFSET_TOTAL_MV / math.sqrt(OFFSET_SOURCES),
        "m1_area_needed_um2": area_needed(sizes.b),
        "m1_area_um2": area1,
        "va_v": va,
        "overdrive_v": overdrive,
        "leg_current_ua": 1e6 * current,
        "corners": corners,
    }


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def device(name, drain, gate, source, bulk, width_um, length_um, fingers):
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_hv_pmos "
            f"w={width_um:g}u l={length_um:g}u ng={fingers}")


def netlist(sizes):
    lines = [
        "* " + "=" * 78,
        f"* {CELL}.spice : differential active attenuator",
        "* " + "=" * 78,
        "* Generated by src/aegle_size/attenuator.py (make netlist).",
        "",
        f".subckt {CELL} {' '.join(PORTS)}",
    ]
    half = sizes.m1_fingers * sizes.m1_finger_um
    for side, gate, out in (("P", "INP", "VA_P"), ("N", "INN", "VA_N")):
        lines.append(device(f"M2{side}", out, gate, "VDD", "VDD", sizes.w2_um, sizes.l_um, sizes.m2_fingers))
        for part in ("A", "B"):
            lines.append(device(f"M1{side}{part}", "VSS", gate, out, out, half, sizes.l_um, sizes.m1_fingers))
    lines += [".ends", ""]
    return "\n".join(lines)


def outputs(out_dir):
    out_dir = Path(out_dir)
    return {"netlist": out_dir / f"{CELL}.spice", "sizes": out_dir / f"{CELL}.json",
            "bench": out_dir / f"{CELL}.param"}


def write(out_dir, inputs, source="design", sizes=None):
    """Write the netlist, sizes and bench parameters, or nothing if sizing fails.

    Sizes given by the whole-OTA solver are written as they are.
    """
    paths = outputs(out_dir)
    for path in paths.values():
        path.unlink(missing_ok=True)
    if sizes is None:
        sizes = sizes_for(inputs, source)
    record = {"cell": CELL, "common_mode_v": inputs.common_mode_v,
              "sizes": asdict(sizes), "estimate": estimate(sizes, inputs)}

    Path(out_dir).mkdir(parents=True, exist_ok=True)
    paths["netlist"].write_text(netlist(sizes))
    paths["sizes"].write_text(json.dumps(record, indent=2) + "\n")
    paths["bench"].write_text(bench_parameters(inputs))
    return record


def bench_parameters(inputs):
    return "\n".join([
        f"* {CELL}.param : testbench parameters of the sized design",
        "* Generated by src/aegle_size/attenuator.py (make netlist).",
        f".param vcm = {inputs.common_mode_v:g}",
        ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python -m aegle_size.attenuator OUT_DIR [DESIGN.toml]", file=sys.stderr)
        return 2
    out_dir = Path(argv[0])
    source = argv[1] if len(argv) > 1 else design_inputs.DEFAULT
    try:
        record = write(out_dir, design_inputs.load(source), str(source))
    except (design_inputs.DesignError, SizingError) as error:
        print(f"attenuator: {error}", file=sys.stderr)
        return 1
    for name, value in record["estimate"].items():
        if name != "corners":
            print(f"{name:20s} = {value:.4g}")
    for name, figures in record["estimate"]["corners"].items():
        print(f"{name:8s} eta = {figures['eta']:.4f}, {figures['eta_error_pct']:+.2f} % against the drawn B, "
              f"leg current = {figures['leg_current_ua']:.2f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
