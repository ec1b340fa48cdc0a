# ==============================================================================
# ota.py : OTA topology, sizes record and netlist
# ==============================================================================
#
# The signal runs INP -> VA_P -> (MA1 pulls VB_N down) -> VB_P rises -> MI1
# draws more from the Wilson XP1, which sources AI times that into OUT. The
# N side reaches OUT through XP2 and the NMOS Wilson XN, which sinks, so a
# positive V(INP) - V(INN) drives current out of OUT.

import json
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from . import attenuator
from . import design as design_inputs

MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "rppd": "rppd"}

# ------------------------------------------------------------------------------
# Stage cells
# ------------------------------------------------------------------------------
# Each device is (name, kind, drain, gate, source, bulk). A PMOS whose source
# is off VDD has its bulk on its source, which is its own n-well.

CELLS = {
    "ota_dva": {
        "ports": ("VDD", "VSS", "VA_P", "VA_N", "VB_P", "VB_N", "IBIAS", "IREF", "PB"),
        "devices": (
            ("MA1", "nmos", "VB_N", "VA_P", "SA", "VSS"),
            ("MA2", "nmos", "VB_P", "VA_N", "SA", "VSS"),
            ("MA0", "nmos", "SA", "IBIAS", "VSS", "VSS"),
            ("MA3", "pmos", "VB_P", "VB_P", "VDD", "VDD"),
            ("MA4", "pmos", "VB_N", "VB_N", "VDD", "VDD"),
            ("MA5", "pmos", "VB_P", "PB", "VDD", "VDD"),
            ("MA6", "pmos", "VB_N", "PB", "VDD", "VDD"),
            ("MA7", "nmos", "VB_P", "IREF", "VSS", "VSS"),
            ("MA8", "nmos", "VB_N", "IREF", "VSS", "VSS"),
        ),
    },
    # Resistive DVA load: an rppd pair from VB_P to VB_N, whose midpoint VM
    # sits one Vsg below VDD on a wide PMOS diode that carries a constant
    # current from one IREF sink; the diodes MA3 and MA4 carry k ID beside
    # the resistors, and the cancel sources the rest of ID/2. The sink is
    # common to both sides, so its error adds no differential offset.
    "ota_dva_r": {
        "ports": ("VDD", "VSS", "VA_P", "VA_N", "VB_P", "VB_N", "IBIAS", "IREF", "PB"),
        "devices": (
            ("MA1", "nmos", "VB_N", "VA_P", "SA", "VSS"),
            ("MA2", "nmos", "VB_P", "VA_N", "SA", "VSS"),
            ("MA0", "nmos", "SA", "IBIAS", "VSS", "VSS"),
            ("MA3", "pmos", "VB_P", "VB_P", "VDD", "VDD"),
            ("MA4", "pmos", "VB_N", "VB_N", "VDD", "VDD"),
            ("MA5", "pmos", "VB_P", "PB", "VDD", "VDD"),
            ("MA6", "pmos", "VB_N", "PB", "VDD", "VDD"),
            ("RL1", "rppd", "VB_P", "VM", "VSS", "VSS"),
            ("RL2", "rppd", "VB_N", "VM", "VSS", "VSS"),
            ("MA9", "pmos", "VM", "VM", "VDD", "VDD"),
            ("MA7", "nmos", "VM", "IREF", "VSS", "VSS"),
        ),
    },
    "ota_pair": {
        "ports": ("VSS", "VB_P", "VB_N", "DP", "DN", "IBIAS"),
        "devices": (
            ("MI1", "nmos", "DP", "VB_P", "SI", "VSS"),
            ("MI2", "nmos", "DN", "VB_N", "SI", "VSS"),
            ("MI0", "nmos", "SI", "IBIAS", "VSS", "VSS"),
        ),
    },
    "ota_mirror_p": {
        "ports": ("VDD", "IN", "OUT"),
        "devices": (
            ("MW1", "pmos", "C", "B", "VDD", "VDD"),
            ("MW2", "pmos", "B", "B", "VDD", "VDD"),
            ("MW3", "pmos", "OUT", "IN", "B", "B"),
            ("MW4", "pmos", "IN", "IN", "C", "C"),
        ),
    },
    "ota_mirror_n": {
        "ports": ("VSS", "IN", "OUT"),
        "devices": (
            ("MW1", "nmos", "C", "B", "VSS", "VSS"),
            ("MW2", "nmos", "B", "B", "VSS", "VSS"),
            ("MW3", "nmos", "OUT", "IN", "B", "VSS"),
            ("MW4", "nmos", "IN", "IN", "C", "VSS"),
        ),
    },
    "ota_bias": {
        "ports": ("VDD", "VSS", "IBIAS", "IREF", "PB"),
        "devices": (
            ("MB1", "nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
            ("MB2", "nmos", "PB", "IBIAS", "VSS", "VSS"),
            ("MB3", "pmos", "PB", "PB", "VDD", "VDD"),
            ("MR1", "nmos", "IREF", "IREF", "VSS", "VSS"),
        ),
    },
    # Wide-swing NMOS output: a cascode mirror whose cascode gates sit at VC,
    # one overdrive above a mirror device's Vgs, so OUT reaches down to two
    # saturation voltages instead of Vgs + Vdsat. MW1 and MW2 see equal
    # drain voltages, as in the improved Wilson.
    "ota_mirror_nw": {
        "ports": ("VSS", "IN", "OUT", "VC"),
        "devices": (
            ("MW1", "nmos", "C", "IN", "VSS", "VSS"),
            ("MW2", "nmos", "B", "IN", "VSS", "VSS"),
            ("MW3", "nmos", "OUT", "VC", "B", "VSS"),
            ("MW4", "nmos", "IN", "VC", "C", "VSS"),
        ),
    },
    # Wide-swing PMOS input mirror of ratio AI: the pair's drain sits one Vsg
    # below VDD instead of two, the cascodes in their own wells on B and C
    "ota_mirror_pw": {
        "ports": ("VDD", "IN", "OUT", "VCP"),
        "devices": (
            ("MW1", "pmos", "C", "IN", "VDD", "VDD"),
            ("MW2", "pmos", "B", "IN", "VDD", "VDD"),
            ("MW3", "pmos", "OUT", "VCP", "B", "B"),
            ("MW4", "pmos", "IN", "VCP", "C", "C"),
        ),
    },
    # Cascode gates of the wide-swing mirrors: a copy of IBIAS into a diode
    # at about a quarter of the mirror's W/L, so each follows its mirror's
    # Vgs over the span
    "ota_cascode_n": {
        "ports": ("VDD", "VSS", "PB", "VC"),
        "devices": (
            ("MC1", "pmos", "VC", "PB", "VDD", "VDD"),
            ("MC2", "nmos", "VC", "VC", "VSS", "VSS"),
        ),
    },
    "ota_cascode_p": {
        "ports": ("VDD", "VSS", "IBIAS", "VCP"),
        "devices": (
            ("MC1", "nmos", "VCP", "IBIAS", "VSS", "VSS"),
            ("MC2", "pmos", "VCP", "VCP", "VDD", "VDD"),
        ),
    },
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "IREF")

INSTANCES = (
    ("XATT",  attenuator.CELL, ("VDD", "VSS", "INP", "INN", "VA_P", "VA_N")),
    ("XDVA",  "ota_dva",       ("VDD", "VSS", "VA_P", "VA_N", "VB_P", "VB_N", "IBIAS", "IREF", "PB")),
    ("XPAIR", "ota_pair",      ("VSS", "VB_P", "VB_N", "DP", "DN", "IBIAS")),
    ("XP1",   "ota_mirror_p",  ("VDD", "DP", "OUT")),
    ("XP2",   "ota_mirror_p",  ("VDD", "DN", "NIN")),
    ("XN",    "ota_mirror_n",  ("VSS", "NIN", "OUT")),
    ("XBIAS", "ota_bias",      ("VDD", "VSS", "IBIAS", "IREF", "PB")),
)
# Cells of the alternatives, by the instance they stand in for, with their
# nets, and the instances that a cell needs beside it
VARIANTS = {
    "XP1":  {"ota_mirror_pw": ("VDD", "DP", "OUT", "VCP")},
    "XP2":  {"ota_mirror_pw": ("VDD", "DN", "NIN", "VCP")},
    "XN":   {"ota_mirror_nw": ("VSS", "NIN", "OUT", "VC")},
    "XDVA": {"ota_dva_r":     ("VDD", "VSS", "VA_P", "VA_N", "VB_P", "VB_N", "IBIAS", "IREF", "PB")},
}
NEEDS = {
    "ota_mirror_nw": ("XCN", "ota_cascode_n", ("VDD", "VSS", "PB", "VC")),
    "ota_mirror_pw": ("XCP", "ota_cascode_p", ("VDD", "VSS", "IBIAS", "VCP")),
}


def held(devices, cell):
    return any(key.startswith(cell + ".") for key in devices)


def instances(devices):
    """The top cell's instances for the cells that the device record sizes.

    A record that sizes a stage in two cells, or sizes a cell that no
    instance places, raises.
    """
    chosen = []
    for instance, cell, nets in INSTANCES:
        found = [(name, connections) for name, connections in VARIANTS.get(instance, {}).items()
                 if held(devices, name)]
        if found and held(devices, cell):
            raise RecordError(f"the record sizes both {cell} and {found[0][0]}")
        chosen.append((instance, *found[0]) if found else (instance, cell, nets))
    for needed in dict.fromkeys(NEEDS[cell] for _, cell, _ in chosen if cell in NEEDS):
        chosen.append(needed)
    placed = {cell for _, cell, _ in chosen}
    stray = sorted({key.split(".")[0] for key in devices} - placed)
    if stray:
        raise RecordError(f"the record sizes {', '.join(stray)}, which no instance places")
    return tuple(chosen)


def chosen_cell(devices, instance):
    return {name: cell for name, cell, _ in instances(devices)}[instance]


def output_stage(devices):
    """The NMOS output stage that a device record sizes."""
    return "wide_swing" if chosen_cell(devices, "XN") == "ota_mirror_nw" else "wilson"


def input_mirror(devices):
    """The PMOS mirrors at the pair's drains that a device record sizes."""
    return "wide_swing" if chosen_cell(devices, "XP1") == "ota_mirror_pw" else "wilson"


def dva_load(devices):
    """The DVA load that a device record sizes."""
    return "resistive" if chosen_cell(devices, "XDVA") == "ota_dva_r" else "diode"


@dataclass(frozen=True)
class Device:
    kind: str
    finger_um: float
    fingers: int
    l_um: float

    @property
    def w_um(self):
        return self.finger_um * self.fingers


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Flat view
# ------------------------------------------------------------------------------
def attenuator_devices(sizes):
    """The attenuator's devices in the same form, M1 as its two halves."""
    half = Device("pmos", sizes.m1_finger_um, sizes.m1_fingers, sizes.l_um)
    triode = Device("pmos", sizes.m2_finger_um, sizes.m2_fingers, sizes.l_um)
    rows = []
    for side, gate, out in (("P", "INP", "VA_P"), ("N", "INN", "VA_N")):
        rows.append((f"M2{side}", "pmos", out, gate, "VDD", "VDD", triode))
        for part in ("A", "B"):
            rows.append((f"M1{side}{part}", "pmos", "VSS", gate, out, out, half))
    return rows


def flat(att_sizes, devices):
    """Every device of the top cell: (path, kind, d, g, s, b, Device), nets flattened.

    Nets inside a stage cell are named INSTANCE.NET, as ngspice names them.
    """
    rows = []
    for instance, cell, nets in instances(devices):
        if cell == attenuator.CELL:
            ports = attenuator.PORTS
            members = attenuator_devices(att_sizes)
        else:
            ports = CELLS[cell]["ports"]
            members = [row + (lookup(devices, cell, row[0]),) for row in CELLS[cell]["devices"]]
        mapping = dict(zip(ports, nets))
        for name, kind, *terminals, size in members:
            if size.kind != kind:
                raise RecordError(f"{cell}.{name} is a {kind}, the record says {size.kind}")
            local = [mapping.get(net, f"{instance}.{net}") for net in terminals]
            rows.append((f"{instance}.{name}", kind, *local, size))
    return rows


def lookup(devices, cell, name):
    key = f"{cell}.{name}"
    if key not in devices:
        raise RecordError(f"no size for {key}")
    return devices[key]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def device_line(name, kind, drain, gate, source, bulk, size):
    if kind == "rppd":
        # an rppd row holds its two ends and the substrate
        return f"X{name} {drain} {gate} {source} rppd w={size.finger_um:g}u l={size.l_um:g}u"
    return (f"X{name} {drain} {gate} {source} {bulk} {MODELS[kind]} "
            f"w={size.w_um:g}u l={size.l_um:g}u ng={size.fingers}")


def netlist(att_sizes, devices):
    lines = ["* " + "=" * 78,
             "* ota.spice : tunable OTA, stage cells and top cell",
             "* " + "=" * 78,
             "* Generated by src/aegle_size/ota.py from build/sizes.json (make netlist).",
             ""]
    lines += attenuator.netlist(att_sizes).splitlines()[5:] + [""]
    used = [cell for _, cell, _ in instances(devices)]
    for cell, body in CELLS.items():
        if cell not in used:
            continue
        lines.append(f".subckt {cell} {' '.join(body['ports'])}")
        for name, kind, drain, gate, source, bulk in body["devices"]:
            lines.append(device_line(name, kind, drain, gate, source, bulk, lookup(devices, cell, name)))
        lines += [".ends", ""]
    lines.append(f".subckt ota {' '.join(PORTS)}")
    for instance, cell, nets in instances(devices):
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Sizes record
# ------------------------------------------------------------------------------
def read(path):
    """Attenuator sizes, device sizes and the whole record of build/sizes.json."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        att = attenuator.Sizes(**record["attenuator"])
        devices = {key: Device(**value) for key, value in record["devices"].items()}
        float(record["common_mode_v"])
    except FileNotFoundError:
        raise RecordError(f"{path}: no sizes, run make sizes") from None
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a sizes record ({error})") from None
    return att, devices, record


def device_record(devices):
    return {key: asdict(value) for key, value in devices.items()}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def bench_parameters(record, inputs):
    """The sizing's drive of the whole-OTA testbenches in benches/."""
    try:
        values = {key: float(record[key]) for key in ("common_mode_v", "ibias_top_ua", "iref_ua")}
    except (KeyError, TypeError, ValueError) as error:
        raise RecordError(f"sizes record: no bench drive ({error})") from None
    return "\n".join([
        "* ota.param : testbench parameters of the sized design",
        "* Generated by src/aegle_size/ota.py from build/sizes.json (make netlist).",
        f".param vcm          = {values['common_mode_v']:g}",
        f".param ibias_top    = {values['ibias_top_ua']:g}u",
        f".param iref_nominal = {values['iref_ua']:g}u",
        f".param gm_target    = {inputs.gm_top_us:g}u",
        f".param load_c       = {inputs.load_pf:g}p",
        ""])


def write(sizes_path, out_dir, design_path):
    """The whole netlist, its bench parameters and the attenuator's own views from one sizes record."""
    att, devices, record = read(sizes_path)
    out_dir = Path(out_dir)
    path = out_dir / "ota.spice"
    params = out_dir / "ota.param"
    path.unlink(missing_ok=True)
    params.unlink(missing_ok=True)
    inputs = replace(design_inputs.load(design_path), common_mode_v=record["common_mode_v"])
    attenuator.write(out_dir, inputs, str(design_path), sizes=att)
    path.write_text(netlist(att, devices))
    params.write_text(bench_parameters(record, inputs))
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m aegle_size.ota SIZES.json OUT_DIR DESIGN.toml", file=sys.stderr)
        return 2
    try:
        write(*argv)
    except (RecordError, design_inputs.DesignError, attenuator.SizingError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
