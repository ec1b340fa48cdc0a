# ==============================================================================
# floorplan.py : placement and routing of the attenuator
# ==============================================================================
#
# Pure Python, so that the KLayout PCell step and the gdstk step compute the
# same plan. Every rule value is read by name from the kit's tech table
# (sg13g2_tech.json) and every layer by name from the kit's layer properties
# (sg13g2.lyp).
#
# Rows, bottom to top: M1PA M1NA M2 M1NB M1PB. The M1 halves form the A B B A
# common centroid about the M2 row, and every row is centred on x = 0. The M2
# row holds M2P and M2N as finger pairs in the order A B B A with their
# sources on VDD. Each row has a dummy gate at both ends, tied to its source,
# an ntap1 at both ends and its own n-well. Metal2 runs along the rows, Metal3
# trunks on the left carry the pins, and a ptap1 ring on VSS surrounds all.
# The ptap1 bars' Metal1 stops short of the corners, so Metal1 pieces close
# the ring, and every VSS track of the rows ends on its right bar.

import json
import math
import os
import xml.dom.minidom
from dataclasses import dataclass, field


class LayoutError(RuntimeError):
    pass


# Float noise on um values, far below the 1 nm database unit
EPSILON = 1e-9


# ------------------------------------------------------------------------------
# Kit rules and layers
# ------------------------------------------------------------------------------
@dataclass
class Tech:
    rules: dict
    layers: dict
    dbu: float = 0.001

    @classmethod
    def from_kit(cls, pdk_root=None):
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise LayoutError("PDK_ROOT is not set")
        klayout = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout")
        table = os.path.join(klayout, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        properties = os.path.join(klayout, "tech", "sg13g2.lyp")
        for path in (table, properties):
            if not os.path.isfile(path):
                raise LayoutError(f"kit file missing: {path}")
        with open(table) as handle:
            rules = json.load(handle)["techParams"]
        layers = {}
        for entry in xml.dom.minidom.parse(properties).getElementsByTagName("properties"):
            names = entry.getElementsByTagName("name")
            sources = entry.getElementsByTagName("source")
            if not names or not sources or names[0].firstChild is None:
                continue
            layer, datatype = sources[0].firstChild.nodeValue.split("@")[0].split("/")
            layers[names[0].firstChild.nodeValue] = (int(layer), int(datatype))
        return cls(rules=rules, layers=layers)

    def __getitem__(self, name):
        try:
            return float(self.rules[name])
        except KeyError:
            raise LayoutError(f"rule {name} is not in the kit's tech table") from None
        except (TypeError, ValueError):
            raise LayoutError(f"rule {name} is not a number: {self.rules[name]!r}") from None

    def layer(self, name):
        if name not in self.layers:
            raise LayoutError(f"layer {name} is not in the kit's layer properties")
        return self.layers[name]

    def layer_name(self, layer, datatype):
        for name, key in self.layers.items():
            if key == (layer, datatype):
                return name
        return None

    @property
    def grid(self):
        return self["grid"]

    def snap(self, value, up=False):
        steps = value / self.grid
        steps = math.ceil(steps - 1e-6) if up else round(steps)
        return round(steps * self.grid, 6)


# ------------------------------------------------------------------------------
# Boxes
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))


def contact_end_gap(length, tech):
    """Activ edge to the first contact of a ptap1 of this length, as its contact array places it.

    The kit's DrawContArray fits as many contacts as the length takes and
    splits the rest evenly between the ends, on the grid.
    """
    size, space, over = tech["Cnt_a"], tech["Cnt_b"], tech["Cnt_c"]
    count = math.floor((length - 2 * over + space + 1e-9) / (size + space))
    if count < 1:
        raise LayoutError(f"a ptap1 of {length:g} um holds no contact")
    spread = count * (size + space) - space + 2 * over
    # the kit truncates the offset to its grid
    return over + math.floor((length - spread) / 2 / tech.grid + 1e-6) * tech.grid


def centred(cx, cy, width, height):
    return Box(cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)


# ------------------------------------------------------------------------------
# PCell variants
# ------------------------------------------------------------------------------
CELL = "ota_attenuator"
M1_CELL = f"{CELL}_m1"
M2_CELL = f"{CELL}_m2"
TAP_CELLS = {M1_CELL: f"{CELL}_ntap_m1", M2_CELL: f"{CELL}_ntap_m2"}
TIE_CELLS = {M1_CELL: f"{CELL}_ntap_m1_tie", M2_CELL: f"{CELL}_ntap_m2_tie"}
RING_CELLS = (f"{CELL}_ring_h", f"{CELL}_ring_v")


def um(value):
    return f"{value:g}u"


def tap_width(tech):
    # The kit's ntap1 draws nBuLay; a tap as wide as NBL.a keeps the deck quiet
    return tech["NBL_a"]


def m1_fingers(sizes):
    fingers = int(sizes["m1_fingers"])
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"m1_fingers must be even, got {fingers}")
    return fingers


def m2_pairs(sizes):
    fingers = int(sizes["m2_fingers"])
    if fingers < 2 or fingers % 2:
        raise LayoutError(f"m2_fingers must be even, got {fingers}")
    order = ["P" if "ABBA"[index % 4] == "A" else "N" for index in range(fingers)]
    if order.count("P") != order.count("N"):
        raise LayoutError(f"m2_fingers = {fingers} gives no A B B A order")
    return order


GRID_SIZES = ("l_um", "m1_finger_um", "m2_finger_um")


def grid_sizes(sizes, tech):
    """Lengths the PCells draw, each a multiple of the kit grid."""
    grid = tech.grid
    values = {}
    for name in GRID_SIZES:
        if name not in sizes:
            raise LayoutError(f"the sizes have no {name}")
        try:
            value = float(sizes[name])
        except (TypeError, ValueError):
            raise LayoutError(f"{name} is not a number: {sizes[name]!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{name} = {value:g} um is not a positive length")
        if abs(value - round(value / grid) * grid) > EPSILON:
            raise LayoutError(f"{name} = {value:g} um is off the {grid:g} um grid")
        values[name] = value
    return values


def pcell_variants(sizes, tech):
    """Device and tap PCells as (pcell, parameters), parameters as strings."""
    lengths = grid_sizes(sizes, tech)
    length = lengths["l_um"]
    gates1 = m1_fingers(sizes) + 2
    gates2 = 2 * len(m2_pairs(sizes)) + 2
    finger1 = lengths["m1_finger_um"]
    finger2 = lengths["m2_finger_um"]
    tap = tap_width(tech)
    variants = {
        M1_CELL: ("pmosHV", {"w": um(gates1 * finger1), "l": um(length), "ng": str(gates1)}),
        M2_CELL: ("pmosHV", {"w": um(gates2 * finger2), "l": um(length), "ng": str(gates2)}),
        TAP_CELLS[M1_CELL]: ("ntap1", {"w": um(tap), "l": um(finger1)}),
        TAP_CELLS[M2_CELL]: ("ntap1", {"w": um(tap), "l": um(finger2)}),
    }
    # A row too long for the taps at its ends gets a tie along each side
    for cell, gates in ((M1_CELL, gates1), (M2_CELL, gates2)):
        if needs_ties(tech, gates, length):
            span = row_length(tech, gates, length) + 2 * (tap_gap(tech) + tap)
            variants[TIE_CELLS[cell]] = ("ntap1", {"w": um(round(span, 6)), "l": um(tap)})
    return variants


def ring_variants(plan):
    horizontal, vertical = plan.ring_sizes
    return {
        RING_CELLS[0]: ("ptap1", {"w": um(horizontal[0]), "l": um(horizontal[1])}),
        RING_CELLS[1]: ("ptap1", {"w": um(vertical[0]), "l": um(vertical[1])}),
    }


# ------------------------------------------------------------------------------
# Row nets
# ------------------------------------------------------------------------------
def m1_row(side, sizes):
    source = f"VA_{side}"
    gate = f"IN{side}"
    active = [source if index % 2 == 0 else "VSS" for index in range(m1_fingers(sizes) + 1)]
    gates = [source] + [gate] * m1_fingers(sizes) + [source]
    return gates, [source] + active + [source]


def m2_row(sizes):
    gates, strips = ["VDD"], ["VDD", "VDD"]
    for side in m2_pairs(sizes):
        gates += [f"IN{side}"] * 2
        strips += [f"VA_{side}", "VDD"]
    return gates + ["VDD"], strips + ["VDD"]


def rows(sizes):
    """(name, cell, gate nets, strip nets), bottom to top."""
    return [("M1PA", M1_CELL, *m1_row("P", sizes)),
            ("M1NA", M1_CELL, *m1_row("N", sizes)),
            ("M2", M2_CELL, *m2_row(sizes)),
            ("M1NB", M1_CELL, *m1_row("N", sizes)),
            ("M1PB", M1_CELL, *m1_row("P", sizes))]


def metal2_width(tech):
    return tech.snap(max(tech["Mn_a"], tech["V1_a"] + 2 * tech["Mn_c"]), up=True)


def tap_gap(tech):
    """Space between a row's Activ and the ntap1 at its end."""
    return tech.snap(max(tech["NW_e"] + tech["NBL_f"], tech["pSD_c"] + tech["pSD_d"], tech["Act_b"]), up=True)


def row_length(tech, gates, length_um):
    """Activ length of a row of gates, as the kit's pmosHV PCell draws it."""
    return 2 * tech["Cnt_c"] + (gates + 1) * tech["Cnt_a"] + gates * (length_um + 2 * tech["Cnt_f"])


def latchup_reach(tech, gates, length_um):
    """Farthest space from a row's Activ to the well ties at its two ends."""
    return row_length(tech, gates, length_um) / 2 + tap_gap(tech)


def tie_offsets(shapes, tech, name, cell, active, gap, bar_reach):
    """Gaps from a row's Activ to the ties below and above it, their height and Activ.

    A tie clears the gate bars by the end taps' own gap, and keeps its
    nBuLay NBL.b from the end taps' nBuLay.
    """
    tie_cell, tap_cell = TIE_CELLS[cell], TAP_CELLS[cell]
    if tie_cell not in shapes:
        raise LayoutError(f"row {name}: its Activ lies up to {active.width / 2 + gap:.3f} um from the "
                          f"taps at its ends, past LU.a of {tech['LU_a']:g} um, and no {tie_cell} is drawn")
    tie_active = largest(cell_shapes(shapes, tie_cell, "Activ.drawing"))
    tap_active = largest(cell_shapes(shapes, tap_cell, "Activ.drawing"))
    gaps = [bar_reach + gap, bar_reach + gap]
    tie_buried = shapes[tie_cell].get("nBuLay.drawing")
    tap_buried = shapes.get(tap_cell, {}).get("nBuLay.drawing")
    if tie_buried and tap_buried:
        tie_buried, tap_buried = largest(tie_buried), largest(tap_buried)
        gaps[0] = max(gaps[0], tap_active.y0 - tap_buried.y0 + tech["NBL_b"] + tie_buried.y1 - tie_active.y1)
        gaps[1] = max(gaps[1], tap_buried.y1 - tap_active.y1 + tech["NBL_b"] + tie_active.y0 - tie_buried.y0)
    return tech.snap(gaps[0], up=True), tech.snap(gaps[1], up=True), tie_active.height, tie_active


def needs_ties(tech, gates, length_um):
    return latchup_reach(tech, gates, length_um) > tech["LU_a"] + EPSILON


def finger_floors(tech, m1_count, m2_count):
    """Narrowest finger of each device whose row holds its Metal2 tracks."""
    floors = {}
    for _, cell, _, strip_nets in rows({"m1_fingers": m1_count, "m2_fingers": m2_count}):
        key = "m1_finger_um" if cell == M1_CELL else "m2_finger_um"
        tracks = len(set(strip_nets))
        floors[key] = max(floors.get(key, 0.0), (tracks + 1) * (metal2_width(tech) + tech["Mn_b"]))
    return floors


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
@dataclass
class Plan:
    instances: list = field(default_factory=list)     # (cell, x, y)
    shapes: list = field(default_factory=list)        # (layer name, Box)
    labels: list = field(default_factory=list)        # (layer name, text, x, y)
    rows: dict = field(default_factory=dict)          # row name: Activ box
    ring_sizes: tuple = ()
    ring: Box = None
    ring_bars: dict = field(default_factory=dict)     # side: (cell, x, y)
    ring_ties: list = field(default_factory=list)     # Metal1 pads of the VSS tracks
    ring_metal: dict = field(default_factory=dict)    # side: placed Metal1 of the bar
    ring_corners: list = field(default_factory=list)  # Metal1 across the corners

    def add(self, layer, box):
        self.shapes.append((layer, box))


def largest(boxes):
    return max(boxes, key=lambda box: box.width * box.height)


def cell_shapes(shapes, cell, layer):
    found = shapes.get(cell, {}).get(layer, [])
    if not found:
        raise LayoutError(f"cell {cell} has no {layer} shapes")
    return found


def device_geometry(shapes, cell, gate_count, finger, length):
    active = largest(cell_shapes(shapes, cell, "Activ.drawing"))
    gates = sorted(cell_shapes(shapes, cell, "GatPoly.drawing"), key=lambda box: box.x0)
    strips = sorted((box for box in cell_shapes(shapes, cell, "Metal1.drawing")
                     if box.height >= active.height - 1e-6), key=lambda box: box.x0)
    if len(gates) != gate_count or len(strips) != gate_count + 1:
        raise LayoutError(f"cell {cell}: expected {gate_count} gates and {gate_count + 1} "
                          f"strips, found {len(gates)} and {len(strips)}")
    drawn = {round(gate.width, 4) for gate in gates}
    if drawn != {round(length, 4)} or abs(active.height - finger) > 1e-4:
        raise LayoutError(f"cell {cell} draws L {sorted(drawn)} um and fingers of "
                          f"{active.height:g} um, the sizes give {length:g} and {finger:g} um: "
                          f"rebuild the PCells")
    return active, gates, strips


def plan(sizes, tech, shapes):
    """Placement and routing from the PCells' own shapes (cell: layer: [Box])."""
    snap = tech.snap
    lengths = grid_sizes(sizes, tech)
    out = Plan()

    # Spacings, all from named rules
    via1 = tech["V1_a"]
    via2 = tech["Vn_a"]
    contact = tech["Cnt_a"]
    pad1 = snap(via1 + 2 * tech["V1_c1"], up=True)
    pad2 = snap(via2 + 2 * tech["Vn_c1"], up=True)
    wire2 = metal2_width(tech)
    contact_offset = snap(max(tech["Gat_c"] + tech["Cnt_d"], tech["Cnt_e"],
                              tech["M1_b"] + (pad1 - contact) / 2), up=True)
    tap = tap_width(tech)
    gap = tap_gap(tech)
    bar_reach = contact_offset + max(contact + tech["Cnt_d"], (contact + pad1) / 2)
    well_over_active = tech["NW_c1"]
    well_over_tap = tech["NW_e1"]
    buried_inset = well_over_active - tech["NW_e"]
    row_gap = snap(max(tech["NW_b1"], tech["NBL_c"] - 2 * buried_inset,
                       tech["NBL_d"] - buried_inset), up=True)
    trunk_pitch = snap(pad2 + 2 * tech["Mn_b"], up=True)
    ring_clear = snap(max(tech["NW_f1"], tech["TGO_b"], tech["NBL_f"]), up=True)
    ring_width = tap

    # Rows
    row_list = rows(sizes)
    y_cursor = 0.0
    connections = {}          # net: [(x of the row end, y)] for the trunks
    right_ends = []           # (y, x) of VSS tracks, joined to the ring later
    wells = []
    for name, cell, gate_nets, strip_nets in row_list:
        finger = lengths["m1_finger_um" if cell == M1_CELL else "m2_finger_um"]
        active, gates, strips = device_geometry(shapes, cell, len(gate_nets), finger,
                                                lengths["l_um"])
        ties = tie_offsets(shapes, tech, name, cell, active, gap, bar_reach) \
            if active.width / 2 + gap > tech["LU_a"] + EPSILON else None
        below = well_over_active if ties is None else ties[0] + ties[2] + well_over_tap
        dx = snap(-active.cx)
        dy = snap(y_cursor + below - active.y0)
        out.instances.append((cell, dx, dy))
        active = active.moved(dx, dy)
        gates = [gate.moved(dx, dy) for gate in gates]
        strips = [strip.moved(dx, dy) for strip in strips]
        out.rows[name] = active

        # Taps at both ends
        tap_cell = TAP_CELLS[cell]
        tap_active = largest(cell_shapes(shapes, tap_cell, "Activ.drawing"))
        if abs(tap_active.height - active.height) > 1e-6:
            raise LayoutError(f"{tap_cell} is {tap_active.height} um high, row {name} "
                              f"{active.height} um")
        taps, offsets = [], []
        for x0 in (active.x0 - gap - tap, active.x1 + gap):
            offsets.append((snap(x0 - tap_active.x0), snap(active.y0 - tap_active.y0)))
            out.instances.append((tap_cell, *offsets[-1]))
            taps.append(Box(x0, active.y0, x0 + tap, active.y1))

        # Where the end taps leave the row's middle beyond LU.a, a tie runs
        # along each side and Metal1 joins it to the end taps
        placed = []
        if ties is not None:
            bottom_gap, top_gap, height, tie_active = ties
            tie_cell = TIE_CELLS[cell]
            if abs(tie_active.width - (taps[1].x1 - taps[0].x0)) > 1e-6:
                raise LayoutError(f"{tie_cell} is {tie_active.width:g} um long, the taps of row {name} "
                                  f"span {taps[1].x1 - taps[0].x0:g} um")
            tap_metal = [largest(cell_shapes(shapes, tap_cell, "Metal1.drawing")).moved(*offset)
                         for offset in offsets]
            for y0 in (snap(active.y0 - bottom_gap - height), snap(active.y1 + top_gap, up=True)):
                dx_tie, dy_tie = snap(taps[0].x0 - tie_active.x0), snap(y0 - tie_active.y0)
                out.instances.append((tie_cell, dx_tie, dy_tie))
                placed.append(Box(taps[0].x0, y0, taps[1].x1, y0 + height))
                metal = largest(cell_shapes(shapes, tie_cell, "Metal1.drawing")).moved(dx_tie, dy_tie)
                for end in tap_metal:
                    low, high = (metal, end) if metal.y1 < end.y0 else (end, metal)
                    out.add("Metal1.drawing", Box(end.x0, low.y1, end.x1, high.y0))

        # Well and thick oxide over the whole row and its ties
        well = Box(taps[0].x0 - well_over_tap, active.y0 - well_over_active,
                   taps[1].x1 + well_over_tap, active.y1 + well_over_active)
        for tie in placed:
            well = well.union(tie.grown(well_over_tap))
        out.add("NWell.drawing", well)
        out.add("ThickGateOx.drawing", well)
        wells.append(well)
        y_cursor = well.y1 + row_gap

        # Metal2 tracks along the row
        nets = list(dict.fromkeys(strip_nets))
        pitch = active.height / (len(nets) + 1)
        if pitch - wire2 < tech["Mn_b"] - EPSILON:
            raise LayoutError(f"row {name}: {len(nets)} tracks do not fit in {active.height} um")
        for index, net in enumerate(nets):
            y = snap(active.y0 + (index + 1) * pitch)
            points = [strip.cx for strip, strip_net in zip(strips, strip_nets) if strip_net == net]
            if net == strip_nets[0]:
                points += [box.cx for box in taps]
            for x in points:
                out.add("Metal1.drawing", centred(x, y, pad1, pad1))
                out.add("Via1.drawing", centred(x, y, via1, via1))
            if net == "VSS":
                x0, x1 = min(points) - pad1 / 2, taps[1].x1
                right_ends.append((y, x1))
            else:
                x0, x1 = taps[0].x0, max(points) + pad1 / 2
                connections.setdefault(net, []).append((x0, y))
            out.add("Metal2.drawing", Box(x0, y - wire2 / 2, x1, y + wire2 / 2))

        # Gates: inputs on bars above (and a second input below), dummies tied below
        inputs = list(dict.fromkeys(net for net in gate_nets if net.startswith("IN")))
        sides = {net: ("top" if index == 0 else "bottom") for index, net in enumerate(inputs)}
        vias = {}
        for start, stop, net in runs(gate_nets):
            side = sides.get(net, "bottom")
            run = gates[start:stop]
            if side == "top":
                c0 = active.y1 + contact_offset
                poly = Box(run[0].x0, active.y1 + tech["Gat_c"], run[-1].x1,
                           c0 + contact + tech["Cnt_d"])
            else:
                c0 = active.y0 - contact_offset - contact
                poly = Box(run[0].x0, c0 - tech["Cnt_d"], run[-1].x1, active.y0 - tech["Gat_c"])
            cy = c0 + contact / 2
            out.add("GatPoly.drawing", poly)
            xs = []
            for gate in run:
                xs += contacts_across(gate, tech)
            for x in xs:
                out.add("Cont.drawing", centred(x, cy, contact, contact))
            bar = Box(xs[0] - contact / 2 - tech["M1_c1"], cy - pad1 / 2,
                      xs[-1] + contact / 2 + tech["M1_c1"], cy + pad1 / 2)
            if net in inputs:
                out.add("Metal1.drawing", bar)
                for gate in run:
                    x = snap(gate.cx)
                    out.add("Via1.drawing", centred(x, cy, via1, via1))
                    vias.setdefault((net, cy), []).append(x)
            else:
                # Dummy: join the pad to the outer strip of the row end
                outer = strips[0] if start == 0 else strips[-1]
                if start not in (0, len(gate_nets) - 1) or strip_nets[0 if start == 0 else -1] != net:
                    raise LayoutError(f"row {name}: gate {start} on {net} is neither an input "
                                      f"nor an end dummy tied to its strip")
                out.add("Metal1.drawing", bar.union(Box(outer.x0, bar.y0, outer.x1, bar.y1)))
                out.add("Metal1.drawing", Box(outer.x0, bar.y1, outer.x1, active.y0))
        for (net, cy), xs in vias.items():
            out.add("Metal2.drawing", Box(taps[0].x0, cy - wire2 / 2,
                                          max(xs) + via1 / 2 + tech["Mn_c1"], cy + wire2 / 2))
            connections.setdefault(net, []).append((taps[0].x0, cy))

    # Metal3 trunks on the left, one per net, pins on them
    left = min(well.x0 for well in wells)
    trunk_nets = ["VDD", "VA_P", "INP", "INN", "VA_N"]
    missing = sorted(set(connections) - set(trunk_nets))
    if missing:
        raise LayoutError(f"nets with no trunk: {', '.join(missing)}")
    absent = [net for net in trunk_nets if net not in connections]
    if absent:
        raise LayoutError(f"trunks with no connection: {', '.join(absent)}")
    ys = [y for net in trunk_nets for _, y in connections[net]]
    bottom, top = min(ys) - pad2 / 2, max(ys) + pad2 / 2
    trunks = {}
    for index, net in enumerate(trunk_nets):
        x = snap(left - ring_clear - pad2 / 2 - index * trunk_pitch)
        trunk = Box(x - pad2 / 2, bottom, x + pad2 / 2, top)
        trunks[net] = trunk
        out.add("Metal3.drawing", trunk)
        out.add("Metal3.pin", trunk)

        # Labels step up the trunks because the trunks are closer than a label is long
        y = snap(bottom + (index + 1) * trunk.height / (len(trunk_nets) + 1))
        out.labels.append(("Metal3.text", net, x, y))
        for x_row, y in connections[net]:
            out.add("Metal2.drawing", Box(x - pad2 / 2, y - wire2 / 2, x_row, y + wire2 / 2))
            out.add("Metal2.drawing", centred(x, y, pad2, pad2))
            out.add("Via2.drawing", centred(x, y, via2, via2))

    # VSS ring of ptap1 bars
    if not right_ends:
        raise LayoutError("no row has a VSS track to join to the ring")
    inner = wells[0]
    for box in wells[1:] + list(trunks.values()):
        inner = inner.union(box)
    inner = inner.grown(ring_clear)
    inner = Box(snap(inner.x0), snap(inner.y0), snap(inner.x1, up=True), snap(inner.y1, up=True))
    # The side bars abut the top and bottom bars, and each ptap1 centres its
    # own contact array, so the side bars grow a grid step at a time until
    # the contacts across each joint keep Cnt_b
    while contact_end_gap(inner.height, tech) + contact_end_gap(ring_width, tech) < tech["Cnt_b"] - 1e-9:
        inner = Box(inner.x0, inner.y0, inner.x1, snap(inner.y1 + tech.grid))
    outer = inner.grown(ring_width)
    out.ring = outer
    out.ring_sizes = ((round(outer.width, 6), ring_width), (ring_width, round(inner.height, 6)))
    out.ring_bars = {"bottom": (RING_CELLS[0], outer.x0, outer.y0),
                     "top": (RING_CELLS[0], outer.x0, inner.y1),
                     "left": (RING_CELLS[1], outer.x0, inner.y0),
                     "right": (RING_CELLS[1], inner.x1, inner.y0)}
    out.instances += list(out.ring_bars.values())

    # VSS tracks end on the right bar
    ring_x = snap(inner.x1 + ring_width / 2)
    for y, x_row in right_ends:
        out.add("Metal2.drawing", Box(x_row, y - wire2 / 2, ring_x + pad1 / 2, y + wire2 / 2))
        out.add("Metal1.drawing", centred(ring_x, y, pad1, pad1))
        out.add("Via1.drawing", centred(ring_x, y, via1, via1))
        out.ring_ties.append(centred(ring_x, y, pad1, pad1))
    y = right_ends[len(right_ends) // 2][0]
    out.labels.append(("Metal1.text", "VSS", ring_x, y))
    out.add("Metal1.pin", centred(ring_x, y, pad1, pad1))
    return out


# ------------------------------------------------------------------------------
# Ring Metal1
# ------------------------------------------------------------------------------
RING_CORNERS = (("bottom", "left"), ("bottom", "right"), ("top", "left"), ("top", "right"))


def touching(first, second):
    """Boxes that overlap or share an edge of some length, not a mere point."""
    dx = min(first.x1, second.x1) - max(first.x0, second.x0)
    dy = min(first.y1, second.y1) - max(first.y0, second.y0)
    return dx >= -EPSILON and dy >= -EPSILON and max(dx, dy) > EPSILON


def open_corners(bars, pieces):
    """Corners where the two bars' Metal1 is not joined without the other two bars."""
    found = []
    for horizontal, vertical in RING_CORNERS:
        boxes = [bars[horizontal], bars[vertical]] + list(pieces)
        reached, queue = {0}, [0]
        while queue:
            current = queue.pop()
            for index, box in enumerate(boxes):
                if index not in reached and touching(boxes[current], box):
                    reached.add(index)
                    queue.append(index)
        if 1 not in reached:
            found.append(f"{horizontal} {vertical}")
    return found


def close_ring(out, shapes, tech):
    """Metal1 across the ring's corners, where the ptap1 bars' own Metal1 stops short."""
    if not out.ring_bars:
        raise LayoutError("the plan has no ring")
    bars = {}
    for side, (cell, x, y) in out.ring_bars.items():
        bars[side] = largest(cell_shapes(shapes, cell, "Metal1.drawing")).moved(x, y)

    # Each piece is as wide as the side bar's Metal1 and overlaps it by M1.a
    overlap = tech["M1_a"]
    out.ring_corners = []
    for horizontal, vertical in RING_CORNERS:
        across, along = bars[horizontal], bars[vertical]
        if horizontal == "bottom":
            piece = Box(along.x0, across.y0, along.x1, max(across.y1, along.y0 + overlap))
        else:
            piece = Box(along.x0, min(across.y0, along.y1 - overlap), along.x1, across.y1)
        if piece.width < tech["M1_a"] - EPSILON:
            raise LayoutError(f"ring Metal1 at the {horizontal} {vertical} corner is "
                              f"{piece.width:g} um wide, under M1.a")
        out.add("Metal1.drawing", piece)
        out.ring_corners.append(piece)
    out.ring_metal = bars

    gaps = open_corners(bars, out.ring_corners)
    if gaps:
        raise LayoutError(f"ring Metal1 is open at the {', '.join(gaps)} corner")
    if not out.ring_ties:
        raise LayoutError("no VSS track is tied to the ring")
    loose = [tie for tie in out.ring_ties if not any(contains(bar, tie) for bar in bars.values())]
    if loose:
        raise LayoutError(f"{len(loose)} of {len(out.ring_ties)} VSS ties miss the ring Metal1")
    return out


def contains(outer, inner):
    return (outer.x0 <= inner.x0 + EPSILON and inner.x1 <= outer.x1 + EPSILON
            and outer.y0 <= inner.y0 + EPSILON and inner.y1 <= outer.y1 + EPSILON)


def runs(nets):
    start = 0
    for index in range(1, len(nets) + 1):
        if index == len(nets) or nets[index] != nets[start]:
            yield start, index, nets[start]
            start = index


def contacts_across(gate, tech):
    """Contact centres along a gate, centred, with poly enclosure Cnt.d."""
    contact, space, enclosure = tech["Cnt_a"], tech["Cnt_b"], tech["Cnt_d"]
    count = int((gate.width - 2 * enclosure + space) // (contact + space) + 1e-9)
    if count < 1:
        raise LayoutError(f"gate {gate.width} um long holds no contact")
    span = count * contact + (count - 1) * space
    first = tech.snap(gate.cx - span / 2 + contact / 2)
    return [tech.snap(first + index * (contact + space)) for index in range(count)]
