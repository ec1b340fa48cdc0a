# ==============================================================================
# layout.py : place and route the attenuator with gdstk
# ==============================================================================
#
# python -m aegle_size.layout SIZES.json PCELLS.gds OUT.gds
#
# Also writes OUT.plan.json beside OUT.gds, the row boxes and pins that
# layout/render.py names in the picture.

import json
import sys
from pathlib import Path

import gdstk

from . import floorplan
from .floorplan import Box, LayoutError


def read_cells(path, tech):
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError) as error:
        raise LayoutError(f"{path}: cannot read ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    shapes = {}
    for name, cell in cells.items():
        layers = shapes.setdefault(name, {})
        for polygon in cell.polygons:
            layer = tech.layer_name(polygon.layer, polygon.datatype)
            if layer is None:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            layers.setdefault(layer, []).append(Box(round(x0, 6), round(y0, 6),
                                                    round(x1, 6), round(y1, 6)))
    return library, cells, shapes


def check_ring(plan, shapes, tech):
    for name, (width, length) in zip(floorplan.RING_CELLS, plan.ring_sizes):
        active = floorplan.largest(floorplan.cell_shapes(shapes, name, "Activ.drawing"))
        if abs(active.width - width) > tech.grid / 2 or abs(active.height - length) > tech.grid / 2:
            raise LayoutError(f"{name} is {active.width} x {active.height} um, the plan "
                              f"needs {width} x {length} um: rebuild the PCells")


def build(sizes_path, pcells_path, out_path, tech=None):
    tech = tech or floorplan.Tech.from_kit()
    with open(sizes_path) as handle:
        record = json.load(handle)
    library, cells, shapes = read_cells(pcells_path, tech)
    plan = floorplan.plan(record["sizes"], tech, shapes)
    check_ring(plan, shapes, tech)
    floorplan.close_ring(plan, shapes, tech)

    top = gdstk.Cell(floorplan.CELL)
    for name, x, y in plan.instances:
        if name not in cells:
            raise LayoutError(f"{pcells_path} has no cell {name}")
        top.add(gdstk.Reference(cells[name], (x, y)))
    for layer_name, box in plan.shapes:
        layer, datatype = tech.layer(layer_name)
        top.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer, datatype=datatype))
    for layer_name, text, x, y in plan.labels:
        layer, texttype = tech.layer(layer_name)
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=texttype))

    out = gdstk.Library(unit=1e-6, precision=tech.dbu * 1e-6)
    used = {name for name, _, _ in plan.instances}
    out.add(*(cells[name] for name in sorted(used)))
    out.add(top)
    out.write_gds(str(out_path))
    notes = plan_notes(plan)
    notes_path(out_path).write_text(json.dumps(notes, indent=2) + "\n")
    return plan


# ------------------------------------------------------------------------------
# Notes for the picture
# ------------------------------------------------------------------------------
def notes_path(gds_path):
    path = Path(gds_path)
    return path.with_name(path.stem + ".plan.json")


def plan_notes(plan):
    def corners(box):
        return [round(box.x0, 6), round(box.y0, 6), round(box.x1, 6), round(box.y1, 6)]

    return {
        "cell": floorplan.CELL,
        "width_um": round(plan.ring.width, 6),
        "height_um": round(plan.ring.height, 6),
        "ring": corners(plan.ring),
        "rows": {name: corners(box) for name, box in plan.rows.items()},
        "pins": {text: [x, y] for _, text, x, y in plan.labels},
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m aegle_size.layout SIZES.json PCELLS.gds OUT.gds", file=sys.stderr)
        return 2
    try:
        plan = build(*argv)
    except (LayoutError, OSError, KeyError, ValueError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    ring = plan.ring
    print(f"{floorplan.CELL}: {ring.width:.2f} x {ring.height:.2f} um, "
          f"{len(plan.instances)} instances, {len(plan.shapes)} shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
