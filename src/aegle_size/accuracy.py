# ==============================================================================
# accuracy.py : device tables against ngspice off the grid
# ==============================================================================

import argparse
import json
import math
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import design, spice, tables

# ------------------------------------------------------------------------------
# Points and limits
# ------------------------------------------------------------------------------
SEED              = 20613
POINTS_PER_DEVICE = 48
MINIMUM_POINTS    = 40
TRIODE_EVERY      = 4                       # every fourth point is drawn in triode
LIMITS_PCT        = {"id": 5.0, "gm": 5.0, "gds": 10.0, "cgg": 10.0}

LENGTH_UM         = (0.45, 10.0)            # log-uniform
FINGER_UM         = (0.5, 10.0)             # log-uniform
VSB_V             = (0.0, 2.0)
VDS_V             = (0.1, 3.2)
TRIODE_VDS_V      = (0.1, 0.6)
GM_ID             = (3.0, 19.0)             # target gm/Id, 1/V
GRID_MARGIN       = 0.1                     # of the local grid spacing
CONDUCTING        = 1e-9                    # A/um
ATTEMPTS          = 100
BIAS_ATTEMPTS     = 10
DIGITS            = 4

RUNS              = Path("runs") / "accuracy"
TEXT              = "accuracy.txt"
RESULTS           = "accuracy.json"


class AccuracyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str
    device: str
    corner: str
    temp: int
    length_um: float
    finger_um: float
    vgs: float
    vds: float
    vsb: float
    region: str
    gm_id: float                            # the table's, at the drawn bias


# ------------------------------------------------------------------------------
# Look-up
# ------------------------------------------------------------------------------
def look_up(table, quantity, length_um, vgs, vds, vsb, finger_um):
    return table.at(quantity, length_um, vgs, vds, vsb, finger_um=finger_um)


def finger_grid():
    """Swept finger widths, the reference finger among them."""
    return np.unique(np.append(tables.FINGERS_UM, tables.WIDTH_UM))


def gm_over_id(table, length_um, vgs, vds, vsb, finger_um):
    current = look_up(table, "id", length_um, vgs, vds, vsb, finger_um)
    if current <= 0:
        return -math.inf
    return look_up(table, "gm", length_um, vgs, vds, vsb, finger_um) / current


# ------------------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------------------
def off_grid(value, grid, margin=GRID_MARGIN):
    """True when value keeps margin times the local spacing from every grid line."""
    grid = np.asarray(grid, dtype=float)
    if len(grid) == 0:
        return True
    if len(grid) == 1:
        return value != grid[0]
    index = int(np.clip(np.searchsorted(grid, value) - 1, 0, len(grid) - 2))
    spacing = grid[index + 1] - grid[index]
    nearest = np.min(np.abs(grid - value))
    return bool(nearest >= margin * spacing)


def draw_off_grid(rng, low, high, grid, log=False):
    """A uniform (or log-uniform) value in [low, high], drawn again while on a grid line."""
    for _ in range(ATTEMPTS):
        if log:
            value = math.exp(rng.uniform(math.log(low), math.log(high)))
        else:
            value = rng.uniform(low, high)
        value = round(value, DIGITS)
        if low <= value <= high and off_grid(value, grid):
            return value
    raise AccuracyError(f"no value off the grid between {low:g} and {high:g} in {ATTEMPTS} draws")


def draw_point(rng, table, name, device, corner, temp, region):
    span = TRIODE_VDS_V if region == "triode" else VDS_V
    for _ in range(ATTEMPTS):
        length = draw_off_grid(rng, *LENGTH_UM, table.lengths, log=True)
        finger = draw_off_grid(rng, *FINGER_UM, finger_grid(), log=True)

        # A new length or finger width is slow to look up, so a point that
        # misses is drawn again in bias first, keeping its geometry
        for _ in range(BIAS_ATTEMPTS):
            vsb = draw_off_grid(rng, *VSB_V, table.axes["vsb"])
            vds = draw_off_grid(rng, *span, table.axes["vds"])
            target = rng.uniform(*GM_ID)

            vgs = tables.vgs_for_gm_over_id(table, target, length, vds, vsb, finger)
            if vgs is None:
                continue
            vgs = round(vgs, DIGITS)
            if not off_grid(vgs, table.axes["vgs"]):
                continue

            # Rounding moves gm/Id a little, so the range is checked again at the rounded gate
            ratio = gm_over_id(table, length, vgs, vds, vsb, finger)
            if not GM_ID[0] <= ratio <= GM_ID[1]:
                continue
            if look_up(table, "id", length, vgs, vds, vsb, finger) < CONDUCTING:
                continue
            saturated = vds >= look_up(table, "vdsat", length, vgs, vds, vsb, finger)
            if saturated != (region == "saturation"):
                continue
            return Point(name, device, corner, temp, length, finger, vgs, vds, vsb, region, round(ratio, DIGITS))
    raise AccuracyError(f"{name}: no {region} point found in {table.name} "
                        f"in {ATTEMPTS * BIAS_ATTEMPTS} draws")


def assignments(count=POINTS_PER_DEVICE, seed=SEED, corners=None):
    """Name, device, corner, temperature, region and random stream of every point."""
    corners = design.spec_corners() if corners is None else corners
    pairs = sorted({(process, temp) for _, process, temp in corners})
    chosen = []
    for number, device in enumerate(tables.DEVICES):
        # Every pair is used before any is used again
        order = np.random.default_rng([seed, number]).permutation(len(pairs))
        for index in range(count):
            corner, temp = pairs[order[index % len(pairs)]]
            region = "triode" if index % TRIODE_EVERY == TRIODE_EVERY - 1 else "saturation"
            # Each point has its own stream, so a redraw in one leaves the others alone
            chosen.append((f"{device}-{index:02d}", device, corner, temp, region, (seed, number, index)))
    return chosen


def draw(device_tables, count=POINTS_PER_DEVICE, seed=SEED, corners=None, jobs=1):
    """Points per device type, each off every grid line of its own table."""
    chosen = assignments(count, seed, corners)
    grouped = {}
    for entry in chosen:
        grouped.setdefault(entry[1:4], []).append(entry)

    def draw_group(members):
        table = device_tables.get(*members[0][1:4])
        return [draw_point(np.random.default_rng(stream), table, name, device, corner, temp, region)
                for name, device, corner, temp, region, stream in members]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        drawn = {point.name: point for group in pool.map(draw_group, grouped.values()) for point in group}
    return [drawn[entry[0]] for entry in chosen]


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
def vector(device, index, quantity):
    return f"@n.xm{index}.n{tables.DEVICES[device]}[{tables.QUANTITIES[quantity]}]"


def deck(points):
    """One operating point of every point of a device, corner and temperature."""
    device, corner, temp = points[0].device, points[0].corner, points[0].temp
    if any((point.device, point.corner, point.temp) != (device, corner, temp) for point in points):
        raise AccuracyError("a deck holds one device, corner and temperature")
    model = tables.DEVICES[device]
    sign = 1 if device == "nmos" else -1

    lines = [f"* table accuracy {tables.table_name(device, corner, temp)}"]
    lines += spice.header(corner, temp)
    for index, point in enumerate(points):
        lines += [f"* {point.name}",
                  f"vd{index} d{index} 0 {sign * point.vds:.10g}",
                  f"vg{index} g{index} 0 {sign * point.vgs:.10g}",
                  f"vb{index} b{index} 0 {-sign * point.vsb:.10g}",
                  f"xm{index} d{index} g{index} 0 b{index} {model} "
                  f"w={point.finger_um:.10g}u l={point.length_um:.10g}u ng=1"]
    saved = [vector(device, index, quantity) for index in range(len(points)) for quantity in LIMITS_PCT]

    lines += [".control"] + spice.control_preamble()
    lines += ["set filetype = binary", "save " + " ".join(saved), "op", "write accuracy.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(points, folder):
    """ngspice's Id, gm, gds and Cgg of each point, in the table's signs."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck(points), folder, "accuracy")

    # One row of the operating point
    raw = folder / "accuracy.raw"
    names, values = tables.read_raw(raw)
    if values.shape[0] != 1:
        raise AccuracyError(f"{raw}: {values.shape[0]} rows, expected one operating point")
    columns = {tables.plain(name): position for position, name in enumerate(names)}

    simulated = []
    for index, point in enumerate(points):
        figures = {}
        for quantity in LIMITS_PCT:
            name = vector(point.device, index, quantity)
            if name not in columns:
                raise AccuracyError(f"{raw}: no vector {name}")
            value = float(values[0, columns[name]])
            if not math.isfinite(value):
                raise AccuracyError(f"{raw}: {name} of {point.name} is not finite")
            figures[quantity] = abs(value) if quantity in tables.MAGNITUDES else value
        simulated.append(figures)
    return simulated


def groups(points):
    grouped = {}
    for point in points:
        grouped.setdefault((point.device, point.corner, point.temp), []).append(point)
    return grouped


def workers():
    return max(1, len(os.sched_getaffinity(0)))


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------
def error_pct(table_value, spice_value):
    if spice_value == 0 or not math.isfinite(spice_value) or not math.isfinite(table_value):
        raise AccuracyError(f"no relative error of {table_value:g} against {spice_value:g}")
    return 100 * (table_value - spice_value) / abs(spice_value)


def misses(errors):
    """Quantities whose error is past its limit."""
    return [quantity for quantity, limit in LIMITS_PCT.items() if abs(errors[quantity]) > limit]


def compare(point, device_tables, simulated):
    table = device_tables.get(point.device, point.corner, point.temp)
    looked_up = {quantity: look_up(table, quantity, point.length_um, point.vgs, point.vds, point.vsb,
                                   point.finger_um) * point.finger_um
                 for quantity in LIMITS_PCT}
    errors = {}
    for quantity in LIMITS_PCT:
        try:
            errors[quantity] = error_pct(looked_up[quantity], simulated[quantity])
        except AccuracyError as error:
            raise AccuracyError(f"{point.name} {quantity}: {error}") from None
    return {**asdict(point), "spice_gm_id": simulated["gm"] / simulated["id"],
            "table": looked_up, "spice": simulated, "error_pct": errors, "misses": misses(errors)}


def check(results, label="results"):
    """Every point judged on every quantity with a finite error, and enough points."""
    for result in results:
        name = result.get("name", "?") if isinstance(result, dict) else "?"
        errors = result.get("error_pct") if isinstance(result, dict) else None
        if not isinstance(errors, dict):
            raise AccuracyError(f"{label}: point {name} has no errors")
        for quantity in LIMITS_PCT:
            if quantity not in errors:
                raise AccuracyError(f"{label}: point {name} has no {quantity} error")
            value = errors[quantity]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AccuracyError(f"{label}: {quantity} error of {name} is not a finite number ({value!r})")
    for device in tables.DEVICES:
        count = sum(1 for result in results if result.get("device") == device)
        if count < MINIMUM_POINTS:
            raise AccuracyError(f"{label}: {count} {device} points, at least {MINIMUM_POINTS} needed")


def summary(results):
    """Worst error and miss count per device type and quantity."""
    rows = []
    for device in tables.DEVICES:
        mine = [result for result in results if result["device"] == device]
        for quantity, limit in LIMITS_PCT.items():
            worst = mine[0]
            for result in mine[1:]:
                if abs(result["error_pct"][quantity]) > abs(worst["error_pct"][quantity]):
                    worst = result
            missed = sum(1 for result in mine if abs(result["error_pct"][quantity]) > limit)
            rows.append({"device": device, "quantity": quantity, "limit_pct": limit,
                         "worst_pct": worst["error_pct"][quantity], "worst_at": worst["name"],
                         "corner": worst["corner"], "temp": worst["temp"],
                         "length_um": worst["length_um"], "finger_um": worst["finger_um"],
                         "region": worst["region"], "points": len(mine),
                         "passes": len(mine) - missed, "misses": missed})
    return rows


# ------------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------------
def measure(out_dir=tables.DEFAULT_DIR, jobs=None, count=POINTS_PER_DEVICE, seed=SEED):
    out_dir = Path(out_dir)
    for name in (TEXT, RESULTS):
        (out_dir / name).unlink(missing_ok=True)
    # Points
    device_tables = tables.Tables(out_dir)
    points = draw(device_tables, count, seed, jobs=jobs or workers())

    # One ngspice run per table
    runs = out_dir / RUNS
    if runs.exists():
        shutil.rmtree(runs)
    grouped = groups(points)
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {key: pool.submit(simulate, members, runs / tables.table_name(*key))
                   for key, members in grouped.items()}
        simulated = {key: future.result() for key, future in futures.items()}

    # Judging and results
    by_name = {}
    for key, members in grouped.items():
        for point, figures in zip(members, simulated[key]):
            by_name[point.name] = compare(point, device_tables, figures)
    results = [by_name[point.name] for point in points]
    check(results)

    rows = summary(results)
    record = {"seed": seed, "limits_pct": LIMITS_PCT, "points": results, "summary": rows}
    (out_dir / RESULTS).write_text(json.dumps(record, indent=1, allow_nan=False) + "\n")
    text = format_results(results, rows)
    (out_dir / TEXT).write_text(text)
    return results, rows


def load(path):
    """The results of a run, checked for every quantity of every point."""
    path = Path(path)
    if not path.is_file():
        raise AccuracyError(f"{path}: no accuracy results, run make tables")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise AccuracyError(f"{path}: not readable as JSON ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("points"), list):
        raise AccuracyError(f"{path}: no list of points")
    check(record["points"], str(path))
    return record


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def figure(result, quantity):
    mark = "*" if abs(result["error_pct"][quantity]) > LIMITS_PCT[quantity] else " "
    return f"{result['error_pct'][quantity]:+8.2f}{mark}"


def format_results(results, rows):
    limits = ", ".join(f"{quantity} {limit:g} %" for quantity, limit in LIMITS_PCT.items())
    lines = [f"Device tables against ngspice at {len(results)} points off every grid line",
             f"Error is (table - ngspice) / ngspice. Limits are {limits}, and * marks a figure past its limit.",
             "The pmos is given in magnitudes. gm/Id is the table's figure at which the point was drawn.",
             "",
             f"{'point':8s} {'corner':6s} {'temp':>4s} {'L um':>7s} {'W um':>7s} {'Vgs V':>7s} {'Vds V':>7s} "
             f"{'Vsb V':>7s} {'region':10s} {'gm/Id':>6s} {'Id %':>9s} {'gm %':>9s} {'gds %':>9s} {'Cgg %':>9s}"]
    for result in results:
        lines.append(f"{result['name']:8s} {result['corner']:6s} {result['temp']:4d} {result['length_um']:7.4f} "
                     f"{result['finger_um']:7.4f} {result['vgs']:7.4f} {result['vds']:7.4f} {result['vsb']:7.4f} "
                     f"{result['region']:10s} {result['gm_id']:6.2f} "
                     + " ".join(figure(result, quantity) for quantity in LIMITS_PCT))

    lines += ["", "Summary",
              "",
              f"{'device':6s} {'figure':6s} {'limit %':>7s} {'worst %':>8s} {'at':8s} {'corner':6s} {'temp':>4s} "
              f"{'L um':>7s} {'W um':>7s} {'region':10s} {'pass':>4s} {'miss':>4s}"]
    for row in rows:
        lines.append(f"{row['device']:6s} {row['quantity']:6s} {row['limit_pct']:7.1f} {row['worst_pct']:+8.2f} "
                     f"{row['worst_at']:8s} {row['corner']:6s} {row['temp']:4d} {row['length_um']:7.4f} "
                     f"{row['finger_um']:7.4f} {row['region']:10s} {row['passes']:4d} {row['misses']:4d}")
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aegle_size.accuracy",
                                     description="Check the device tables against ngspice between grid points.")
    parser.add_argument("out_dir", nargs="?", default=str(tables.DEFAULT_DIR))
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        results, rows = measure(args.out_dir, args.jobs)
    except (AccuracyError, spice.SpiceError, tables.TableError, design.DesignError, OSError) as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 1
    text = format_results(results, rows)
    print(text[text.index("Summary"):], end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
