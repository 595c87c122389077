import math
import os
import sys

import gdstk

from sky130_layout import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP, VIA1, VIA2, VIA3,
                           Drawing, boxes, generate_devices, middle, outline, snap, check_spacing, write_gds)

CELL = "pbs_ota"

# FINGERS
# Every finger is a single-finger device, so that matched devices can be
# interleaved. Live NMOS fingers have their gate contact on top and live PMOS
# fingers at the bottom, both toward the channel between the rows; dummies
# have it on the rail side.
FINGERS = {                      # kind, width, length, dummy
    "pair": ("nfet_01v8_lvt", 25, 1, False),
    "pair_dummy": ("nfet_01v8_lvt", 25, 1, True),
    "tail": ("nfet_01v8", 15.5, 2, False),
    "casc": ("nfet_01v8_lvt", 20, 0.5, False),
    "sink": ("nfet_01v8", 25, 2, False),
    "sink_dummy": ("nfet_01v8", 25, 2, True),
    "start": ("nfet_01v8", 3, 8, False),
    "nbias": ("nfet_01v8", 10, 2, False),
    "level": ("nfet_01v8", 1, 4, False),
    "cm_tail": ("nfet_01v8", 15, 2, False),
    "cm_pair": ("nfet_01v8_lvt", 10, 1, False),
    "load": ("pfet_01v8_lvt", 20.75, 2, False),
    "second": ("pfet_01v8_lvt", 17.5, 1, False),
    "pref": ("pfet_01v8_lvt", 20, 2, False),
    "plevel": ("pfet_01v8_lvt", 4, 2, False),
    "p_dummy": ("pfet_01v8_lvt", 20.75, 2, True),
}

# PASSIVES
# Every resistor array has a dummy unit at each end.
SENSE_SEGMENTS = 10              # series segments of each CMFB sensing resistor
SENSE_LENGTH = 1077
PASSIVES = {
    "rsense": ("res_high_po_0p35", dict(l=round(SENSE_LENGTH / SENSE_SEGMENTS, 3), nx=2 * SENSE_SEGMENTS + 2)),
    "rdeg": ("res_high_po_0p35", dict(l=17.5, nx=4)),
    "rnull": ("res_high_po_1p41", dict(w=1, l=5, nx=4)),
    "cmiller": ("cap_mim_m3_1", dict(w=30, l=30)),
    "cff": ("cap_mim_m3_1", dict(w=7, l=7)),
}

# ROWS, LEFT TO RIGHT
# Entries are (finger, left strip, gate, right strip).
PAIR_A = ("pair", "tail", "inp", "da")
PAIR_B = ("pair", "tail", "inn", "db")
SINK_A = ("sink", "vss", "nb", "outp")
SINK_B = ("sink", "vss", "nb", "outn")
TAIL = ("tail", "vss", "nb", "tail")
N_DUMMY = ("pair_dummy", "vss", "vss", "vss")
S_DUMMY = ("sink_dummy", "vss", "vss", "vss")
N_ROW = (
    [S_DUMMY, ("nbias", "vss", "nb", "nb"), ("level", "tail", "ncas", "ncas")]
    + [SINK_A, SINK_B, SINK_B, SINK_A]
    + [("start", "vss", "nb", "ga"), ("casc", "da", "ncas", "ga"), TAIL, TAIL, N_DUMMY]
    + [PAIR_A, PAIR_B, PAIR_B, PAIR_A, PAIR_B, PAIR_A, PAIR_A, PAIR_B]
    + [N_DUMMY, TAIL, TAIL, ("casc", "db", "ncas", "gb"), ("start", "vss", "nb", "gb")]
    + [SINK_B, SINK_A, SINK_A, SINK_B]
    + [("cm_tail", "vss", "nb", "cta"), ("cm_pair", "cta", "cms", "cmo"), ("cm_pair", "ctb", "vcm", "cmx"),
       ("cm_tail", "vss", "nb", "ctb"), S_DUMMY]
)
SECOND_A = ("second", "vdd", "ga", "outp")
SECOND_B = ("second", "vdd", "gb", "outn")
LOAD_A = ("load", "vdd", "cmi", "ga")
LOAD_B = ("load", "vdd", "cmi", "gb")
P_DUMMY = ("p_dummy", "vdd", "vdd", "vdd")
P_ROW = (
    [P_DUMMY, ("pref", "vdd", "ib", "ib"), ("pref", "vdd", "ib", "nb"), ("pref", "vdd", "cmo", "cmo")]
    + [SECOND_A, SECOND_B, SECOND_B, SECOND_A]
    + [LOAD_A, LOAD_B, LOAD_B, LOAD_A]
    + [SECOND_B, SECOND_A, SECOND_A, SECOND_B]
    + [("pref", "vdd", "cmx", "cmx"), ("plevel", "vdd", "ib", "ncas"), P_DUMMY]
)

# CHANNELS
# Tracks are met2, listed from the row outward. The N and P rows each reach
# their own tracks only, so no two met3 drops ever overlap; nets on both
# sides are joined by met3 links beyond the rows.
N_TRACKS = ["inn", "inp", "tail", "db", "da", "ctb", "cta", "vcm", "cms", "ncas", "nb", "cmx", "cmo", "gb", "ga",
            "outp", "outn"]
P_TRACKS = ["ib", "cmi", "nb", "ncas", "cmo", "cmx", "gb", "ga", "outp", "outn"]
LOW_TRACKS = ["cta", "ctb", "cms", "ga", "gb", "outp", "outn"]
LEFT_LINKS = ["ga", "outp", "cmo", "nb", "ncas", "cms", "cta"]
RIGHT_LINKS = ["gb", "outn", "cmx", "ctb"]
PORTS = ["inp", "inn", "outp", "outn", "vcm", "ib", "cmo", "cmi"]
PITCH = 0.7
STRIP_VIA = 0.2                  # from the diffusion's channel-side edge
RAIL = 0.58


# FINGER GEOMETRY
class Finger:
    def __init__(self, name, cell):
        kind, _, _, self.dummy = FINGERS[name]
        self.cell = cell
        self.pmos = kind.startswith("pfet")
        self.diff = boxes(cell, DIFF)[0]
        centre = (self.diff[0] + self.diff[2]) / 2
        met1 = boxes(cell, MET1)
        self.strips = sorted([b for b in met1 if abs((b[0] + b[2]) / 2 - centre) > 0.1], key=lambda b: b[0])
        self.pad = next(b for b in met1 if abs((b[0] + b[2]) / 2 - centre) <= 0.1)
        self.half = (self.diff[2] - self.diff[0]) / 2
        self.sx = (self.strips[1][0] + self.strips[1][2]) / 2 - centre
        self.centre = centre


def generate_cells():
    devices = {}
    for name, (kind, width, length, dummy) in FINGERS.items():
        pad_top = (not dummy) != kind.startswith("pfet")
        devices[name] = (kind, dict(w=width, l=length, nf=1, guard=0, topc=int(pad_top), botc=int(not pad_top)))
    devices.update(PASSIVES)
    return generate_devices(CELL, devices)


# DRAWING HELPERS
class OtaDrawing(Drawing):
    def via1(self, x, y, net):
        x, y = snap(x), snap(y)
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)
        self.rect(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13, net)

    def via2(self, x, y, net):
        x, y = snap(x), snap(y)
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.185, y - 0.145, x + 0.185, y + 0.145, net)
        self.rect(MET3, x - 0.17, y - 0.17, x + 0.17, y + 0.17, net)

    def via3(self, x, y, net):
        x, y = snap(x), snap(y)
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.2, y - 0.34, x + 0.2, y + 0.34, net)
        self.rect(MET4, x - 0.17, y - 0.17, x + 0.17, y + 0.17, net)

    def stack(self, x, y, net):
        # met1 up to met4 on one spot
        self.via1(x, y, net)
        self.via2(x, y, net)
        self.via3(x, y, net)

    def tap_row(self, x0, y0, x1, y1, nwell_tap):
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(LI, x0, y0, x1, y1)
        self.rect(MET1, x0, y0, x1, y1)
        implant = NSDM if nwell_tap else PSDM
        self.rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        horizontal = (x1 - x0) >= (y1 - y0)
        low, high = (x0, x1) if horizontal else (y0, y1)
        count = int((high - low - 0.6) // 0.51) + 1
        start = snap(low + (high - low - (count - 1) * 0.51) / 2)
        for index in range(count):
            along = start + index * 0.51
            cx, cy = (along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, along)
            self.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)

    def guard(self, x0, y0, x1, y1, nwell_tap):
        # tap ring, so that no diffusion of a row is 15 um from a tap (LU.2, LU.3)
        self.tap_row(x0, y0, x1, y0 + RAIL, nwell_tap)
        self.tap_row(x0, y1 - RAIL, x1, y1, nwell_tap)
        self.tap_row(x0, y0 + RAIL, x0 + RAIL, y1 - RAIL, nwell_tap)
        self.tap_row(x1 - RAIL, y0 + RAIL, x1, y1 - RAIL, nwell_tap)

    def ring_ties(self, x0, x1, y, net):
        # mcons on one side of a generated li ring, under a met1 strap
        x0, y = snap(x0), snap(y)
        self.rect(MET1, x0 - 0.2, y - 0.145, x1 + 0.2, y + 0.145, net)
        x = x0
        while x <= x1 + 1e-6:
            self.square(MCON, x, y, 0.085)
            x += 0.5


# ROWS
# Fingers sit side by side with every met3 drop 0.7 um from the last one.
def row_centres(fingers, plan, rail_net):
    centres = []
    x = 0.0
    last = -10.0
    for cell, left, gate, right in plan:
        finger = fingers[cell]
        wanted = []
        if left != rail_net:
            wanted.append(-finger.sx)
        if not finger.dummy:
            wanted.append(gate_offset(finger))
        if right != rail_net:
            wanted.append(finger.sx)
        centre = x + finger.half
        if wanted:
            centre = max(centre, last + 0.7 - min(wanted))
            last = centre + max(wanted)
        centres.append(centre)
        x = centre + finger.half + 0.5
    return centres, x - 0.5


def gate_offset(finger):
    return 0.0 if finger.sx >= 0.64 else finger.sx + 0.7


# The N row hangs below its channel-side edge with its rail underneath, the P
# row stands above it with its rail on top. Returns the met3 drops as
# (x, y at the finger, net) and the inner edge of the rail.
def place_row(top, draw, fingers, plan, facing_up, edge, x0):
    sign = 1 if facing_up else -1
    rail_net = "vss" if facing_up else "vdd"
    centres, _ = row_centres(fingers, plan, rail_net)
    height = max(fingers[entry[0]].diff[3] - fingers[entry[0]].diff[1] for entry in plan)
    rail_edge = edge - sign * (height + 1.0)
    drops = []
    for (cell, left, gate, right), centre in zip(plan, centres):
        finger = fingers[cell]
        centre += x0
        ox = centre - finger.centre
        oy = edge - finger.diff[3] if facing_up else edge - finger.diff[1]
        top.add(gdstk.Reference(finger.cell, (ox, oy)))

        # strips to the rail or to the channel
        for side, net in ((-1, left), (1, right)):
            strip = finger.strips[0 if side < 0 else 1]
            if net == rail_net:
                if facing_up:
                    draw.rect(MET1, ox + strip[0], rail_edge, ox + strip[2], oy + strip[1] + 0.01, net)
                else:
                    draw.rect(MET1, ox + strip[0], oy + strip[3] - 0.01, ox + strip[2], rail_edge, net)
            else:
                vx = centre + side * finger.sx
                vy = edge - sign * STRIP_VIA
                draw.via1(vx, vy, net)
                draw.via2(vx, vy, net)
                drops.append((vx, vy, net))

        # gate to the channel, or the whole dummy to the rail
        first, second = finger.strips
        if finger.dummy:
            if facing_up:
                draw.rect(MET1, ox + first[0], rail_edge, ox + second[2], edge - 0.2, rail_net)
            else:
                draw.rect(MET1, ox + first[0], edge + 0.2, ox + second[2], rail_edge, rail_net)
        else:
            gate_x = gate_offset(finger)
            pad_y = oy + (finger.pad[1] + finger.pad[3]) / 2
            draw.via1(centre, pad_y, gate)
            if gate_x != 0.0:
                draw.rect(MET2, centre - 0.16, pad_y - 0.145, centre + gate_x + 0.185, pad_y + 0.145, gate)
            draw.via2(centre + gate_x, pad_y, gate)
            drops.append((centre + gate_x, pad_y, gate))

    # one implant over the row, so that no narrow gaps remain between fingers
    implant = NSDM if facing_up else PSDM
    spans = []
    for entry in plan:
        finger = fingers[entry[0]]
        oy = edge - finger.diff[3] if facing_up else edge - finger.diff[1]
        spans += [(oy + b[1], oy + b[3]) for b in boxes(finger.cell, implant)]
    x1 = x0 + row_centres(fingers, plan, rail_net)[1]
    draw.rect(implant, x0 - 0.125, min(s[0] for s in spans), x1 + 0.125, max(s[1] for s in spans))
    return drops, rail_edge


# RESISTOR ARRAYS
# Segment pads read back from a generated array, in placed coordinates. The
# outer two units are dummies.
class Array:
    def __init__(self, cell, origin, turned):
        self.cell, self.origin, self.turned = cell, origin, turned
        metal = sorted(boxes(cell, MET1))
        outer = (metal[0][0], metal[-1][0])
        self.dummies = [m for m in metal if m[0] in outer]
        units = [m for m in metal if m[0] not in outer]
        self.high = sorted((self.world(m) for m in units if m[1] > 0), key=self.order)
        self.low = sorted((self.world(m) for m in units if m[1] < 0), key=self.order)
        self.local_ring = outline(boxes(cell, LI))
        self.ring = self.world(self.local_ring)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.box = self.world((bx0, by0, bx1, by1))

    def order(self, box):
        return box[1] if self.turned else box[0]

    def world(self, box):
        x0, y0, x1, y1 = box
        ox, oy = self.origin
        if self.turned:
            # local (x, y) goes to (ox - y, oy + x), so the local top pads face left
            return (ox - y1, oy + x0, ox - y0, oy + x1)
        return (ox + x0, oy + y0, ox + x1, oy + y1)

    def place(self, top, draw):
        top.add(gdstk.Reference(self.cell, self.origin, rotation=math.pi / 2 if self.turned else 0))

        # dummy ends to the guard ring on li
        x0, _, x1, _ = self.local_ring
        for pad in self.dummies:
            if pad[0] < (x0 + x1) / 2:
                draw.rect(LI, *self.world((x0 + 0.085, pad[1], pad[0] + 0.1, pad[3])))
            else:
                draw.rect(LI, *self.world((pad[2] - 0.1, pad[1], x1 - 0.085, pad[3])))


def array_at(cell, turned, top, left=None, right=None, centre_x=None):
    x0, y0, x1, y1 = Array(cell, (0.0, 0.0), turned).box
    if left is not None:
        ox = left - x0
    elif right is not None:
        ox = right - x1
    else:
        ox = centre_x - (x0 + x1) / 2
    return Array(cell, (ox, top - y1), turned)


# CAPACITORS
# Mirrored where the met4 strip on the bottom plate has to lie on the left.
class Capacitor:
    def __init__(self, cell, left, top, strip_left):
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        met4 = sorted(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        plate, strip = met4[-1], met4[0]
        oy = top - by1
        if strip_left:
            ox = left + bx1
            self.reference = gdstk.Reference(cell, (ox, oy), rotation=math.pi, x_reflection=True)
            turn = lambda b: (ox - b[2], oy + b[1], ox - b[0], oy + b[3])
        else:
            ox = left - bx0
            self.reference = gdstk.Reference(cell, (ox, oy))
            turn = lambda b: (ox + b[0], oy + b[1], ox + b[2], oy + b[3])
        self.plate, self.strip, self.box = turn(plate), turn(strip), turn((bx0, by0, bx1, by1))


# CHANNEL
# Met2 tracks, met3 drops onto them and met3 links between tracks of one net.
class Channel:
    def __init__(self, draw):
        self.draw = draw
        self.tracks = {}                 # (region, net): y
        self.reach = {}                  # (region, net): x positions on the track

    def add_region(self, region, nets, first_y, step):
        for index, net in enumerate(nets):
            self.tracks[(region, net)] = first_y + step * index
            self.reach[(region, net)] = []

    def drop(self, region, net, x, y):
        track = self.tracks[(region, net)]
        self.draw.rect(MET3, x - 0.17, min(y, track) - 0.17, x + 0.17, max(y, track) + 0.17, net)
        self.draw.via2(x, track, net)
        self.reach[(region, net)].append(x)

    def drop4(self, region, net, x, y):
        # met4 from a capacitor plate, down to the track through via3 and via2
        track = self.tracks[(region, net)]
        self.draw.rect(MET4, x - 0.3, min(y, track) - 0.17, x + 0.3, max(y, track) + 0.17, net)
        self.draw.via3(x, track, net)
        self.draw.via2(x, track, net)
        self.reach[(region, net)].append(x)

    def link(self, net, x):
        ys = [y for (region, name), y in self.tracks.items() if name == net]
        self.draw.rect(MET3, x - 0.17, min(ys) - 0.17, x + 0.17, max(ys) + 0.17, net)
        for (region, name), y in self.tracks.items():
            if name == net:
                self.draw.via2(x, y, net)
                self.reach[(region, name)].append(x)

    def finish(self):
        for (region, net), xs in self.reach.items():
            if not xs:
                sys.exit(f"track {net} in {region} has nothing on it")
            y = self.tracks[(region, net)]
            self.draw.rect(MET2, min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15, net)

    def extent(self, region, net):
        xs = self.reach[(region, net)]
        return min(xs), max(xs)


# BUILD
def build():
    cells = generate_cells()
    fingers = {name: Finger(name, cells[name]) for name in FINGERS}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(CELL)
    draw = OtaDrawing(top)
    channel = Channel(draw)

    # ROWS
    # Both rows are centred on x = 0. The N diffusions end at y = 0.
    n_width = row_centres(fingers, N_ROW, "vss")[1]
    p_width = row_centres(fingers, P_ROW, "vdd")[1]
    n_x0, p_x0 = -n_width / 2, -p_width / 2
    n_drops, n_rail = place_row(top, draw, fingers, N_ROW, True, 0.0, n_x0)
    pad_reach = max(f.pad[3] - f.diff[3] for f in fingers.values() if not f.pmos and not f.dummy)
    first = pad_reach + 1.6
    channel.add_region("n", N_TRACKS, first, PITCH)
    p_first = first + PITCH * (len(N_TRACKS) + len(P_TRACKS) - 1)
    channel.add_region("p", P_TRACKS, p_first, -PITCH)
    p_pad_reach = max(f.diff[1] - f.pad[1] for f in fingers.values() if f.pmos and not f.dummy)
    p_edge = p_first + 1.6 + p_pad_reach
    p_drops, p_rail = place_row(top, draw, fingers, P_ROW, False, p_edge, p_x0)
    for x, y, net in n_drops:
        channel.drop("n", net, x, y)
    for x, y, net in p_drops:
        channel.drop("p", net, x, y)

    # guard rings and well
    draw.guard(n_x0 - 1.2, n_rail - RAIL, n_x0 + n_width + 1.2, pad_reach + 0.3 + RAIL, False)
    p_low = p_edge - p_pad_reach - 0.3 - RAIL
    draw.guard(p_x0 - 1.2, p_low, p_x0 + p_width + 1.2, p_rail + RAIL, True)
    draw.rect(NWELL, p_x0 - 1.6, p_low - 0.4, p_x0 + p_width + 1.6, p_rail + RAIL + 0.4)

    # LOWER CHANNEL
    low_first = n_rail - RAIL - 1.4
    channel.add_region("low", LOW_TRACKS, low_first, -PITCH)
    caps_top = low_first - PITCH * (len(LOW_TRACKS) - 1) - 2.5

    # CAPACITOR ROW
    # Nulling resistors on the axis, Miller capacitors mirrored about it,
    # feed-forward capacitors outside them, degeneration at the left end.
    gap = 2.5
    rnull = array_at(cells["rnull"], False, caps_top, centre_x=0.0)
    miller_width = cells["cmiller"].bounding_box()[1][0] - cells["cmiller"].bounding_box()[0][0]
    ff_width = cells["cff"].bounding_box()[1][0] - cells["cff"].bounding_box()[0][0]
    cca = Capacitor(cells["cmiller"], rnull.box[0] - gap - miller_width, caps_top, True)
    ccb = Capacitor(cells["cmiller"], rnull.box[2] + gap, caps_top, False)
    csa = Capacitor(cells["cff"], cca.box[0] - gap - ff_width, caps_top, True)
    csb = Capacitor(cells["cff"], ccb.box[2] + gap, caps_top, False)
    rdeg = array_at(cells["rdeg"], False, caps_top, right=csa.box[0] - gap)
    for item in (rnull, rdeg):
        item.place(top, draw)
    for cap in (cca, ccb, csa, csb):
        top.add(cap.reference)
    row_bottom = min(cap.box[1] for cap in (cca, ccb, csa, csb))
    row_bottom = min(row_bottom, rnull.box[1], rdeg.box[1])

    # degeneration: two segments joined at the bottom
    for pad, net in zip(rdeg.high, ["cta", "ctb"]):
        x = middle(pad)[0]
        draw.via1(x, pad[3] - 0.2, net)
        draw.via2(x, pad[3] - 0.2, net)
        channel.drop("low", net, x, pad[3] - 0.2)
    draw.rect(MET1, rdeg.low[0][0], rdeg.low[0][1], rdeg.low[1][2], rdeg.low[0][1] + 0.3)

    # nulling resistors: first-stage outputs on top, capacitor plates below
    for pad, net in zip(rnull.high, ["ga", "gb"]):
        x = middle(pad)[0]
        draw.via1(x, pad[3] - 0.2, net)
        draw.via2(x, pad[3] - 0.2, net)
        channel.drop("low", net, x, pad[3] - 0.2)
    for pad, net, cap in zip(rnull.low, ["za", "zb"], [cca, ccb]):
        x, y = middle(pad)
        draw.stack(x, y, net)
        if cap is cca:
            draw.rect(MET4, cap.plate[2] - 1.0, y - 0.5, x + 0.17, y + 0.5, net)
        else:
            draw.rect(MET4, x - 0.17, y - 0.5, cap.plate[0] + 1.0, y + 0.5, net)

    # outputs: Miller bottom plate joined to the feed-forward top plate
    for miller, ff, out in ((cca, csa, "outp"), (ccb, csb, "outn")):
        y0, y1 = ff.plate[1] + 1.0, ff.plate[3] - 1.0
        if miller is cca:
            draw.rect(MET4, ff.plate[2] - 1.0, y0, miller.strip[2], y1, out)
        else:
            draw.rect(MET4, miller.strip[0], y0, ff.plate[0] + 1.0, y1, out)
        channel.drop4("low", out, middle(miller.strip)[0], miller.strip[3] - 0.5)
        channel.drop4("low", "cms", middle(ff.strip)[0], ff.strip[3] - 0.5)

    # SENSING RESISTORS
    # Segments interleaved A B A B from the bottom, each side in series.
    # Side A ends on the left, side B on the right. At each end the side that
    # ends there joins its segments on met1 outside the pads, the other side
    # on met2 over them.
    # The band hangs 1.34 um below the capacitor row, 3 um less its two dummy
    # pitches, so the block keeps its outline and pin offsets.
    band = array_at(cells["rsense"], True, row_bottom - 1.34, centre_x=0.0)
    band.place(top, draw)
    count = SENSE_SEGMENTS
    assert len(band.high) == len(band.low) == 2 * count
    left_x = min(band.ring[0], rdeg.box[0]) - 1.5
    right_x = max(band.ring[2], csb.box[2]) + 1.5
    for side, pads, ends_here in (("left", band.high, "a"), ("right", band.low, "b")):
        outward = -1 if side == "left" else 1
        for chain in ("a", "b"):
            offset = 0 if chain == "a" else 1
            positions = [offset + 2 * k for k in range(count)]
            net_first = "outp" if chain == "a" else "outn"
            net = f"rs{chain}"
            for k in range(count - 1):
                joined_here = (k % 2 == 1) if chain == ends_here else (k % 2 == 0)
                if not joined_here:
                    continue
                one, two = pads[positions[k]], pads[positions[k + 1]]
                if chain == ends_here:
                    bar_x = (one[0] - 0.45) if outward < 0 else (one[2] + 0.45)
                    for pad in (one, two):
                        edge_x = pad[0] if outward < 0 else pad[2]
                        draw.rect(MET1, min(edge_x, bar_x), pad[1], max(edge_x, bar_x), pad[3], f"{net}{k}")
                    draw.rect(MET1, bar_x - 0.15, one[1], bar_x + 0.15, two[3], f"{net}{k}")
                else:
                    x = middle(one)[0]
                    for pad in (one, two):
                        draw.via1(x, middle(pad)[1], f"{net}{k}")
                    draw.rect(MET2, x - 0.16, middle(one)[1], x + 0.16, middle(two)[1], f"{net}{k}")
            if chain == ends_here:
                edge = left_x if side == "left" else right_x
                for index, (position, term) in enumerate(((positions[0], net_first), (positions[-1], "cms"))):
                    pad = pads[position]
                    x = edge + outward * 0.8 * index
                    py = middle(pad)[1]
                    edge_x = pad[0] if outward < 0 else pad[2]
                    draw.rect(MET1, min(edge_x, x), pad[1], max(edge_x, x), pad[3], term)
                    draw.via1(x, py, term)
                    draw.via2(x, py, term)
                    channel.drop("low", term, x, py)

    # GUARD RINGS TO VSS
    ring_y = band.ring[3] - 0.085
    for item in (rdeg, rnull):
        x = middle(item.ring)[0]
        draw.ring_ties(x - 0.5, x + 0.5, item.ring[1] + 0.085, "vss")
        draw.ring_ties(x - 0.5, x + 0.5, ring_y, "vss")
        draw.rect(MET1, x - 0.2, ring_y, x + 0.2, item.ring[1] + 0.085, "vss")
    spine_x = left_x - 3.0 - 0.8 * len(LEFT_LINKS)
    bottom_y = band.ring[1] + 0.085
    draw.ring_ties(band.ring[0] + 1.0, band.ring[2] - 1.0, bottom_y, "vss")
    draw.rect(MET1, spine_x - 0.3, bottom_y - 0.145, band.ring[0] + 1.0, bottom_y + 0.145, "vss")
    draw.rect(MET1, spine_x - 0.3, bottom_y - 0.145, spine_x + 0.3, n_rail, "vss")
    draw.rect(MET1, spine_x - 0.3, n_rail - RAIL, n_x0 - 1.2, n_rail, "vss")

    # LINKS
    # Beyond every drop, one met3 line per shared net.
    drops_x = [x for xs in channel.reach.values() for x in xs]
    link_left = min(drops_x) - 1.5
    link_right = max(drops_x) + 1.5
    for index, net in enumerate(LEFT_LINKS):
        channel.link(net, link_left - 0.8 * index)
    for index, net in enumerate(RIGHT_LINKS):
        channel.link(net, link_right + 0.8 * index)
    channel.finish()

    # PORTS
    for net in PORTS:
        region = "p" if ("p", net) in channel.tracks and ("n", net) not in channel.tracks else "n"
        x0, _ = channel.extent(region, net)
        draw.pin(MET2, net, x0 - 0.15, channel.tracks[(region, net)], 0.3, 0.3)
    draw.pin(MET1, "vdd", p_x0, p_rail + RAIL / 2, 0.3, 0.3)
    draw.pin(MET1, "vss", n_x0, n_rail - RAIL / 2, 0.3, 0.3)

    # CHECKS
    check_spacing(draw)

    library.add(top)
    for cell in cells.values():
        library.add(cell)
    return library, top


def main():
    path = os.path.abspath(sys.argv[1])
    library, top = build()
    write_gds(library, top, path)


if __name__ == "__main__":
    main()
