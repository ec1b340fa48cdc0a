# ==============================================================================
# pcells.py : kit PCells of the attenuator, for klayout -zz
# ==============================================================================
#
# klayout -zz -r layout/pcells.py -rd sizes=SIZES.json -rd out=PCELLS.gds
#
# Generates the kit's pmosHV, ntap1 and ptap1 PCells (library SG13_dev) with
# the parameters given as strings, as the kit's own forms pass them, and writes
# each variant as a plain cell for the place-and-route step
# (src/aegle_size/layout.py). Variants, parameters and the size of the guard
# ring come from aegle_size.floorplan, so both steps read the same plan.

import json
import os
import sys

import pya


def fail(message):
    # klayout -zz ends with status 0 and prints nothing on sys.exit("text")
    print(f"pcells.py: {message}", file=sys.stderr)
    sys.exit(1)


# Variables given with -rd on the command line
sizes_path = globals().get("sizes")
out_path = globals().get("out")
if not sizes_path or not out_path:
    fail("give -rd sizes=SIZES.json -rd out=PCELLS.gds")

pdk_root = os.environ.get("PDK_ROOT")
if not pdk_root:
    fail("PDK_ROOT is not set")
kit_python = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
if not os.path.isdir(os.path.join(kit_python, "sg13g2_pycell_lib")):
    fail(f"kit PCell library missing: {kit_python}/sg13g2_pycell_lib")

sys.path.append(kit_python)
sys.path.append(os.path.join(kit_python, "pycell4klayout-api", "source", "python"))
here = os.path.dirname(os.path.abspath(__file__))
sys.path.append(os.path.join(here, "..", "src"))

import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev
from aegle_size import floorplan  # noqa: E402

try:
    with open(sizes_path) as handle:
        record = json.load(handle)
    tech = floorplan.Tech.from_kit(pdk_root)
    variants = floorplan.pcell_variants(record["sizes"], tech)
except (OSError, ValueError, KeyError, floorplan.LayoutError) as error:
    fail(f"{sizes_path}: {error}")


def make(lay, variants):
    for name, (pcell, params) in variants.items():
        proxy = lay.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            fail(f"library SG13_dev has no PCell {pcell}")
        if proxy.bbox().empty():
            fail(f"PCell {pcell} {params} drew nothing")
        cell = lay.create_cell(name)
        cell.copy_tree(proxy)
        print(f"{name:28s} {pcell:7s} {params}")


def shapes_of(lay, names):
    shapes = {}
    for name in names:
        cell = lay.cell(name)
        layers = shapes.setdefault(name, {})
        for index in lay.layer_indexes():
            info = lay.get_info(index)
            layer = tech.layer_name(info.layer, info.datatype)
            for shape in cell.each_shape(index):
                if shape.is_text() or layer is None:
                    continue
                box = shape.bbox()
                layers.setdefault(layer, []).append(floorplan.Box(
                    box.left * lay.dbu, box.bottom * lay.dbu, box.right * lay.dbu, box.top * lay.dbu))
    return shapes


lay = pya.Layout()
lay.dbu = tech.dbu
make(lay, variants)
try:
    plan = floorplan.plan(record["sizes"], tech, shapes_of(lay, variants))
except floorplan.LayoutError as error:
    fail(error)
ring = floorplan.ring_variants(plan)
make(lay, ring)

# Keep only the named static copies
keep = set(variants) | set(ring)
for index in [cell.cell_index() for cell in lay.each_cell() if cell.name not in keep]:
    lay.delete_cell(index)
os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
lay.write(out_path)
