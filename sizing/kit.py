"""SKY130 model header and corner table for the project's own ngspice runs."""

import os
import sys

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="res_typical__cap_typical", res="nom", cap="nom"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, rescap="res_high__cap_high", res="high", cap="high"),
    "ss_hot": dict(process="ss", vdd=1.62, temp=105, rescap="res_high__cap_high", res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=105, rescap="res_low__cap_low", res="low", cap="low"),
}

# Crossings outside sign-off: passives against transistors
CROSSINGS = {
    "ss_cold_rclow": dict(process="ss", vdd=1.62, temp=-40, rescap="res_low__cap_low", res="low", cap="low"),
    "ff_hot_rchigh": dict(process="ff", vdd=1.98, temp=105, rescap="res_high__cap_high", res="high", cap="high"),
}


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.tech", "combined")
    if not os.path.isdir(path):
        raise RuntimeError(f"no combined model folder at {path}")
    return path


def spiceinit(folder):
    """Write the kit's ngspice start-up settings into a run folder.

    ngbehavior=hsa makes nf split W as the kit's models expect, so a device of
    several fingers simulates as it does in sign-off runs.
    """
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def header(corner, mismatch=False, seed=1):
    """Model includes, temperature and vdd parameter for one corner."""
    c = CORNERS.get(corner) or CROSSINGS.get(corner)
    if c is None:
        raise KeyError(f"unknown corner {corner}")
    base = pdk_combined()
    cont = os.path.join(base, "continuous")
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{c['process']}", f"parameters_res_{c['res']}",
                 f"parameters_cap_{c['cap']}", "models_global", "models_fet", "models_bjt",
                 "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {cont}/{name}.spice")
    lines += [
        f".include {base}/corners/{c['process']}.spice",
        f".include {base}/corners/{c['process']}/specialized_cells.spice",
        f".include {base}/rescap/{c['rescap']}.spice",
        f".include {base}/rescap/{c['rescap']}__lin.spice",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: kit.py CORNER")
    sys.stdout.write(header(sys.argv[1]))
