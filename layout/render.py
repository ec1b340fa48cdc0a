# ==============================================================================
# render.py : picture of a layout, for klayout -zz
# ==============================================================================
#
# klayout -zz -r layout/render.py -rd gds=CELL.gds -rd out=CELL.png [-rd plan=CELL.plan.json]
#
# The plan notes (cell name, size, ring, row boxes and pins) default to
# CELL.plan.json beside the GDS, as aegle_size.layout writes them.

import json
import os
import sys

import pya


def fail(message):
    # klayout -zz ends with status 0 and prints nothing on sys.exit("text")
    print(f"render.py: {message}", file=sys.stderr)
    sys.exit(1)


gds_path = globals().get("gds")
out_path = globals().get("out")
if not gds_path or not out_path:
    fail("give -rd gds=CELL.gds -rd out=CELL.png")
if not os.path.isfile(gds_path):
    fail(f"no such layout {gds_path}")
notes_path = globals().get("plan") or os.path.splitext(gds_path)[0] + ".plan.json"
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout",
                          "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    fail(f"kit file missing: {properties}")

try:
    with open(notes_path) as handle:
        notes = json.load(handle)
    cell = notes["cell"]
    size = (float(notes["width_um"]), float(notes["height_um"]))
    ring = pya.DBox(*(float(value) for value in notes["ring"]))
    rows = {name: pya.DBox(*(float(value) for value in box)) for name, box in notes["rows"].items()}
    pins = {name: pya.DPoint(float(x), float(y)) for name, (x, y) in notes["pins"].items()}
except (OSError, ValueError, KeyError, TypeError) as error:
    fail(f"cannot read the plan notes {notes_path}: {error!r}")
if not rows or not pins:
    fail(f"{notes_path} names no rows or no pins")

# ------------------------------------------------------------------------------
# Sizes of the notes, in um of the layout
# ------------------------------------------------------------------------------
TITLE_SIZE = 1.6
NAME_SIZE  = 1.2
LABEL_SIZE = 0.5
MARGIN     = 2.0
SIDE       = 8.0
NOTE_LAYER = pya.LayerInfo(1000, 0, "notes")

# ------------------------------------------------------------------------------
# View
# ------------------------------------------------------------------------------
view = pya.LayoutView()
view.load_layout(gds_path)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("ruler-color", "#000000")

# The vector font scales with the zoom, so every note keeps its size in um
view.set_config("text-font", "2")
view.set_config("default-text-size", str(LABEL_SIZE))

layout = view.cellview(0).layout()
top = view.cellview(0).cell
shapes = top.shapes(layout.layer(NOTE_LAYER))
node = pya.LayerPropertiesNode()
node.source = f"{NOTE_LAYER.layer}/{NOTE_LAYER.datatype}@1"
node.name = "notes"
node.frame_color = 0x000000
node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)


def note(text, x, y, size, halign=pya.HAlign.HAlignLeft):
    item = pya.DText(text, pya.DTrans(pya.DVector(x, y)))
    item.size = size
    item.halign = halign
    item.valign = pya.VAlign.VAlignCenter
    shapes.insert(item)


def arrow(start, end):
    line = pya.Annotation()
    line.p1, line.p2 = start, end
    line.style = pya.Annotation.StyleArrowEnd
    line.fmt = ""
    view.insert_annotation(line)


# ------------------------------------------------------------------------------
# Title, row names and pins
# ------------------------------------------------------------------------------
note(f"{cell}   {size[0]:.2f} x {size[1]:.2f} um", ring.left, ring.top + MARGIN, TITLE_SIZE)

for name, box in rows.items():
    note(name, ring.right + MARGIN, box.center().y, NAME_SIZE)

# Pins on the right go between rows, clear of the row names
gaps = sorted(rows.values(), key=lambda box: box.bottom)
gaps = [(lower.top + upper.bottom) / 2 for lower, upper in zip(gaps, gaps[1:])]
for name, point in pins.items():
    if point.x < ring.center().x:
        x = ring.left - MARGIN
        note(name, x, point.y, NAME_SIZE, pya.HAlign.HAlignRight)
        arrow(pya.DPoint(x + MARGIN / 4, point.y), point)
    else:
        y = min(gaps, key=lambda gap: abs(gap - point.y)) if gaps else point.y
        x = ring.right + MARGIN
        note(name, x, y, NAME_SIZE)
        arrow(pya.DPoint(x - MARGIN / 4, y), point)

# ------------------------------------------------------------------------------
# Scale bar
# ------------------------------------------------------------------------------
steps = [step for step in (1, 2, 5, 10, 20, 50, 100, 200, 500) if step <= ring.width() / 4]
length = max(steps or [1])
bar = pya.Annotation()
bar.p1 = pya.DPoint(ring.left, ring.bottom - MARGIN)
bar.p2 = pya.DPoint(ring.left + length, ring.bottom - MARGIN)
bar.style = pya.Annotation.StyleRuler
bar.fmt = ""
view.insert_annotation(bar)
note(f"{length:g} um", ring.left + length + MARGIN / 2, ring.bottom - MARGIN, NAME_SIZE)

view.zoom_box(pya.DBox(ring.left - SIDE, ring.bottom - 2 * MARGIN - TITLE_SIZE,
                       ring.right + SIDE, ring.top + 2 * MARGIN + TITLE_SIZE))
view.save_image(out_path, 1600, 1200)
print(f"render.py: wrote {out_path}")
