import math
import os
import sys

import gdstk

from sky130_layout import (LI, LICON, MCON, MET1, MET2, MET3, MET4, NWELL, PSDM, TAP, VIA1, VIA2, VIA3, Channel,
                           Drawing, boxes, generate_devices, outline, snap, check_spacing, write_gds)

TOP = "pbs_gainnet"

# DEVICE CELLS
# Resistor units are drawn one by one without a guard ring, so that the array
# can mix the 10 kohm unit with the shorter R1 at one pitch.
DEVICES = {
    "unit": ("res_high_po_0p35", dict(l=9.08, nx=1, guard=0)),
    "first": ("res_high_po_0p35", dict(l=8.98, nx=1, guard=0)),
    "switch": ("nfet_01v8_lvt", dict(w=4, l=0.15, nf=8)),
    "driver_n": ("nfet_01v8", dict(w=1, l=0.15, nf=1)),
    "driver_p": ("pfet_01v8", dict(w=2, l=0.15, nf=1)),
    "cf": ("cap_mim_m3_1", dict(w=8.31, l=8.31)),
}
RPM = (86, 20)

# RESISTOR ARRAY
# Two rows of units, every column a two-unit chain joined in the middle.
# Columns 0 and 81 are dummies, 1 to 32 and 49 to 80 hold Rf in the order
# P N N P, and 33 to 48 hold the input strings. Each string fills its
# columns A to H in that order, placed so that the units up to every tap
# sit symmetrically about the array's centre.
PITCH = 0.83
ROW = 13.94
COLUMNS = 82
RF_LEFT, INPUT_FIRST, RF_RIGHT = 1, 33, 49
STRING_COLUMNS = {"p": [7, 8, 5, 10, 3, 12, 1, 14], "n": [6, 9, 4, 11, 2, 13, 0, 15]}
UNIT_PAD = (4.485, 6.59)       # met1 end pad, distance from the unit's centre
FIRST_PAD = (4.435, 6.54)
UNIT_HALF = 6.82               # implant edge from the unit's centre
EDGE_PITCH = 0.6


def string_nodes(side):
    return ([f"in{side}", f"t1{side}", f"t2{side}", f"s3{side}1", f"t3{side}", f"s4{side}1", f"s4{side}2",
             f"s4{side}3", f"t4{side}"] + [f"s5{side}{index}" for index in range(1, 8)] + [f"t5{side}"])


def rf_nodes(side):
    ends = {"p": ("fp", "outn"), "n": ("fn", "outp")}[side]
    return [ends[0]] + [f"rf{side}{index}" for index in range(1, 64)] + [ends[1]]


def chain(columns, nodes):
    # Columns are taken up and down in turn, so neighbours in the chain
    # meet at the top or bottom edge of the array.
    nets = {}
    for index, column in enumerate(columns):
        first, middle, last = nodes[2 * index], nodes[2 * index + 1], nodes[2 * index + 2]
        nets[column] = (first, middle, last) if index % 2 == 0 else (last, middle, first)
    return nets


def array_plan():
    plan = {0: ("vss", "vss", "vss"), COLUMNS - 1: ("vss", "vss", "vss")}
    pattern = "pnnp"
    for side in "pn":
        rf_columns = [block + index for block in (RF_LEFT, RF_RIGHT) for index in range(32)
                      if pattern[index % 4] == side]
        plan.update(chain(rf_columns, rf_nodes(side)))
        plan.update(chain([INPUT_FIRST + local for local in STRING_COLUMNS[side]], string_nodes(side)))
    return plan


FIRST_UNITS = {INPUT_FIRST + STRING_COLUMNS["p"][0], INPUT_FIRST + STRING_COLUMNS["n"][0]}
TRUNK_NETS = ["inp", "inn"] + [f"t{index}{side}" for side in "pn" for index in range(1, 6)] + ["fp", "fn", "outp",
                                                                                              "outn"]

# CHANNEL TRACKS
# Nets brought down from the array take the upper tracks, nets brought up
# from the driver channel the lower ones, so the met4 drops never meet.
SWITCH_TRACKS = ["inp", "inn", "outn", "outp", "fp", "fn", "vsp", "vsn"] + \
    [f"t{index}{side}" for side in "pn" for index in range(1, 6)] + ["vss"] + [f"g{code}" for code in range(5)]
DRIVER_TRACKS = [[f"g{code}" for code in range(5)], [f"b{code}" for code in range(5)],
                 [f"sel{code}" for code in range(5)], ["vdd"], ["vss"]]
STUB = 0.3
UNIT_GAP = 0.8

# SWITCH UNITS
# One unit per tap and side, its strips on F (force), S (sense) or T (tap).
# Three fingers go to the force line (12 um) and five to the sense line
# (20 um), all sharing the tap strips and the gate. The N side is mirrored.
SWITCHES = [
    ("p", 0, "FTFTSTSTS"),
    ("p", 1, "FTFTSTSTS"),
    ("p", 2, "FTFTSTSTS"),
    ("p", 3, "FTFTSTSTS"),
    ("p", 4, "FTFTSTSTS"),
    ("n", 4, "STSTSTFTF"),
    ("n", 3, "STSTSTFTF"),
    ("n", 2, "STSTSTFTF"),
    ("n", 1, "STSTSTFTF"),
    ("n", 0, "STSTSTFTF"),
]


class GainDrawing(Drawing):
    def via1(self, x, y, net, half=0.16):
        self.rect(MET1, x - half, y - 0.16, x + half, y + 0.16, net)
        self.square(VIA1, x, y, 0.075)

    def stack(self, x, y, net):
        # met2 to met4 on one spot
        self.square(VIA2, x, y, 0.1)
        self.square(MET3, x, y, 0.25, net)
        self.square(VIA3, x, y, 0.1)
        self.square(MET4, x, y, 0.25, net)

    def tap_strip(self, x0, y0, x1, y1):
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(LI, x0, y0, x1, y1)
        self.rect(MET1, x0, y0, x1, y1, "vss")
        self.rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        horizontal = (x1 - x0) >= (y1 - y0)
        span = (x1 - x0) if horizontal else (y1 - y0)
        count = int((span - 0.6) // 0.51) + 1
        start = (x0 if horizontal else y0) + (span - (count - 1) * 0.51) / 2
        for index in range(count):
            along = start + index * 0.51
            cx, cy = (along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, along)
            self.square(LICON, cx, cy, 0.085)
            self.square(MCON, cx, cy, 0.085)

    def ring(self, x0, y0, x1, y1, width=0.58):
        self.tap_strip(x0, y0, x1, y0 + width)
        self.tap_strip(x0, y1 - width, x1, y1)
        self.tap_strip(x0, y0 + width, x0 + width, y1 - width)
        self.tap_strip(x1 - width, y0 + width, x1, y1 - width)


# TRACK CHANNELS
# Met3 tracks as in the shared channel, but a row may carry several nets
# whose spans do not overlap, and met4 drops reach a track from afar.
class TrackChannel(Channel):
    def __init__(self, drawing, rows, top, stub):
        super().__init__(drawing, [], top, stub)
        self.track_y, self.reach = {}, {}
        for index, row in enumerate(rows):
            for net in ([row] if isinstance(row, str) else row):
                self.track_y[net] = top - 0.6 - 0.8 * index
                self.reach[net] = []
        self.bottom = top - 0.8 * len(rows)


# TRANSISTOR UNITS
# A generated transistor with its strips and gate taken to a channel. At
# l = 0.15 the generator contacts the gate fingers at both ends in turn, so
# both pad rows are strapped and joined beside the guard ring.
class Transistor:
    def __init__(self, cell, left, edge, flip, columns, gate, body):
        self.cell, self.flip = cell, flip
        self.column_nets, self.gate_net, self.body_net = columns, gate, body
        self.ring = outline(boxes(cell, LI))
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.gate_x = self.ring[2] + 0.45
        self.width = self.gate_x + 0.15 - bx0
        self.ox = snap(left - bx0)
        self.oy = snap(edge + by1) if flip else snap(edge - by1)
        self.top = self.oy - by0 if flip else self.oy + by1
        self.bottom = self.oy - by1 if flip else self.oy + by0
        metal = boxes(cell, MET1)
        self.columns = sorted((m for m in metal if m[3] - m[1] > 0.8), key=lambda m: m[0])
        pads = [m for m in metal if m[3] - m[1] <= 0.8]
        self.top_pads = sorted((p for p in pads if p[1] > 0), key=lambda p: p[0])
        self.bottom_pads = sorted((p for p in pads if p[3] < 0), key=lambda p: p[0])
        assert len(self.columns) == len(columns)

    def at(self, x, y):
        return self.ox + x, (self.oy - y) if self.flip else (self.oy + y)

    def box(self, x0, y0, x1, y1):
        xa, ya = self.at(x0, y0)
        xb, yb = self.at(x1, y1)
        return xa, ya, xb, yb

    def draw(self, drawing, channel):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), x_reflection=self.flip))
        sign = -1 if self.flip else 1
        terminals = []

        # strips
        for column, net in zip(self.columns, self.column_nets):
            x, y = self.at((column[0] + column[2]) / 2, column[3] - 0.16)
            drawing.via1(x, y, net, 0.13)
            terminals.append((net, x, y))

        # gate straps
        top = self.top_pads
        drawing.rect(MET1, *self.box(top[0][0], top[0][1], self.gate_x + 0.15, top[0][3]), self.gate_net)
        if self.bottom_pads:
            bottom = self.bottom_pads
            drawing.rect(MET1, *self.box(bottom[0][0], bottom[0][1], self.gate_x + 0.15, bottom[0][3]),
                         self.gate_net)
            drawing.rect(MET1, *self.box(self.gate_x - 0.15, bottom[0][1], self.gate_x + 0.15, top[0][3]),
                         self.gate_net)
        x, y = self.at(self.gate_x, (top[0][1] + top[0][3]) / 2)
        drawing.via1(x, y, self.gate_net)
        terminals.append((self.gate_net, x, y))

        # guard ring tap in the corner
        x, y = self.at(self.ring[0] + 0.085, self.ring[3] - 0.085)
        drawing.mcon(x, y, self.body_net)
        drawing.square(VIA1, x, y, 0.075)
        terminals.append((self.body_net, x, y))

        for net, x, y in terminals:
            channel.stub(net, x, y, sign)


def place_row(cells, row, left, edge, flip):
    units = []
    x = left
    for kind, columns, gate, body in row:
        unit = Transistor(cells[kind], x, edge, flip, columns, gate, body)
        units.append(unit)
        x += unit.width + UNIT_GAP
    return units, x - UNIT_GAP


# EDGE TRACKS
# Each net that meets at an edge of the array gets a met2 track beyond it.
# Tracks whose spans do not overlap share a row.
def pack(spans):
    rows = []
    placed = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1])):
        for index, last in enumerate(rows):
            if low > last:
                rows[index] = high
                placed[net] = index
                break
        else:
            placed[net] = len(rows)
            rows.append(high)
    return placed, len(rows)


def build():
    cells = generate_devices(TOP, DEVICES)
    library = gdstk.Library(TOP)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell(TOP)
    drawing = GainDrawing(top)

    # SWITCH ROW
    switch_row = []
    for side, code, strips in SWITCHES:
        names = {"F": f"f{side}", "S": f"vs{side}", "T": f"t{5 - code}{side}"}
        switch_row.append(("switch", [names[letter] for letter in strips], f"g{code}", "vss"))

    # DRIVER ROW
    driver_row = []
    for code in range(5):
        sel, mid, gate = f"sel{code}", f"b{code}", f"g{code}"
        driver_row += [("driver_n", ["vss", mid], sel, "vss"), ("driver_p", ["vdd", mid], sel, "vdd"),
                       ("driver_p", ["vdd", gate], mid, "vdd"), ("driver_n", ["vss", gate], mid, "vss")]

    # FLOORPLAN
    # From the bottom: driver channel, drivers facing down, switches facing
    # up, switch channel, then the resistor array with Cf on either side.
    array_width = (COLUMNS - 1) * PITCH
    switch_width = sum(Transistor(cells[kind], 0, 0, False, columns, gate, body).width + UNIT_GAP
                       for kind, columns, gate, body in switch_row) - UNIT_GAP
    driver_width = sum(Transistor(cells[kind], 0, 0, True, columns, gate, body).width + UNIT_GAP
                       for kind, columns, gate, body in driver_row) - UNIT_GAP
    centre = array_width / 2

    driver_channel = TrackChannel(drawing, DRIVER_TRACKS, 0.0, STUB)
    driver_edge = 1.0
    drivers, _ = place_row(cells, driver_row, centre - driver_width / 2, driver_edge, True)
    (_, sy0), (_, sy1) = cells["switch"].bounding_box()
    switch_edge = max(unit.top for unit in drivers) + 2.5 + (sy1 - sy0)
    switches, _ = place_row(cells, switch_row, centre - switch_width / 2, switch_edge, False)
    switch_top = max(unit.top for unit in switches)
    channel_top = switch_top + 1.0 + 0.8 * len(SWITCH_TRACKS) + 0.4
    switch_channel = TrackChannel(drawing, SWITCH_TRACKS, channel_top, STUB)

    for unit in drivers:
        unit.draw(drawing, driver_channel)
    for unit in switches:
        unit.draw(drawing, switch_channel)

    # one well over each pair of driver PMOS
    for index in range(0, len(drivers), 4):
        pair = drivers[index + 1:index + 3]
        x0 = pair[0].ox + pair[0].cell.bounding_box()[0][0]
        x1 = pair[1].ox + pair[1].cell.bounding_box()[1][0]
        drawing.rect(NWELL, x0, pair[0].bottom, x1, pair[0].top)

    # RESISTOR ARRAY
    plan = array_plan()
    bottom_spans, top_spans = {}, {}
    for column, (bottom, middle, upper) in plan.items():
        if bottom != "vss":
            bottom_spans.setdefault(bottom, []).append(column)
            top_spans.setdefault(upper, []).append(column)

    # met4 drops: the first taps leave from the joint in the middle of
    # their column, every other net from its edge track
    drops = {}
    for side in "pn":
        drops[f"t1{side}"] = ("middle", INPUT_FIRST + STRING_COLUMNS[side][0])
    used = set(column for _, column in drops.values())
    wanted = [(net, "top", top_spans[net]) for net in TRUNK_NETS if net in top_spans] + \
             [(net, "bottom", bottom_spans[net]) for net in TRUNK_NETS if net in bottom_spans]
    for net, edge, columns in sorted(wanted, key=lambda item: max(item[2]) - min(item[2])):
        low, high = min(columns), max(columns)
        middle = (low + high) / 2
        free = sorted((column for column in range(COLUMNS) if column not in used),
                      key=lambda column: (max(low - column, column - high, 0), abs(column - middle)))
        drops[net] = (edge, free[0])
        used.add(free[0])

    def spans(edge_spans, edge):
        result = {}
        for net, columns in edge_spans.items():
            if len(columns) < 2 and net not in drops:
                continue
            reach = list(columns)
            if net in drops and drops[net][0] == edge:
                reach.append(drops[net][1])
            result[net] = (min(reach), max(reach))
        return result

    bottom_rows, bottom_count = pack(spans(bottom_spans, "bottom"))
    top_rows, top_count = pack(spans(top_spans, "top"))

    ring_width = 0.58
    ring_gap = 1.0
    ring_y0 = channel_top + 1.5
    row0 = ring_y0 + ring_width + ring_gap + EDGE_PITCH * (bottom_count - 1) + 0.3 + 0.6 + UNIT_HALF
    row1 = row0 + ROW
    bottom_track = {net: row0 - UNIT_HALF - 0.6 - EDGE_PITCH * index for net, index in bottom_rows.items()}
    top_track = {net: row1 + UNIT_HALF + 0.6 + EDGE_PITCH * index for net, index in top_rows.items()}
    ring_y1 = row1 + UNIT_HALF + 0.6 + EDGE_PITCH * (top_count - 1) + 0.3 + ring_gap + ring_width
    ring_x0 = -0.635 - ring_gap - ring_width
    ring_x1 = array_width + 0.635 + ring_gap + ring_width

    # units, implants and the joints in the middle of each column
    for column in range(COLUMNS):
        x = column * PITCH
        lower = "first" if column in FIRST_UNITS else "unit"
        top.add(gdstk.Reference(cells[lower], (x, row0)))
        top.add(gdstk.Reference(cells["unit"], (x, row1)))
        pad = FIRST_PAD if lower == "first" else UNIT_PAD
        drawing.rect(MET1, x - 0.125, row0 + pad[0], x + 0.125, row1 - UNIT_PAD[0], plan[column][1])
    drawing.rect(PSDM, -0.285, row0 - 6.73, array_width + 0.285, row1 + 6.73)
    drawing.rect(RPM, -0.635, row0 - UNIT_HALF, array_width + 0.635, row1 + UNIT_HALF)

    # pads to edge tracks
    for column, (bottom, middle, upper) in plan.items():
        x = column * PITCH
        pad = FIRST_PAD if column in FIRST_UNITS else UNIT_PAD
        if bottom in bottom_track:
            y = bottom_track[bottom]
            drawing.rect(MET1, x - 0.13, y, x + 0.13, row0 - pad[0], bottom)
            drawing.via1(x, y, bottom)
        if upper in top_track:
            y = top_track[upper]
            drawing.rect(MET1, x - 0.13, row1 + UNIT_PAD[0], x + 0.13, y, upper)
            drawing.via1(x, y, upper)
    for tracks, edge_spans in ((bottom_track, spans(bottom_spans, "bottom")), (top_track, spans(top_spans, "top"))):
        for net, y in tracks.items():
            low, high = edge_spans[net]
            drawing.rect(MET2, low * PITCH - 0.2, y - 0.14, high * PITCH + 0.2, y + 0.14, net)

    # drops to the switch channel
    for net, (edge, column) in drops.items():
        x = column * PITCH
        if edge == "middle":
            y = row0 + ROW / 2
            drawing.via1(x, y, net)
            drawing.rect(MET2, x - 0.16, y - 0.2, x + 0.16, y + 0.2, net)
        else:
            y = (bottom_track if edge == "bottom" else top_track)[net]
        drawing.stack(x, y, net)
        switch_channel.trunk(net, x, y)

    # GUARD RING AND DUMMIES
    drawing.ring(ring_x0, ring_y0, ring_x1, ring_y1, ring_width)
    for column in (0, COLUMNS - 1):
        x = column * PITCH
        edge_x = ring_x0 + ring_width if column == 0 else ring_x1 - ring_width
        for y in (row0 - 5.5, row0 + ROW / 2, row1 + 5.5):
            drawing.rect(MET1, min(edge_x, x), y - 0.2, max(edge_x, x), y + 0.2, "vss")
    ring_drop = (ring_x0 + ring_width / 2, ring_y0 + ring_width / 2)
    drawing.via1(*ring_drop, "vss")
    drawing.square(MET2, *ring_drop, 0.2, "vss")
    drawing.stack(*ring_drop, "vss")
    switch_channel.trunk("vss", *ring_drop)

    # FEEDBACK CAPACITORS
    # Top plate on F, bottom plate on the output, mirrored about the array.
    cap = cells["cf"]
    met4 = sorted(boxes(cap, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    plate, strip = met4[-1], met4[0]
    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    cap_y = (ring_y0 + ring_y1) / 2
    for side, top_net, bottom_net in (("p", "fp", "outn"), ("n", "fn", "outp")):
        if side == "p":
            cap_x = ring_x0 - 2.0 - cx1
            top.add(gdstk.Reference(cap, (cap_x, cap_y)))
            world = lambda b: (cap_x + b[0], cap_y + b[1], cap_x + b[2], cap_y + b[3])
        else:
            cap_x = ring_x1 + 2.0 + cx1
            top.add(gdstk.Reference(cap, (cap_x, cap_y), rotation=math.pi, x_reflection=True))
            world = lambda b: (cap_x - b[2], cap_y + b[1], cap_x - b[0], cap_y + b[3])
        for box, net in ((world(plate), top_net), (world(strip), bottom_net)):
            x = (box[0] + box[2]) / 2
            switch_channel.trunk(net, x, box[1] + 0.5)

    # DRIVER OUTPUTS AND GROUND TO THE SWITCH CHANNEL
    for code in range(5):
        four = drivers[4 * code:4 * code + 4]
        x = snap((four[2].ox + four[3].ox) / 2)
        driver_channel.reach[f"g{code}"].append(x)
        driver_channel.drawing.square(VIA3, x, driver_channel.track_y[f"g{code}"], 0.1)
        switch_channel.trunk(f"g{code}", x, driver_channel.track_y[f"g{code}"])
    left = min(ring_x0, switches[0].ox - 3.0, drivers[0].ox - 3.0) - 14.0
    x = left + 1.0
    driver_channel.reach["vss"].append(x)
    driver_channel.drawing.square(VIA3, x, driver_channel.track_y["vss"], 0.1)
    switch_channel.trunk("vss", x, driver_channel.track_y["vss"])

    # PORTS
    ports = {"switch": ["inp", "inn", "fp", "fn", "outp", "outn", "vsp", "vsn"],
             "driver": ["vdd", "vss"] + [f"sel{code}" for code in range(5)]}
    for channel, names in ((switch_channel, ports["switch"]), (driver_channel, ports["driver"])):
        for net in names:
            if net.startswith("sel"):
                x = min(channel.reach[net])
            else:
                channel.reach[net].append(left)
                x = left
            drawing.pin(MET3, net, x, channel.track_y[net], 0.3, 0.3)
    switch_channel.draw()
    driver_channel.draw()

    # CHECKS
    check_spacing(drawing)
    return library, top


def main():
    out = os.path.abspath(sys.argv[1])
    library, top = build()
    write_gds(library, top, out)


if __name__ == "__main__":
    main()
