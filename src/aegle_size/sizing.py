# ==============================================================================
# sizing.py : device sizes from the knobs of a sizing
# ==============================================================================

import math
from dataclasses import replace

import numpy as np

from . import attenuator, circuit, ota, resistor, tables
from .predict import (BIAS_FINGER_UM, BIAS_FINGERS, BIAS_L_UM, GRID_UM, IBIAS_TOP_UA, IREF_UA, GROUPS,
                      SQUARE_LAW_5, VCM_RANGE, Bench, SolverError, Sizing, setup_of, small_signal)


# ------------------------------------------------------------------------------
# Sizing rules
# ------------------------------------------------------------------------------
# The free choices of one sizing. Currents are at the top of the span; the
# overdrives are Vgs - Vth at tt, 27 C; the offset target, shared among the
# groups in proportion to their share weights, sets the areas. The values
# are the one-knob search's last default.
KNOBS = {
    "vcm_v":           1.65,
    "att_eta":         attenuator.ETA_TARGET,      # attenuator gain at tt, 27 C
    "att_leg_ua":      attenuator.LEG_CURRENT_UA,  # attenuator leg current at tt, 27 C
    "id_ua":           30.0,     # DVA tail
    "ic3_ua":          10.0,     # DVA load current from IREF
    "k":               0.0,      # extra load current per unit ID
    "it_ua":           65.0,     # transconductance pair tail
    "ai":              2,
    "load_vov_v":      0.35,
    "pair_vov_v":      0.5,
    "mirror_p_vov_v":  0.25,
    "mirror_n_vov_v":  0.25,
    "load_l_um":       2.0,
    "dva_l_um":        8.0,
    "pair_l_um":       4.0,
    "mirror_l_um":     1.0,
    "bias_l_um":       BIAS_L_UM,
    "finger_um":       10.0,     # widest finger of the signal devices
    "cascode_v":       0.1,      # VC above a wide-swing output device's Vgs + Vov
    "load_r_kohm":     40.0,     # each resistor of the resistive DVA load
    "offset_mv":       13.5,
    "share_dva_pair":  1.0,
    "share_dva_load":  1.0,
    "share_pair":      1.0,
    "share_mirror_p":  1.0,
    "share_mirror_n":  1.0,
}

# Range and step of each knob in the search
BOUNDS = {
    "vcm_v":           (VCM_RANGE[0], VCM_RANGE[1], 0.05),
    "att_eta":         (0.2, 0.55, 0.01),
    "att_leg_ua":      (attenuator.LEG_RANGE_UA[0], attenuator.LEG_RANGE_UA[1], 2.5),
    "id_ua":           (10.0, 80.0, 5.0),
    "ic3_ua":          (5.0, 40.0, 5.0),
    "k":               (0.0, 0.45, None),
    "it_ua":           (20.0, 160.0, 5.0),
    "ai":              (1, 4, 1),
    "load_vov_v":      (0.15, 0.6, 0.01),
    "pair_vov_v":      (0.2, 1.0, 0.01),
    "mirror_p_vov_v":  (0.1, 0.5, 0.01),
    "mirror_n_vov_v":  (0.1, 0.5, 0.01),
    "load_l_um":       (0.5, 10.0, 0.5),
    "dva_l_um":        (0.5, 10.0, 0.5),
    "pair_l_um":       (0.5, 10.0, 0.5),
    "mirror_l_um":     (0.5, 10.0, 0.5),
    "bias_l_um":       (1.0, 10.0, 0.5),
    "finger_um":       (2.0, 10.0, 0.5),
    "cascode_v":       (0.0, 0.4, 0.01),
    "load_r_kohm":     (5.0, 200.0, 1.0),
    "offset_mv":       (3.0, 60.0, 0.5),
    "share_dva_pair":  (0.25, 4.0, 0.05),
    "share_dva_load":  (0.25, 4.0, 0.05),
    "share_pair":      (0.25, 4.0, 0.05),
    "share_mirror_p":  (0.25, 4.0, 0.05),
    "share_mirror_n":  (0.25, 4.0, 0.05),
}
FLOOR_MARGIN     = 1.2      # DVA pair overdrive at the bottom over its floor
MAX_FINGER_UM    = 10.0
MAX_L_UM         = 20.0
PB_FINGERS       = 4        # the PMOS diode of the cancel sources
OFFSET_GROUPS    = ("dva_pair", "dva_load", "pair", "mirror_p", "mirror_n")


def knob_names(inputs):
    """The knobs that a search moves; a design that fixes VCM leaves it out."""
    return [name for name in BOUNDS if not (name == "vcm_v" and inputs.common_mode_v is not None)]


def cancel_fingers(k, id_ua):
    """Fingers of a cancel source, (1 - 2k) ID/2 on IBIAS_TOP / PB_FINGERS each, at least one."""
    unit = IBIAS_TOP_UA / PB_FINGERS
    return max(1, min(int(round((1 - 2 * k) * id_ua / 2 / unit)), int(id_ua / 2 / unit + 1e-9)))


def quantized(knobs):
    """The knobs on their steps and in their ranges, k on whole cancel fingers."""
    found = dict(knobs)
    for name, (low, high, step) in BOUNDS.items():
        value = min(max(float(found[name]), low), high)
        if step:
            value = round(low + step * round((value - low) / step), 9)
        found[name] = int(round(value)) if name == "ai" else value
    fingers = cancel_fingers(found["k"], found["id_ua"])
    found["k"] = round((1 - 2 * fingers * IBIAS_TOP_UA / PB_FINGERS / found["id_ua"]) / 2, 9)
    return found


def from_vector(vector, names, base=None):
    """Knobs of a search point, the names taken from it and the rest from base."""
    knobs = dict(KNOBS if base is None else base)
    knobs.update(zip(names, (float(value) for value in vector)))
    return quantized(knobs)


def grid_up(value):
    return GRID_UM * math.ceil(value / GRID_UM - 1e-9)


def shaped(kind, width_um, length_um, down=False, widest=MAX_FINGER_UM):
    """A device of about width_um on the finger grid, fingers no wider than widest."""
    width_um = max(width_um, GRID_UM)
    fingers = max(1, math.ceil(width_um / widest - 1e-9))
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


def sized(kind, table, current_a, length_um, vov, vds=None, vsb=0.0, down=False, grow=1.0, widest=MAX_FINGER_UM):
    """A device that carries current_a at the overdrive, read at its own finger width.

    The width is found at the reference finger first and once more at the
    finger that it gave, since narrow fingers carry up to half as much
    again per um. grow scales the width and the length alike.
    """
    # the first guess reads the nearest table length, whose cut is shared by every trial
    nearest = float(table.lengths[np.argmin(np.abs(1 / table.lengths - 1 / min(length_um, MAX_L_UM)))])
    width = current_a / density(table, nearest, vov, vds, vsb)
    finger = shaped(kind, width * grow, length_um * grow, down, widest).finger_um
    width = current_a / density(table, min(length_um, MAX_L_UM), vov, vds, vsb, finger)
    return shaped(kind, width * grow, length_um * grow, down, widest)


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


def devices_for(knobs, eta, device_tables, pair_width_um, areas, setup):
    """Every device but the attenuator's, from the knobs at tt, 27 C."""
    nmos, pmos = device_tables.get("nmos", "tt", 27), device_tables.get("pmos", "tt", 27)
    id_ua, ic3_ua, k, ai = knobs["id_ua"], knobs["ic3_ua"], knobs["k"], int(knobs["ai"])
    it_ua, widest = knobs["it_ua"], knobs["finger_um"]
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
    dva = "ota_dva_r" if setup.dva_load == "resistive" else "ota_dva"
    devices[f"{dva}.MA0"] = bias_device("nmos", ratio_fingers(id_ua, IBIAS_TOP_UA, BIAS_FINGERS, "ID"))
    devices["ota_pair.MI0"] = bias_device("nmos", ratio_fingers(it_ua, IBIAS_TOP_UA, BIAS_FINGERS, "IT"))

    # DVA pair, held to its overdrive floor at the bottom of the span, where
    # its source sits near 1.5 V and its drain about 0.8 V above it
    length = knobs["dva_l_um"] * scale("dva_pair")
    # rounded down, so the density and with it the overdrive only rise
    pair = sized("nmos", nmos, id_ua / 2 * setup.spans["bottom"] * 1e-6, length, floor, 0.8, 1.5, down=True,
                 widest=widest)
    devices[f"{dva}.MA1"] = devices[f"{dva}.MA2"] = pair

    # DVA loads, cancel sources and sinks
    length = knobs["load_l_um"] * scale("dva_load")
    cancel = ratio_fingers((1 - 2 * k) * id_ua / 2, IBIAS_TOP_UA, PB_FINGERS, "cancel current")
    sink = bias_device("nmos", ratio_fingers(ic3_ua, IREF_UA, BIAS_FINGERS, "IC3"), load_finger, load_length)
    if setup.dva_load == "resistive":
        # the diodes beside the resistors carry k ID, drawn for at least
        # LEAST_LOAD_UA; the midpoint diode carries IC3 at the loads' overdrive,
        # so that both sit at about one Vsg and the resistors carry little DC
        load = sized("pmos", pmos, max(k * id_ua, LEAST_LOAD_UA) * 1e-6, length, knobs["load_vov_v"], widest=widest)
        devices[f"{dva}.MA9"] = sized("pmos", pmos, ic3_ua * 1e-6, length, knobs["load_vov_v"], widest=widest)
        devices[f"{dva}.RL1"] = devices[f"{dva}.RL2"] = load_resistor(knobs["load_r_kohm"])
        devices[f"{dva}.MA7"] = sink
    else:
        load = sized("pmos", pmos, (ic3_ua + k * id_ua) * 1e-6, length, knobs["load_vov_v"], widest=widest)
        devices[f"{dva}.MA7"] = devices[f"{dva}.MA8"] = sink
    devices[f"{dva}.MA3"] = devices[f"{dva}.MA4"] = load
    devices[f"{dva}.MA5"] = devices[f"{dva}.MA6"] = bias_device("pmos", cancel, load_finger, load_length)

    # transconductance pair
    if pair_width_um is None:
        pair = sized("nmos", nmos, it_ua / 2 * 1e-6, knobs["pair_l_um"], knobs["pair_vov_v"], 0.6, 1.0,
                     grow=scale("pair"), widest=widest)
    else:
        pair = shaped("nmos", pair_width_um * scale("pair"), knobs["pair_l_um"] * scale("pair"), widest=widest)
    devices["ota_pair.MI1"] = devices["ota_pair.MI2"] = pair

    # improved Wilson or wide-swing mirrors, AI in the PMOS pair, 1:1 in the NMOS
    length = knobs["mirror_l_um"] * scale("mirror_p")
    unit = sized("pmos", pmos, it_ua / 2 * 1e-6, length, knobs["mirror_p_vov_v"], widest=widest)
    wide = ota.Device("pmos", unit.finger_um, unit.fingers * ai, unit.l_um)
    cell = "ota_mirror_pw" if setup.input_mirror == "wide_swing" else "ota_mirror_p"
    devices[f"{cell}.MW1"] = devices[f"{cell}.MW4"] = unit
    devices[f"{cell}.MW2"] = devices[f"{cell}.MW3"] = wide
    if setup.input_mirror == "wide_swing":
        # VCP from a copy of IBIAS out of a diode at two overdrives and the
        # cascode knob below VDD, both currents following IBIAS
        devices["ota_cascode_p.MC1"] = bias_device("nmos", BIAS_FINGERS)
        devices["ota_cascode_p.MC2"] = sized("pmos", pmos, IBIAS_TOP_UA * 1e-6, unit.l_um,
                                             2 * knobs["mirror_p_vov_v"] + knobs["cascode_v"], widest=widest)

    length = knobs["mirror_l_um"] * scale("mirror_n")
    unit = sized("nmos", nmos, ai * it_ua / 2 * 1e-6, length, knobs["mirror_n_vov_v"], widest=widest)
    cell = "ota_mirror_nw" if setup.output_stage == "wide_swing" else "ota_mirror_n"
    for name in ("MW1", "MW2", "MW3", "MW4"):
        devices[f"{cell}.{name}"] = unit
    if setup.output_stage == "wide_swing":
        # VC from a copy of IBIAS into a diode at two overdrives and the
        # cascode knob above its threshold, both currents following IBIAS
        devices["ota_cascode_n.MC1"] = bias_device("pmos", PB_FINGERS, load_finger, load_length)
        devices["ota_cascode_n.MC2"] = sized("nmos", nmos, IBIAS_TOP_UA * 1e-6, unit.l_um,
                                             2 * knobs["mirror_n_vov_v"] + knobs["cascode_v"], widest=widest)
    return devices


LEAST_LOAD_UA = 1.0
RESISTOR_W_UM = 1.0
MAX_RESISTOR_L_UM = 1000.0


def load_resistor(kohm):
    """An rppd of RESISTOR_W_UM whose typical value at 27 C is kohm, L on the grid."""
    # the value is linear in L, so two lengths give its slope and its ends
    try:
        values = resistor.card()
        one, two = (resistor.resistance(RESISTOR_W_UM, length, resistor.TNOM_C, values) for length in (1.0, 2.0))
    except resistor.ResistorError as error:
        raise SolverError(str(error)) from None
    per_um = two - one
    length = GRID_UM * round((1e3 * kohm - (one - per_um)) / per_um / GRID_UM)
    if not GRID_UM <= length <= MAX_RESISTOR_L_UM:
        raise SolverError(f"a load resistor of {kohm:g} kohm needs L = {length:g} um, outside "
                          f"{GRID_UM:g} to {MAX_RESISTOR_L_UM:g} um")
    return ota.Device("rppd", RESISTOR_W_UM, 1, length)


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


def attenuator_at(vcm, inputs, device_tables, source="design", eta=attenuator.ETA_TARGET,
                  leg_ua=attenuator.LEG_CURRENT_UA):
    """Attenuator sizes and its table eta at tt, 27 C, at one common mode, target eta and leg current."""
    try:
        att = attenuator.sizes_for(replace(inputs, common_mode_v=vcm), source, folder=device_tables.folder,
                                   eta=eta, leg_ua=leg_ua)
        eta = attenuator.table_eta(device_tables.get("pmos", "tt", 27), att.b, att.l_um,
                                   replace(inputs, common_mode_v=vcm), attenuator.fingers_of(att))
    except attenuator.SizingError as error:
        raise SolverError(str(error)) from None
    return att, eta


def common_mode(knobs, inputs):
    return inputs.common_mode_v if inputs.common_mode_v is not None else knobs["vcm_v"]


def size_at(knobs, inputs, device_tables, source="design", stage=None):
    """A whole sizing from the knobs.

    The areas follow the offset target at the bottom of the span, shared
    among the groups in proportion to their weights, over three rounds;
    then three rounds trim the transconductance pair's width to the target gm.
    """
    setup = setup_of(inputs)
    vcm = common_mode(knobs, inputs)
    att, eta = stage or attenuator_at(vcm, inputs, device_tables, source, knobs["att_eta"], knobs["att_leg_ua"])
    models = circuit.Models(device_tables, "tt", 27)
    target = inputs.gm_top_us
    weights = {group: knobs[f"share_{group}"] for group in OFFSET_GROUPS}
    norm = math.sqrt(sum(value ** 2 for value in weights.values()))
    pair_width, areas = None, {}
    for round_number in range(6):
        devices = devices_for(knobs, eta, device_tables, pair_width, areas, setup)
        sizing = Sizing(vcm, att, devices)
        figures = tt_figures(sizing, models, setup)
        gm = float(figures["gm_us"][0])
        if not gm > 0:
            raise SolverError(f"{source}: the sizing at VCM = {vcm:g} V has no transconductance")
        if round_number < 3:
            bottom = {path: value[1] for path, value in figures["offset_devices_mv"].items()}
            attenuator_sigma = group_sigma(bottom, "attenuator")
            budget = math.sqrt(max(knobs["offset_mv"] ** 2 - attenuator_sigma ** 2, 0.01))
            for group in OFFSET_GROUPS:
                share = budget * weights[group] / norm
                limit = (MAX_L_UM / knobs[BASE_LENGTHS[group]]) ** 2
                growth = (group_sigma(bottom, group) / share) ** 2
                areas[group] = float(np.clip(areas.get(group, 1.0) * growth, 0.25, limit))
        else:
            # gm follows the square root of the pair's width at a fixed tail
            pair_width = devices["ota_pair.MI1"].w_um / math.sqrt(areas.get("pair", 1.0)) * (target / gm) ** 2
    devices = devices_for(knobs, eta, device_tables, pair_width, areas, setup)
    currents = {"ibias_top_ua": IBIAS_TOP_UA, "iref_ua": IREF_UA, "id_ua": knobs["id_ua"],
                "ic3_ua": knobs["ic3_ua"], "k": knobs["k"], "it_ua": knobs["it_ua"], "ai": int(knobs["ai"])}
    return Sizing(vcm, att, devices, currents)
