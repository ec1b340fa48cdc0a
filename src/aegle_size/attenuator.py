# ==============================================================================
# attenuator.py : attenuator sizes and netlist
# ==============================================================================
#
# Each leg is a PMOS pair sharing its gate (the input). M2 is in triode with
# its source on VDD, M1 is saturated with its source and well on VA. Equating
# the two drain currents gives VDD - VA = eta * (VDD - VIN - |Vtp|) with
#
#   eta = 1 - 1/sqrt(1 + B),   B = (W1/L1) / (W2/L2)
#
# Hand calculation of the first sizes, before the solver takes over:
#
#   1. eta near 0.37 needs B = 1/(1 - eta)^2 - 1 = 1.5. Equal lengths and
#      finger widths of 3 um and 2 um draw exactly that ratio.
#   2. Offset. The design's 4.5 mV (1 sigma) is shared equally by five
#      sources, about 2.0 mV each. M1's threshold reaches the input through
#      B / ((1 + B) eta) = 1.63 and M2's through (B / (1 + B) - eta) / eta =
#      0.63. With 4.5 mV um / sqrt(WL) per device and two legs, the share
#      needs A1 >= 2 (4.5 mV um)^2 (m1^2 + B m2^2) / (2.0 mV)^2 = 33 um2.
#   3. Current. The saturated device runs at an overdrive of
#      u = (VDD - VCM - |Vtp|)(1 - eta) = 0.61 V, with |Vtp| = 0.68 V. For
#      25 uA a leg at k'p = 34 uA/V^2, W1/L1 = 2 I / (k'p u^2) = 3.9. With
#      A1 = 33 um2 this gives L = 2.9 um, drawn as 3 um, and W1 = 12 um.
#      The k'p is 2 I / ((W1/L1) u^2) of the drawn cell's leg current at tt,
#      27 C, and tests/test_attenuator.py derives it again from that run.
#   4. The VA node conductance is (2 I / u)(1 + B) / B, about 140 uS, which
#      puts the VA pole near 100 MHz with about 220 fF on the node.
#
# M1 is drawn in two halves, each in its own n-well, for the A B B A
# common centroid. M2 has four fingers for the interdigitated row.

import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import design as design_inputs
from . import floorplan

TOP = Path(__file__).resolve().parents[2]
CELL = "ota_attenuator"
PORTS = ("VDD", "VSS", "INP", "INN", "VA_P", "VA_N")

# ------------------------------------------------------------------------------
# Hand-calculation constants
# ------------------------------------------------------------------------------
VTP_V          = 0.68     # sg13_hv_pmos at zero back bias, tt 27 C
KP_UA_V2       = 34.0     # effective saturation k'p, tt 27 C
AVT_MV_UM      = 4.5      # sg13_hv_pmos threshold mismatch
OFFSET_TOTAL_MV = 4.5
OFFSET_SOURCES = 5
LEG_CURRENT_UA = 25.0
ETA_TARGET     = 0.37
GRID_UM        = 0.5      # drawn lengths and finger widths
M1_FINGERS     = 2        # per half
M2_FINGERS     = 4

# Ranges in which the hand calculation holds. The overdrive floor keeps M1 in
# strong inversion, and the leg current is half the attenuator's share of the
# supply budget (30 to 80 uA at tt for both legs).
OVERDRIVE_V    = (0.15, 1.2)
LENGTH_UM      = (GRID_UM, 20.0)
FINGER_UM      = (GRID_UM, 20.0)
LEG_RANGE_UA   = (15.0, 40.0)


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
        return (self.w1_um / self.l_um) / (self.w2_um / self.l_um)

    @property
    def eta(self):
        return eta_of(self.b)


def eta_of(b):
    return 1 - 1 / math.sqrt(1 + b)


def multipliers(b):
    eta = eta_of(b)
    return b / ((1 + b) * eta), (b / (1 + b) - eta) / eta


def snap(value, up=False):
    steps = value / GRID_UM
    return GRID_UM * (math.ceil(steps) if up else round(steps))


class SizingError(ValueError):
    pass


def overdrive(inputs, eta):
    return (inputs.supply_v - inputs.common_mode_v - VTP_V) * (1 - eta)


def leg_current_ua(sizes, inputs):
    return KP_UA_V2 / 2 * (sizes.w1_um / sizes.l_um) * overdrive(inputs, sizes.eta) ** 2


def finger_floors():
    try:
        tech = floorplan.Tech.from_kit()
    except floorplan.LayoutError as error:
        raise SizingError(str(error)) from None
    return floorplan.finger_floors(tech, M1_FINGERS, M2_FINGERS)


def hand_sizes(inputs, source="design", floors=None):
    """Sizes for the design inputs; a design outside the stated ranges raises."""
    cause = f"{source}: supply_v = {inputs.supply_v:g}, common_mode_v = {inputs.common_mode_v:g}"

    def within(name, value, bounds, unit):
        low, high = bounds
        if not low <= value <= high:
            shown = round(value, 6) + 0.0
            raise SizingError(f"{cause} give the attenuator {name} = {shown:.4g} {unit}, "
                              f"outside {low:g} to {high:g} {unit}")

    b = snap(1 / (1 - ETA_TARGET) ** 2 - 1)
    eta = eta_of(b)
    m1, m2 = multipliers(b)

    share_mv = OFFSET_TOTAL_MV / math.sqrt(OFFSET_SOURCES)
    area1 = 2 * AVT_MV_UM ** 2 * (m1 ** 2 + b * m2 ** 2) / share_mv ** 2

    within("overdrive", overdrive(inputs, eta), OVERDRIVE_V, "V")
    aspect1 = 2 * LEG_CURRENT_UA / (KP_UA_V2 * overdrive(inputs, eta) ** 2)

    length = snap(math.sqrt(area1 / aspect1), up=True)
    finger1 = snap(aspect1 * length / (2 * M1_FINGERS))
    finger2 = snap(finger1 / b)

    # Fingers too narrow for their row's tracks are widened at the ratio B,
    # and L grows with them to keep W1/L1
    floors = finger_floors() if floors is None else floors
    floor2 = max(snap(floors["m2_finger_um"], up=True), snap(floors["m1_finger_um"] / b, up=True))
    if finger2 < floor2 or finger1 < floors["m1_finger_um"]:
        finger2 = floor2
        while abs(finger2 * b - snap(finger2 * b)) > 1e-9 and finger2 < FINGER_UM[1]:
            finger2 += GRID_UM
        finger1 = snap(finger2 * b)
        length = max(length, snap(2 * M1_FINGERS * finger1 / aspect1))

    within("L", length, LENGTH_UM, "um")
    within("M1 finger width", finger1, FINGER_UM, "um")
    within("M2 finger width", finger2, FINGER_UM, "um")

    sizes = Sizes(l_um=length, m1_finger_um=finger1, m1_fingers=M1_FINGERS,
                  m2_finger_um=finger2, m2_fingers=M2_FINGERS)
    within("leg current", leg_current_ua(sizes, inputs), LEG_RANGE_UA, "uA")
    return sizes


def estimate(sizes, inputs):
    m1, m2 = multipliers(sizes.b)
    area1 = sizes.w1_um * sizes.l_um
    area2 = sizes.w2_um * sizes.l_um
    sigma_mv = math.sqrt(2) * AVT_MV_UM * math.hypot(m1 / math.sqrt(area1), m2 / math.sqrt(area2))
    share_mv = OFFSET_TOTAL_MV / math.sqrt(OFFSET_SOURCES)
    area_needed = 2 * AVT_MV_UM ** 2 * (m1 ** 2 + sizes.b * m2 ** 2) / share_mv ** 2
    return {
        "b": sizes.b,
        "eta": sizes.eta,
        "m1_multiplier": m1,
        "m2_multiplier": m2,
        "offset_sigma_mv": sigma_mv,
        "offset_share_mv": share_mv,
        "m1_area_needed_um2": area_needed,
        "m1_area_um2": area1,
        "overdrive_v": overdrive(inputs, sizes.eta),
        "leg_current_ua": leg_current_ua(sizes, inputs),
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


def write(out_dir, inputs, source="design"):
    """Write the netlist, sizes and bench parameters, or nothing if sizing fails."""
    paths = outputs(out_dir)
    for path in paths.values():
        path.unlink(missing_ok=True)
    sizes = hand_sizes(inputs, source)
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
        print(f"{name:20s} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
