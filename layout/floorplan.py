import argparse
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GAP = 10.0

# FLOORPLAN, BOTTOM ROW FIRST
# The gain network's pins all sit on its left edge, so the bias block goes to
# its left and the injector to its right, and the OTA under it. Of the orders
# tried this one is the smallest of those that keep the virtual grounds (fp,
# fn, vsp, vsn) and the integrator's summing nodes under 20 fF. The trim DAC
# is the widest block and has its pins on its left edge, so it takes a row of
# its own over the gain network, which leaves fp and fn at 38 fF against 56
# to 60 fF in the other rows tried.
ROWS = [
    ["pbs_replica", "pbs_pseudores"],
    ["pbs_ota", "pbs_integrator"],
    ["pbs_bias", "pbs_gainnet", "pbs_injector"],
    ["pbs_trimdac"],
]

# Blocks not drawn yet, whose wires pbs_channel estimates itself
UNDRAWN = ["pbs_comp"]

# WIRE BETWEEN BLOCKS
# A 0.3 um met3 track, with the nominal area and fringe capacitance of the
# kit's Magic extraction style. Each pin adds a tap of TAP_UM to the
# half-perimeter of the net's pins.
AREA_AF_PER_UM2 = 12.37
FRINGE_AF_PER_UM = 40.99
TRACK_UM = 0.3
TAP_UM = 20.0
FF_PER_UM = (TRACK_UM * AREA_AF_PER_UM2 + 2 * FRINGE_AF_PER_UM) / 1000

# LAYERS DRAWN, BOTTOM FIRST
LAYERS = [
    ((64, 18), "deep n-well", "#c8c8ff"),
    ((64, 20), "n-well", "#e6e6b4"),
    ((65, 20), "diffusion", "#5fae5f"),
    ((66, 20), "poly", "#d04040"),
    ((68, 20), "met1", "#4060d0"),
    ((69, 20), "met2", "#c060c0"),
    ((70, 20), "met3", "#40b0b0"),
    ((75, 20), "mim", "#808080"),
    ((71, 20), "met4", "#e0a030"),
]


def subcircuits(path):
    """Port lists of every .subckt in a netlist."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def channel_nets():
    """Each net of pbs_channel with the (block, port) pairs on it."""
    path = os.path.join(ROOT, "circuits", "pbs_channel.spice")
    ports = {}
    for name in os.listdir(os.path.join(ROOT, "circuits")):
        if name.endswith(".spice"):
            ports.update(subcircuits(os.path.join(ROOT, "circuits", name)))
    nets = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and words[1] == "pbs_channel":
                inside = True
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].lower().startswith("x"):
                cell = words[-1]
                if cell not in ports or len(ports[cell]) != len(words) - 2:
                    sys.exit(f"floorplan: instance {words[0]} does not match the ports of {cell}")
                for net, port in zip(words[1:-1], ports[cell]):
                    nets.setdefault(net, []).append((cell, port))
    return nets


class Block:
    def __init__(self, folder, name):
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            sys.exit(f"floorplan: no {path}; run make layout first")
        library = gdstk.read_gds(path)
        tops = [cell for cell in library.top_level() if cell.name == name] or library.top_level()
        top = tops[0]
        self.name = name
        (self.x0, self.y0), (self.x1, self.y1) = top.bounding_box()
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0
        self.polygons = {}
        for polygon in top.get_polygons():
            self.polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.labels = {}
        for label in top.labels:
            self.labels.setdefault(label.text, []).append(label.origin)
        self.origin = (0.0, 0.0)

    def pin(self, port):
        spots = self.labels.get(port)
        if not spots:
            sys.exit(f"floorplan: {self.name} has no label {port}")
        x, y = spots[0]
        return self.origin[0] + x - self.x0, self.origin[1] + y - self.y0


def place(blocks):
    y = 0.0
    for row in ROWS:
        x = 0.0
        for name in row:
            blocks[name].origin = (x, y)
            x += blocks[name].width + GAP
        y += max(blocks[name].height for name in row) + GAP


def loads(blocks):
    """Estimated wire capacitance of each net between blocks, in fF."""
    found = {}
    for net, pins in channel_nets().items():
        # blocks not drawn yet carry their own estimate in pbs_channel
        pins = [(cell, port) for cell, port in pins if cell in blocks]
        if net in ("vdd", "vss") or len(pins) < 2:
            continue
        points = [blocks[cell].pin(port) for cell, port in pins]
        xs, ys = [p[0] for p in points], [p[1] for p in points]
        length = (max(xs) - min(xs)) + (max(ys) - min(ys)) + TAP_UM * len(points)
        found[net] = (length, length * FF_PER_UM)
    return found


def draw(blocks, out):
    right = max(b.origin[0] + b.width for b in blocks.values())
    top = max(b.origin[1] + b.height for b in blocks.values())
    figure, axes = plt.subplots(figsize=(7, max(3.0, 7 * top / right)))
    for spec, label, colour in LAYERS:
        shapes = []
        for block in blocks.values():
            dx, dy = block.origin[0] - block.x0, block.origin[1] - block.y0
            shapes += [polygon.points + (dx, dy) for polygon in block.polygons.get(spec, [])]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55,
                                               label=label))
    for block in blocks.values():
        ox, oy = block.origin
        axes.add_patch(plt.Rectangle((ox, oy), block.width, block.height, fill=False, lw=0.8, ec="black"))
        axes.text(ox, oy + block.height + 1.5, block.name, fontsize=7)
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.18), ncol=5)
    figure.tight_layout()
    figure.savefig(out, dpi=110, bbox_inches="tight")


# WIRE LOAD SECTIONS
# Each file's section runs from its "* WIRE LOADS" label to its first line
# that is not a comment or a load.
CHANNEL_HEADER = """* WIRE LOADS
* Written by layout/floorplan.py (make floorplan) from the pins of the eight
* drawn blocks in its floorplan: the half-perimeter of each net's pins plus
* 20 um a pin, as 0.3 um met3 at 0.086 fF/um. Rerun it when a block's pins move.
"""
STAB_HEADER = """* WIRE LOADS
* The same as pbs_channel's, from layout/floorplan.py.
"""
STAB_NETS = {"ota_cm": "ota_cmo", "int_cm": "int_cmo", "dac_loop": "dac_eo"}


def replace_section(path, text):
    with open(path) as handle:
        lines = handle.read().splitlines(True)
    start = next((i for i, line in enumerate(lines) if line.strip() == "* WIRE LOADS"), None)
    if start is None:
        sys.exit(f"floorplan: no WIRE LOADS section in {path}")
    end = start + 1
    while end < len(lines) and lines[end].startswith(("*", "cw_")):
        end += 1
    with open(path, "w") as handle:
        handle.write("".join(lines[:start]) + text + "".join(lines[end:]))


def write_loads(found):
    channel, stab = [CHANNEL_HEADER], [STAB_HEADER]
    for net, (length, cap) in sorted(found.items()):
        value = max(1, round(cap))
        channel.append(f"cw_{net} {net} vss {value}f $ {length:.0f} um\n")
        stab.append(f"cw_{net} {STAB_NETS.get(net, net)} 0 {value}f\n")
    replace_section(os.path.join(ROOT, "circuits", "pbs_channel.spice"), "".join(channel))
    replace_section(os.path.join(ROOT, "benches", "stab.sp"), "".join(stab))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds_folder")
    parser.add_argument("--png")
    parser.add_argument("--write", action="store_true",
                        help="rewrite the wire loads of pbs_channel and the stab bench")
    args = parser.parse_args()

    blocks = {name: Block(args.gds_folder, name) for row in ROWS for name in row}
    place(blocks)
    for name, block in blocks.items():
        print(f"{name}: {block.width:.1f} x {block.height:.1f} um at ({block.origin[0]:.1f}, {block.origin[1]:.1f})")
    found = loads(blocks)
    for net, (length, cap) in sorted(found.items()):
        print(f"cw_{net} {net} vss {max(1, round(cap))}f $ {length:.0f} um")
    if args.write:
        write_loads(found)
    if args.png:
        draw(blocks, args.png)


if __name__ == "__main__":
    main()
