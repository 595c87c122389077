import os
import shutil
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")

# LAYERS
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP = (65, 20), (65, 44)
LICON = (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1 = (68, 20), (68, 44)
MET2, VIA2 = (69, 20), (69, 44)
MET3, VIA3 = (70, 20), (70, 44)
MET4 = (71, 20)
NSDM, PSDM = (93, 44), (94, 20)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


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


# DEVICE CELLS
# Each entry gives a generator and its parameters. Transistors are drawn
# without bottom gate contacts unless the parameters set botc.
def generate_devices(block, devices, keep_boundary=False):
    work = os.path.join(ROOT, "build", "layout", block)

    # Start from an empty folder, because Magic's load opens a stale .mag of
    # the same name and the generator then draws over the old device.
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)

    # batch script
    lines = []
    for name, (generator, parameters) in devices.items():
        cell = f"{block}_{name}"
        settings = dict(parameters)
        if generator.startswith(("nfet", "pfet")):
            settings.setdefault("botc", 0)
        lines.append(f"set p [sky130::sky130_fd_pr__{generator}_defaults]")
        lines += [f"dict set p {key} {value}" for key, value in settings.items()]
        lines += [f"load {cell} -silent", f"sky130::sky130_fd_pr__{generator}_draw $p", f"save {cell}",
                  f"gds write {cell}.gds"]
    lines.append("quit -noprompt")
    with open(os.path.join(work, "devices.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    log = os.path.join(work, "devices.log")
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                       cwd=work, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)

    # read back
    cells = {}
    for name in devices:
        path = os.path.join(work, f"{block}_{name}.gds")
        if not os.path.exists(path):
            sys.exit(f"magic did not write {path}, see {log}")
        cell = next(c for c in gdstk.read_gds(path).cells if c.name == f"{block}_{name}")
        # drop the generator's boundary marker, which the flattened top would repeat
        if not keep_boundary:
            cell.filter([BOUNDARY])
        cells[name] = cell
    return cells


# DRAWING
# Rectangles on the 5 nm grid. Those given a net are kept for the spacing check.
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

    def centred(self, layer, x, y, width, height, net=None):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def square(self, layer, x, y, half, net=None):
        self.rect(layer, x - half, y - half, x + half, y + half, net)

    def mcon(self, x, y, net=None):
        self.square(MCON, x, y, 0.085)
        self.rect(MET1, x - 0.175, y - 0.175, x + 0.175, y + 0.175, net)

    def via1(self, x, y, net):
        self.rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16, net)
        self.square(VIA1, x, y, 0.075)

    def stack(self, x, y, net):
        # met1 to met4 on one spot
        self.via1(x, y, net)
        self.square(MET2, x, y, 0.2, net)
        self.square(VIA2, x, y, 0.1)
        self.square(MET3, x, y, 0.25, net)
        self.square(VIA3, x, y, 0.1)
        self.square(MET4, x, y, 0.25, net)

    def pin(self, layer, text, x, y, width, height):
        self.centred(PIN[layer], x, y, width, height)
        text_layer = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer[0], texttype=text_layer[1]))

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
# Horizontal met3 tracks between two rows, reached by vertical met2 stubs
# from either side.
class Channel:
    def __init__(self, drawing, tracks, top, stub):
        self.drawing = drawing
        self.half = stub / 2
        self.track_y = {key: top - 0.6 - 0.8 * index for index, key in enumerate(tracks)}
        self.reach = {key: [] for key in tracks}

    def key(self, net, sign):
        return net

    def net(self, key):
        return key

    def stub(self, net, x, y, sign):
        key = self.key(net, sign)
        track = self.track_y[key]
        low, high = sorted((y - 0.16 * sign, track + 0.2 * sign))
        self.drawing.rect(MET2, x - self.half, low, x + self.half, high, net)

        # stubs of one net that meet from both rows share a via
        near = [other for other in self.reach[key] if abs(other - x) < 0.45]
        if near:
            self.drawing.rect(MET2, min(near[0], x) - self.half, track - 0.2, max(near[0], x) + self.half,
                              track + 0.2, net)
        else:
            self.drawing.square(VIA2, x, track, 0.1)
        self.reach[key].append(x)

    def trunk(self, net, x, y):
        # met4 from a via stack to the net's track
        track = self.track_y[net]
        low, high = sorted((track, y))
        self.drawing.rect(MET4, x - 0.25, low - 0.25, x + 0.25, high + 0.25, net)
        self.drawing.square(VIA3, x, track, 0.1)
        self.reach[net].append(x)

    def pins(self, nets):
        # a met3 pin at the left end of each net's track
        for net in nets:
            self.drawing.pin(MET3, net, min(self.reach[net]) - 0.2, self.track_y[net], 0.3, 0.3)

    def draw(self):
        for key, xs in self.reach.items():
            if xs:
                y = self.track_y[key]
                self.drawing.rect(MET3, min(xs) - 0.4, y - 0.2, max(xs) + 0.4, y + 0.2, self.net(key))


# CHECKS AND OUTPUT
def check_spacing(drawing):
    clashes = (drawing.check(MET1, 0.14) + drawing.check(MET2, 0.14) + drawing.check(MET3, 0.3)
               + drawing.check(MET4, 0.3))
    for clash in clashes:
        print("clash", clash)
    if clashes:
        sys.exit(1)


def write_gds(library, top, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
