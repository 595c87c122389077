import math
import sys

import gdstk

import pbs_pseudores
from pbs_pseudores import RAIL, RING_OUT, TRACK_Y, WIDTH, WIRE
from sky130_layout import (DIFF, LI, MCON, MET1, MET2, MET3, MET4, NWELL, VIA1, VIA3, Channel, Drawing, boxes,
                           generate_devices, middle, outline, snap, check_spacing, write_gds)

TOP = "pbs_replica"

# DEVICE CELLS
# The replica pair takes the generator settings of the stack pair, so that it
# matches the stacks it stands for. Row devices have their gate contacts on
# one side, which faces the channel.
DEVICES = {
    **pbs_pseudores.DEVICES,
    "modes": ("pfet_01v8", dict(w=1, l=4, nf=37)),
    "steps": ("pfet_01v8", dict(w=1, l=4, nf=14)),
    "input": ("pfet_01v8", dict(w=1, l=1, nf=13)),
    "switch": ("pfet_01v8", dict(w=0.42, l=2, nf=1)),
    "plogic": ("pfet_01v8", dict(w=0.42, l=0.15, nf=1)),
    "nlogic": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1)),
    "divider": ("nfet_01v8", dict(w=1, l=4, nf=9)),
    "compare": ("nfet_01v8", dict(w=1, l=4, nf=4)),
    "resistor": ("res_high_po_0p35", dict(l=40, nx=20, snake=1)),
    "zero": ("res_high_po_0p35", dict(l=40, nx=33, snake=1)),
    "cap": ("cap_mim_m3_1", dict(w=38, l=40)),
}


# DRAWING
class ReplicaDrawing(Drawing):
    def via1(self, x, y, net):
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.square(VIA1, x, y, 0.075)
        self.rect(MET2, x - 0.14, y - 0.16, x + 0.14, y + 0.16, net)

    def via3(self, x, y, net):
        self.square(VIA3, x, y, 0.1)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        self.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)


# CHANNEL
# A net that both rows reach has a second track for the lower row, joined to
# the first on met4 beyond the rows.
STUB = 0.28
LOWER = "/lower"


class ReplicaChannel(Channel):
    def key(self, net, sign):
        lower = net + LOWER
        return lower if sign > 0 and lower in self.track_y else net

    def net(self, key):
        return key[:-len(LOWER)] if key.endswith(LOWER) else key

    def trunk(self, net, x, y0):
        # met4 from below the channel up to the net's track
        key = self.key(net, 1)
        track = self.track_y[key]
        self.drawing.rect(MET4, x - 0.3, y0, x + 0.3, track + 0.25, net)
        self.drawing.via3(x, track, net)
        self.reach[key].append(x)

    def draw(self):
        right = max(max(xs) for xs in self.reach.values() if xs) + 1.5
        for key in self.track_y:
            if not key.endswith(LOWER):
                continue
            net = self.net(key)
            y0, y1 = self.track_y[key], self.track_y[net]
            self.drawing.rect(MET4, right - 0.3, y0 - 0.25, right + 0.3, y1 + 0.25, net)
            self.drawing.via3(right, y0, net)
            self.drawing.via3(right, y1, net)
            self.reach[key].append(right)
            self.reach[net].append(right)
            right += 1.0
        super().draw()


# ROW UNITS
# A generated transistor whose gate side faces the channel. Columns are the
# source and drain strips from left to right; None leaves the inner node of
# a series string unconnected.
class Unit:
    def __init__(self, cell, x0, edge, flip, columns, gate, ring):
        self.cell, self.flip = cell, flip
        self.columns_nets, self.gate_net, self.ring_net = columns, gate, ring
        self.ring = outline(boxes(cell, LI))
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.width = bx1 - bx0
        self.height = by1 - by0
        self.ox = snap(x0 - bx0)
        self.oy = snap(edge + by1) if flip else snap(edge - by1)
        diff = outline(boxes(cell, DIFF))
        metal = boxes(cell, MET1)
        self.strips = sorted((m for m in metal if m[1] >= diff[1] - 0.01 and m[3] <= diff[3] + 0.01),
                             key=lambda m: m[0])
        self.pads = sorted((m for m in metal if m[1] > diff[3]), key=lambda m: m[0])
        assert len(self.strips) == len(columns), (cell.name, len(self.strips), len(columns))

    def at(self, x, y):
        return self.ox + x, (self.oy - y) if self.flip else (self.oy + y)

    def draw(self, drawing, channel):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), x_reflection=self.flip))
        sign = -1 if self.flip else 1
        terminals = []

        # source and drain strips
        for strip, net in zip(self.strips, self.columns_nets):
            if net is None:
                continue
            x, y = self.at((strip[0] + strip[2]) / 2, strip[3] - 0.16)
            drawing.via1(x, y, net)
            terminals.append((net, x, y))

        # A finger with both ends on one net is a dummy: its gate goes to that
        # net too, so that it is shorted and drops out of the comparison.
        dummies = [index for index in range(len(self.pads))
                   if self.columns_nets[index] is not None and self.columns_nets[index] == self.columns_nets[index + 1]]
        real = [index for index in range(len(self.pads)) if index not in dummies]
        for index in dummies:
            pad = self.pads[index]
            if index == 0:
                strip = self.strips[0]
                box = (strip[0], strip[3] - 0.2, pad[0] + 0.5, pad[3])
            else:
                strip = self.strips[index + 1]
                box = (pad[2] - 0.5, strip[3] - 0.2, strip[2], pad[3])
            xa, ya = self.at(box[0], box[1])
            xb, yb = self.at(box[2], box[3])
            drawing.rect(MET1, xa, ya, xb, yb, self.columns_nets[index])

        # live gate pads joined, brought out beside the ring or, past a
        # dummy, from the last live pad
        first, last = self.pads[real[0]], self.pads[real[-1]]
        pad_y0, pad_y1 = first[1], first[3]
        if dummies and dummies[-1] == len(self.pads) - 1:
            gate_x = (last[0] + last[2]) / 2
            right = last[2]
        else:
            gate_x = self.ring[2] + 0.45
            right = gate_x
        xa, ya = self.at(first[0], pad_y0)
        xb, yb = self.at(right, pad_y1)
        drawing.rect(MET1, xa, ya, xb, yb, self.gate_net)
        x, y = self.at(gate_x, (pad_y0 + pad_y1) / 2)
        drawing.via1(x, y, self.gate_net)
        terminals.append((self.gate_net, x, y))

        # guard ring tap in the corner
        x, y = self.at(self.ring[0] + 0.085, self.ring[3] - 0.085)
        drawing.mcon(x, y, self.ring_net)
        drawing.via1(x, y, self.ring_net)
        terminals.append((self.ring_net, x, y))

        for net, x, y in terminals:
            channel.stub(net, x, y, sign)


# REPLICA PAIR
# Copy of one stack pair of the pseudo-resistor, drawn by its own code. Its
# track band carries drn and mid out on the tracks of the P and N chains. The
# right finger of the stack is a dummy whose ends and gate are all on mid.
BAND_Y = {"vss": TRACK_Y["vss"], "drn": TRACK_Y["P"], "mid": TRACK_Y["N"]}


def pair_cell(devices):
    drawing = Drawing(gdstk.Cell(f"{TOP}_pair"))
    stack, heights, _ = pbs_pseudores.draw_pair(drawing, devices)
    left, centre, right = stack.strips
    rails = dict(BAND_Y, **heights)

    # RAILS
    # drn and mid start at their own strips
    for name, y in rails.items():
        x0 = 0
        if name == "drn":
            x0 = middle(left)[0]
        if name == "mid":
            x0 = middle(right)[0]
        drawing.rect(MET2, x0 - 0.16, y - RAIL / 2, WIDTH, y + RAIL / 2)

    # STACK OUTER STRIPS
    drawing.rect(MET1, left[0], BAND_Y["drn"] - 0.2, left[2], left[3])
    pbs_pseudores.via1(drawing, middle(left)[0], BAND_Y["drn"])
    drawing.rect(MET1, right[0], BAND_Y["mid"] - 0.2, right[2], right[3])
    pbs_pseudores.via1(drawing, middle(right)[0], BAND_Y["mid"])
    ring_y = stack.ring[1] + 0.085
    drawing.rect(MET1, centre[0], ring_y - WIRE / 2, right[2], ring_y + WIRE / 2)
    dummy_gate = stack.gates[-1]
    drawing.rect(MET1, dummy_gate[2] - 0.5, right[3] - 0.2, right[2], dummy_gate[3])

    return drawing.cell, rails


# RESISTOR AND CAPACITOR
# A snake resistor turned upside down, so that both ends face the channel
class Resistor:
    def __init__(self, cell, x0, edge, ends, ring_net):
        self.cell, self.ends_nets, self.ring_net = cell, ends, ring_net
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.width = bx1 - bx0
        # half a turn: local (x, y) goes to (ox - x, oy - y)
        self.ox = snap(x0 + bx1)
        self.oy = snap(edge + by0)
        li = boxes(cell, LI)
        self.ring = outline(li)
        ring_height = self.ring[3] - self.ring[1]
        ends = [b for b in li if (b[3] - b[1]) < ring_height / 2 and (b[2] - b[0]) < 1.0]
        self.ends = sorted((self.turn(b) for b in ends), key=lambda b: b[0])
        assert len(self.ends) == 2, self.ends

    def turn(self, box):
        return (self.ox - box[2], self.oy - box[3], self.ox - box[0], self.oy - box[1])

    def draw(self, drawing, channel):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), rotation=math.pi))
        for end, net in zip(self.ends, self.ends_nets):
            drawing.rect(MET1, *end, net)
            cx = (end[0] + end[2]) / 2
            for y in (end[3] - 0.3, end[3] - 0.8, end[1] + 0.3):
                drawing.square(MCON, cx, y, 0.085)
            drawing.via1(cx, end[3] - 0.2, net)
            channel.stub(net, cx, end[3] - 0.2, 1)
        ring = self.turn(self.ring)
        x, y = ring[0] + 0.085, ring[3] - 0.085
        drawing.mcon(x, y, self.ring_net)
        drawing.via1(x, y, self.ring_net)
        channel.stub(self.ring_net, x, y, 1)


# FLOORPLAN
# The PMOS mirror row sits above a channel of met3 tracks, the replica pair,
# the other transistors, the divider, the zero resistor and the capacitor
# below it. The pair is at the left edge, where the stacks will be.
# The upper rows' tracks come first. Nets of both rows have a second track
# below them, so that no stub of one row crosses a stub of the other.
SHARED = ["vdd", "vbm", "pf", "sa", "sb", "sc", "vbo"]
TRACKS = (SHARED + [net + LOWER for net in SHARED]
          + ["ib", "nb1", "fast", "fastb", "step1", "step1b", "step2", "step2b", "step3", "step3b",
             "vbp", "vbn", "mid", "drn", "vcf", "vss"])
PORTS = ["vdd", "vss", "ib", "fast", "step1", "step2", "step3", "vbo", "vbn", "vbp"]
GAP = 1.0
GROUP_GAP = 2.5
CHANNEL_GAP = 1.0


def top_row():
    # modes: dummy, five reference diodes, eight fast units, two step 1
    # units, the 20 slow units in series, dummy
    modes = (["vbm", "vbm", "vdd", "vbm", "vdd", "vbm", "vdd"] + ["pf", "vdd"] * 4 + ["sa", "vdd"]
             + [None] * 19 + ["vbo", "vbo"])
    # steps: dummy, step 2 pair in series, step 3 string of ten, dummy
    steps = ["sb", "sb", None, "vdd"] + [None] * 9 + ["sc", "sc"]
    return [("modes", modes, "vbm"), ("steps", steps, "vbm")]


def bottom_row():
    nmos = [
        # four diodes and the three-unit series string, dummies at the ends
        ("divider", ["vss", "vss", "nb1", "vss", "nb1", "vss", None, None, "vbm", "vbm"], "nb1"),
        ("compare", ["drn", "drn", "vss", "vbo", "vbo"], "drn"),
        ("nlogic", ["fastb", "vss"], "fast"),
        ("nlogic", ["step1b", "vss"], "step1"),
        ("nlogic", ["step2b", "vss"], "step2"),
        ("nlogic", ["step3b", "vss"], "step3"),
        ("nlogic", ["vbm", "vbp"], "fastb"),
    ]
    pmos = [
        ("plogic", ["fastb", "vdd"], "fast"),
        ("plogic", ["step1b", "vdd"], "step1"),
        ("plogic", ["step2b", "vdd"], "step2"),
        ("plogic", ["step3b", "vdd"], "step3"),
        ("plogic", ["vbm", "vbp"], "fast"),
        ("plogic", ["vbp", "vdd"], "fastb"),
        ("switch", ["pf", "vbo"], "fastb"),
        ("switch", ["sa", "vbo"], "step1b"),
        ("switch", ["sb", "vbo"], "step2b"),
        ("switch", ["sc", "vbo"], "step3b"),
        # ten input diodes and the 1 uA copy, dummies at the ends
        ("input", ["nb1", "nb1", "vdd"] + ["ib", "vdd"] * 5 + ["vdd"], "ib"),
    ]
    return nmos, pmos


def build(path):
    cells = generate_devices(TOP, DEVICES)
    library = gdstk.Library(TOP, unit=1e-6, precision=5e-9)
    top = library.new_cell(TOP)
    drawing = ReplicaDrawing(top)

    channel_height = 0.8 * len(TRACKS) + 0.4
    row_bottom_top = 0.0
    row_top_bottom = row_bottom_top + channel_height + 2 * CHANNEL_GAP
    channel = ReplicaChannel(drawing, TRACKS, row_top_bottom - CHANNEL_GAP, STUB)

    # REPLICA PAIR, mirrored so that its track band faces the channel
    pair, rails = pair_cell(cells)
    pair_x = RING_OUT
    top.add(gdstk.Reference(pair, (pair_x, row_bottom_top), x_reflection=True))
    order = ["vss", "drn", "mid", "vbn", "vbp", "vdd"]
    for index, net in enumerate(order):
        x = pair_x + WIDTH + 0.8 + 0.7 * index
        y = row_bottom_top - rails[net]
        drawing.rect(MET2, pair_x + WIDTH - 0.1, y - RAIL / 2, x + STUB / 2, y + RAIL / 2, net)
        channel.stub(net, x, y, 1)

    # TOP ROW
    x = 0.0
    units = []
    for kind, columns, gate in top_row():
        unit = Unit(cells[kind], x, row_top_bottom, True, columns, gate, "vdd")
        units.append(unit)
        x += unit.width + GAP
    top_right = x - GAP
    row_height = max(unit.height for unit in units)
    drawing.rect(NWELL, 0, row_top_bottom, top_right, row_top_bottom + row_height)

    # BOTTOM ROW
    nmos, pmos = bottom_row()
    x = pair_x + WIDTH + 5.0
    for kind, columns, gate in nmos:
        unit = Unit(cells[kind], x, row_bottom_top, False, columns, gate, "vss")
        units.append(unit)
        x += unit.width + GAP
    x += GROUP_GAP - GAP
    pmos_left = x
    pmos_units = []
    for kind, columns, gate in pmos:
        unit = Unit(cells[kind], x, row_bottom_top, False, columns, gate, "vdd")
        pmos_units.append(unit)
        x += unit.width + GAP
    units += pmos_units
    pmos_height = max(unit.height for unit in pmos_units)
    drawing.rect(NWELL, pmos_left, row_bottom_top - pmos_height, x - GAP, row_bottom_top)
    for unit in units:
        unit.draw(drawing, channel)

    # DIVIDER
    x += GROUP_GAP
    upper = Resistor(cells["resistor"], x, row_bottom_top, ["vdd", "mid"], "vss")
    x += upper.width + GAP
    lower = Resistor(cells["resistor"], x, row_bottom_top, ["mid", "vss"], "vss")
    x += lower.width + GAP
    for resistor in (upper, lower):
        resistor.draw(drawing, channel)

    # ZERO RESISTOR
    zero = Resistor(cells["zero"], x, row_bottom_top, ["vbo", "vcf"], "vss")
    x += zero.width + GROUP_GAP
    zero.draw(drawing, channel)

    # CAPACITOR
    # The bottom plate runs up on met3 to the vss track just above it, the top
    # plate on met4 to the vcf track.
    cap = cells["cap"]
    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    origin = (snap(x - cx0), snap(row_bottom_top - cy1))
    top.add(gdstk.Reference(cap, origin))
    met4 = sorted(boxes(cap, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    plate = met4[-1]
    plate = (plate[0] + origin[0], plate[1] + origin[1], plate[2] + origin[0], plate[3] + origin[1])
    vss_y = channel.track_y["vss"]
    bottom_x = origin[0] + cx0 + 2.0
    drawing.rect(MET3, bottom_x, row_bottom_top - 1.0, bottom_x + 4.0, vss_y + 0.2, "vss")
    channel.reach["vss"].append(bottom_x + 2.0)
    trunk_x = (plate[0] + plate[2]) / 2 + 6.0
    channel.trunk("vcf", trunk_x, plate[3] - 1.0)

    channel.draw()

    # PORTS
    channel.pins(PORTS)

    # CHECKS
    check_spacing(drawing)

    library.add(*top.dependencies(True))
    write_gds(library, top, path)


if __name__ == "__main__":
    build(sys.argv[1])
