"""Sweep gm/ID, gm/gds, current density and fT of the four core devices at each corner.

Writes build/sizing/gmid_<device>_<corner>.npz with arrays over (L, VGS) for W = 5 um.
"""

import argparse
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

DEVICES = {
    "nfet_01v8": dict(polarity=1, lengths=[0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "nfet_01v8_lvt": dict(polarity=1, lengths=[0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8": dict(polarity=-1, lengths=[0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8_lvt": dict(polarity=-1, lengths=[0.35, 0.5, 1.0, 2.0, 4.0, 8.0]),
}
WIDTH = 5.0
PARAMS = ["id", "gm", "gds", "cgg"]


def deck(device, corner, vds):
    spec = DEVICES[device]
    pol = spec["polarity"]
    vdd = kit.CORNERS[corner]["vdd"]
    lines = [f"gm/ID sweep {device} {corner}", kit.header(corner)]
    lines.append(f"vg g 0 0")
    lines.append(f"vd d 0 {pol * vds}")
    saves = []
    for index, length in enumerate(spec["lengths"]):
        diff = 0.29 * WIDTH
        lines.append(f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} nf=1 "
                     f"ad={diff:.3f} as={diff:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}")
        for param in PARAMS:
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{param}]")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"dc vg 0 {pol * vdd} {pol * 0.01}",
        "wrdata sweep.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(device, corner, outdir, vds=None):
    vdd = kit.CORNERS[corner]["vdd"]
    vds = vdd / 2 if vds is None else vds
    rundir = os.path.join(outdir, f"run_{device}_{corner}")
    os.makedirs(rundir, exist_ok=True)
    kit.spiceinit(rundir)
    with open(os.path.join(rundir, "sweep.sp"), "w") as handle:
        handle.write(deck(device, corner, vds))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=rundir, capture_output=True, text=True)
    datafile = os.path.join(rundir, "sweep.dat")
    if result.returncode != 0 or not os.path.exists(datafile):
        raise RuntimeError(f"ngspice failed for {device} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(datafile, skiprows=1)
    lengths = DEVICES[device]["lengths"]
    vgs = np.abs(data[:, 0])
    table = {p: np.zeros((len(lengths), len(vgs))) for p in PARAMS}
    for index in range(len(lengths)):
        for k, param in enumerate(PARAMS):
            table[param][index] = np.abs(data[:, 1 + index * len(PARAMS) + k])
    path = os.path.join(outdir, f"gmid_{device}_{corner}.npz")
    np.savez(path, vgs=vgs, lengths=np.array(lengths), width=WIDTH, vds=vds, **table)
    return path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for device in DEVICES:
        for corner in args.corners:
            print(sweep(device, corner, args.out))


if __name__ == "__main__":
    main()
