import os
import sys

import gdstk

from sky130_layout import (DIFF, LABEL, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP, VIA1, VIA2,
                           VIA3, Drawing, boxes, generate_devices)

CELL = "pbs_integrator"

# DEVICE CELLS
# Every finger is its own single-finger device, so that the pair can be
# interleaved and every terminal reaches the channel on its own met3 line.
# Gates are contacted on the channel side only, dummies on the rail side.
DEVICES = {                      # kind, finger width, length, top and bottom gate contacts
    "n4l1": ("nfet_01v8", 4, 1, 0, 1),
    "n2l1": ("nfet_01v8", 2, 1, 0, 1),
    "n2l2": ("nfet_01v8", 2, 2, 0, 1),
    "n2l05": ("nfet_01v8", 2, 0.5, 0, 1),
    "n042l4": ("nfet_01v8", 0.42, 4, 0, 1),
    "nlvt4l1": ("nfet_01v8_lvt", 4, 1, 0, 1),
    "nlvt1l2": ("nfet_01v8_lvt", 1, 2, 0, 1),
    "dummy": ("nfet_01v8_lvt", 4, 1, 1, 0),
    "p2l1": ("pfet_01v8", 2, 1, 0, 1),
    "plvt05l2": ("pfet_01v8_lvt", 0.5, 2, 0, 1),
    "plvt4l05": ("pfet_01v8_lvt", 4, 0.5, 0, 1),
}
CAPS = {"mim70": (70, 72), "mim22": (22, 23)}


def generate_cells():
    devices = {name: (kind, dict(w=width, l=length, nf=1, guard=0, topc=top, botc=bottom))
               for name, (kind, width, length, top, bottom) in DEVICES.items()}
    devices.update({name: ("cap_mim_m3_1", dict(w=width, l=length)) for name, (width, length) in CAPS.items()})
    return generate_devices(CELL, devices, keep_boundary=True)


# FINGER GEOMETRY
# Strips and gate pads are read back from the generated shapes, because the
# generator moves the diffusion when a device has its gate contact on one side.
class Finger:
    def __init__(self, name, cell):
        self.cell = cell
        self.pmos = DEVICES[name][0].startswith("pfet")
        self.diff = boxes(cell, DIFF)[0]
        met1 = boxes(cell, MET1)
        centre = (self.diff[0] + self.diff[2]) / 2
        self.strips = sorted([b for b in met1 if abs((b[0] + b[2]) / 2 - centre) > 0.1], key=lambda b: b[0])
        pads = [b for b in met1 if abs((b[0] + b[2]) / 2 - centre) <= 0.1]
        self.bottom_pad = next((b for b in pads if b[3] <= self.diff[1]), None)
        self.top_pad = next((b for b in pads if b[1] >= self.diff[3]), None)
        self.half = (self.diff[2] - self.diff[0]) / 2
        self.sx = (self.strips[1][0] + self.strips[1][2]) / 2 - centre
        self.origin = (-centre, -self.diff[1])


# DRAWING HELPERS
class IntegratorDrawing(Drawing):
    def label(self, layer, text, x, y):
        self.rect(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        lay, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (x, y), layer=lay, texttype=kind))

    def via1(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.185, y - 0.145, x + 0.185, y + 0.145)
        self.rect(MET3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def via3(self, x, y):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.2, y - 0.34, x + 0.2, y + 0.34)
        self.rect(MET4, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def tap_row(self, x0, y0, x1, y1, pmos_well):
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(LI, x0, y0, x1, y1)
        self.rect(MET1, x0, y0, x1, y1)
        implant = NSDM if pmos_well else PSDM
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        horizontal = (x1 - x0) >= (y1 - y0)
        span = (x1 - x0) if horizontal else (y1 - y0)
        count = int((span - 0.6) // 0.51) + 1
        start = ((x0 if horizontal else y0) + (span - (count - 1) * 0.51) / 2)
        for index in range(count):
            along = start + index * 0.51
            if horizontal:
                cx, cy = along, (y0 + y1) / 2
            else:
                cx, cy = (x0 + x1) / 2, along
            self.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)


# INPUT PAIR, ABBA BAAB, as (gate, drain) of each finger
PAIR = [
    ("gp", "f1"),
    ("gn", "f2"),
    ("gn", "f2"),
    ("gp", "f1"),
    ("gn", "f2"),
    ("gp", "f1"),
    ("gp", "f1"),
    ("gn", "f2"),
]


def pair_row():
    return [("nlvt4l1", "tail", gate, drain) for gate, drain in PAIR]


# ROW OF DEVICES
# Entries are (cell, left strip, gate, right strip). A strip on vdd or vss is
# taken up to the tap rail. The P groups sit in two wells at the ends, the N
# group with the input pair in the middle and the reset switches at its ends.
def row_plan():
    left_p = (
        [("plvt05l2", "vdd", "pb2", "pb2")]
        + [("p2l1", "vdd", "ib", "nb1")] * 2
        + [("p2l1", "vdd", "sa", "sa"), ("p2l1", "vdd", "sa", "cmo")]
        + [("p2l1", "vdd", "ib", "f1")] * 6
        + [("plvt4l05", "f1", "pb2", "outn")]
    )
    right_p = (
        [("plvt4l05", "outp", "pb2", "f2")]
        + [("p2l1", "f2", "ib", "vdd")] * 6
        + [("p2l1", "sb", "sb", "vdd"), ("p2l1", "nb2", "ib", "vdd")]
        + [("p2l1", "ib", "ib", "vdd")] * 5
    )
    middle_n = (
        [("nlvt1l2", "outn", "hold", "gp"),
         ("n4l1", "vss", "nb1", "nb1"), ("n2l1", "vss", "nb1", "pb2"), ("n2l1", "vss", "nb1", "ct1"),
         ("nlvt1l2", "ct1", "outp", "sa"), ("nlvt1l2", "ct1", "vcm", "sb")]
        + [("n2l2", "vss", "cmi", "s1")] * 2
        + [("n2l05", "s1", "nb2", "outn")]
        + [("n4l1", "vss", "nb1", "tail")] * 2
        + [("dummy", "vss", "vss", "vss")] + pair_row() + [("dummy", "vss", "vss", "vss")]
        + [("n4l1", "tail", "nb1", "vss")] * 2
        + [("n2l05", "outp", "nb2", "s2")]
        + [("n2l2", "s2", "cmi", "vss")] * 2
        + [("nlvt1l2", "sb", "vcm", "ct2"), ("nlvt1l2", "sa", "outn", "ct2"),
           ("n2l1", "ct2", "nb1", "vss"), ("n2l2", "vss", "cmo", "cmo"), ("n042l4", "nb2", "nb2", "vss"),
           ("nlvt1l2", "outp", "hold", "gn")]
    )
    return [left_p, middle_n, right_p]


# CHANNEL TRACKS, TOP TO BOTTOM
TRACKS = ["vdd", "ib", "pb2", "nb1", "nb2", "sa", "sb", "cmo", "cmi", "vcm", "ct1", "ct2",
          "s1", "s2", "tail", "gp", "gn", "f1", "f2", "outn", "outp", "hold"]
PITCH = 0.7
STRIP_VIA = 0.2          # above the diffusion's lower edge
RAIL = 5.0               # lower edge of the tap rails
GROUP_GAP = 4.0
FIRST_TRACK = -1.6


def place_row(top, draw, fingers):
    verticals = []       # (x, y from, net)
    x = 0.0
    extents = []
    last_vertical = -10.0
    implant_low, implant_high = [], []
    for group in row_plan():
        shapes = [fingers[entry[0]] for entry in group]
        layer = PSDM if shapes[0].pmos else NSDM
        implant_low.append(min(b[1] + f.origin[1] for f in shapes for b in boxes(f.cell, layer)))
        implant_high.append(max(b[3] + f.origin[1] for f in shapes for b in boxes(f.cell, layer)))
    for group_index, group in enumerate(row_plan()):
        group_start = None
        for cell, left, gate, right in group:
            finger = fingers[cell]
            rail_net = "vdd" if finger.pmos else "vss"
            wanted = []
            if left != rail_net:
                wanted.append(-finger.sx)
            if cell != "dummy":
                gate_x = 0.0 if finger.sx >= 0.64 else finger.sx + 0.7
                wanted.append(gate_x)
            if right != rail_net:
                wanted.append(finger.sx)
            centre = x + finger.half
            if wanted:
                centre = max(centre, last_vertical + 0.7 - min(wanted))
            if group_start is None:
                group_start = centre - finger.half
            ox, oy = finger.origin
            top.add(gdstk.Reference(finger.cell, (centre + ox, oy)))

            # strips: to the rail or down to the channel
            for side, net in ((-1, left), (1, right)):
                strip = finger.strips[0 if side < 0 else 1]
                sx0, sx1 = centre + ox + strip[0], centre + ox + strip[2]
                if net == rail_net:
                    draw.rect(MET1, sx0, oy + strip[3] - 0.01, sx1, RAIL + 0.1)
                else:
                    vx = centre + side * finger.sx
                    draw.via1(vx, STRIP_VIA)
                    draw.via2(vx, STRIP_VIA)
                    verticals.append((vx, STRIP_VIA, net))

            # gate: to the channel, or tied to the rail for a dummy
            if cell == "dummy":
                draw.rect(MET1, centre + ox + finger.strips[0][0], oy + finger.diff[3] - 0.2,
                          centre + ox + finger.strips[1][2], RAIL + 0.1)
            else:
                pad = finger.bottom_pad
                pad_y = oy + (pad[1] + pad[3]) / 2
                draw.via1(centre, pad_y)
                if gate_x != 0.0:
                    draw.rect(MET2, centre - 0.16, pad_y - 0.145, centre + gate_x + 0.185, pad_y + 0.145)
                draw.via2(centre + gate_x, pad_y)
                verticals.append((centre + gate_x, pad_y, gate))
            if wanted:
                last_vertical = centre + max(wanted)
            x = centre + finger.half + 0.5
        extents.append((group_start, x - 0.5))

        # one implant over the group, so that no narrow gaps remain between fingers
        implant = PSDM if fingers[group[0][0]].pmos else NSDM
        draw.rect(implant, group_start - 0.125, implant_low[group_index], x - 0.5 + 0.125, implant_high[group_index])
        last_vertical = x + GROUP_GAP - 0.7
        x += GROUP_GAP
    return verticals, extents


# CAPACITORS
def cap_plates(cell):
    met4 = sorted(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return met4[-1], met4[0], cell.bounding_box()


def place_cap(top, cell, cx, cy, mirrored):
    plate, strip, ((bx0, by0), (bx1, by1)) = cap_plates(cell)
    if mirrored:
        top.add(gdstk.Reference(cell, (cx, cy), rotation=3.141592653589793, x_reflection=True))
        flip = lambda b: (cx - b[2], cy + b[1], cx - b[0], cy + b[3])
    else:
        top.add(gdstk.Reference(cell, (cx, cy)))
        flip = lambda b: (cx + b[0], cy + b[1], cx + b[2], cy + b[3])
    return flip(plate), flip(strip), flip((bx0, by0, bx1, by1))


# BUILD
def build():
    cells = generate_cells()
    fingers = {name: Finger(name, cells[name]) for name in DEVICES}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    draw = IntegratorDrawing(top)

    verticals, extents = place_row(top, draw, fingers)
    (p1_x0, p1_x1), (n_x0, n_x1), (p2_x0, p2_x1) = extents

    # wells and tap rails
    for x0, x1 in ((p1_x0 - 1.6, p1_x1 + 0.2), (p2_x0 - 0.2, p2_x1 + 1.6)):
        draw.rect(NWELL, x0 - 0.6, -0.9, x1 + 0.6, RAIL + 0.58 + 0.6)
        draw.tap_row(x0, RAIL, x1, RAIL + 0.58, True)
    draw.tap_row(n_x0 - 2.0, RAIL, n_x1 + 2.0, RAIL + 0.58, False)

    # channel tracks
    track_y = {net: FIRST_TRACK - index * PITCH for index, net in enumerate(TRACKS)}
    span = {}
    for vx, vy, net in verticals:
        ty = track_y[net]
        draw.rect(MET3, vx - 0.17, ty - 0.17, vx + 0.17, vy + 0.17)
        draw.via2(vx, ty)
        low, high = span.get(net, (vx, vx))
        span[net] = (min(low, vx), max(high, vx))

    # supply drops
    vdd_drops = [p1_x0 - 1.0, p2_x1 + 1.0]
    for vx in vdd_drops:
        draw.rect(MET1, vx - 0.3, track_y["vdd"] - 0.13, vx + 0.3, RAIL + 0.58)
        draw.via1(vx, track_y["vdd"])
    span["vdd"] = tuple(vdd_drops)
    vss_drops = [n_x0 - 1.2, n_x1 + 1.2]

    # capacitor row: loads outside, integrating pair mirrored in the middle
    mim70, mim22 = cells["mim70"], cells["mim22"]
    (b70x0, b70y0), (b70x1, b70y1) = mim70.bounding_box()
    (b22x0, b22y0), (b22x1, b22y1) = mim22.bounding_box()
    centre = (p1_x0 + p2_x1) / 2
    gap = 3.0
    cap_top = track_y[TRACKS[-1]] - 4.0
    big_y = cap_top - b70y1
    small_y = cap_top - b22y1
    xcip = place_cap(top, mim70, centre - gap / 2 - b70x1, big_y, False)
    xcin = place_cap(top, mim70, centre + gap / 2 + b70x1, big_y, True)
    xcln = place_cap(top, mim22, xcip[2][0] - gap - b22x1, small_y, True)
    xclp = place_cap(top, mim22, xcin[2][2] + gap + b22x1, small_y, False)

    # top plates of each side joined on met4
    for small, big, left in ((xcln, xcip, True), (xclp, xcin, False)):
        y0, y1 = small[0][1] + 2.0, small[0][3] - 2.0
        if left:
            draw.rect(MET4, small[0][2] - 1.0, y0, big[0][0] + 1.0, y1)
        else:
            draw.rect(MET4, big[0][2] - 1.0, y0, small[0][0] + 1.0, y1)

    # output drops from the channel onto the middle of each top plate
    for net, plate in (("outn", xcip[0]), ("outp", xcin[0])):
        vx = (plate[0] + plate[2]) / 2
        ty = track_y[net]
        draw.via2(vx, ty)
        draw.via3(vx, ty)
        draw.rect(MET4, vx - 0.5, plate[3] - 1.0, vx + 0.5, ty + 0.17)
        low, high = span[net]
        span[net] = (min(low, vx), max(high, vx))

    # guard ring around the capacitors
    gx0 = xcln[2][0] - 2.0
    gx1 = xclp[2][2] + 2.0
    gy0 = min(cap[2][1] for cap in (xcip, xcin, xcln, xclp)) - 2.0
    gy1 = cap_top + 2.0
    ring = 0.58
    draw.tap_row(gx0, gy1 - ring, gx1, gy1, False)
    draw.tap_row(gx0, gy0, gx1, gy0 + ring, False)
    draw.tap_row(gx0, gy0 + ring, gx0 + ring, gy1 - ring, False)
    draw.tap_row(gx1 - ring, gy0 + ring, gx1, gy1 - ring, False)
    for vx in vss_drops:
        draw.rect(MET1, vx - 0.3, gy1 - 0.2, vx + 0.3, RAIL + 0.58)

    # load capacitor bottom plates to the ring
    for small, ring_x in ((xcln, gx0 + ring / 2), (xclp, gx1 - ring / 2)):
        cy = (small[2][1] + small[2][3]) / 2
        if ring_x < small[2][0]:
            draw.rect(MET3, ring_x - 0.3, cy - 2.0, small[2][0] + 0.5, cy + 2.0)
        else:
            draw.rect(MET3, small[2][2] - 0.5, cy - 2.0, ring_x + 0.3, cy + 2.0)
        for dy in (-1.2, 0.0, 1.2):
            draw.via1(ring_x, cy + dy)
            draw.via2(ring_x, cy + dy)

    # tracks and ports
    for net in TRACKS:
        low, high = span[net]
        ty = track_y[net]
        draw.rect(MET2, low - 0.3, ty - 0.15, high + 0.3, ty + 0.15)
    for net in ("vdd", "ib", "gp", "gn", "vcm", "cmi", "cmo", "outp", "outn", "hold"):
        draw.label(MET2, net, span[net][0], track_y[net])
    draw.label(MET1, "vss", (n_x0 + n_x1) / 2, RAIL + 0.29)
    for net, cap in (("xp", xcip), ("xn", xcin)):
        strip = cap[1]
        draw.label(MET4, net, (strip[0] + strip[2]) / 2, (strip[1] + strip[3]) / 2)

    library.add(top)
    for cell in cells.values():
        library.add(cell)
    return library


def main():
    path = sys.argv[1]
    library = build()
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main()
