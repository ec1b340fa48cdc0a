# ==============================================================================
# tables.py : device tables of sg13_hv_nmos and sg13_hv_pmos
# ==============================================================================

import argparse
import json
import os
import shutil
import struct
import sys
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
# Deck
# ------------------------------------------------------------------------------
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
    saved = [f"@n.xm{index}.n{model}[{name}]"
             for index in range(len(lengths)) for name in QUANTITIES.values()]

    lines += [".control"] + spice.control_preamble()
    lines += ["set filetype = binary", "save v(g) " + " ".join(saved)]
    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc = {-sign * vsb:g}",
                  f"dc vd 0 {sign * VDS_MAX:g} {sign * VDS_STEP:g} "
                  f"vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                  f"write vsb{index}.raw"]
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
def build_one(device, corner, temp, out_dir, lengths=LENGTHS_UM):
    """Sweep one device at one corner and temperature, and save its table."""
    name = table_name(device, corner, temp)
    folder = Path(out_dir) / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(device, corner, temp, lengths), folder, name)

    model = DEVICES[device]
    shape = (len(lengths), len(VSB), len(VGS), len(VDS))
    table = {key: np.empty(shape) for key in QUANTITIES}
    for vsb_index in range(len(VSB)):
        raw = folder / f"vsb{vsb_index}.raw"
        names, values = read_raw(raw)
        if values.shape[0] != len(VGS) * len(VDS):
            raise TableError(f"{raw}: {values.shape[0]} points, expected {len(VGS) * len(VDS)}")

        # The first variable is the inner sweep, the drain voltage
        columns = {plain(column): position for position, column in enumerate(names)}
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
                vector = f"@n.xm{index}.n{model}[{output}]"
                if vector not in columns:
                    raise TableError(f"{raw}: no vector {vector}")
                block = values[:, columns[vector]].reshape(len(VGS), len(VDS))
                table[key][index, vsb_index] = block
        raw.unlink()

    for key, block in table.items():
        if not np.all(np.isfinite(block)):
            raise TableError(f"{name}: {key} holds values that are not finite")
        if key in MAGNITUDES:
            block[...] = np.abs(block)
        if key in PER_WIDTH:
            block /= WIDTH_UM
    if not np.any(table["id"] > 1e-6 / WIDTH_UM):
        raise TableError(f"{name}: the device never conducts 1 uA")

    path = Path(out_dir) / f"{name}.npz"
    np.savez(path, length_um=np.array(lengths), vsb=VSB, vgs=VGS, vds=VDS,
             width_um=WIDTH_UM, **{key: block.astype(np.float32) for key, block in table.items()})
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


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------
def bracket(grid, value, label):
    """Lower index and weight of value between two points of an ascending grid."""
    low, high = grid[0], grid[-1]
    if not (low - 1e-9 <= value <= high + 1e-9):
        raise TableError(f"{label} = {value:g} is off the table ({low:g} to {high:g})")
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    weight = (value - grid[index]) / (grid[index + 1] - grid[index])
    return index, float(np.clip(weight, 0.0, 1.0))


class Table:
    """One device at one corner and temperature, interpolated in 1/L and bias.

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
                self.data = {key: np.array(data[key], dtype=float) for key in QUANTITIES}
        except (OSError, KeyError, ValueError) as error:
            raise TableError(f"{path}: not a device table ({error})") from None
        self.name = path.stem
        self.inverse_lengths = 1 / self.lengths[::-1]
        shape = (len(self.lengths), len(self.axes["vsb"]), len(self.axes["vgs"]), len(self.axes["vds"]))
        for key, block in self.data.items():
            if block.shape != shape:
                raise TableError(f"{path}: {key} has shape {block.shape}, expected {shape}")

    def at(self, quantity, length_um, vgs, vds, vsb=0.0):
        if quantity not in self.data:
            raise TableError(f"no quantity {quantity!r} in the tables")
        if length_um <= 0:
            raise TableError(f"L = {length_um:g} um is off the table")
        length_index, length_weight = bracket(self.inverse_lengths, 1 / length_um, "1/L")
        corners = [[(len(self.lengths) - 1 - length_index, 1 - length_weight),
                    (len(self.lengths) - 2 - length_index, length_weight)]]
        for name, value in (("vsb", vsb), ("vgs", vgs), ("vds", vds)):
            index, weight = bracket(self.axes[name], value, name)
            corners.append([(index, 1 - weight), (index + 1, weight)])

        block = self.data[quantity]
        total = 0.0
        for i, wi in corners[0]:
            for j, wj in corners[1]:
                for k, wk in corners[2]:
                    for m, wm in corners[3]:
                        weight = wi * wj * wk * wm
                        if weight:
                            total += weight * block[i, j, k, m]
        return total

    def vgs_for(self, id_per_um, length_um, vds, vsb=0.0):
        """Gate-source voltage that draws id_per_um, found by bisection."""
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        if not (self.at("id", length_um, low, vds, vsb) < id_per_um < self.at("id", length_um, high, vds, vsb)):
            raise TableError(f"{self.name}: {id_per_um:g} A/um is outside the swept gate voltages "
                             f"at L = {length_um:g} um")
        for _ in range(60):
            middle = (low + high) / 2
            if self.at("id", length_um, middle, vds, vsb) < id_per_um:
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
