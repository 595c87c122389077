import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GAP = 10.0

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


def load(folder, name):
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.isfile(path):
        sys.exit(f"plot_core: no {path}; run make layout first")
    library = gdstk.read_gds(path)
    tops = [cell for cell in library.top_level() if cell.name == name] or library.top_level()
    polygons = {}
    for polygon in tops[0].get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    return polygons, (x0, y0, x1, y1)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py GDS_FOLDER OUT.png")
    folder, out = sys.argv[1:]
    blocks = {name: load(folder, name) for name in
              ("pbs_replica", "pbs_pseudores", "pbs_integrator", "pbs_injector")}

    # FLOORPLAN
    def size(name):
        x0, y0, x1, y1 = blocks[name][1]
        return x1 - x0, y1 - y0

    rep_w, rep_h = size("pbs_replica")
    res_w, res_h = size("pbs_pseudores")
    int_w, int_h = size("pbs_integrator")
    inj_w, inj_h = size("pbs_injector")
    lower = max(int_h, inj_h)
    origin = {
        "pbs_integrator": (0.0, 0.0),
        "pbs_injector": (int_w + GAP, 0.0),
        "pbs_pseudores": (0.0, lower + GAP),
        "pbs_replica": (res_w + GAP, lower + GAP),
    }

    figure, axes = plt.subplots(figsize=(7, 7 * (lower + GAP + max(rep_h, res_h))
                                         / max(rep_w + GAP + res_w, int_w + GAP + inj_w, 1.0)))
    for spec, label, colour in LAYERS:
        shapes = []
        for name, (polygons, (x0, y0, _, _)) in blocks.items():
            dx, dy = origin[name][0] - x0, origin[name][1] - y0
            shapes += [polygon.points + (dx, dy) for polygon in polygons.get(spec, [])]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=label))
    for name, (_, (x0, y0, x1, y1)) in blocks.items():
        ox, oy = origin[name]
        axes.add_patch(plt.Rectangle((ox, oy), x1 - x0, y1 - y0, fill=False, lw=0.8, ec="black"))
        axes.text(ox, oy + (y1 - y0) + 1.5, name, fontsize=7)
    axes.autoscale()
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.22), ncol=5)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
