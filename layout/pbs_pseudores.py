import math
import os
import sys

import gdstk

from sky130_layout import (DIFF, DNWELL, MCON, MET1, MET2, MET3, NWELL, TAP, VIA1, VIA2, Drawing, generate_devices,
                           middle, snap)

TOP = "pbs_pseudores"

# DEVICE CELLS
# w is the width of one finger
DEVICES = {
    "stack": ("pfet_01v8_lvt", dict(w=4, l=2, nf=2)),
    "limit": ("pfet_01v8", dict(w=2, l=0.7, nf=1)),
    "wide": ("nfet_01v8_lvt", dict(w=4, l=0.5, nf=1)),
    "narrow": ("nfet_01v8_lvt", dict(w=0.42, l=8, nf=1)),
    "sink": ("nfet_01v8", dict(w=0.42, l=4, nf=2)),
}

# PAIR CELL GEOMETRY
# The cell is drawn with the track band at the bottom and the deep n-well
# pocket at the top. Rows alternate with a mirrored copy.
WIDTH = 8.8
BAND = 1.8
TRACK_Y = {"vss": 0.35, "P": 0.95, "N": 1.5}
WELL_TO_DNWELL = 4.55  # nwell.7 asks 4.5 um from any other n-well
RING_OUT, RING_IN = 0.4, 1.03  # nwell.5a
PSD_TO_NWELL = 0.13
WIRE = 0.23
RAIL = 0.3
STACK_X0 = 0.15

# ARRAY
# Pairs in the order P N N P along a row and N P P N on the next, so both
# stacks share one centroid. Each stack runs as a serpentine, left to right
# on even rows.
COLUMNS = 8
ROWS = 4
DUMMY_WIDTH = 7.6  # keeps its n-well 1.27 um from the first stack (nwell.2a)
PATTERN = ["PNNPPNNP", "NPPNNPPN"]


# CONTACTS
def mcon(drawing, x, y, horizontal=True):
    drawing.centred(MCON, x, y, 0.17, 0.17)
    drawing.centred(MET1, x, y, 0.29 if horizontal else 0.23, 0.23 if horizontal else 0.29)


def via1(drawing, x, y):
    drawing.centred(VIA1, x, y, 0.15, 0.15)
    drawing.centred(MET1, x, y, 0.32, 0.32)
    drawing.centred(MET2, x, y, 0.32, 0.32)


def via2(drawing, x, y):
    drawing.centred(VIA2, x, y, 0.2, 0.2)
    drawing.centred(MET2, x, y, 0.4, 0.4)
    drawing.centred(MET3, x, y, 0.5, 0.5)


# A generated device placed at a quarter turn, centred on its bounding box
class Device:

    def __init__(self, cell, turns, x, y):
        self.cell = cell
        self.turns = turns % 4
        polygons = cell.polygons
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        cx, cy = self._rotate((bx0 + bx1) / 2, (by0 + by1) / 2)
        self.origin = (snap(x - cx), snap(y - cy))
        self.reference = gdstk.Reference(cell, self.origin, rotation=self.turns * math.pi / 2)
        self.bbox = self.map((bx0, by0, bx1, by1))

        # pins in the generator's own frame: strips over the diffusion, gate pads beyond it
        diff = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == DIFF]
        dy0 = min(b[0][1] for b in diff)
        dy1 = max(b[1][1] for b in diff)
        strips, gates = [], []
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) != MET1:
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            box = (x0, y0, x1, y1)
            if y0 >= dy0 - 0.01 and y1 <= dy1 + 0.01:
                strips.append(box)
            else:
                gates.append(box)
        self.strips = [self.map(b) for b in sorted(strips)]
        self.gates = [self.map(b) for b in sorted(gates)]
        taps = [p.bounding_box() for p in polygons if (p.layer, p.datatype) == TAP]
        self.ring = self.map((min(b[0][0] for b in taps), min(b[0][1] for b in taps),
                              max(b[1][0] for b in taps), max(b[1][1] for b in taps)))

    def _rotate(self, x, y):
        for _ in range(self.turns):
            x, y = -y, x
        return x, y

    def map(self, box):
        x0, y0 = self._rotate(box[0], box[1])
        x1, y1 = self._rotate(box[2], box[3])
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        ox, oy = self.origin
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)


# PAIR CELL
def place_stack(devices):
    (x0, y0), (x1, y1) = devices["stack"].bounding_box()
    return Device(devices["stack"], 0, STACK_X0 + (x1 - x0) / 2, BAND + (y1 - y0) / 2)


# Devices, wells and wiring that pbs_replica copies too. The caller draws the
# rails and the stack's outer strips and gates.
def draw_pair(drawing, devices):
    # stack devices in their own n-well, body on the middle node
    stack = place_stack(devices)
    dnwell_y0 = stack.bbox[3] + WELL_TO_DNWELL
    pocket_y0 = dnwell_y0 + RING_IN

    # sinks on the substrate, turned so that the drain is at the top
    sink_cell = devices["sink"]
    sink_w = sink_cell.bounding_box()[1][1] - sink_cell.bounding_box()[0][1]
    sink_h = sink_cell.bounding_box()[1][0] - sink_cell.bounding_box()[0][0]
    sink_top = dnwell_y0 - RING_OUT - PSD_TO_NWELL
    sink = Device(sink_cell, 3, stack.bbox[2] + PSD_TO_NWELL + sink_w / 2, sink_top - sink_h / 2)

    # followers in the isolated p-well, the narrow one turned upright
    narrow_cell = devices["narrow"]
    narrow_w = narrow_cell.bounding_box()[1][1] - narrow_cell.bounding_box()[0][1]
    narrow_h = narrow_cell.bounding_box()[1][0] - narrow_cell.bounding_box()[0][0]
    narrow = Device(narrow_cell, 1, RING_IN + PSD_TO_NWELL + narrow_w / 2,
                    pocket_y0 + PSD_TO_NWELL + narrow_h / 2)
    wide_cell = devices["wide"]
    wide_w = wide_cell.bounding_box()[1][0] - wide_cell.bounding_box()[0][0]
    wide_h = wide_cell.bounding_box()[1][1] - wide_cell.bounding_box()[0][1]
    wide = Device(wide_cell, 0, narrow.bbox[2] + 0.4 + wide_w / 2, pocket_y0 + PSD_TO_NWELL + wide_h / 2)

    # limit device in the n-well between pockets, gate at the bottom
    limit_cell = devices["limit"]
    limit_w = limit_cell.bounding_box()[1][0] - limit_cell.bounding_box()[0][0]
    separator_x0 = wide.bbox[2] + PSD_TO_NWELL
    assert separator_x0 + limit_w <= WIDTH + 1e-6, separator_x0 + limit_w
    wide_drain = wide.strips[1]
    limit = Device(limit_cell, 2, WIDTH - limit_w / 2, middle(wide_drain)[1])

    pocket_y1 = narrow.bbox[3] + PSD_TO_NWELL
    height = snap(pocket_y1 + RING_IN)
    for device in (stack, sink, narrow, wide, limit):
        drawing.cell.add(device.reference)

    # WELLS
    drawing.rect(DNWELL, 0, dnwell_y0, WIDTH, height)
    drawing.rect(NWELL, -RING_OUT, dnwell_y0 - RING_OUT, WIDTH + RING_OUT, pocket_y0)
    drawing.rect(NWELL, -RING_OUT, pocket_y1, WIDTH + RING_OUT, height + RING_OUT)
    drawing.rect(NWELL, -RING_OUT, dnwell_y0 - RING_OUT, RING_IN, height + RING_OUT)
    drawing.rect(NWELL, separator_x0, dnwell_y0 - RING_OUT, WIDTH + RING_OUT, height + RING_OUT)

    # RAIL HEIGHTS
    rails = {"vss": TRACK_Y["vss"]}
    sink_gate = sink.gates[-1]
    rails["vbn"] = snap(sink_gate[3] - 1.2)
    limit_gate = limit.gates[0]
    rails["vbp"] = snap(middle(limit_gate)[1])
    narrow_drain = narrow.strips[1]
    rails["vdd"] = snap(middle(narrow_drain)[1])

    # STACK MIDDLE STRIP
    centre = stack.strips[1]
    ring = stack.ring
    cx = middle(centre)[0]
    drawing.rect(MET1, centre[0], ring[1], centre[2], centre[3])
    mcon(drawing, cx, ring[1] + 0.085)
    pm_x = ring[0] + 0.085
    mcon(drawing, pm_x, middle(centre)[1], horizontal=False)

    # MIDDLE NODE
    wide_gate = wide.gates[0]
    drawing.rect(MET1, pm_x - WIRE / 2, middle(centre)[1], pm_x + WIRE / 2, wide_gate[3])
    drawing.rect(MET1, pm_x - WIRE / 2, wide_gate[1], wide_gate[2], wide_gate[3])

    # GATE NODE
    narrow_source = narrow.strips[0]
    pg_x = middle(narrow_source)[0]
    drawing.rect(MET1, pg_x - WIRE / 2, stack.gates[0][1], pg_x + WIRE / 2, narrow_source[3])
    sink_drain = max(sink.strips, key=lambda b: b[1])
    drawing.rect(MET1, pg_x - WIRE / 2, sink_drain[1], sink_drain[2], sink_drain[3])
    ring_y = max(narrow.ring[1], wide.ring[1]) + 0.085
    wide_source = wide.strips[0]
    drawing.rect(MET1, pg_x - WIRE / 2, ring_y - WIRE / 2, wide_source[2], ring_y + WIRE / 2)
    drawing.rect(MET1, wide_source[0], ring_y - WIRE / 2, wide_source[2], wide_source[3])
    mcon(drawing, pg_x, narrow.ring[1] + 0.085, horizontal=False)
    mcon(drawing, middle(wide_source)[0], wide.ring[1] + 0.085, horizontal=False)

    # FOLLOWER DRAIN
    limit_drain = min(limit.strips, key=lambda b: b[0])
    pd_y = middle(limit_drain)[1]
    drawing.rect(MET1, wide_drain[0], pd_y - WIRE / 2, limit_drain[2], pd_y + WIRE / 2)

    # SUPPLY
    limit_source = max(limit.strips, key=lambda b: b[0])
    drawing.rect(MET1, limit_source[0], limit_source[1], limit_source[2], rails["vdd"] + 0.16)
    mcon(drawing, middle(limit_source)[0], limit.ring[3] - 0.085, horizontal=False)
    via1(drawing, middle(limit_source)[0], rails["vdd"])
    via1(drawing, middle(narrow_drain)[0], rails["vdd"])
    via1(drawing, middle(limit_gate)[0], rails["vbp"])

    # SINKS
    sink_source = min(sink.strips, key=lambda b: b[1])
    sx = middle(sink_source)[0]
    drawing.rect(MET1, sink_source[0], TRACK_Y["vss"] - 0.16, sink_source[2], sink_source[3])
    mcon(drawing, sx, sink.ring[1] + 0.085)
    via1(drawing, sx, TRACK_Y["vss"])
    lower, upper = sorted(sink.gates, key=lambda b: b[1])
    drawing.rect(MET1, lower[0], lower[1], lower[2], upper[3])
    via1(drawing, middle(upper)[0], rails["vbn"])

    return stack, rails, height


def pair_cell(devices):
    drawing = Drawing(gdstk.Cell(f"{TOP}_pair"))
    stack, rails, height = draw_pair(drawing, devices)

    # RAILS
    for y in rails.values():
        drawing.rect(MET2, 0, y - RAIL / 2, WIDTH, y + RAIL / 2)

    # STACK OUTER STRIPS
    # Both run down into the track band, where the array joins them.
    left, _, right = stack.strips
    for strip in (left, right):
        drawing.rect(MET1, strip[0], TRACK_Y["P"] - 0.2, strip[2], strip[3])
    gates = stack.gates
    drawing.rect(MET1, gates[0][0], gates[0][1], gates[-1][2], gates[-1][3])

    geometry = {
        "height": height,
        "left": middle(left)[0],
        "right": middle(right)[0],
        "rails": rails,
    }
    return drawing.cell, geometry


# DUMMY CELL
# A stack device at each row end, every terminal and its well on vss, so the
# outer pairs see the same neighbours as the inner ones.
def dummy_cell(devices):
    drawing = Drawing(gdstk.Cell(f"{TOP}_dummy"))
    stack = place_stack(devices)
    drawing.cell.add(stack.reference)
    drawing.rect(MET2, 0, TRACK_Y["vss"] - RAIL / 2, DUMMY_WIDTH, TRACK_Y["vss"] + RAIL / 2)
    left = stack.strips[0]
    for strip in stack.strips:
        drawing.rect(MET1, strip[0], TRACK_Y["vss"] - 0.16, strip[2], strip[3])
        via1(drawing, middle(strip)[0], TRACK_Y["vss"])
    mcon(drawing, middle(stack.strips[1])[0], stack.ring[1] + 0.085)
    gates = stack.gates
    drawing.rect(MET1, left[0], gates[0][1], gates[-1][2], gates[-1][3])
    drawing.rect(MET1, left[0], left[3], left[2], gates[0][1])
    return drawing.cell


# ARRAY
def chains():
    order = {"P": [], "N": []}
    for row in range(ROWS):
        pattern = PATTERN[row % 2]
        columns = range(COLUMNS) if row % 2 == 0 else range(COLUMNS - 1, -1, -1)
        for column in columns:
            order[pattern[column]].append((row, column))
    return order


def build(path):
    devices = generate_devices(TOP, DEVICES, keep_boundary=True)
    pair, geometry = pair_cell(devices)
    dummy = dummy_cell(devices)
    height = geometry["height"]
    top = gdstk.Cell(TOP)
    drawing = Drawing(top)

    # row 0 is mirrored, so rows 0 and 1 face with their track bands and
    # rows 1 and 2 share one deep n-well
    def row_y(row, y):
        base = row * height
        return base + height - y if row % 2 == 0 else base + y

    array_right = COLUMNS * WIDTH
    for row in range(ROWS):
        cells = [(-DUMMY_WIDTH, dummy), (array_right, dummy)]
        cells += [(column * WIDTH, pair) for column in range(COLUMNS)]
        for x, cell in cells:
            if row % 2 == 0:
                top.add(gdstk.Reference(cell, (x, row * height + height), x_reflection=True))
            else:
                top.add(gdstk.Reference(cell, (x, row * height)))

    outer_left = -DUMMY_WIDTH
    outer_right = array_right + DUMMY_WIDTH
    link_x = {"right": {"P": outer_right + 1.0, "N": outer_right + 2.0},
              "left": {"P": outer_left - 1.0, "N": outer_left - 2.0}}
    strap_x = {name: outer_right + 3.0 + index for index, name in enumerate(("vdd", "vss", "vbn", "vbp"))}
    port_x = outer_left - 3.0

    def strip_x(column, side):
        return column * WIDTH + geometry[side]

    def track(row, stack, x0, x1, vias):
        y = row_y(row, TRACK_Y[stack])
        drawing.rect(MET2, x0, y - RAIL / 2, x1, y + RAIL / 2)
        for x in vias:
            via1(drawing, x, y)

    # SERIES STACKS
    ports = {}
    for stack, order in chains().items():
        def pins(index):
            row, column = order[index]
            forward = row % 2 == 0
            return (strip_x(column, "left" if forward else "right"),
                    strip_x(column, "right" if forward else "left"))

        first_in, _ = pins(0)
        row0 = order[0][0]
        track(row0, stack, port_x, first_in, [first_in])
        ports["a" + stack.lower()] = (port_x, row_y(row0, TRACK_Y[stack]))
        for index in range(len(order) - 1):
            row, _ = order[index]
            next_row, _ = order[index + 1]
            _, out_x = pins(index)
            in_x, _ = pins(index + 1)
            if row == next_row:
                track(row, stack, out_x, in_x, [out_x, in_x])
                continue
            side = "right" if row % 2 == 0 else "left"
            x = link_x[side][stack]
            track(row, stack, out_x, x, [out_x])
            track(next_row, stack, x, in_x, [in_x])
            y0, y1 = row_y(row, TRACK_Y[stack]), row_y(next_row, TRACK_Y[stack])
            drawing.rect(MET3, x - 0.25, min(y0, y1) - 0.25, x + 0.25, max(y0, y1) + 0.25)
            via2(drawing, x, y0)
            via2(drawing, x, y1)
        _, last_out = pins(len(order) - 1)
        last_row = order[-1][0]
        track(last_row, stack, port_x, last_out, [last_out])
        ports["b" + stack.lower()] = (port_x, row_y(last_row, TRACK_Y[stack]))

    # SUPPLY AND BIAS STRAPS
    for name, x in strap_x.items():
        ys = [row_y(row, geometry["rails"][name]) for row in range(ROWS)]
        for y in ys:
            drawing.rect(MET2, array_right, y - RAIL / 2, x, y + RAIL / 2)
            via2(drawing, x, y)
        drawing.rect(MET3, x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25)
        drawing.pin(MET3, name, x, (min(ys) + max(ys)) / 2, 0.5, 0.5)

    # PORTS
    for name, (x, y) in ports.items():
        drawing.pin(MET2, name, x + 0.2, y, 0.4, RAIL)

    library = gdstk.Library(TOP, unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
