import math
import os
import shutil
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "layout", "pbs_replica")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
TOP = "pbs_replica"

# LAYERS
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP = (65, 20), (65, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
MET3_LABEL, MET3_PIN = (70, 5), (70, 16)
BOUNDARY = (235, 4)

# DEVICE CELLS
# The replica copies use the generator settings of the stack pair, so that
# they match the stacks they stand for. Row devices have their gate contacts
# on one side, which faces the channel.
DEVICES = {
    "stack": ("pfet_01v8_lvt", dict(w=4, l=2, nf=2)),
    "limit": ("pfet_01v8", dict(w=2, l=0.7, nf=1)),
    "wide": ("nfet_01v8_lvt", dict(w=4, l=0.5, nf=1)),
    "narrow": ("nfet_01v8_lvt", dict(w=0.42, l=8, nf=1)),
    "sink": ("nfet_01v8", dict(w=0.42, l=4, nf=2)),
    "modes": ("pfet_01v8", dict(w=1, l=4, nf=37)),
    "steps": ("pfet_01v8", dict(w=1, l=4, nf=14)),
    "input": ("pfet_01v8", dict(w=1, l=1, nf=13)),
    "switch": ("pfet_01v8", dict(w=0.42, l=2, nf=1)),
    "plogic": ("pfet_01v8", dict(w=0.42, l=0.15, nf=1)),
    "nlogic": ("nfet_01v8", dict(w=0.42, l=0.15, nf=1)),
    "divider": ("nfet_01v8", dict(w=1, l=4, nf=9)),
    "compare": ("nfet_01v8", dict(w=1, l=4, nf=4)),
    "resistor": ("res_high_po_0p35", dict(l=40, nx=20, snake=1)),
    "cap": ("cap_mim_m3_1", dict(w=38, l=40)),
}


def snap(value):
    return round(value / 0.005) * 0.005


def generate_devices():
    if os.path.isdir(WORK):
        shutil.rmtree(WORK)
    os.makedirs(WORK)
    lines = []
    for name, (generator, parameters) in DEVICES.items():
        cell = f"{TOP}_{name}"
        lines.append(f"set p [sky130::sky130_fd_pr__{generator}_defaults]")
        for key, value in parameters.items():
            lines.append(f"dict set p {key} {value}")
        if generator.startswith(("nfet", "pfet")):
            lines.append("dict set p botc 0")
        lines += [f"load {cell} -silent", f"sky130::sky130_fd_pr__{generator}_draw $p", f"save {cell}",
                  f"gds write {cell}.gds"]
    lines.append("quit -noprompt")
    with open(os.path.join(WORK, "devices.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(WORK, "devices.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                       cwd=WORK, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    cells = {}
    for name in DEVICES:
        library = gdstk.read_gds(os.path.join(WORK, f"{TOP}_{name}.gds"))
        cell = [c for c in library.cells if c.name == f"{TOP}_{name}"][0]
        # drop the generator's boundary marker, which the flattened top would repeat
        cell.filter([BOUNDARY])
        cells[name] = cell
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


def outline(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# DRAWING
class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.shapes.append((layer, net, (x0, y0, x1, y1)))

    def square(self, layer, x, y, half, net=None):
        self.rect(layer, x - half, y - half, x + half, y + half, net)

    def mcon(self, x, y, net=None):
        self.square(MCON, x, y, 0.085)
        self.rect(MET1, x - 0.175, y - 0.175, x + 0.175, y + 0.175, net)

    def via1(self, x, y, net):
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.square(VIA1, x, y, 0.075)
        self.rect(MET2, x - 0.14, y - 0.16, x + 0.14, y + 0.16, net)

    def via3(self, x, y, net):
        self.square(VIA3, x, y, 0.1)
        self.rect(MET3, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        self.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)

    def check(self, layer, spacing):
        items = [(net, box) for shape_layer, net, box in self.shapes if shape_layer == layer]
        clashes = []
        for index, (net, box) in enumerate(items):
            for other_net, other in items[index + 1:]:
                if net == other_net:
                    continue
                if (box[0] - spacing < other[2] - 1e-6 and other[0] - spacing < box[2] - 1e-6
                        and box[1] - spacing < other[3] - 1e-6 and other[1] - spacing < box[3] - 1e-6):
                    clashes.append((layer, net, box, other_net, other))
        return clashes


# CHANNEL
# Horizontal met3 tracks between the rows, reached by vertical met2 stubs.
STUB = 0.28
LOWER = "/lower"


class Channel:
    def __init__(self, drawing, tracks, top):
        self.drawing = drawing
        self.track_y = {key: top - 0.6 - 0.8 * index for index, key in enumerate(tracks)}
        self.reach = {key: [] for key in tracks}

    def key(self, net, sign):
        # the lower row reaches its own copy of a shared net's track
        lower = net + LOWER
        return lower if sign > 0 and lower in self.track_y else net

    def stub(self, net, x, y, sign):
        key = self.key(net, sign)
        track = self.track_y[key]
        low, high = sorted((y - 0.16 * sign, track + 0.2 * sign))
        self.drawing.rect(MET2, x - STUB / 2, low, x + STUB / 2, high, net)
        # stubs of one net that meet from both rows share a via
        near = [other for other in self.reach[key] if abs(other - x) < 0.45]
        if near:
            self.drawing.rect(MET2, min(near[0], x) - STUB / 2, track - 0.2, max(near[0], x) + STUB / 2,
                              track + 0.2, net)
        else:
            self.drawing.square(VIA2, x, track, 0.1)
        self.reach[key].append(x)

    def trunk(self, net, x, y0):
        # met4 from below the channel up to the net's track
        key = self.key(net, 1)
        track = self.track_y[key]
        self.drawing.rect(MET4, x - 0.3, y0, x + 0.3, track + 0.25, net)
        self.drawing.via3(x, track, net)
        self.reach[key].append(x)

    def draw(self):
        # shared nets: the two tracks joined on met4 beyond the rows
        right = max(max(xs) for xs in self.reach.values() if xs) + 1.5
        for key in self.track_y:
            if not key.endswith(LOWER):
                continue
            net = key[:-len(LOWER)]
            y0, y1 = self.track_y[key], self.track_y[net]
            self.drawing.rect(MET4, right - 0.3, y0 - 0.25, right + 0.3, y1 + 0.25, net)
            self.drawing.via3(right, y0, net)
            self.drawing.via3(right, y1, net)
            self.reach[key].append(right)
            self.reach[net].append(right)
            right += 1.0
        for key, xs in self.reach.items():
            if xs:
                y = self.track_y[key]
                net = key[:-len(LOWER)] if key.endswith(LOWER) else key
                self.drawing.rect(MET3, min(xs) - 0.4, y - 0.2, max(xs) + 0.4, y + 0.2, net)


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
# Copy of one stack pair of the pseudo-resistor: the same device cells, the
# same turns and the same spacings. Its track band carries drn and mid out.
PAIR_WIDTH = 8.8
BAND = 1.8
BAND_Y = {"vss": 0.35, "drn": 0.95, "mid": 1.5}
WELL_TO_DNWELL = 4.55  # nwell.7 asks 4.5 um from any other n-well
RING_OUT, RING_IN = 0.4, 1.03  # nwell.5a
PSD_TO_NWELL = 0.13
WIRE = 0.23
RAIL = 0.3


def pair_rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def pair_centred(cell, layer, x, y, width, height):
    pair_rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pair_mcon(cell, x, y, horizontal=True):
    pair_centred(cell, MCON, x, y, 0.17, 0.17)
    pair_centred(cell, MET1, x, y, 0.29 if horizontal else 0.23, 0.23 if horizontal else 0.29)


def pair_via1(cell, x, y):
    pair_centred(cell, VIA1, x, y, 0.15, 0.15)
    pair_centred(cell, MET1, x, y, 0.32, 0.32)
    pair_centred(cell, MET2, x, y, 0.32, 0.32)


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

        # strips over the diffusion, gate pads beyond it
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
        ox, oy = getattr(self, "origin", (0, 0))
        return (x0 + ox, y0 + oy, x1 + ox, y1 + oy)


def pair_cell(devices):
    cell = gdstk.Cell(f"{TOP}_pair")

    # stack device in its own n-well, body on the middle node
    stack_w = devices["stack"].bounding_box()[1][0] - devices["stack"].bounding_box()[0][0]
    stack_h = devices["stack"].bounding_box()[1][1] - devices["stack"].bounding_box()[0][1]
    stack = Device(devices["stack"], 0, 0.15 + stack_w / 2, BAND + stack_h / 2)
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
    assert separator_x0 + limit_w <= PAIR_WIDTH + 1e-6, separator_x0 + limit_w
    wide_drain = wide.strips[1]
    limit = Device(limit_cell, 2, PAIR_WIDTH - limit_w / 2, middle(wide_drain)[1])

    pocket_y1 = narrow.bbox[3] + PSD_TO_NWELL
    height = snap(pocket_y1 + RING_IN)
    for device in (stack, sink, narrow, wide, limit):
        cell.add(device.reference)

    # WELLS
    pair_rect(cell, DNWELL, 0, dnwell_y0, PAIR_WIDTH, height)
    pair_rect(cell, NWELL, -RING_OUT, dnwell_y0 - RING_OUT, PAIR_WIDTH + RING_OUT, pocket_y0)
    pair_rect(cell, NWELL, -RING_OUT, pocket_y1, PAIR_WIDTH + RING_OUT, height + RING_OUT)
    pair_rect(cell, NWELL, -RING_OUT, dnwell_y0 - RING_OUT, RING_IN, height + RING_OUT)
    pair_rect(cell, NWELL, separator_x0, dnwell_y0 - RING_OUT, PAIR_WIDTH + RING_OUT, height + RING_OUT)

    # RAILS
    rails = dict(BAND_Y)
    sink_gate = sink.gates[-1]
    rails["vbn"] = snap(sink_gate[3] - 1.2)
    limit_gate = limit.gates[0]
    rails["vbp"] = snap(middle(limit_gate)[1])
    narrow_drain = narrow.strips[1]
    rails["vdd"] = snap(middle(narrow_drain)[1])
    for name, y in rails.items():
        x0 = 0
        if name == "drn":
            x0 = middle(stack.strips[0])[0]
        if name == "mid":
            x0 = middle(stack.strips[2])[0]
        pair_rect(cell, MET2, x0 - 0.16, y - RAIL / 2, PAIR_WIDTH, y + RAIL / 2)

    # STACK WIRING
    # drn leaves from the left strip. The right finger is a dummy whose ends
    # and gate are all on the middle node.
    left, centre, right = stack.strips
    pair_rect(cell, MET1, left[0], BAND_Y["drn"] - 0.2, left[2], left[3])
    pair_via1(cell, middle(left)[0], BAND_Y["drn"])
    pair_rect(cell, MET1, right[0], BAND_Y["mid"] - 0.2, right[2], right[3])
    pair_via1(cell, middle(right)[0], BAND_Y["mid"])
    ring = stack.ring
    cx = middle(centre)[0]
    pair_rect(cell, MET1, centre[0], ring[1], centre[2], centre[3])
    pair_mcon(cell, cx, ring[1] + 0.085)
    pair_rect(cell, MET1, centre[0], ring[1] + 0.085 - WIRE / 2, right[2], ring[1] + 0.085 + WIRE / 2)
    pm_x = ring[0] + 0.085
    pair_mcon(cell, pm_x, middle(centre)[1], horizontal=False)
    gates = stack.gates
    dummy_gate = gates[-1]
    pair_rect(cell, MET1, dummy_gate[2] - 0.5, right[3] - 0.2, right[2], dummy_gate[3])

    # MIDDLE NODE
    wide_gate = wide.gates[0]
    pair_rect(cell, MET1, pm_x - WIRE / 2, middle(centre)[1], pm_x + WIRE / 2, wide_gate[3])
    pair_rect(cell, MET1, pm_x - WIRE / 2, wide_gate[1], wide_gate[2], wide_gate[3])

    # GATE NODE
    narrow_source = narrow.strips[0]
    pg_x = middle(narrow_source)[0]
    pair_rect(cell, MET1, pg_x - WIRE / 2, gates[0][1], pg_x + WIRE / 2, narrow_source[3])
    sink_drain = max(sink.strips, key=lambda b: b[1])
    pair_rect(cell, MET1, pg_x - WIRE / 2, sink_drain[1], sink_drain[2], sink_drain[3])
    ring_y = max(narrow.ring[1], wide.ring[1]) + 0.085
    wide_source = wide.strips[0]
    pair_rect(cell, MET1, pg_x - WIRE / 2, ring_y - WIRE / 2, wide_source[2], ring_y + WIRE / 2)
    pair_rect(cell, MET1, wide_source[0], ring_y - WIRE / 2, wide_source[2], wide_source[3])
    pair_mcon(cell, pg_x, narrow.ring[1] + 0.085, horizontal=False)
    pair_mcon(cell, middle(wide_source)[0], wide.ring[1] + 0.085, horizontal=False)

    # FOLLOWER DRAIN
    limit_drain = min(limit.strips, key=lambda b: b[0])
    pd_y = middle(limit_drain)[1]
    pair_rect(cell, MET1, wide_drain[0], pd_y - WIRE / 2, limit_drain[2], pd_y + WIRE / 2)

    # SUPPLY
    limit_source = max(limit.strips, key=lambda b: b[0])
    pair_rect(cell, MET1, limit_source[0], limit_source[1], limit_source[2], rails["vdd"] + 0.16)
    pair_mcon(cell, middle(limit_source)[0], limit.ring[3] - 0.085, horizontal=False)
    pair_via1(cell, middle(limit_source)[0], rails["vdd"])
    pair_via1(cell, middle(narrow_drain)[0], rails["vdd"])
    pair_via1(cell, middle(limit_gate)[0], rails["vbp"])

    # SINKS
    sink_source = min(sink.strips, key=lambda b: b[1])
    sx = middle(sink_source)[0]
    pair_rect(cell, MET1, sink_source[0], BAND_Y["vss"] - 0.16, sink_source[2], sink_source[3])
    pair_mcon(cell, sx, sink.ring[1] + 0.085)
    pair_via1(cell, sx, BAND_Y["vss"])
    lower, upper = sorted(sink.gates, key=lambda b: b[1])
    pair_rect(cell, MET1, lower[0], lower[1], lower[2], upper[3])
    pair_via1(cell, middle(upper)[0], rails["vbn"])

    return cell, rails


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
# the other transistors, the divider and the capacitor below it. The pair is
# at the left edge, where the stacks will be.
# The upper rows' tracks come first. Nets of both rows have a second track
# below them, so that no stub of one row crosses a stub of the other.
SHARED = ["vdd", "vbm", "pf", "sa", "sb", "sc", "vbo"]
TRACKS = (SHARED + [net + LOWER for net in SHARED]
          + ["ib", "nb1", "fast", "fastb", "step1", "step1b", "step2", "step2b", "step3", "step3b",
             "vbp", "vbn", "mid", "drn", "vss"])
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
    cells = generate_devices()
    library = gdstk.Library(TOP, unit=1e-6, precision=5e-9)
    top = library.new_cell(TOP)
    drawing = Drawing(top)

    channel_height = 0.8 * len(TRACKS) + 0.4
    row_bottom_top = 0.0
    row_top_bottom = row_bottom_top + channel_height + 2 * CHANNEL_GAP
    channel = Channel(drawing, TRACKS, row_top_bottom - CHANNEL_GAP)

    # REPLICA PAIR, mirrored so that its track band faces the channel
    pair, rails = pair_cell(cells)
    pair_x = RING_OUT
    top.add(gdstk.Reference(pair, (pair_x, row_bottom_top), x_reflection=True))
    order = ["vss", "drn", "mid", "vbn", "vbp", "vdd"]
    for index, net in enumerate(order):
        x = pair_x + PAIR_WIDTH + 0.8 + 0.7 * index
        y = row_bottom_top - rails[net]
        drawing.rect(MET2, pair_x + PAIR_WIDTH - 0.1, y - RAIL / 2, x + STUB / 2, y + RAIL / 2, net)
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
    x = pair_x + PAIR_WIDTH + 5.0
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
    x += lower.width + GROUP_GAP
    for resistor in (upper, lower):
        resistor.draw(drawing, channel)

    # CAPACITOR
    # The bottom plate runs up on met3 to the vss track just above it, the top
    # plate on met4 to the vbo track.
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
    channel.trunk("vbo", trunk_x, plate[3] - 1.0)

    channel.draw()

    # PORTS
    for net in PORTS:
        y = channel.track_y[net]
        x = min(channel.reach[net]) - 0.2
        drawing.rect(MET3_PIN, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        top.add(gdstk.Label(net, (x, y), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))

    # CHECKS
    clashes = (drawing.check(MET1, 0.14) + drawing.check(MET2, 0.14) + drawing.check(MET3, 0.3)
               + drawing.check(MET4, 0.3))
    for clash in clashes:
        print("clash", clash)
    if clashes:
        sys.exit(1)

    library.add(*top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{TOP}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1])
