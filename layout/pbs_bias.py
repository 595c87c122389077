import math
import os
import sys

import gdstk

from sky130_layout import (DIFF, LI, MCON, MET1, MET2, MET4, VIA1, VIA3, Channel, Drawing, boxes,
                           generate_devices, outline, snap, check_spacing, write_gds)

TOP = "pbs_bias"

# DEVICE CELLS
# The mirror row is one device of twelve fingers: five units of two fingers
# that share their sources, and a dummy finger at each end.
DEVICES = {
    "mirror": ("nfet_01v8", dict(w=2, l=2, nf=12)),
    "cascode": ("nfet_01v8", dict(w=4, l=1, nf=2)),
    "divider": ("res_high_po_0p35", dict(l=50, nx=18)),
    "rb": ("res_high_po_0p35", dict(l=20)),
    "cap": ("cap_mim_m3_1", dict(w=15, l=15)),
}

# MIRROR ROW, drain of each unit from left to right
# The reference sits in the middle of the row.
MIRROR_DRAINS = ["nm1", "nm2", "nm0", "nm3", "nm4"]
CASCODE_DRAINS = {"nm0": "ng", "nm1": "ib_ota", "nm2": "ib_int", "nm3": "ib_inj", "nm4": "ib_rep"}

# DIVIDER
# Sixteen 50 um segments between a dummy at each end, in the order ABBA ABBA
# ABBA ABBA, so that the upper (A) and lower (B) resistors share a centroid.
# Segments that follow each other in a string are neighbours or sit three
# apart: neighbours are joined on met1, the others jump on met2.
PATTERN = "ABBAABBAABBAABBA"
UPPER_ENDS = ("vdd", "vcm")
LOWER_ENDS = ("vcm", "vss")

TRACKS = ["vdd", "vcm", "ibias", "ib_ota", "ib_int", "ib_inj", "ib_rep", "ng", "vss"]
PORTS = ["vdd", "vss", "ibias", "vcm", "ib_ota", "ib_int", "ib_inj", "ib_rep"]
STUB = 0.3
CHANNEL_GAP = 1.0
BAND_GAP = 2.0


# DRAWING
class BiasDrawing(Drawing):
    def gate_via(self, x, y, net):
        self.square(MET1, x, y, 0.16, net)
        self.square(VIA1, x, y, 0.075)

    def ring_tap(self, x, y, net):
        self.mcon(x, y, net)
        self.square(VIA1, x, y, 0.075)


# TRANSISTOR UNITS
# A generated transistor whose gate pads face the channel. Strips on the ring
# net are tied to the ring on the far side. A finger with both strips on the
# ring net is a dummy, and its gate pad is tied to an outer strip, so that
# drain, gate and source share one net. A strip whose net has no track gets
# its via only, for a wire drawn elsewhere.
class Unit:
    def __init__(self, cell, x0, edge, flip, columns, gate, ring):
        self.cell, self.flip = cell, flip
        self.columns, self.gate, self.ring_net = columns, gate, ring
        self.ring = outline(boxes(cell, LI))
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.width, self.height = bx1 - bx0, by1 - by0
        self.ox = snap(x0 - bx0)
        self.oy = snap(edge + by1) if flip else snap(edge - by1)
        diff = outline(boxes(cell, DIFF))
        metal = boxes(cell, MET1)
        self.strips = sorted((m for m in metal if m[1] >= diff[1] - 0.03 and m[3] <= diff[3] + 0.03),
                             key=lambda m: m[0])
        self.pads = sorted((m for m in metal if m[1] > diff[3]), key=lambda m: m[0])
        assert len(self.strips) == len(columns) == len(self.pads) + 1, (cell.name, len(self.strips))

    def at(self, x, y):
        return self.ox + x, (self.oy - y) if self.flip else (self.oy + y)

    def box(self, drawing, layer, box, net):
        xa, ya = self.at(box[0], box[1])
        xb, yb = self.at(box[2], box[3])
        drawing.rect(layer, xa, ya, xb, yb, net)

    def strip_x(self, index):
        strip = self.strips[index]
        return self.at((strip[0] + strip[2]) / 2, 0)[0]

    def draw(self, drawing, channel):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), x_reflection=self.flip))
        sign = -1 if self.flip else 1
        terminals = []

        # source and drain strips
        ring_y = self.ring[1] + 0.085
        for strip, net in zip(self.strips, self.columns):
            cx = (strip[0] + strip[2]) / 2
            if net == self.ring_net:
                self.box(drawing, MET1, (strip[0], ring_y - 0.145, strip[2], strip[1] + 0.2), net)
                x, y = self.at(cx, ring_y)
                drawing.square(MCON, x, y, 0.085)
            elif net is not None:
                x, y = self.at(cx, strip[3] - 0.16)
                drawing.via1(x, y, net)
                if net in channel.track_y:
                    terminals.append((net, x, y))

        # dummy gates to the outer strip of their side
        dummies = [index for index in range(len(self.pads))
                   if self.columns[index] == self.columns[index + 1] == self.ring_net]
        live = [index for index in range(len(self.pads)) if index not in dummies]
        pad_y0, pad_y1 = self.pads[0][1], self.pads[0][3]
        for group, strip in (([i for i in dummies if not live or i < live[0]], self.strips[0]),
                             ([i for i in dummies if live and i > live[-1]], self.strips[-1])):
            if not group:
                continue
            first, last = self.pads[group[0]], self.pads[group[-1]]
            self.box(drawing, MET1, (first[0], pad_y0, last[2], pad_y1), self.ring_net)
            if strip is self.strips[0]:
                self.box(drawing, MET1, (strip[0], strip[3] - 0.2, first[0] + 0.5, pad_y1), self.ring_net)
            else:
                self.box(drawing, MET1, (last[2] - 0.5, strip[3] - 0.2, strip[2], pad_y1), self.ring_net)

        # live gates joined, out through the last live pad
        if live:
            first, last = self.pads[live[0]], self.pads[live[-1]]
            self.box(drawing, MET1, (first[0], pad_y0, last[2], pad_y1), self.gate)
            x, y = self.at((last[0] + last[2]) / 2, (pad_y0 + pad_y1) / 2)
            drawing.gate_via(x, y, self.gate)
            terminals.append((self.gate, x, y))

        # guard ring tap in the corner
        x, y = self.at(self.ring[0] + 0.085, self.ring[3] - 0.085)
        drawing.ring_tap(x, y, self.ring_net)
        terminals.append((self.ring_net, x, y))

        for net, x, y in terminals:
            channel.stub(net, x, y, sign)


# RESISTOR BANDS
# A generated resistor array turned by 90 degrees, so its segments run along
# x, the generator's top ends on the left and its first segment lowest.
class Band:
    def __init__(self, cell, left, bottom):
        self.cell = cell
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        # turned: local (x, y) goes to (ox - y, oy + x)
        self.ox = snap(left + by1)
        self.oy = snap(bottom - bx0)
        self.y1 = self.oy + bx1
        self.ring = self.turn(outline(boxes(cell, LI)))
        metal = boxes(cell, MET1)
        self.left = sorted((self.turn(m) for m in metal if m[1] > 0), key=lambda m: m[1])
        self.right = sorted((self.turn(m) for m in metal if m[1] < 0), key=lambda m: m[1])

    def turn(self, box):
        x0, y0, x1, y1 = box
        return (self.ox - y1, self.oy + x0, self.ox - y0, self.oy + x1)

    def place(self, drawing):
        drawing.cell.add(gdstk.Reference(self.cell, (self.ox, self.oy), rotation=math.pi / 2))

    def cover(self, drawing, pad, net):
        # Pads are 0.25 um high. A via on one needs a wider met1, drawn over
        # the whole pad, because a patch leaves notches that Magic flags.
        y = (pad[1] + pad[3]) / 2
        drawing.rect(MET1, pad[0], y - 0.15, pad[2], y + 0.15, net)

    def tie(self, drawing, pad, side):
        # pad end to the guard ring beside it
        y = (pad[1] + pad[3]) / 2
        if side < 0:
            ring_x = self.ring[0] + 0.085
            drawing.rect(MET1, ring_x - 0.145, y - 0.15, pad[0] + 0.3, y + 0.15, "vss")
        else:
            ring_x = self.ring[2] - 0.085
            drawing.rect(MET1, pad[2] - 0.3, y - 0.15, ring_x + 0.145, y + 0.15, "vss")
        drawing.square(MCON, ring_x, y, 0.085)


def divider_wiring(band, drawing):
    # Returns the string ends as (net, pad) on the left side.
    segments = list(range(1, len(band.left) - 1))
    strings = {"A": [], "B": []}
    for position, name in zip(segments, PATTERN):
        strings[name].append(position)
    ends = []
    for name, (start, stop) in (("A", UPPER_ENDS), ("B", LOWER_ENDS)):
        chain = strings[name]
        ends.append((start, band.left[chain[0]]))
        ends.append((stop, band.left[chain[-1]]))
        # the string leaves each segment on the side opposite to where it came in
        for index, (low, high) in enumerate(zip(chain, chain[1:])):
            pads = band.right if index % 2 == 0 else band.left
            a, b = pads[low], pads[high]
            if high - low == 1:
                x = (a[0] + a[2]) / 2 + (0.5 if pads is band.right else -0.5)
                drawing.rect(MET1, x - 0.15, a[1], x + 0.15, b[3], f"{name}{index}")
            else:
                x = (a[0] + a[2]) / 2 + (-0.4 if pads is band.right else 0.4)
                ya, yb = (a[1] + a[3]) / 2, (b[1] + b[3]) / 2
                for pad, y in ((a, ya), (b, yb)):
                    band.cover(drawing, pad, f"{name}{index}")
                    drawing.square(VIA1, x, y, 0.075)
                drawing.rect(MET2, x - 0.15, ya - 0.16, x + 0.15, yb + 0.16, f"{name}{index}")

    # dummies at both ends tied to the ring
    for position in (0, len(band.left) - 1):
        band.tie(drawing, band.left[position], -1)
        band.tie(drawing, band.right[position], 1)
    return ends


def main():
    out = os.path.abspath(sys.argv[1])
    cells = generate_devices(TOP, DEVICES)
    library = gdstk.Library(TOP)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell(TOP)
    drawing = BiasDrawing(top)

    # FLOORPLAN
    # The mirror row faces the cascode row across a channel of met3 tracks,
    # each cascode opposite its mirror unit, so that a straight met2 line
    # joins them. The resistor bands sit above and reach the channel on met4,
    # the capacitor sits right of the channel on the vss track.
    channel_height = 0.8 * len(TRACKS) + 0.4
    row_n_top = 0.0
    row_k_bottom = row_n_top + channel_height + 2 * CHANNEL_GAP
    channel = Channel(drawing, TRACKS, row_k_bottom - CHANNEL_GAP, STUB)

    # MIRROR ROW
    mirror_columns = ["vss", "vss"] + sum(([drain, "vss"] for drain in MIRROR_DRAINS), []) + ["vss"]
    mirror_left = 2.5  # room for the cascode dummy beyond the row's end
    mirror = Unit(cells["mirror"], mirror_left, row_n_top, False, mirror_columns, "ng", "vss")
    drains = [mirror.strip_x(2 + 2 * index) for index in range(len(MIRROR_DRAINS))]
    pitch = drains[1] - drains[0]

    # CASCODE ROW
    # A dummy at each end, all on vss
    cascode = cells["cascode"]
    half = (cascode.bounding_box()[1][0] - cascode.bounding_box()[0][0]) / 2
    row_k = [(drains[0] - pitch, ["vss"] * 3, "vss")]
    for x, source in zip(drains, MIRROR_DRAINS):
        drain = CASCODE_DRAINS[source]
        row_k.append((x, [drain, source, drain], "ibias"))
    row_k.append((drains[-1] + pitch, ["vss"] * 3, "vss"))
    cascodes = [Unit(cascode, x - half, row_k_bottom, True, columns, gate, "vss") for x, columns, gate in row_k]
    for unit in [mirror] + cascodes:
        unit.draw(drawing, channel)

    # mirror drains straight up to the cascode sources
    source_y = cascodes[1].at(0, cascodes[1].strips[1][3] - 0.16)[1]
    drain_y = mirror.at(0, mirror.strips[2][3] - 0.16)[1]
    for x, net in zip(drains, MIRROR_DRAINS):
        drawing.rect(MET2, x - STUB / 2, drain_y - 0.16, x + STUB / 2, source_y + 0.16, net)
    rows_right = max(mirror.ox + mirror.cell.bounding_box()[1][0], cascodes[-1].ox + half)
    row_k_top = row_k_bottom + cascodes[0].height

    # RESISTOR BANDS
    left = 0.0
    rb = Band(cells["rb"], left, row_k_top + BAND_GAP)
    divider = Band(cells["divider"], left, rb.y1 + BAND_GAP)
    for band in (rb, divider):
        band.place(drawing)
    ends = divider_wiring(divider, drawing)
    ends.append(("ibias", rb.left[0]))

    # string ends to met4 trunks left of everything, the lowest end nearest
    ends.sort(key=lambda end: end[1][1])
    for slot, (net, pad) in enumerate(ends):
        trunk_x = left - 1.0 - 1.0 * slot
        y = (pad[1] + pad[3]) / 2
        drawing.rect(MET1, trunk_x - 0.2, y - 0.16, pad[0] + 0.3, y + 0.16, net)
        drawing.stack(trunk_x, y, net)
        channel.trunk(net, trunk_x, y)
        if net == "vss":
            # the vss end ties the divider's guard ring on its way out
            drawing.square(MCON, divider.ring[0] + 0.085, y, 0.085)

    # rb into ng on the right, down over the cascode row
    pad = rb.right[0]
    y = (pad[1] + pad[3]) / 2
    trunk_x = rb.ring[2] + 1.0
    drawing.rect(MET1, pad[2] - 0.3, y - 0.16, trunk_x + 0.2, y + 0.16, "ng")
    drawing.stack(trunk_x, y, "ng")
    channel.trunk("ng", trunk_x, y)

    # rb's guard ring tied to the divider's
    x = left + 10.0
    y0, y1 = rb.ring[3] - 0.085, divider.ring[1] + 0.085
    drawing.square(MCON, x, y0, 0.085)
    drawing.square(MCON, x, y1, 0.085)
    drawing.rect(MET1, x - 0.175, y0 - 0.175, x + 0.175, y1 + 0.175, "vss")

    # CAPACITOR
    # The bottom plate is met3 and takes the vss track into it. The top plate
    # leaves on met4 to the left, onto the end of the vcm track.
    cap = cells["cap"]
    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    vss_y = channel.track_y["vss"]
    origin = (snap(rows_right + 3.0 - cx0), snap(vss_y - 1.5 - cy0))
    top.add(gdstk.Reference(cap, origin))
    plate = max(boxes(cap, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    plate = (plate[0] + origin[0], plate[1] + origin[1], plate[2] + origin[0], plate[3] + origin[1])
    cap_left = origin[0] + cx0
    channel.reach["vss"].append(cap_left + 1.5)
    vcm_y = channel.track_y["vcm"]
    assert plate[1] + 0.5 < vcm_y < plate[3] - 0.5
    via_x = cap_left - 2.0
    drawing.rect(MET4, via_x - 0.25, vcm_y - 0.25, plate[0] + 2.0, vcm_y + 0.25, "vcm")
    drawing.square(VIA3, via_x, vcm_y, 0.1)
    channel.reach["vcm"].append(via_x)

    channel.draw()

    # PORTS
    channel.pins(PORTS)

    # CHECKS
    check_spacing(drawing)

    write_gds(library, top, out)


if __name__ == "__main__":
    main()
