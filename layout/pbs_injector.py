import math
import os
import sys

import gdstk

from sky130_layout import (LI, MCON, MET1, NWELL, VIA1, Channel, Drawing, boxes,
                           generate_devices, outline, snap, check_spacing, write_gds)

TOP = "pbs_injector"

# DEVICE CELLS
# name: generator, parameters (w is the width of one finger)
DEVICES = {
    "pair": ("nfet_01v8_lvt", dict(w=5, l=0.5, nf=2)),
    "tail": ("nfet_01v8", dict(w=10, l=2, nf=2)),
    "source": ("pfet_01v8_lvt", dict(w=4, l=4, nf=4)),
    "mirror": ("pfet_01v8", dict(w=2, l=1, nf=5)),
    "half": ("pfet_01v8", dict(w=2.8, l=1, nf=1)),
    "switch_n": ("nfet_01v8", dict(w=2, l=0.15, nf=1)),
    "switch_p": ("pfet_01v8", dict(w=2, l=0.15, nf=1)),
    "rdeg": ("res_high_po_1p41", dict(l=209, nx=4)),  # 2 and a dummy at each end
    "rsrc": ("res_high_po_0p69", dict(l=156, nx=7)),  # 5 and a dummy at each end
    "rtail": ("res_high_po_0p69", dict(l=78, nx=8)),  # 6 and a dummy at each end
}


# TRANSISTOR UNITS
# A generated transistor with its gate side toward the channel
class Unit:
    def __init__(self, cell, x0, edge, flip, columns, gate, ring):
        self.cell, self.flip = cell, flip
        self.nets_of_columns, self.gate_net, self.ring_net = columns, gate, ring
        li = boxes(cell, LI)
        self.ring = outline(li)
        bx0, by0, bx1, by1 = cell.bounding_box()[0] + cell.bounding_box()[1]
        self.width = bx1 - bx0
        self.ox = snap(x0 - bx0)
        # the channel side is local +y; a flipped unit faces down
        self.oy = snap(edge + by1) if flip else snap(edge - by1)
        metal = boxes(cell, MET1)
        self.columns = sorted((m for m in metal if m[3] - m[1] > 0.8), key=lambda m: m[0])
        self.pads = sorted((m for m in metal if m[3] - m[1] <= 0.8), key=lambda m: m[0])
        assert len(self.columns) == len(columns)

    def at(self, x, y):
        return self.ox + x, (self.oy - y) if self.flip else (self.oy + y)

    def draw(self, drawing, channel):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), x_reflection=self.flip))
        sign = -1 if self.flip else 1
        terminals = []

        # source and drain columns
        for column, net in zip(self.columns, self.nets_of_columns):
            cx = (column[0] + column[2]) / 2
            x, y = self.at(cx, column[3] - 0.16)
            drawing.via1(x, y, net)
            terminals.append((net, x, y))

        # gate strap, brought out beside the ring
        pad_y0, pad_y1 = self.pads[0][1], self.pads[0][3]
        gate_x = self.ring[2] + 0.45
        gate_y = (pad_y0 + pad_y1) / 2
        xa, ya = self.at(self.pads[0][0], pad_y0)
        xb, yb = self.at(gate_x, pad_y1)
        drawing.rect(MET1, xa, ya, xb, yb, self.gate_net)
        x, y = self.at(gate_x, gate_y)
        drawing.rect(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16, self.gate_net)
        drawing.square(VIA1, x, y, 0.075)
        terminals.append((self.gate_net, x, y))

        # guard ring tap in the corner
        x, y = self.at(self.ring[0] + 0.085, self.ring[3] - 0.085)
        drawing.mcon(x, y, self.ring_net)
        drawing.square(VIA1, x, y, 0.075)
        terminals.append((self.ring_net, x, y))

        for net, x, y in terminals:
            channel.stub(net, x, y, sign)


# RESISTOR ARRAYS
# A generated resistor array turned by 90 degrees, so its resistors run along x.
# Its outer two units are dummies.
class Band:
    def __init__(self, cell, left, bottom, left_nets, right_nets):
        self.cell = cell
        self.left_nets, self.right_nets = left_nets, right_nets
        bx0, by0, bx1, by1 = cell.bounding_box()[0] + cell.bounding_box()[1]
        # turned: local (x, y) goes to (ox - y, oy + x)
        self.ox = snap(left + by1)
        self.oy = snap(bottom - bx0)
        self.y1 = self.oy + bx1
        self.ring = outline(boxes(cell, LI))
        pads = sorted(boxes(cell, MET1))
        self.dummy_pads = [pad for pad in pads if pad[0] in (pads[0][0], pads[-1][0])]
        units = [pad for pad in pads if pad not in self.dummy_pads]
        self.left_pads = sorted((self.turn(m) for m in units if m[1] > 0), key=lambda m: m[1])
        self.right_pads = sorted((self.turn(m) for m in units if m[1] < 0), key=lambda m: m[1])
        assert len(self.dummy_pads) == 4
        assert len(self.left_pads) == len(left_nets) == len(right_nets)

    def turn(self, box):
        x0, y0, x1, y1 = box
        return (self.ox - y1, self.oy + x0, self.ox - y0, self.oy + x1)

    def ring_world(self):
        return self.turn(self.ring)

    def place(self, drawing):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), rotation=math.pi / 2))

        # Tie both ends of each dummy to the guard ring on li. The rings are on vss,
        # so the dummies extract shorted and netgen drops them.
        x0, y0, x1, y1 = self.ring
        for pad in self.dummy_pads:
            if pad[0] < (x0 + x1) / 2:
                drawing.rect(LI, *self.turn((x0 + 0.085, pad[1], pad[0] + 0.1, pad[3])))
            else:
                drawing.rect(LI, *self.turn((pad[2] - 0.1, pad[1], x1 - 0.085, pad[3])))


# CHANNEL
STUB = 0.3


def main():
    out = os.path.abspath(sys.argv[1])
    cells = generate_devices(TOP, DEVICES)
    library = gdstk.Library(TOP)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell(TOP)
    drawing = Drawing(top)

    # FLOORPLAN
    # Rows of transistors face a shared channel of met3 tracks from above and
    # below. The resistor arrays sit above the PMOS row and reach the channel
    # on met4, clear of the met2 stubs.
    left = 0.0
    gap = 1.0
    channel_top_gap = 1.0
    tracks = ["ib", "vdd", "rsp1", "rsn1", "rpd", "rsn2", "rsp2",
              "fp", "fn", "pbias", "nbias", "hold", "holdb",
              "sp", "sn", "vip", "vin", "dcopy", "rtp1", "rtn1", "rtc", "rnd", "rtn2", "rtp2", "vss"]
    channel_height = 0.8 * len(tracks) + 0.4
    row_n_top = 0.0
    row_p_bottom = row_n_top + channel_height + 2 * channel_top_gap

    # NMOS ROW
    # Pair units in common centroid between tied-off dummies, the quarter-size
    # copy, then the tails and their copies with a dummy at each end, then the
    # hold inverter and pull-down.
    pair_a = (["sp", "fp", "sp"], "vip")
    pair_b = (["sn", "fn", "sn"], "vin")
    dummy_pair = (["vss"] * 3, "vss")
    row_n = [("pair", dummy_pair), ("pair", pair_a), ("pair", pair_b), ("pair", pair_b), ("pair", pair_a),
             ("pair", pair_a), ("pair", pair_b), ("pair", pair_b), ("pair", pair_a), ("pair", dummy_pair),
             ("pair", (["dcopy", "pbias", "dcopy"], "vip")), ("pair", (["dcopy", "pbias", "dcopy"], "vin")),
             ("tail", (["vss"] * 3, "vss")),
             ("tail", (["rtp1", "sp", "rtp1"], "nbias")), ("tail", (["rtn1", "sn", "rtn1"], "nbias")),
             ("tail", (["rtc", "dcopy", "rtc"], "nbias")), ("tail", (["rnd", "nbias", "rnd"], "nbias")),
             ("tail", (["rtn2", "sn", "rtn2"], "nbias")), ("tail", (["rtp2", "sp", "rtp2"], "nbias")),
             ("tail", (["vss"] * 3, "vss")),
             ("switch_n", (["vss", "holdb"], "hold")), ("switch_n", (["vss", "nbias"], "hold"))]

    # PMOS ROW
    # Bias mirror, then the sources and their copy between tied-off dummies,
    # then the hold inverter and pull-up.
    row_p = [("mirror", (["vdd", "ib"] * 3, "ib")), ("half", (["vdd", "nbias"], "ib")),
             ("source", (["vdd"] * 5, "vdd")),
             ("source", (["rsp1", "fp"] * 2 + ["rsp1"], "pbias")), ("source", (["rsn1", "fn"] * 2 + ["rsn1"], "pbias")),
             ("source", (["rpd", "pbias"] * 2 + ["rpd"], "pbias")), ("source", (["rsn2", "fn"] * 2 + ["rsn2"], "pbias")),
             ("source", (["rsp2", "fp"] * 2 + ["rsp2"], "pbias")),
             ("source", (["vdd"] * 5, "vdd")),
             ("switch_p", (["vdd", "holdb"], "hold")), ("switch_p", (["vdd", "pbias"], "holdb"))]

    channel = Channel(drawing, tracks, row_p_bottom - channel_top_gap, STUB)

    def place(row, edge, flip, ring):
        x = left
        units = []
        for kind, (columns, gate) in row:
            unit = Unit(cells[kind], x, edge, flip, columns, gate, ring)
            units.append(unit)
            x += unit.width + gap
        return units, x

    row_n_units, _ = place(row_n, row_n_top, False, "vss")
    row_p_units, x = place(row_p, row_p_bottom, True, "vdd")
    for unit in row_n_units + row_p_units:
        unit.draw(drawing, channel)

    # one well over the PMOS row
    p_top = row_p_bottom + max(u.cell.bounding_box()[1][1] - u.cell.bounding_box()[0][1] for u in row_p_units)
    drawing.rect(NWELL, left, row_p_bottom, x - gap, p_top)

    # RESISTOR ARRAYS
    # Left ends carry the signal nets, right ends the joined ones.
    band_gap = 2.0
    bottom = p_top + 3.0
    rtail = Band(cells["rtail"], left, bottom, ["rtp1", "rtn1", "rtc", "rnd", "rtn2", "rtp2"], ["vss"] * 6)
    rsrc = Band(cells["rsrc"], left, rtail.y1 + band_gap, ["rsp1", "rsn1", "rpd", "rsn2", "rsp2"], ["vdd"] * 5)
    rdeg = Band(cells["rdeg"], left, rsrc.y1 + band_gap, ["sp", "sn"], ["sm", "sm"])
    bands = [rtail, rsrc, rdeg]
    for band in bands:
        band.place(drawing)

    # left ends to met4 trunks, one x each
    slot = 0
    for band in bands:
        for pad, net in zip(band.left_pads, band.left_nets):
            slot += 1
            trunk_x = left - 0.5 - 1.0 * slot
            y = (pad[1] + pad[3]) / 2
            drawing.rect(MET1, trunk_x - 0.2, pad[1], pad[0] + 0.3, pad[3], net)
            drawing.stack(trunk_x, y, net)
            channel.trunk(net, trunk_x, y)

    # joined right ends
    for band in bands:
        pads = band.right_pads
        net = band.right_nets[0]
        ring = band.ring_world()
        x0, x1 = pads[0][0], pads[0][2]
        if net == "vss":
            # the strap runs over the guard ring and ties it
            drawing.rect(MET1, x0, pads[0][1], ring[2] + 0.06, pads[-1][3], net)
            y = pads[0][1] + 0.2
            while y < pads[-1][3] - 0.2:
                drawing.square(MCON, ring[2] - 0.085, y, 0.085)
                y += 0.5
        else:
            drawing.rect(MET1, x0, pads[0][1], x1, pads[-1][3], net)
        if net == "sm":
            continue
        middle = pads[len(pads) // 2]
        trunk_x = ring[2] + 1.0
        y = (middle[1] + middle[3]) / 2
        drawing.rect(MET1, x1 - 0.3, y - 0.25, trunk_x + 0.2, y + 0.25, net)
        drawing.stack(trunk_x, y, net)
        channel.trunk(net, trunk_x, y)

    # guard rings of the upper arrays tied to the lowest one
    for lower, upper in zip(bands, bands[1:]):
        x = left + 30.0
        y0 = lower.ring_world()[3] - 0.085
        y1 = upper.ring_world()[1] + 0.085
        drawing.square(MCON, x, y0, 0.085)
        drawing.square(MCON, x, y1, 0.085)
        drawing.rect(MET1, x - 0.175, y0 - 0.175, x + 0.175, y1 + 0.175)

    channel.draw()

    # PORTS
    channel.pins(["vdd", "vss", "vip", "vin", "fp", "fn", "ib", "hold"])

    # CHECKS
    check_spacing(drawing)

    write_gds(library, top, out)


if __name__ == "__main__":
    main()
