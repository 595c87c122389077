import math
import os
import sys

import gdstk

from sky130_layout import (DIFF, LI, LICON, MCON, MET1, MET2, MET3, MET4, NWELL, PSDM, TAP, VIA1, VIA2, VIA3,
                           Drawing, boxes, generate_devices, outline, snap, check_spacing, write_gds)

TOP = "pbs_trimdac"

# DEVICE SIZES
# generator, w, l; every device is a single finger
DEVICES = {
    "up": ("pfet_01v8_lvt", 14, 20),           # xup00 to xup14, dummies
    "up15": ("pfet_01v8_lvt", 14.25, 20),
    "rpp": ("pfet_01v8_lvt", 14, 20),
    "uq": ("pfet_01v8_lvt", 5, 3),             # xuq0 to xuq7, dummies
    "spb": ("pfet_01v8_lvt", 24, 8),           # P segment and master bottoms
    "spt": ("pfet_01v8_lvt", 28, 0.35),        # P segment and master tops
    "bpb": ("pfet_01v8_lvt", 6, 8),            # xbpb, xbnb
    "bpt": ("pfet_01v8_lvt", 7, 0.35),         # xbpt, xbnt
    "sp": ("pfet_01v8_lvt", 1, 0.35),          # P steering
    "op": ("pfet_01v8_lvt", 0.42, 0.35),       # P unit switches
    "sgp": ("pfet_01v8_lvt", 4, 0.35),         # xsg0, xsg1
    "ea": ("pfet_01v8_lvt", 0.42, 20),         # xea, xeb
    "ta": ("pfet_01v8", 0.42, 20),             # xta1 to xta3
    "wp": ("pfet_01v8_lvt", 0.42, 20),         # xwp, xwn
    "fp": ("pfet_01v8", 0.42, 1),              # xfp, xfn
    "cp": ("pfet_01v8", 60, 20),
    "plogic": ("pfet_01v8", 0.42, 0.15),
    "un": ("nfet_01v8_lvt", 7, 20),            # xun00 to xun14, dummies
    "un15": ("nfet_01v8_lvt", 7.225, 20),
    "rpn": ("nfet_01v8_lvt", 7, 20),
    "vn": ("nfet_01v8_lvt", 6, 1.5),           # xvn0 to xvn7, dummies
    "snb": ("nfet_01v8_lvt", 4, 16),           # N segment and master bottoms
    "snt": ("nfet_01v8_lvt", 24, 1),           # N segment and master tops
    "bqb": ("nfet_01v8_lvt", 1, 16),           # xbqb, xbmb
    "bqt": ("nfet_01v8_lvt", 6, 1),            # xbqt, xbmt
    "sn": ("nfet_01v8_lvt", 1, 0.15),          # N steering
    "on": ("nfet_01v8_lvt", 0.42, 0.15),       # N unit switches
    "sgn": ("nfet_01v8_lvt", 2, 0.15),         # xsg2, xsg3
    "la": ("nfet_01v8_lvt", 0.42, 16),         # xla, xlb
    "sk": ("nfet_01v8_lvt", 2, 4),
    "cn": ("nfet_01v8", 60, 20),
    "cc": ("nfet_01v8", 50, 20),
    "nlogic": ("nfet_01v8", 0.42, 0.15),
}

# RESISTOR LENGTHS
# res_high_po at the generator's 0.35 um. Each resistor is drawn as an even
# number of equal strips, so that both its ends are at the left of its band.
RESISTORS = {
    "xrq1": 400, "xrq2": 400, "xrq3": 400, "xrq4": 400,
    "xrq5": 400, "xrq6": 400, "xrq7": 400, "xrq8": 400,
    "xrt1": 560, "xrt2": 560, "xrt3": 552, "xrt4": 552, "xrt5": 488, "xrt6": 488,
    "xrha": 1200, "xrhb": 1200,
    "xrpm": 336, "xrpc": 336, "xrnm": 336, "xrpa": 75, "xrna": 75, "xrsk": 108,
}
STRIP_MAX = 300.0

# RESISTOR BANDS, FROM THE TRANSISTORS OUTWARD
# Chains alternate nets and resistors. Neighbouring chain ends on one net
# share a pad.
BAND_P = [
    ("spa", "xrpa", "vdd"), ("vdd", "xrpm", "spm"), ("spc", "xrpc", "vdd"), ("vdd", "xrha", "dmp"),
    ("rt2", "xrt3", "tapp", "xrt2", "rt1", "xrt1", "vdd"),
    ("vdd", "xrq1", "rq1", "xrq2", "rq2", "xrq3", "rq3", "xrq4", "rq4"),
]
BAND_N = [
    ("sna", "xrna", "vss"), ("vss", "xrnm", "snm"), ("rsk", "xrsk", "vss"), ("vss", "xrhb", "dmp"),
    ("rt2", "xrt4", "tapn", "xrt5", "rt3", "xrt6", "vss"),
    ("vss", "xrq8", "vq", "xrq7", "rq6", "xrq6", "rq5", "xrq5", "rq4"),
]

# FIRST DIVIDER LEVEL, COMMON CENTROID
# A t5 (eight units), B t4 (four), C t3 (two), T t2, E feed of the second
# level, R bias diode, D dummy
FIRST_ORDER = {
    "p": "D A B A C A B A E T R A B A C A B A D",
    "n": "D A B A C A B A E T R A B A C A B A D",
}
FIRST_DRAINS = {"A": "5", "B": "4", "C": "3", "T": "2"}

# SECOND DIVIDER LEVEL
# A t1, B t0, C th, E always dumped, D dummy
SECOND_ORDER = {
    "p": "D A B A C E A B A D",
    "n": "D A B A C E A B A D",
}
SECOND_DRAINS = {"A": "1", "B": "0", "C": "h"}

# SEGMENTS
# Entries are (cell, left strip, gate, right strip, ring), or for lying
# devices (cell, strip near the channel, far strip, gate, ring). Bottoms and
# tops each run dummy, quarter copy, master, four segments, master, quarter
# copy, dummy. The N bottoms are long, so they lie.
BOTTOMS_P = (
    [("spb", "vdd", "vdd", "vdd", "vdd"), ("bpb", "spa", "gp", "kbp", "vdd"), ("spb", "spm", "gpm", "kpm", "vdd")]
    + [("spb", "spa", "gp", f"kp{j}", "vdd") for j in range(4)]
    + [("spb", "spc", "gpm", "kpc", "vdd"), ("bpb", "spa", "gp", "kbn", "vdd"), ("spb", "vdd", "vdd", "vdd", "vdd")]
)
TOPS_P = (
    [("spt", "vdd", "vdd", "vdd", "vdd"), ("bpt", "kbp", "gp", "tapp", "vdd"), ("spt", "kpm", "gpm", "gpm", "vdd")]
    + [("spt", f"kp{j}", "gp", f"cp{j}", "vdd") for j in range(4)]
    + [("spt", "kpc", "gpm", "gnm", "vdd"), ("bpt", "kbn", "gp", "vgn", "vdd"), ("spt", "vdd", "vdd", "vdd", "vdd")]
)
BOTTOMS_N = (
    [("snb", "vss", "vss", "vss", "vss"), ("bqb", "sna", "kbq", "gn", "vss"), ("snb", "snm", "knm", "gnm", "vss")]
    + [("snb", "sna", f"kn{j}", "gn", "vss") for j in range(4)]
    + [("bqb", "sna", "kbm", "gn", "vss"), ("snb", "vss", "vss", "vss", "vss")]
)
TOPS_N = (
    [("snt", "vss", "vss", "vss", "vss"), ("bqt", "kbq", "gn", "vgp", "vss"), ("snt", "knm", "gnm", "gnm", "vss")]
    + [("snt", f"kn{j}", "gn", f"cn{j}", "vss") for j in range(4)]
    + [("bqt", "kbm", "gn", "tapn", "vss"), ("snt", "vss", "vss", "vss", "vss")]
)

# STEERING, AS (LEFT, GATE, RIGHT)
# The N devices of each segment are ordered so that their gates line up with
# those of the P devices above them.
STEER_P = [
    ("cp0", "t7b", "pbus"), ("cp0", "t7", "p0a"), ("p0a", "t6b", "pbus"), ("p0a", "t6", "lp1"),
    ("cp1", "t7b", "pbus"), ("cp1", "t7", "p1a"), ("p1a", "t6", "dmp"), ("p1a", "t6b", "lp1"),
    ("cp2", "t7", "dmp"), ("cp2", "t7b", "p2a"), ("p2a", "t6b", "pbus"), ("p2a", "t6", "lp1"),
    ("cp3", "t7", "dmp"), ("cp3", "t7b", "p3a"), ("p3a", "t6", "dmp"), ("p3a", "t6b", "lp1"),
]
STEER_N = [
    ("cn0", "t7b", "n0a"), ("cn0", "t7", "nbus"), ("n0a", "t6b", "ln1"), ("n0a", "t6", "nbus"),
    ("cn1", "t7b", "n1a"), ("cn1", "t7", "nbus"), ("n1a", "t6", "ln1"), ("n1a", "t6b", "dmp"),
    ("cn2", "t7", "n2a"), ("cn2", "t7b", "dmp"), ("n2a", "t6b", "ln1"), ("n2a", "t6", "nbus"),
    ("cn3", "t7", "n3a"), ("cn3", "t7b", "dmp"), ("n3a", "t6", "ln1"), ("n3a", "t6b", "dmp"),
]

# UNIT SWITCHES
LINES = ["5", "4", "3", "2", "1", "0", "h"]
SWITCH_P = [spec for k in LINES for spec in ((f"dp{k}", f"t{k}b", "pbus"), (f"dp{k}", f"t{k}", "dmp"))]
SWITCH_N = [spec for k in LINES for spec in ((f"dn{k}", f"t{k}b", "dmp"), (f"dn{k}", f"t{k}", "nbus"))]

# LOGIC
# inverters, the three NOR3 and the NAND4 that gives any
INPUTS = ["ts", "t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "th"]
NOR_INPUTS = [("ts", "t0", "t1"), ("t2", "t3", "t4"), ("t5", "t6", "t7")]
LOGIC_P = [("vdd", line, line + "b") for line in INPUTS] \
    + [spec for k, (a, b, c) in enumerate(NOR_INPUTS)
       for spec in (("vdd", a, f"r{k}a"), (f"r{k}a", b, f"r{k}b"), (f"r{k}b", c, f"nr{k}"))] \
    + [("vdd", gate, "any") for gate in ("nr0", "nr1", "nr2", "thb")]
LOGIC_N = [("vss", line, line + "b") for line in INPUTS] \
    + [("vss", line, f"nr{k}") for k, group in enumerate(NOR_INPUTS) for line in group] \
    + [("an1", "nr0", "any"), ("an2", "nr1", "an1"), ("an3", "nr2", "an2"), ("vss", "thb", "an3")]

# SIGN
SIGN_P = [("fp", "ts", "pbus"), ("pbus", "tsb", "fn")]
SIGN_N = [("fp", "ts", "nbus"), ("nbus", "tsb", "fn")]

# LONG DEVICES, STACKED AWAY FROM THE MIDDLE CHANNEL
TAIL_STAIRS = [("ta", "vdd", "vss", "ta1", "vdd"), ("ta", "ta1", "vss", "ta2", "vdd"),
               ("ta", "ta2", "vss", "tl", "vdd"), ("ea", "tl", "vq", "ea", "tl"), ("ea", "tl", "snm", "eo", "tl")]
SWITCH_STAIRS = [("wp", "gpm", "any", "gp", "gpm"), ("wp", "gnm", "any", "gn", "gnm")]
LOAD_STAIRS = [("la", "vss", "ea", "ea", "vss"), ("la", "vss", "ea", "eo", "vss")]
FILTERS = [("fp", "gpm", "gpm", "gp", "gpm"), ("fp", "gnm", "gnm", "gn", "gnm")]

PORTS = ["vdd", "vss", "fp", "fn", "ts", "t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "th", "eo", "eg"]

# SPACING
UNIT_GAP = 1.0
GROUP_GAP = 2.0
WELL_GAP = 1.5                 # between n-wells on different nets
REGION_GAP = 2.0               # between the two rows that face away from each other
CHANNEL_GAP = 1.0
BAND_GAP = 3.0
STUB = 0.3
PITCH = 0.8                    # track rows
DROP_PITCH = 1.0               # met4 drops
MARGIN = 16.0                  # left strip for the pins and the bands' drops
STRIP_PITCH = 0.83
HEAD = 2.08                    # resistor poly beyond the body at each end
RPM = (86, 20)


# CELLS
def resistor_pieces(length):
    count = 2 * math.ceil(length / (2 * STRIP_MAX))
    return count, length / count


def piece_name(length):
    return "strip" + f"{length:g}".replace(".", "p")


def generate_cells():
    devices = {name: (kind, dict(w=width, l=length, nf=1)) for name, (kind, width, length) in DEVICES.items()}
    lengths = {resistor_pieces(length)[1] for length in RESISTORS.values()} | {STRIP_MAX}
    for length in lengths:
        devices[piece_name(length)] = ("res_high_po_0p35", dict(l=round(length, 3), nx=1, guard=0))
    return generate_devices(TOP, devices)


def cell_size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


# PLACED CELLS
def turn(x, y, rotation, mirror):
    if mirror:
        y = -y
    for _ in range(rotation // 90 % 4):
        x, y = -y, x
    return x, y


class Placed:
    # a cell turned by a multiple of 90 degrees, its box's lower left corner at (x, y)
    def __init__(self, cell, x, y, rotation=0, mirror=False):
        self.cell, self.rotation, self.mirror = cell, rotation, mirror
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.origin = (0.0, 0.0)
        corner = self.box((bx0, by0, bx1, by1))
        self.origin = (snap(x - corner[0]), snap(y - corner[1]))
        self.bbox = self.box((bx0, by0, bx1, by1))

    def box(self, box):
        ax, ay = turn(box[0], box[1], self.rotation, self.mirror)
        bx, by = turn(box[2], box[3], self.rotation, self.mirror)
        ox, oy = self.origin
        return (min(ax, bx) + ox, min(ay, by) + oy, max(ax, bx) + ox, max(ay, by) + oy)

    def add(self, drawing):
        drawing.cell.add(gdstk.Reference(self.cell, self.origin, rotation=math.radians(self.rotation),
                                         x_reflection=self.mirror))


SHAPES = {}


def shape(cell):
    # strips, gate pad and guard ring of a generated transistor, in its own frame
    if cell.name not in SHAPES:
        diff = outline(boxes(cell, DIFF))
        metal = boxes(cell, MET1)
        strips = sorted((m for m in metal if m[1] >= diff[1] - 0.01 and m[3] <= diff[3] + 0.01), key=lambda m: m[0])
        pad = next(m for m in metal if m[1] > diff[3])
        SHAPES[cell.name] = (strips, pad, outline(boxes(cell, LI)))
    return SHAPES[cell.name]


# TRANSISTORS
# A device faces a channel above (toward 1) or below (toward -1). An upright
# device has its gate pad on the channel side, and its strips take their vias
# at the channel end. A lying device is turned by 90 degrees: its strips run
# along x, its gate pad is at the left end, and the far strip reaches the
# channel with a stub across the device.
class Device(Placed):
    def __init__(self, cell, x, y, toward, nets, lying=False):
        super().__init__(cell, x, y, 90 if lying else 0, toward < 0 and not lying)
        self.toward, self.nets, self.lying = toward, nets, lying
        strips, pad, ring = shape(cell)
        self.strips = [self.box(strip) for strip in strips]
        self.pad = self.box(pad)
        self.ring = self.box(ring)

    def near(self):
        centres = [(s[1] + s[3]) / 2 for s in self.strips]
        return centres.index(max(centres) if self.toward > 0 else min(centres))

    def strip_point(self, index, x=None):
        s = self.strips[index]
        if self.lying:
            return x, (s[1] + s[3]) / 2
        return (s[0] + s[2]) / 2, s[3] - 0.16 if self.toward > 0 else s[1] + 0.16

    def gate_point(self, drawing, net, x=None):
        pad = self.pad
        if self.lying:
            return (pad[0] + pad[2]) / 2, pad[3] - 0.4 if self.toward > 0 else pad[1] + 0.4
        if x is not None:
            return x, (pad[1] + pad[3]) / 2
        # beside the ring
        gate_x = self.ring[2] + 0.45
        drawing.rect(MET1, pad[0], pad[1], gate_x + 0.15, pad[3], net)
        return gate_x, (pad[1] + pad[3]) / 2

    def ring_point(self, x=None):
        ring = self.ring
        return (ring[0] + 0.085 if x is None else x), ring[3] - 0.085 if self.toward > 0 else ring[1] + 0.085

    def tie_strip(self, drawing, index, net):
        # strip to the guard ring at its far end
        s, ring = self.strips[index], self.ring
        if self.lying:
            x, y = ring[2] - 0.085, (s[1] + s[3]) / 2
            drawing.rect(MET1, s[2] - 0.1, s[1], x + 0.145, s[3], net)
        elif self.toward > 0:
            x, y = (s[0] + s[2]) / 2, ring[1] + 0.085
            drawing.rect(MET1, s[0], y - 0.145, s[2], s[1] + 0.1, net)
        else:
            x, y = (s[0] + s[2]) / 2, ring[3] - 0.085
            drawing.rect(MET1, s[0], s[3] - 0.1, s[2], y + 0.145, net)
        drawing.square(MCON, x, y, 0.085)

    def tie_gate(self, drawing, net):
        # gate pad to both strips
        pad, (s0, s1) = self.pad, self.strips
        if self.lying:
            drawing.rect(MET1, pad[0], min(s0[1], s1[1]), min(s0[0], s1[0]) + 0.3, max(s0[3], s1[3]), net)
        elif self.toward > 0:
            drawing.rect(MET1, s0[0], min(s0[3], s1[3]) - 0.3, s1[2], pad[3], net)
        else:
            drawing.rect(MET1, s0[0], pad[1], s1[2], max(s0[1], s1[1]) + 0.3, net)


# WIRING
# A strip on the ring's net is tied to the ring. A dummy has everything on
# the ring's net, so it extracts shorted.
def via_stub(drawing, channel, net, x, y, sign):
    # Vias go on the grid. Around a centre between grid points the cut's two
    # edges can round apart and leave it under 0.15 um.
    x, y = snap(x), snap(y)
    drawing.via1(x, y, net)
    channel.stub(net, x, y, sign)


def ring_stub(drawing, channel, device, net, x=None):
    x, y = (snap(value) for value in device.ring_point(x))
    drawing.mcon(x, y, net)
    drawing.square(VIA1, x, y, 0.075)
    channel.stub(net, x, y, device.toward)


def wire_upright(drawing, channel, device, gate_x=None, ring_x=None):
    left, gate, right, ring = device.nets
    device.add(drawing)
    if left == right == gate == ring:
        device.tie_gate(drawing, ring)
        device.tie_strip(drawing, 0, ring)
    else:
        for index, net in enumerate((left, right)):
            if net == ring:
                device.tie_strip(drawing, index, net)
            else:
                via_stub(drawing, channel, net, *device.strip_point(index), device.toward)
        via_stub(drawing, channel, gate, *device.gate_point(drawing, gate, gate_x), device.toward)
    ring_stub(drawing, channel, device, ring, ring_x)


def wire_lying(drawing, channel, device):
    # near strip's via at three quarters of its length, the far one's at a quarter
    near, far, gate, ring = device.nets
    device.add(drawing)
    near_index = device.near()
    strip = device.strips[near_index]
    length = strip[2] - strip[0]
    if near == far == gate == ring:
        device.tie_gate(drawing, ring)
        device.tie_strip(drawing, near_index, ring)
    else:
        for index, net, x in ((near_index, near, strip[0] + 0.75 * length),
                              (1 - near_index, far, strip[0] + 0.25 * length)):
            if net == ring:
                device.tie_strip(drawing, index, net)
            else:
                via_stub(drawing, channel, net, *device.strip_point(index, x), device.toward)
        via_stub(drawing, channel, gate, *device.gate_point(drawing, gate), device.toward)
    ring_stub(drawing, channel, device, ring, device.ring[2] - 0.085)


def bridge_wells(drawing, devices):
    # n-well over the gaps between neighbours with one body net
    for a, b in zip(devices, devices[1:]):
        if a.nets[-1] != b.nets[-1]:
            continue
        (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = a.bbox, b.bbox
        if ax1 <= bx0:
            if min(ay1, by1) > max(ay0, by0):
                drawing.rect(NWELL, ax1, max(ay0, by0), bx0, min(ay1, by1))
        else:
            lower, upper = (a, b) if ay1 <= by0 else (b, a)
            drawing.rect(NWELL, max(ax0, bx0), lower.bbox[3], min(ax1, bx1), upper.bbox[1])


# ROWS
def place_row(cells, specs, x, edge, toward, lying=False):
    # side by side, the channel-side edges on one line
    devices = []
    for name, *nets in specs:
        width, height = cell_size(cells[name])
        if lying:
            height = width
        device = Device(cells[name], x, edge if toward < 0 else edge - height, toward, nets, lying)
        devices.append(device)
        x = device.bbox[2] + UNIT_GAP
    return devices, x - UNIT_GAP


def paired_rows(cells, p_specs, n_specs, x, p_edge, n_edge):
    # P devices facing down over N devices facing up, centred on one pitch
    pitch = max(cell_size(cells[spec[0]])[0] for spec in p_specs + n_specs) + UNIT_GAP
    rows = []
    for specs, edge, toward in ((p_specs, p_edge, -1), (n_specs, n_edge, 1)):
        devices = []
        for index, (name, *nets) in enumerate(specs):
            width, height = cell_size(cells[name])
            left = x + pitch * (index + 0.5) - width / 2
            devices.append(Device(cells[name], left, edge if toward < 0 else edge - height, toward, nets))
        rows.append(devices)
    return rows[0], rows[1], x + pitch * max(len(p_specs), len(n_specs)) - UNIT_GAP / 2


def staircase(cells, specs, x, edge, toward, shift=0.6):
    # long upright devices stacked away from the channel, each level shifted right
    devices = []
    for level, (name, *nets) in enumerate(specs):
        width, height = cell_size(cells[name])
        if devices:
            gap = UNIT_GAP if nets[-1] == devices[-1].nets[-1] else WELL_GAP
            edge = devices[-1].bbox[3] + gap if toward < 0 else devices[-1].bbox[1] - gap
        devices.append(Device(cells[name], x + level * shift, edge if toward < 0 else edge - height, toward, nets))
    return devices


def wire_staircase(drawing, channel, devices):
    # Every stub passes the levels below it: gate and ring vias step by
    # 0.8 um and the strips by the 0.6 um shift, so no two stubs meet.
    centre = (devices[0].bbox[0] + devices[0].bbox[2]) / 2
    for level, device in enumerate(devices):
        wire_upright(drawing, channel, device, gate_x=centre - 6.0 + 0.8 * level, ring_x=centre + 1.5 + 0.8 * level)


def with_cell(cell, specs, ring):
    return [(cell, left, gate, right, ring) for left, gate, right in specs]


def first_level(side):
    unit, feed, bias = ("up", "up15", "rpp") if side == "p" else ("un", "un15", "rpn")
    rail, gate, source, tap = ("vdd", "vgp", "lp1", "tapp") if side == "p" else ("vss", "vgn", "ln1", "tapn")
    specs = []
    for key in FIRST_ORDER[side].split():
        if key == "D":
            specs.append((unit, rail, rail, rail, rail))
        elif key == "E":
            specs.append((feed, source, f"l{side}2", gate, rail))
        elif key == "R":
            specs.append((bias, tap, gate, gate, rail))
        else:
            specs.append((unit, source, f"d{side}{FIRST_DRAINS[key]}", gate, rail))
    return specs


def second_level(side):
    unit, rail, gate, source = ("uq", "vdd", "vgp", "lp2") if side == "p" else ("vn", "vss", "vgn", "ln2")
    specs = []
    for key in SECOND_ORDER[side].split():
        if key == "D":
            specs.append((unit, rail, rail, rail, rail))
        else:
            specs.append((unit, source, gate, "dmp" if key == "E" else f"d{side}{SECOND_DRAINS[key]}", rail))
    return specs


def region_height(upper_devices, upper_edge, lower_devices, lower_edge):
    # between the channel-side edges of two rows that face away from each other
    need = 0.0
    for a in upper_devices:
        for b in lower_devices:
            if a.bbox[0] - 1.5 < b.bbox[2] and b.bbox[0] - 1.5 < a.bbox[2]:
                need = max(need, (upper_edge - a.bbox[1]) + (b.bbox[3] - lower_edge) + REGION_GAP)
    return need


# CHANNELS
# Met3 tracks reached by met2 stubs from the rows above and below and by met4
# drops. Nets whose spans do not overlap share a track row. Where a stub from
# above meets another net's stub from below in x, the upper net takes the
# higher row.
class TrackChannel:
    def __init__(self, name):
        self.name = name
        self.stubs, self.landings, self.pins = [], [], []
        self.row, self.spans = {}, {}
        self.count = 0
        self.top = 0.0

    def stub(self, net, x, y, sign):
        self.stubs.append((net, snap(x), y, sign))

    def land(self, net, x):
        self.landings.append((net, snap(x)))

    def pin(self, net, x):
        self.pins.append((net, x))

    def points(self):
        found = {}
        for net, x, *_ in self.stubs:
            found.setdefault(net, []).append(x)
        for net, x in self.landings + self.pins:
            found.setdefault(net, []).append(x)
        return found

    def plan(self):
        spans = {net: (min(xs) - 0.4, max(xs) + 0.4) for net, xs in self.points().items()}
        above = {net: set() for net in spans}
        downs = [(net, x) for net, x, _, sign in self.stubs if sign < 0]
        ups = [(net, x) for net, x, _, sign in self.stubs if sign > 0]
        for upper, upper_x in downs:
            for lower, lower_x in ups:
                if upper != lower and abs(upper_x - lower_x) < STUB + 0.15:
                    above[lower].add(upper)
        placed = {}
        remaining = set(spans)
        while remaining:
            ready = sorted((net for net in remaining if above[net] <= set(placed)), key=lambda n: (spans[n][0], n))
            if not ready:
                sys.exit(f"{self.name}: stubs cross in a cycle among {sorted(remaining)}")
            row = self.count
            last = -1e9
            for net in ready:
                if spans[net][0] > last + 0.4:
                    placed[net] = row
                    last = spans[net][1]
            remaining -= set(placed)
            self.count += 1
        self.row, self.spans = placed, spans

    def height(self):
        return PITCH * self.count + 0.4

    def y(self, net):
        return self.top - 0.6 - PITCH * self.row[net]

    def draw(self, drawing):
        # stubs of one net that meet on a track share a via
        vias = {}
        for net, x, y, sign in self.stubs:
            track = self.y(net)
            low, high = sorted((y - 0.16 * sign, track + 0.2 * sign))
            drawing.rect(MET2, x - STUB / 2, low, x + STUB / 2, high, net)
            near = [other for other in vias.get(net, []) if abs(other - x) < 0.45]
            if near:
                drawing.rect(MET2, min(near[0], x) - STUB / 2, track - 0.2, max(near[0], x) + STUB / 2, track + 0.2,
                             net)
            else:
                drawing.square(VIA2, x, track, 0.1)
                vias.setdefault(net, []).append(x)
        for net, x in self.landings:
            drawing.square(VIA3, x, self.y(net), 0.1)
        for net, (low, high) in self.spans.items():
            drawing.rect(MET3, low, self.y(net) - 0.2, high, self.y(net) + 0.2, net)
        for net, x in self.pins:
            drawing.pin(MET3, net, x + 0.15, self.y(net), 0.3, 0.3)


# RESISTOR BANDS
# Strips run along x with their left ends on one line, the outer two are
# dummies. The p-tap ring has no met1, so that the pads' wires cross it.
def band_strips(chains):
    strips = [(STRIP_MAX, "ring", "ring")]
    for chain in chains:
        for index in range(1, len(chain), 2):
            name, first, last = chain[index], chain[index - 1], chain[index + 1]
            count, length = resistor_pieces(RESISTORS[name])
            for piece in range(count):
                left = first if piece == 0 else last if piece == count - 1 else f"{name}.l{(piece - 1) // 2}"
                strips.append((length, left, f"{name}.r{piece // 2}"))
    strips.append((STRIP_MAX, "ring", "ring"))
    return strips


def tap_ring(drawing, x0, y0, x1, y1, width):
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0 + width, x0 + width, y1 - width),
             (x1 - width, y0 + width, x1, y1 - width)]
    for sx0, sy0, sx1, sy1 in sides:
        drawing.rect(TAP, sx0, sy0, sx1, sy1)
        drawing.rect(LI, sx0, sy0, sx1, sy1)
        drawing.rect(PSDM, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        horizontal = (sx1 - sx0) >= (sy1 - sy0)
        span = (sx1 - sx0) if horizontal else (sy1 - sy0)
        count = int((span - 0.6) // 0.51) + 1
        start = (sx0 if horizontal else sy0) + (span - (count - 1) * 0.51) / 2
        for index in range(count):
            along = start + index * 0.51
            cx, cy = (along, (sy0 + sy1) / 2) if horizontal else ((sx0 + sx1) / 2, along)
            drawing.square(LICON, cx, cy, 0.085)


class Band:
    RING_GAP = 1.0
    RING = 0.58

    def __init__(self, cells, chains, left, edge, toward):
        # toward 1: the transistors are above the band, whose top is at edge
        self.cells, self.left = cells, left
        self.strips = band_strips(chains)
        count = len(self.strips)
        margin = 0.635 + self.RING_GAP + self.RING
        self.height = (count - 1) * STRIP_PITCH + 2 * margin
        self.y0 = edge - self.height if toward > 0 else edge
        self.y1 = self.y0 + self.height
        first = self.y1 - margin if toward > 0 else self.y0 + margin
        self.ys = [first - toward * index * STRIP_PITCH for index in range(count)]
        self.right = left + max(length for length, _, _ in self.strips) + 2 * HEAD
        outside = 0.2 + self.RING_GAP + self.RING
        self.ring = (left - outside, self.y0, self.right + outside, self.y1)

    def placed(self, index):
        length = self.strips[index][0]
        return Placed(self.cells[piece_name(length)], self.left - 0.2, self.ys[index] - 0.635, rotation=270)

    def pads(self, index):
        placed = self.placed(index)
        return sorted(placed.box(box) for box in boxes(placed.cell, MET1))

    def exits(self):
        # (net, y) of each left pad group that leaves the band
        found = []
        previous = None
        for (_, left, _), y in zip(self.strips, self.ys):
            if left != previous and not left.startswith("x") and left not in ("ring", "vss"):
                found.append((left, y))
            previous = left
        return found

    def draw(self, drawing):
        for index in range(len(self.strips)):
            self.placed(index).add(drawing)

        # jumpers between neighbours whose ends share a node
        for index in range(len(self.strips) - 1):
            for side in (0, 1):
                node = self.strips[index][1 + side]
                if node != "ring" and node == self.strips[index + 1][1 + side]:
                    a, b = self.pads(index)[side], self.pads(index + 1)[side]
                    drawing.rect(MET1, a[0], min(a[1], b[1]), a[2], max(a[3], b[3]))

        # dummies and vss ends to the ring
        x0, _, x1, _ = self.ring
        for index, (_, left, right) in enumerate(self.strips):
            pads = self.pads(index)
            y = self.ys[index]
            if left in ("ring", "vss"):
                drawing.rect(MET1, x0 + 0.09, y - 0.145, pads[0][0] + 0.3, y + 0.145)
                drawing.square(MCON, x0 + self.RING / 2, y, 0.085)
            if right == "ring":
                drawing.rect(MET1, pads[1][2] - 0.3, y - 0.145, x1 - 0.09, y + 0.145)
                drawing.square(MCON, x1 - self.RING / 2, y, 0.085)

        # implants and ring
        top, bottom = max(self.ys) + 0.635, min(self.ys) - 0.635
        drawing.rect(PSDM, self.left - 0.11, bottom + 0.35, self.right + 0.11, top - 0.35)
        drawing.rect(RPM, self.left - 0.2, bottom, self.right + 0.2, top)
        tap_ring(drawing, *self.ring, self.RING)


# MET4 DROPS
# A net used at more than one level gets one met4 drop. Levels from the top:
# 0 band P, 1 upper channel, 2 middle channel, 3 lower channel, 4 band N.
# Drops that reach a band sit in the left margin, the others near the
# middle of their stubs.
def place_drops(needs):
    placed, taken = {}, []

    def free(x, low, high):
        return all(abs(x - other) >= DROP_PITCH for other, other_low, other_high in taken
                   if not (high < other_low or low > other_high))

    band_nets = sorted((net for net in needs if {0, 4} & needs[net]["levels"]),
                       key=lambda net: (-len(needs[net]["levels"]), net))
    for net in band_nets + sorted(net for net in needs if net not in band_nets):
        low, high = min(needs[net]["levels"]), max(needs[net]["levels"])
        if net in band_nets:
            x = MARGIN - 1.5
            while not free(x, low, high):
                x -= DROP_PITCH
            if x < 1.0:
                sys.exit(f"no room in the margin for the drop of {net}")
        else:
            xs = sorted(needs[net]["xs"])
            want = xs[len(xs) // 2]
            step = 0
            x = want
            while x <= MARGIN or not free(x, low, high):
                step += 1
                x = snap(want + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
        placed[net] = x
        taken.append((x, low, high))
    return placed


# FLOORPLAN, BOTTOM UP
# Band N, N first level, lower channel, N segments and capacitors over the N
# logic, switches, steering and second level, middle channel, then the same
# for P mirrored, upper channel, P first level and band P. The pins sit at
# the left end of the middle channel next to the sign switches.
def build(cells, heights):
    library = gdstk.Library(TOP)
    for cell in cells.values():
        library.add(cell)
    top = library.new_cell(TOP)
    drawing = Drawing(top)
    upper, middle, lower = TrackChannel("upper channel"), TrackChannel("middle channel"), TrackChannel("lower channel")
    channels = {1: upper, 2: middle, 3: lower}

    # heights
    band_left = MARGIN + 0.2 + Band.RING_GAP + Band.RING
    band_n = Band(cells, BAND_N, band_left, 0.0, 1)
    band_n = Band(cells, BAND_N, band_left, band_n.height, 1)
    n1_edge = band_n.y1 + BAND_GAP + cell_size(cells["un"])[0]
    lower.top = n1_edge + CHANNEL_GAP + heights["lower"]
    n2_edge = lower.top + CHANNEL_GAP
    n3_edge = n2_edge + heights["region_n"]
    middle.top = n3_edge + CHANNEL_GAP + heights["middle"]
    p3_edge = middle.top + CHANNEL_GAP
    p2_edge = p3_edge + heights["region_p"]
    upper.top = p2_edge + CHANNEL_GAP + heights["upper"]
    p1_edge = upper.top + CHANNEL_GAP
    band_p = Band(cells, BAND_P, band_left, p1_edge + cell_size(cells["up"])[0] + BAND_GAP, -1)

    # first levels, centred on one axis
    p1, p1_right = place_row(cells, first_level("p"), MARGIN, p1_edge, -1, lying=True)
    n1_width = place_row(cells, first_level("n"), 0.0, 0.0, 1, lying=True)[1]
    n1, _ = place_row(cells, first_level("n"), (MARGIN + p1_right - n1_width) / 2, n1_edge, 1, lying=True)
    for device in p1:
        wire_lying(drawing, upper, device)
    for device in n1:
        wire_lying(drawing, lower, device)
    bridge_wells(drawing, p1)

    # segments and capacitors
    bottoms_p, x = place_row(cells, BOTTOMS_P, MARGIN, p2_edge, 1)
    tops_p, x = place_row(cells, TOPS_P, x + GROUP_GAP, p2_edge, 1)
    caps_p, _ = place_row(cells, [("cp", "vdd", "vdd", "gp", "vdd")], x + GROUP_GAP, p2_edge, 1, lying=True)
    bottoms_n, x = place_row(cells, BOTTOMS_N, MARGIN, n2_edge, -1, lying=True)
    tops_n, x = place_row(cells, TOPS_N, x + GROUP_GAP, n2_edge, -1)
    caps_n, _ = place_row(cells, [("cn", "vss", "vss", "gn", "vss"), ("cc", "vss", "vss", "eo", "vss")],
                          x + GROUP_GAP, n2_edge, -1, lying=True)
    for device in bottoms_p + tops_p:
        wire_upright(drawing, upper, device)
    for device in tops_n:
        wire_upright(drawing, lower, device)
    for device in caps_p:
        wire_lying(drawing, upper, device)
    for device in bottoms_n + caps_n:
        wire_lying(drawing, lower, device)
    bridge_wells(drawing, bottoms_p)
    bridge_wells(drawing, tops_p)

    # sign, logic, switches, steering and second levels
    x = MARGIN
    region_p, region_n = [], []
    groups = [(with_cell("sgp", SIGN_P, "vdd"), with_cell("sgn", SIGN_N, "vss")),
              (with_cell("plogic", LOGIC_P, "vdd"), with_cell("nlogic", LOGIC_N, "vss")),
              (with_cell("op", SWITCH_P, "vdd"), with_cell("on", SWITCH_N, "vss")),
              (with_cell("sp", STEER_P, "vdd"), with_cell("sn", STEER_N, "vss")),
              (second_level("p"), second_level("n"))]
    for p_specs, n_specs in groups:
        p_row, n_row, x = paired_rows(cells, p_specs, n_specs, x, p3_edge, n3_edge)
        for device in p_row + n_row:
            wire_upright(drawing, middle, device)
        bridge_wells(drawing, p_row)
        region_p += p_row
        region_n += n_row
        x += GROUP_GAP

    # gate filters and error amplifier beyond, each well on its own net
    p_x = x - GROUP_GAP + WELL_GAP
    filters = []
    for spec in FILTERS:
        placed, p_x = place_row(cells, [spec], p_x, p3_edge, -1)
        filters += placed
        p_x += WELL_GAP
    tails = staircase(cells, TAIL_STAIRS, p_x, p3_edge, -1)
    switches = staircase(cells, SWITCH_STAIRS, max(d.bbox[2] for d in tails) + WELL_GAP, p3_edge, -1)
    sink, n_x = place_row(cells, [("sk", "rsk", "eg", "gpm", "vss")], x, n3_edge, 1)
    loads = staircase(cells, LOAD_STAIRS, n_x + GROUP_GAP, n3_edge, 1)
    for device in filters + sink:
        wire_upright(drawing, middle, device)
    for devices in (tails, switches, loads):
        wire_staircase(drawing, middle, devices)
    bridge_wells(drawing, tails)
    bridge_wells(drawing, switches)
    region_p += filters + tails + switches
    region_n += sink + loads

    found = {"region_p": region_height(bottoms_p + tops_p + caps_p, p2_edge, region_p, p3_edge),
             "region_n": region_height(region_n, n3_edge, bottoms_n + tops_n + caps_n, n2_edge)}

    # drops
    for net in PORTS:
        middle.pin(net, 0.4)
    needs = {}
    for level, channel in channels.items():
        for net, xs in channel.points().items():
            entry = needs.setdefault(net, {"levels": set(), "xs": []})
            entry["levels"].add(level)
            entry["xs"] += xs
    exits = {0: band_p.exits(), 4: band_n.exits()}
    for level, pads in exits.items():
        for net, _ in pads:
            needs.setdefault(net, {"levels": set(), "xs": []})["levels"].add(level)
    drops = place_drops({net: entry for net, entry in needs.items() if len(entry["levels"]) > 1})
    for net, x in drops.items():
        for level in needs[net]["levels"] & set(channels):
            channels[level].land(net, x)
    for name, channel in (("upper", upper), ("middle", middle), ("lower", lower)):
        channel.plan()
        found[name] = channel.height()

    # bands, channels and drops
    for band in (band_p, band_n):
        band.draw(drawing)
        for net, y in band.exits():
            if net in drops:
                pad = band.pads(band.ys.index(y))[0]
                drawing.rect(MET1, drops[net] - 0.2, y - 0.125, pad[0] + 0.3, y + 0.125, net)
                drawing.stack(drops[net], y, net)
    for channel in channels.values():
        channel.draw(drawing)
    for net, x in drops.items():
        ys = [channels[level].y(net) for level in needs[net]["levels"] & set(channels)]
        ys += [y for level in (0, 4) if level in needs[net]["levels"] for pad_net, y in exits[level] if pad_net == net]
        drawing.rect(MET4, x - 0.25, min(ys) - 0.25, x + 0.25, max(ys) + 0.25, net)

    return library, top, drawing, found


def main():
    out = os.path.abspath(sys.argv[1])
    cells = generate_cells()

    # The channels' and regions' heights are known once every stub is placed,
    # so the block is built twice. No x position depends on them.
    _, _, _, heights = build(cells, dict.fromkeys(("upper", "middle", "lower", "region_p", "region_n"), 0.0))
    library, top, drawing, found = build(cells, heights)
    for key, value in heights.items():
        if abs(found[key] - value) > 1e-6:
            sys.exit(f"the floorplan did not settle: {key} {value} then {found[key]}")

    check_spacing(drawing)
    write_gds(library, top, out)


if __name__ == "__main__":
    main()
