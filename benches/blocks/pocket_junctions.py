"""Pseudo-resistance with and without the followers' pocket junctions.

Each pair of pbs_pseudores and the replica's copy sits in its own p-well
pocket on deep n-well, tied to the pair's gate node. The kit's p-well to deep
n-well junction is placed as a `d` element on every pocket of copies of the
two netlists, with the deep n-well at vdd, and the deck reads the slow and
fast pseudo-resistance with the junctions at full and at zero area.

    python3 benches/blocks/pocket_junctions.py CORNER [--extracted]

--extracted takes the netlists that `signoff extract` writes into
build/extracted/, in place of circuits/.
"""

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import kit  # noqa: E402
import runblock  # noqa: E402

# One pocket as drawn, the deep n-well less its n-well ring
POCKET_AREA = 51.66
POCKET_PERIMETER = 30.44
MODEL = "sky130_fd_pr__model__parasitic__diode_pw2dn"
POCKETS = {
    "pbs_pseudores": [f"{side}g{pair}" for side in "pn" for pair in range(1, 17)],
    "pbs_replica": ["grep"],
}

DECK = """pseudo-resistance with and without the pocket junctions
.include {cells}
.param pockets=1 across=0.01 mode=0

vdd vdd 0 {{vdd}}
vss vss 0 0
iib ib 0 10u
vfast fast 0 {{mode == 1 ? vdd : 0}}

* 10 mV across each stack around vdd/2
vap ap 0 {{vdd/2+across}}
vbp bp 0 {{vdd/2}}
van an 0 {{vdd/2-across}}
vbn bn 0 {{vdd/2}}

xrep vdd vss ib fast 0 0 0 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

.control
set num_threads=1
save vbp#branch vbn#branch
foreach mode 0 1
  foreach pockets 0 1
    alterparam mode = $mode
    alterparam pockets = $pockets
    reset
    op
    let r = 0.01 / i(vbp) / 1e6
    echo "r_mode{{$mode}}_pockets{{$pockets}}_mohm = $&r"
  end
end
.endc
.end
"""


def junction_model(corner):
    """The kit's model card of the junction and its corner's multipliers.

    The combined library holds this junction as a subcircuit whose instance
    reads exactly zero current once its anode is above ground, so the deck
    places a `d` element on the model card of the kit's ngspice library.
    """
    ngspice = os.path.join(os.path.dirname(kit.pdk_combined()), "ngspice")
    card = os.path.join(ngspice, "parasitics", f"{MODEL}.model.spice")
    corner_file = os.path.join(ngspice, "corners", kit.CORNERS[corner]["process"], "nonfet.spice")
    for path in (card, corner_file):
        if not os.path.exists(path):
            sys.exit(f"missing {path}")
    with open(corner_file) as handle:
        multipliers = re.findall(rf"^\+\s*({MODEL}__[ap]junction_mult)\s*=\s*([-+0-9.eE]+)", handle.read(), re.M)
    if len(multipliers) != 2:
        sys.exit(f"junction multipliers not found in {corner_file}")
    lines = [f".param {name}={value}" for name, value in multipliers]
    return "\n".join(lines + [f".include {card}"]) + "\n"


def with_junctions(text, cell):
    """The cell's netlist with a junction on each of its pockets before .ends."""
    nets = POCKETS[cell]
    ends = re.search(rf"^\.ends\b.*$", text, re.M | re.I)
    if ends is None:
        sys.exit(f"no .ends in the netlist of {cell}")
    body = text[:ends.start()]
    for net in nets:
        if not re.search(rf"\s{net}(\s|$)", body, re.M):
            sys.exit(f"pocket net {net} is not in the netlist of {cell}")
    lines = [f"dpocket_{net} {net} vdd {MODEL} "
             f"area={{{POCKET_AREA}*pockets}} pj={{{POCKET_PERIMETER}*pockets}}" for net in nets]
    return body + "\n".join(lines) + "\n" + text[ends.start():]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--extracted", action="store_true")
    args = parser.parse_args()

    source = "extracted" if args.extracted else "schematic"
    work = os.path.join(ROOT, "build", "blocks", "pocket_junctions", f"{args.corner}_{source}")
    os.makedirs(work, exist_ok=True)
    parts = [junction_model(args.corner)]
    for cell in POCKETS:
        path = (os.path.join(ROOT, "build", "extracted", f"{cell}.spice") if args.extracted
                else os.path.join(ROOT, "circuits", f"{cell}.spice"))
        if not os.path.exists(path):
            sys.exit(f"missing {path}")
        with open(path) as handle:
            parts.append(with_junctions(handle.read(), cell))
    cells = os.path.join(work, "cells.spice")
    with open(cells, "w") as handle:
        handle.write("\n".join(parts))
    deck = os.path.join(work, "deck.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(cells=cells))

    code, figures, errors, rundir = runblock.run(deck, args.corner, out=os.path.join(work, "run"))
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    for mode in (0, 1):
        without = figures.get(f"r_mode{mode}_pockets0_mohm")
        carried = figures.get(f"r_mode{mode}_pockets1_mohm")
        if without is None or carried is None:
            sys.exit(f"mode {mode}: no resistance printed, see {rundir}/run.log")
        # the servo corner goes as 1/R
        print(f"corner_shift_mode{mode}_pct = {100 * (without / carried - 1):.3f}")
    if code != 0 or errors:
        print("\n".join(errors))
        sys.exit(1)


if __name__ == "__main__":
    main()
