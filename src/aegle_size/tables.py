# ==============================================================================
# tables.py : device tables of sg13_hv_nmos and sg13_hv_pmos
# ==============================================================================

import argparse
import json
import math
import numbers
import os
import re
import shutil
import struct
import sys
import threading
from collections import OrderedDict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import design, spice

# ------------------------------------------------------------------------------
# Sweep grid
# ------------------------------------------------------------------------------
DEVICES        = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS        = spice.CORNERS
TEMPERATURES   = (-40, 27, 125)
WIDTH_UM       = 10.0
LENGTHS_UM     = (0.45, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
VGS_STEP       = 0.05
VDS_STEP       = 0.075
VGS_MAX        = 3.3
VDS_MAX        = 3.3

# Back bias moves the threshold fastest near zero, so its points are closer
# there. The DVA pair's source sits near 1.7 V at the bottom of the span.
VSB            = np.array((0.0, 0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5))

# Narrow fingers are swept at every length on a coarse drain and back-bias
# grid, and read as a correction to the reference finger. The correction is
# far from monotone in width or length (the nmos at 1 um carries 1.5 times
# the reference current per um at L = 1 um and 0.97 times at L = 3 um), so
# no effective-width fit holds it.
FINGERS_UM     = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)
FINGER_VSB     = (0.0, 0.8, 2.0)
FINGER_VDS     = (0.075, 0.3, 0.9, 1.8, 3.3)

# Model outputs kept for each point, and the name each has in the table.
# Currents, conductances and capacitances are stored per um of width.
# The capacitances are the model's whole matrix: the intrinsic charge
# derivatives, which are not reciprocal, then the overlaps and junctions.
QUANTITIES     = {"id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb", "vth": "vth",
                  "vdsat": "vdss", "cgg": "cgg", "cgs": "cgs", "cgd": "cgd",
                  "cdd": "cdd", "cdg": "cdg", "cds": "cds", "css": "css", "csg": "csg", "csd": "csd",
                  "cgsol": "cgsol", "cgdol": "cgdol", "cjs": "cjs", "cjd": "cjd"}
PER_WIDTH      = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "css", "csg", "csd",
                  "cgsol", "cgdol", "cjs", "cjd")
MAGNITUDES     = ("id", "vth", "vdsat")

# Sensitivities of ln(Id) to L (per um) and to ln(finger width), derived at
# each cut for the mismatch terms
DERIVED        = ("dlnid_dl", "dlnid_dlnw")
SLOTS          = tuple(QUANTITIES) + DERIVED

DEFAULT_DIR    = Path("build/tables")
INDEX          = "index.json"


def axis(step, stop):
    return np.round(np.arange(0.0, stop + step / 2, step), 6)


VGS = axis(VGS_STEP, VGS_MAX)
VDS = axis(VDS_STEP, VDS_MAX)


class TableError(RuntimeError):
    pass


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp:g}"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
SAVE_CHUNK     = 200        # ngspice refuses a save line of a few thousand vectors


def saved(model, count, nodes):
    """save lines for the nodes and every device quantity, a chunk per line."""
    names = list(nodes) + [f"@n.xm{index}.n{model}[{name}]" for index in range(count)
                           for name in QUANTITIES.values()]
    return ["save " + " ".join(names[start:start + SAVE_CHUNK]) for start in range(0, len(names), SAVE_CHUNK)]


def deck(device, corner, temp, lengths=LENGTHS_UM):
    """One deck per device, corner and temperature: every length in parallel.

    The pmos is swept with negative drain and gate voltages and a positive
    bulk, so both kinds share the table's axes of magnitudes.
    """
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"* device table {table_name(device, corner, temp)}"]
    lines += spice.header(corner, temp)
    lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    lines += [f"xm{index} d g 0 b {model} w={WIDTH_UM:g}u l={length:g}u ng=1"
              for index, length in enumerate(lengths)]

    lines += [".control"] + spice.control_preamble()
    lines += ["set filetype = binary"] + saved(model, len(lengths), ["v(g)"])
    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc = {-sign * vsb:g}",
                  f"dc vd 0 {sign * VDS_MAX:g} {sign * VDS_STEP:g} "
                  f"vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                  f"write vsb{index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def finger_deck(device, corner, temp, lengths=LENGTHS_UM):
    """Every narrow finger at every length, swept in Vgs at each coarse Vds and Vsb."""
    model = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    lines = [f"* finger table {table_name(device, corner, temp)}"]
    lines += spice.header(corner, temp)
    lines += ["vd d 0 0", "vg g 0 0", "vb b 0 0"]
    count = 0
    for length in lengths:
        for finger in FINGERS_UM:
            lines.append(f"xm{count} d g 0 b {model} w={finger:g}u l={length:g}u ng=1")
            count += 1

    lines += [".control"] + spice.control_preamble()
    lines += ["set filetype = binary"] + saved(model, count, ["v(g)", "v(d)"])
    for bulk_index, vsb in enumerate(FINGER_VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for drain_index, vds in enumerate(FINGER_VDS):
            lines += [f"alter vd dc = {sign * vds:g}",
                      f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                      f"write finger{bulk_index}_{drain_index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Binary raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Names and values (points x variables) of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1])
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: raw header has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise TableError(f"{path}: complex data in a DC table")
    if len(names) != count:
        raise TableError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    expected = points * count * struct.calcsize("d")
    if len(body) != expected:
        raise TableError(f"{path}: {len(body)} bytes of data, expected {expected}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, values


def plain(name):
    """A raw file's vector name without the i() or v() that ngspice wraps round it."""
    name = name.lower()
    if name[:2] in ("i(", "v(") and name.endswith(")"):
        return name[2:-1]
    return name


# ------------------------------------------------------------------------------
# One table
# ------------------------------------------------------------------------------
def columns_of(raw, names):
    return {plain(column): position for position, column in enumerate(names)}


def vector(raw, columns, values, model, index, output):
    name = f"@n.xm{index}.n{model}[{output}]"
    if name not in columns:
        raise TableError(f"{raw}: no vector {name}")
    return values[:, columns[name]]


def reference_sweep(device, folder, lengths):
    """Every quantity at the reference finger, (lengths, vsb, vgs, vds) per quantity."""
    model = DEVICES[device]
    shape = (len(lengths), len(VSB), len(VGS), len(VDS))
    table = {key: np.empty(shape) for key in QUANTITIES}
    for vsb_index in range(len(VSB)):
        raw = folder / f"vsb{vsb_index}.raw"
        names, values = read_raw(raw)
        if values.shape[0] != len(VGS) * len(VDS):
            raise TableError(f"{raw}: {values.shape[0]} points, expected {len(VGS) * len(VDS)}")

        # The first variable is the inner sweep, the drain voltage
        columns = columns_of(raw, names)
        if "g" not in columns:
            raise TableError(f"{raw}: no gate voltage v(g)")
        drain = np.abs(values[:, 0]).reshape(len(VGS), len(VDS))
        gate = np.abs(values[:, columns["g"]]).reshape(len(VGS), len(VDS))
        if not np.allclose(drain, VDS[None, :], atol=1e-9):
            raise TableError(f"{raw}: drain sweep does not follow the table's axis")
        if not np.allclose(gate, VGS[:, None], atol=1e-9):
            raise TableError(f"{raw}: gate sweep does not follow the table's axis")

        for index in range(len(lengths)):
            for key, output in QUANTITIES.items():
                block = vector(raw, columns, values, model, index, output)
                table[key][index, vsb_index] = block.reshape(len(VGS), len(VDS))
        raw.unlink()
    return table


def finger_sweep(device, folder, lengths):
    """Every quantity of the narrow fingers, (lengths, fingers, vsb, vgs, vds) per quantity."""
    model = DEVICES[device]
    shape = (len(lengths), len(FINGERS_UM), len(FINGER_VSB), len(VGS), len(FINGER_VDS))
    table = {key: np.empty(shape) for key in QUANTITIES}
    for bulk_index in range(len(FINGER_VSB)):
        for drain_index, vds in enumerate(FINGER_VDS):
            raw = folder / f"finger{bulk_index}_{drain_index}.raw"
            names, values = read_raw(raw)
            if values.shape[0] != len(VGS):
                raise TableError(f"{raw}: {values.shape[0]} points, expected {len(VGS)}")
            columns = columns_of(raw, names)
            for node, label in (("g", "gate"), ("d", "drain")):
                if node not in columns:
                    raise TableError(f"{raw}: no {label} voltage v({node})")
            if not np.allclose(np.abs(values[:, columns["g"]]), VGS, atol=1e-9):
                raise TableError(f"{raw}: gate sweep does not follow the table's axis")
            if not np.allclose(np.abs(values[:, columns["d"]]), vds, atol=1e-9):
                raise TableError(f"{raw}: drain voltage is not {vds:g} V")

            count = 0
            for length_index in range(len(lengths)):
                for finger_index in range(len(FINGERS_UM)):
                    for key, output in QUANTITIES.items():
                        block = vector(raw, columns, values, model, count, output)
                        table[key][length_index, finger_index, bulk_index, :, drain_index] = block
                    count += 1
            raw.unlink()
    return table


def finish(name, table, widths):
    """Magnitudes, per-um scaling and the finite check of one sweep."""
    for key, block in table.items():
        if not np.all(np.isfinite(block)):
            raise TableError(f"{name}: {key} holds values that are not finite")
        if key in MAGNITUDES:
            block[...] = np.abs(block)
        if key in PER_WIDTH:
            block /= widths


def build_one(device, corner, temp, out_dir, lengths=LENGTHS_UM):
    """Sweep one device at one corner and temperature, and save its table."""
    name = table_name(device, corner, temp)
    folder = Path(out_dir) / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(device, corner, temp, lengths), folder, name)
    spice.run(finger_deck(device, corner, temp, lengths), folder, f"{name}_fingers")

    reference = reference_sweep(device, folder, lengths)
    finish(name, reference, WIDTH_UM)
    if not np.any(reference["id"] > 1e-6 / WIDTH_UM):
        raise TableError(f"{name}: the device never conducts 1 uA")
    fingers = finger_sweep(device, folder, lengths)
    finish(f"{name} fingers", fingers, np.array(FINGERS_UM)[None, :, None, None, None])

    path = Path(out_dir) / f"{name}.npz"
    np.savez(path, length_um=np.array(lengths), vsb=VSB, vgs=VGS, vds=VDS, width_um=WIDTH_UM,
             finger_um=np.array(FINGERS_UM), finger_vsb=np.array(FINGER_VSB), finger_vds=np.array(FINGER_VDS),
             **{key: block.astype(np.float32) for key, block in reference.items()},
             **{f"finger_{key}": block.astype(np.float32) for key, block in fingers.items()})
    return path


# ------------------------------------------------------------------------------
# Whole build
# ------------------------------------------------------------------------------
def workers():
    return max(1, len(os.sched_getaffinity(0)))


def build(out_dir=DEFAULT_DIR, devices=tuple(DEVICES), corners=CORNERS, temperatures=TEMPERATURES,
          jobs=None):
    out_dir = Path(out_dir)
    (out_dir / INDEX).unlink(missing_ok=True)
    out_dir.mkdir(parents=True, exist_ok=True)
    spice.kit_files()

    # Only the process and temperature pairs that the specification names are
    # swept, which keeps the build within its time on two cores
    pairs = sorted({(process, temp) for _, process, temp in design.spec_corners()})
    runs = [(device, corner, temp) for device in devices for corner, temp in pairs
            if corner in corners and temp in temperatures]
    if not runs:
        raise TableError("no corner of the specification is left to sweep")
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = [pool.submit(build_one, *run, out_dir) for run in runs]
        paths = [future.result() for future in futures]

    index = {"kit": spice.KIT, "width_um": WIDTH_UM, "corner_library": str(spice.kit_files()["corners"]),
             "tables": {path.stem: path.name for path in paths}}
    (out_dir / INDEX).write_text(json.dumps(index, indent=2) + "\n")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aegle_size.tables",
                                     description="Sweep the kit's HV devices into tables.")
    parser.add_argument("out_dir", nargs="?", default=str(DEFAULT_DIR))
    parser.add_argument("--device", choices=tuple(DEVICES), action="append")
    parser.add_argument("--corner", choices=CORNERS, action="append")
    parser.add_argument("--temp", type=int, choices=TEMPERATURES, action="append")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        paths = build(args.out_dir, tuple(args.device or DEVICES), tuple(args.corner or CORNERS),
                      tuple(args.temp or TEMPERATURES), args.jobs)
    except (spice.SpiceError, TableError, design.DesignError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(paths)} tables in {args.out_dir}")
    return 0


# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------
# Each quantity is interpolated in the form that varies most nearly linearly:
# ln(Id) and ln(gds), gm and gmb over Id, the rest as they are. The current
# follows monotone cubics through the tabulated slopes: ln(Id) along Vsb
# (slope -gmb/Id) and then along Vgs (gm/Id), and Id itself along Vds (gds),
# since ln(Id) has no value at Vds = 0. gm, gmb and gds are the slopes of
# those cubics, so the network's Jacobian is the derivative of its currents.
CURRENT_FLOOR  = 1e-18      # A/um or S/um, below any current the solver reads
LOGARITHMIC    = ("id", "gds")
OVER_CURRENT   = ("gm", "gmb")
CUT_CACHE      = 64         # cuts of about 3 MB, shared by every table of a process
CUTS           = OrderedDict()
CUT_LOCK       = threading.Lock()
ID, GM, GDS, GMB = (SLOTS.index(name) for name in ("id", "gm", "gds", "gmb"))
GM_ID_BISECTIONS = 36       # a 50 mV gate step to below 1 pV


def bracket(grid, value, label):
    """Lower index and weight of value between two points of an ascending grid."""
    low, high = grid[0], grid[-1]
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise TableError(f"{label} = {value:g} is off the table ({low:g} to {high:g})")
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    weight = (value - grid[index]) / (grid[index + 1] - grid[index])
    return index, float(np.clip(weight, 0.0, 1.0))


def locate(grid, value):
    """Lower indices and weights of values clipped onto an ascending grid."""
    value = np.clip(value, grid[0], grid[-1])
    index = np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2)
    weight = (value - grid[index]) / (grid[index + 1] - grid[index])
    return index, weight


def transform(blocks, shape):
    """Quantities in their interpolated form, stacked on a last axis of QUANTITIES, in float32."""
    stacked = np.empty(shape + (len(QUANTITIES),), dtype=np.float32)
    current = np.maximum(blocks["id"], np.float32(CURRENT_FLOOR))
    for slot, key in enumerate(QUANTITIES):
        block = blocks[key]
        if key in LOGARITHMIC:
            block = np.log(np.maximum(block, np.float32(CURRENT_FLOOR)))
        elif key in OVER_CURRENT:
            block = block / current
        stacked[..., slot] = block
    return stacked


def shape_of(blocks):
    return next(iter(blocks.values())).shape


def basis(t):
    """Cubic Hermite basis (h00, h10, h01, h11) at t and its derivatives in t."""
    t2, t3 = t * t, t * t * t
    values = (2 * t3 - 3 * t2 + 1, t3 - 2 * t2 + t, 3 * t2 - 2 * t3, t3 - t2)
    slopes = (6 * t2 - 6 * t, 3 * t2 - 4 * t + 1, 6 * t - 6 * t2, 3 * t2 - 2 * t)
    return values, slopes


def hermite(low, high, low_slope, high_slope, t, weights=None):
    """Monotone cubic between two points and its slope, both per unit of t.

    Slopes against the trend are dropped and steep ones limited as Fritsch
    and Carlson give, so the cubic never turns back between the points.
    weights may carry basis(t), where several cubics share one t.
    """
    delta = high - low
    moving = delta != 0
    safe = np.where(moving, delta, 1.0)
    alpha = np.where(moving, np.maximum(low_slope / safe, 0.0), 0.0)
    beta = np.where(moving, np.maximum(high_slope / safe, 0.0), 0.0)
    size = np.hypot(alpha, beta)
    scale = np.where(size > 3.0, 3.0 / np.maximum(size, 1e-300), 1.0)
    low_slope, high_slope = alpha * scale * delta, beta * scale * delta
    (h00, h10, h01, h11), (d00, d10, d01, d11) = weights or basis(t)
    value = h00 * low + h10 * low_slope + h01 * high + h11 * high_slope
    slope = d00 * low + d10 * low_slope + d01 * high + d11 * high_slope
    return value, slope


def interpolate(gather, vsb_axis, vgs_axis, vds_axis, vsb, vgs, vds, conductance=True):
    """Every slot in natural units at the given biases.

    gather(i, j, k) returns the stored slots at grid indices of vsb, vgs and
    vds, with the slots on the last axis, and gather(i, j, k, slot) one slot;
    the indices may carry trailing axes of their own. The table and the
    solver's network both read their devices through this one function.
    Without conductance, gds is the slope of the current's own cubic, which
    is what a Newton step needs and a caller that reads something else can
    take at no cost.
    """
    i, u = locate(vsb_axis, vsb)
    j, t = locate(vgs_axis, vgs)
    k, s = locate(vds_axis, vds)
    bulk_step = vsb_axis[i + 1] - vsb_axis[i]
    gate_step = vgs_axis[j + 1] - vgs_axis[j]
    drain_step = vds_axis[k + 1] - vds_axis[k]

    along_bulk, along_gate, along_drain = basis(u), basis(t), basis(s)
    drains = []
    for dk in (0, 1):
        gates = []
        for dj in (0, 1):
            near, far = gather(i, j + dj, k + dk), gather(i + 1, j + dj, k + dk)
            point = near * (1 - u[..., None]) + far * u[..., None]
            value, slope = hermite(near[..., ID], far[..., ID], -near[..., GMB] * bulk_step,
                                   -far[..., GMB] * bulk_step, u, along_bulk)
            point[..., ID] = value
            point[..., GMB] = -slope / bulk_step
            gates.append(point)

        low, high = gates
        point = low * (1 - t[..., None]) + high * t[..., None]
        value, slope = hermite(low[..., ID], high[..., ID], low[..., GM] * gate_step, high[..., GM] * gate_step, t,
                               along_gate)
        current = np.exp(value)
        point[..., ID] = current
        point[..., GM] = current * slope / gate_step
        point[..., GMB] = current * point[..., GMB]
        point[..., GDS] = np.exp(point[..., GDS])
        # gds moves with the gate too, which the drain cubic's gm must carry
        cross = point[..., GDS] * (high[..., GDS] - low[..., GDS]) / gate_step
        drains.append((point, cross))

    (near, near_cross), (far, far_cross) = drains
    result = near * (1 - s[..., None]) + far * s[..., None]
    value, slope = hermite(near[..., ID], far[..., ID], near[..., GDS] * drain_step, far[..., GDS] * drain_step, s,
                           along_drain)
    (h00, h10, h01, h11), _ = along_drain
    result[..., ID] = value
    result[..., GM] = (h00 * near[..., GM] + h01 * far[..., GM]
                       + drain_step * (h10 * near_cross + h11 * far_cross))
    if not conductance:
        result[..., GDS] = slope / drain_step
        return beyond(result, vsb - np.clip(vsb, vsb_axis[0], vsb_axis[-1]),
                      vgs - np.clip(vgs, vgs_axis[0], vgs_axis[-1]), vds - np.clip(vds, vds_axis[0], vds_axis[-1]))

    # gds is read as itself, never as the slope of the current: the model's
    # ids leaves out the avalanche current that its gds carries, so above
    # about 3 V the chord of ids falls to a fifth to a third of the mean gds,
    # and a narrow finger's departure, read on a coarse drain grid, tilts the
    # chord as well. ln(gds) follows cubics through four points along Vsb and
    # Vds, because it falls tenfold within 0.2 V at the knee, and a line along
    # Vgs.
    shifts = np.arange(-1, 3)
    rows = np.clip(i[..., None, None] + shifts[:, None], 0, len(vsb_axis) - 1)
    columns = np.clip(k[..., None, None] + shifts[None, :], 0, len(vds_axis) - 1)
    gate = j[..., None, None]
    grid = (gather(rows, gate, columns, GDS) * (1 - t[..., None, None])
            + gather(rows, gate + 1, columns, GDS) * t[..., None, None])
    columns = four_point(vsb_axis, i[..., None], u[..., None], np.swapaxes(grid, -1, -2))
    result[..., GDS] = np.exp(four_point(vds_axis, k, s, columns))
    return beyond(result, vsb - np.clip(vsb, vsb_axis[0], vsb_axis[-1]),
                  vgs - np.clip(vgs, vgs_axis[0], vgs_axis[-1]), vds - np.clip(vds, vds_axis[0], vds_axis[-1]))


def beyond(result, bulk, gate, drain):
    """The current carried past the grid's edges by its own slopes.

    bulk, gate and drain are how far each bias lies past the grid. Below the
    gate grid the current falls on at its edge gm/Id, elsewhere it moves
    linearly, so a device driven off the table (a drain reversed in a
    sweep) still pulls Newton toward a solution instead of reading a flat
    edge that its own gds contradicts.
    """
    if not (np.any(bulk) or np.any(gate) or np.any(drain)):
        return result
    ratio = result[..., GM] / np.maximum(result[..., ID], CURRENT_FLOOR)
    fall = np.exp(ratio * np.minimum(gate, 0.0))
    for slot in (ID, GM, GMB, GDS):
        result[..., slot] *= fall
    result[..., ID] += (result[..., GM] * np.maximum(gate, 0.0) + result[..., GDS] * drain
                        - result[..., GMB] * bulk)
    return result


def four_point(grid, index, t, values):
    """Monotone cubic through the grid points index - 1 to index + 2, at t past index.

    values[..., 0:4] holds the samples at those points, clipped at the ends
    of the grid, where the cubic falls back to the chord.
    """
    count = len(grid)
    at = grid[np.clip(index[..., None] + np.arange(-1, 3), 0, count - 1)]
    before_value, start, end, after_value = (values[..., position] for position in range(4))
    step = at[..., 2] - at[..., 1]
    chord = (end - start) / step
    has_before, has_after = index > 0, index + 2 < count
    before = (start - before_value) / np.where(has_before, at[..., 1] - at[..., 0], 1.0)
    after = (after_value - end) / np.where(has_after, at[..., 3] - at[..., 2], 1.0)
    first = np.where(has_before, harmonic_slope(before, chord), chord)
    last = np.where(has_after, harmonic_slope(chord, after), chord)
    value, _ = hermite(start, end, first * step, last * step, t)
    return value


def resampling(fine, coarse):
    """Matrix that carries values on a coarse axis onto a fine one, linearly and clipped."""
    if len(coarse) == 1:
        return np.ones((len(fine), 1))
    index, weight = locate(np.asarray(coarse, dtype=float), np.asarray(fine, dtype=float))
    matrix = np.zeros((len(fine), len(coarse)))
    rows = np.arange(len(fine))
    matrix[rows, index] += 1 - weight
    matrix[rows, index + 1] += weight
    return matrix


def harmonic_slope(before, after):
    """Slope at a node from its two secants, zero where they differ in sign (Fritsch and Butland)."""
    same = before * after > 0
    safe_before = np.where(same, before, 1.0)
    safe_after = np.where(same, after, 1.0)
    return np.where(same, 2.0 / (1.0 / safe_before + 1.0 / safe_after), 0.0)


def along_length(values, inverse, index, t):
    """Monotone cubic in 1/L through the table lengths about one interval, and its slope in 1/L.

    values maps positions on the ascending 1/L axis to arrays; it holds the
    interval's two ends and whichever neighbours exist.
    """
    secant = lambda left: (values[left + 1] - values[left]) / (inverse[left + 1] - inverse[left])
    step = inverse[index + 1] - inverse[index]
    middle = secant(index)
    low_slope = harmonic_slope(secant(index - 1), middle) if index - 1 in values else middle
    high_slope = harmonic_slope(middle, secant(index + 1)) if index + 2 in values else middle
    value, slope = hermite(values[index], values[index + 1], low_slope * step, high_slope * step, np.float64(t))
    return value, slope / step


def cut_key(table, length_um, finger_um):
    return str(table.path), round(float(length_um), 9), round(float(finger_um), 9)


class Cut:
    """One device table cut at one length and finger width, over the whole bias grid.

    data holds every slot in its interpolated form, (vsb, vgs, vds, slots).
    ln(Id) is read along 1/L with a monotone cubic through four table
    lengths, because below 1 um it bends too fast in 1/L for a chord:
    between 0.5 and 0.75 um a chord reads 9% high at 1 V of back bias. The
    other slots blend linearly between the two nearest lengths.
    """

    def __init__(self, table, length_um, finger_um):
        if not table.lengths[0] - 1e-9 <= length_um <= table.lengths[-1] + 1e-9:
            raise TableError(f"{table.name}: L = {length_um:g} um is off the table "
                             f"({table.lengths[0]:g} to {table.lengths[-1]:g} um)")
        inverse = table.inverse_lengths
        count = len(inverse)
        index, t = bracket(inverse, 1 / length_um, "1/L")
        nodes = [position for position in range(index - 1, index + 3) if 0 <= position < count]
        row = lambda position: count - 1 - position

        # reference finger, then the narrow finger's departure on the coarse grid
        plain = np.multiply(table.reference[row(index)], np.float32(1 - t))
        plain += np.float32(t) * table.reference[row(index + 1)]
        log_current, reference_slope = along_length({node: table.log_current[row(node)] for node in nodes},
                                                    inverse, index, t)
        departures = {node: table.finger_departure(row(node), finger_um) for node in nodes}
        coarse = (1 - t) * departures[index][0] + t * departures[index + 1][0]
        coarse_current, coarse_slope = along_length({node: departures[node][0][..., ID] for node in nodes},
                                                    inverse, index, t)
        per_finger = (1 - t) * departures[index][1] + t * departures[index + 1][1]

        plain += table.to_fine(coarse.astype(np.float32))
        plain[..., ID] = log_current + table.to_fine(coarse_current, -coarse[..., GMB])
        per_length = -(reference_slope + table.to_fine(coarse_slope)) / length_um ** 2
        self.data = np.concatenate([plain, per_length[..., None].astype(np.float32),
                                    table.to_fine(per_finger)[..., None].astype(np.float32)], axis=-1)
        self.vsb, self.vgs, self.vds = table.axes["vsb"], table.axes["vgs"], table.axes["vds"]
        self.name = f"{table.name} L={length_um:g} finger={finger_um:g}"
        self.key = cut_key(table, length_um, finger_um)

    def lookup(self, vgs, vds, vsb, conductance=True):
        """Every slot at once, shape (*bias shape, slots), per um where it scales."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        gather = lambda i, j, k, slot=slice(None): self.data[i, j, k, slot].astype(float)
        return interpolate(gather, self.vsb, self.vgs, self.vds, vsb, vgs, vds, conductance)


def vgs_for_gm_over_id(table, target, length_um, vds=None, vsb=0.0, finger_um=WIDTH_UM):
    """Gate-source voltage above the gm/Id peak at which a table's gm/Id falls to target, or None.

    vds None reads a diode (Vds = Vgs). The first gate step over which gm/Id
    falls through target is found on the table's grid, then halved.
    """
    def ratio(vgs):
        drain = vgs if vds is None else vds
        current = np.asarray(table.at("id", length_um, vgs, drain, vsb, finger_um=finger_um))
        gm = np.asarray(table.at("gm", length_um, vgs, drain, vsb, finger_um=finger_um))
        return np.where(current > 0, gm / np.where(current > 0, current, 1.0), -np.inf)

    axis = table.axes["vgs"]
    ratios = ratio(axis)
    steps = np.flatnonzero((ratios[:-1] > target) & (target >= ratios[1:]))
    if not steps.size:
        return None
    low, high = float(axis[steps[0]]), float(axis[steps[0] + 1])
    for _ in range(GM_ID_BISECTIONS):
        middle = (low + high) / 2
        if ratio(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Table:
    """One device at one corner and temperature, read at any length, finger width and bias.

    Currents, conductances and capacitances come back per um of width. The
    pmos is read in magnitudes: vgs is the source-gate voltage, and so on.
    """

    def __init__(self, path):
        path = Path(path)
        try:
            with np.load(path) as data:
                self.lengths = np.array(data["length_um"], dtype=float)
                self.axes = {"vsb": np.array(data["vsb"], dtype=float),
                             "vgs": np.array(data["vgs"], dtype=float),
                             "vds": np.array(data["vds"], dtype=float)}
                self.fingers = np.array(data["finger_um"], dtype=float)
                self.finger_vsb = np.array(data["finger_vsb"], dtype=float)
                self.finger_vds = np.array(data["finger_vds"], dtype=float)
                blocks = {key: np.asarray(data[key], dtype=np.float32) for key in QUANTITIES}
                narrow = {key: np.asarray(data[f"finger_{key}"], dtype=np.float32) for key in QUANTITIES}
        except (OSError, KeyError, ValueError) as error:
            raise TableError(f"{path}: not a device table ({error})") from None
        self.name = path.stem
        self.inverse_lengths = 1 / self.lengths[::-1]
        shape = (len(self.lengths), len(self.axes["vsb"]), len(self.axes["vgs"]), len(self.axes["vds"]))
        for key, block in blocks.items():
            if block.shape != shape:
                raise TableError(f"{path}: {key} has shape {block.shape}, expected {shape}")
        shape = (len(self.lengths), len(self.fingers), len(self.finger_vsb), len(self.axes["vgs"]),
                 len(self.finger_vds))
        for key, block in narrow.items():
            if block.shape != shape:
                raise TableError(f"{path}: finger_{key} has shape {block.shape}, expected {shape}")
        for key, block in list(blocks.items()) + list(narrow.items()):
            if not np.all(np.isfinite(block)):
                raise TableError(f"{path}: {key} holds values that are not finite")

        # The narrow fingers are held as their departure from the reference
        # finger at the same coarse biases, which must lie on the fine grid
        reference = transform(blocks, shape_of(blocks))
        coarse = np.ix_(range(len(self.lengths)), self.on_axis("vsb", self.finger_vsb, path),
                        range(len(self.axes["vgs"])), self.on_axis("vds", self.finger_vds, path))
        self.departure = (transform(narrow, shape_of(narrow)) - reference[coarse][:, None]).astype(float)
        self.reference = reference
        self.log_current = np.ascontiguousarray(reference[..., ID], dtype=float)
        self.path = path
        self.log_fingers = np.log(np.append(self.fingers, WIDTH_UM))
        self.to_vsb = resampling(self.axes["vsb"], self.finger_vsb)
        self.to_vds = resampling(self.axes["vds"], self.finger_vds)

    def on_axis(self, name, values, path):
        axis = self.axes[name]
        positions = []
        for value in values:
            found = np.flatnonzero(np.isclose(axis, value, atol=1e-9))
            if not found.size:
                raise TableError(f"{path}: finger {name} of {value:g} V is not on the table's axis")
            positions.append(int(found[0]))
        return positions

    def finger_departure(self, length_index, finger_um):
        """Departure of a finger from the reference at one table length on the coarse grid,
        and dln(Id)/dln(finger) there."""
        low, high = math.exp(self.log_fingers[0]), math.exp(self.log_fingers[-1])
        if not low * (1 - 1e-9) <= finger_um <= high * (1 + 1e-9):
            raise TableError(f"{self.name}: finger width {finger_um:g} um is off the swept range "
                             f"{low:g} to {high:g} um")
        index, weight = bracket(self.log_fingers, math.log(finger_um), "ln(finger)")
        narrow = len(self.fingers)
        zero = np.zeros_like(self.departure[length_index, 0])
        lower = self.departure[length_index, index] if index < narrow else zero
        upper = self.departure[length_index, index + 1] if index + 1 < narrow else zero
        slope = (upper[..., ID] - lower[..., ID]) / (self.log_fingers[index + 1] - self.log_fingers[index])
        return (1 - weight) * lower + weight * upper, slope

    def to_fine(self, coarse, bulk_slope=None):
        """Values on the coarse Vsb and Vds grid carried onto the table's own.

        With bulk_slope, their derivative in Vsb, they follow a monotone cubic
        along Vsb: the narrow finger's threshold moves with back bias, and a
        line between its 0.8 V and 2 V points reads its current 5% low between
        them. The limit on the slopes keeps the cubic within its two ends where
        the current sits on its floor and gmb/Id means nothing.
        """
        if bulk_slope is None or len(self.finger_vsb) < 2:
            moved = np.tensordot(self.to_vsb.astype(coarse.dtype), coarse, axes=(1, 0))
        else:
            index, t = locate(self.finger_vsb, self.axes["vsb"])
            step = (self.finger_vsb[index + 1] - self.finger_vsb[index])[:, None, None]
            moved, _ = hermite(coarse[index], coarse[index + 1], step * bulk_slope[index],
                               step * bulk_slope[index + 1], t[:, None, None])
        moved = np.tensordot(moved, self.to_vds.astype(moved.dtype), axes=(2, 1))
        return np.moveaxis(moved, -1, 2)

    def cut(self, length_um, finger_um=WIDTH_UM):
        """A cut at one length and finger width, kept among the last CUT_CACHE of the process."""
        key = cut_key(self, length_um, finger_um)
        with CUT_LOCK:
            found = CUTS.get(key)
            if found is not None:
                CUTS.move_to_end(key)
                return found
        made = Cut(self, length_um, finger_um)
        with CUT_LOCK:
            CUTS[key] = made
            while len(CUTS) > CUT_CACHE:
                CUTS.popitem(last=False)
        return made

    def at(self, quantity, length_um, vgs, vds, vsb=0.0, finger_um=WIDTH_UM):
        if quantity not in SLOTS:
            raise TableError(f"no quantity {quantity!r} in the tables")
        if length_um <= 0:
            raise TableError(f"L = {length_um:g} um is off the table")
        bracket(self.inverse_lengths, 1 / length_um, "1/L")
        for name, value in (("vsb", vsb), ("vgs", vgs), ("vds", vds)):
            value = np.asarray(value, dtype=float)
            for end in (np.min(value), np.max(value)):
                bracket(self.axes[name], float(end), name)
        values = self.cut(length_um, finger_um).lookup(vgs, vds, vsb, conductance=quantity == "gds")
        values = values[..., SLOTS.index(quantity)]
        return float(values) if values.ndim == 0 else values

    def vgs_for(self, id_per_um, length_um, vds, vsb=0.0, finger_um=WIDTH_UM):
        """Gate-source voltage that draws id_per_um, found by bisection."""
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        current = lambda vgs: self.at("id", length_um, vgs, vds, vsb, finger_um)
        if not current(low) < id_per_um < current(high):
            raise TableError(f"{self.name}: {id_per_um:g} A/um is outside the swept gate voltages "
                             f"at L = {length_um:g} um")
        for _ in range(60):
            middle = (low + high) / 2
            if current(middle) < id_per_um:
                low = middle
            else:
                high = middle
        return (low + high) / 2


class Tables:
    """Every table of a build, loaded as asked for."""

    def __init__(self, folder=DEFAULT_DIR):
        self.folder = Path(folder)
        index = self.folder / INDEX
        if not index.is_file():
            raise TableError(f"no device tables in {self.folder}: run make tables")
        try:
            self.index = json.loads(index.read_text())["tables"]
        except (ValueError, KeyError) as error:
            raise TableError(f"{index}: unreadable ({error})") from None
        self.loaded = {}

    def get(self, device, corner="tt", temp=27):
        name = table_name(device, corner, temp)
        if name not in self.index:
            raise TableError(f"no table {name} in {self.folder}")
        if name not in self.loaded:
            self.loaded[name] = Table(self.folder / self.index[name])
        return self.loaded[name]


LOADED = {}


def configuration():
    """The builder's grids, devices and corners, for the knob file's digest."""
    return {"devices": DEVICES, "corners": list(CORNERS), "temperatures": list(TEMPERATURES),
            "width_um": WIDTH_UM, "lengths_um": list(LENGTHS_UM), "vgs": [VGS_STEP, VGS_MAX],
            "vds": [VDS_STEP, VDS_MAX], "vsb": [float(value) for value in VSB], "fingers_um": list(FINGERS_UM),
            "finger_vsb": list(FINGER_VSB), "finger_vds": list(FINGER_VDS), "quantities": QUANTITIES}


def shared(folder=DEFAULT_DIR):
    """The tables of a folder, loaded once per process and inherited by its forks."""
    key = str(Path(folder).resolve())
    if key not in LOADED:
        LOADED[key] = Tables(folder)
    return LOADED[key]


# ------------------------------------------------------------------------------
# Shared diffusions
# ------------------------------------------------------------------------------
# The tables hold the junctions of one finger. In a device of several fingers
# each drain or source between two gates serves both, and the kit's
# subcircuit draws the areas and perimeters that way. PSP splits a junction
# into its bottom, its gate edge (the effective width of every finger) and
# its STI edge (the rest of the perimeter), each graded on its own.
SUBCIRCUIT_FILE = "sg13g2_moshv_mod.lib"
DIFFUSION_RULES = ("z1", "z2", "wmin")
GEOMETRY_RULES  = ("wot", "wvaro", "wvarl", "wvarw")
JUNCTION_PARTS  = ("bot", "sti", "gat")
JUNCTION_MODES  = {"swgeo": 1, "swjuncap": 3, "swjunasym": 0}

# The factors move by under 3% over the drain sweep, so the parts are weighed
# once, at the middle of it, with the kit's zero-bias values at the junction
# reference temperature.
JUNCTION_BIAS_V = VDS_MAX / 2
JUNCTION_RULES  = {}
KIT_PARAMETER   = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
CORNER_SCALED   = re.compile(r"'\s*(\S+?)\s*\*\s*(\w+)\s*'")


def kit_statements(path):
    """Statements of a kit file with continuation lines joined and comment lines dropped."""
    if not path.is_file():
        raise TableError(f"{path}: kit file missing, needed for the junction factors")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and found:
            found[-1] += " " + stripped[1:]
        else:
            found.append(stripped)
    return found


def kit_value(path, statement, name):
    """One parameter of a kit statement, and the corner multiplier that scales it, if any."""
    values = {key.lower(): value for key, value in KIT_PARAMETER.findall(statement)}
    if name not in values:
        raise TableError(f"{path}: {statement.split()[1]} sets no {name}")
    text = values[name]
    scaled = CORNER_SCALED.fullmatch(text)
    try:
        return (float(scaled.group(1)), scaled.group(2).lower()) if scaled else (float(text), None)
    except ValueError:
        raise TableError(f"{path}: {name} = {text} is not a number") from None


def check_corner_multipliers(path, names):
    """Every corner section must scale the junction parts alike, so one factor serves every corner."""
    section, found = None, {}
    for statement in kit_statements(path):
        words = statement.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            section = words[1]
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", statement, re.IGNORECASE)
        if match and match.group(1).lower() in names:
            try:
                found.setdefault(section, {})[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {statement!r} is not a plain number") from None
    if not found:
        raise TableError(f"{path}: no corner sets {', '.join(sorted(names))}")
    for section, values in found.items():
        if set(values) != set(names) or len(set(values.values())) != 1:
            raise TableError(f"{path}: corner {section} scales the junction parts unequally ({values})")


def junction_rules(kind):
    """Diffusion rules of the kit's subcircuit and the junction parameters of its PSP card, read once."""
    if kind not in DEVICES:
        raise TableError(f"no device kind {kind!r}, expected one of {', '.join(DEVICES)}")
    try:
        corners = spice.kit_files()["corners"]
    except spice.SpiceError as error:
        raise TableError(f"junction factors: {error}") from None
    key = (kind, str(corners))
    if key in JUNCTION_RULES:
        return JUNCTION_RULES[key]

    # subcircuit defaults, its parameter include and its PSP card
    path = corners.parent / SUBCIRCUIT_FILE
    statements = kit_statements(path)
    subcircuit = DEVICES[kind]
    start = next((number for number, statement in enumerate(statements)
                  if re.match(rf"\.subckt\s+{subcircuit}\s", statement, re.IGNORECASE)), None)
    if start is None:
        raise TableError(f"{path}: no subcircuit {subcircuit}")
    end = next((number for number in range(start, len(statements))
                if statements[number].lower().startswith(".ends")), len(statements))
    body = statements[start + 1:end]
    rules = {name: kit_value(path, statements[start], name)[0] for name in DIFFUSION_RULES}
    include = next((statement.split()[1] for statement in body if statement.lower().startswith(".include")), None)
    model = next((statement.split()[5] for statement in body
                  if re.match(rf"N{subcircuit}\s", statement, re.IGNORECASE) and len(statement.split()) > 5), None)
    if include is None or model is None:
        raise TableError(f"{path}: {subcircuit} names no parameter file or no PSP model")

    card_path = corners.parent / include
    card = next((statement for statement in kit_statements(card_path)
                 if re.match(rf"\.model\s+{model}\s", statement, re.IGNORECASE)), None)
    if card is None:
        raise TableError(f"{card_path}: no model {model}")
    for name, expected in JUNCTION_MODES.items():
        value = kit_value(card_path, card, name)[0]
        if value != expected:
            raise TableError(f"{card_path}: {model} has {name} = {value:g}, the junction factors "
                             f"follow {name} = {expected}")
    rules.update((name, kit_value(card_path, card, name)[0]) for name in GEOMETRY_RULES)

    # The corners scale cjor by multipliers, which drop out of the ratio
    # only when each corner scales the three parts alike
    multipliers = []
    for part in JUNCTION_PARTS:
        rules[f"cjor{part}"], multiplier = kit_value(card_path, card, f"cjor{part}")
        multipliers.append(multiplier)
        for name in (f"vbir{part}", f"p{part}"):
            rules[name] = kit_value(card_path, card, name)[0]
    if any(multipliers):
        if not all(multipliers):
            raise TableError(f"{card_path}: {model} scales only some junction parts by corner")
        check_corner_multipliers(corners, set(multipliers))
    JUNCTION_RULES[key] = rules
    return rules


def diffusions(fingers, finger_m, rules):
    """Drain and source (area, perimeter) in m2 and m, as the kit's subcircuit draws them."""
    width = max(finger_m, rules["wmin"])
    z1, z2 = rules["z1"], rules["z2"]
    if fingers % 2:
        inner = (fingers - 1) / 2
        both = (width * (z1 + inner * z2), 2 * (width * (inner + 1) + z1 + inner * z2))
        return both, both
    inner = max(fingers - 2, 0) / 2
    drain = (width * z2 / 2 * fingers, (width + z2) * fingers)
    source = (width * (2 * z1 + inner * z2), 2 * (width * (2 + inner) + 2 * z1 + inner * z2))
    return drain, source


def junction_scale(kind, fingers, finger_um, length_um):
    """Factors on a single finger's cjd and cjs for a device of that many fingers (ng).

    The tables read fingers times one finger; the factor is what sharing
    leaves of it. One finger gives exactly 1.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise TableError(f"finger count {fingers!r} is not a whole number of at least 1")
    for name, value in (("finger width", finger_um), ("length", length_um)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
            raise TableError(f"{name} {value!r} um is not a positive length")
    rules = junction_rules(kind)

    # capacitance per m2 or m of each part at the weighing bias
    per_unit = {part: rules[f"cjor{part}"] * (1 + JUNCTION_BIAS_V / rules[f"vbir{part}"]) ** -rules[f"p{part}"]
                for part in JUNCTION_PARTS}
    finger_m = finger_um * 1e-6
    variation = rules["wvaro"] * (1 + rules["wvarl"] / length_um) * (1 + rules["wvarw"] / finger_um)
    gate_edge = max(finger_m + variation - 2 * rules["wot"], 1e-9)

    def capacitance(area, perimeter, count):
        return (per_unit["bot"] * area + per_unit["sti"] * max(perimeter - count * gate_edge, 0.0)
                + per_unit["gat"] * count * gate_edge)

    single = capacitance(*diffusions(1, finger_m, rules)[0], 1)
    return tuple(capacitance(area, perimeter, fingers) / (fingers * single)
                 for area, perimeter in diffusions(fingers, finger_m, rules))


if __name__ == "__main__":
    sys.exit(main())
