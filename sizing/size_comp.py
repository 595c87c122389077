"""Sizes of the comparator: preamplifier pair from the offset budget, bias, loads and latch.

Reads the gm/ID tables of build/sizing (make tables) and the kit's matching
constants, and prints every size that circuits/pbs_comp.spice uses.
"""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402
import kit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VDD = {name: kit.CORNERS[name]["vdd"] for name in CORNERS}
TEMPS = {name: kit.CORNERS[name]["temp"] for name in CORNERS}
K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
TABLE_WIDTH = 5.0

# BUDGET
SIGMA_TOTAL = 2.0e-3      # aim, against 3 mV
SIGMA_PAIR = 1.4e-3
BODY_ALLOWANCE = 0.04     # V, source about 0.15 to 0.3 V above the substrate
I_REFERENCE = 1.0e-6
TAIL_UNITS = 4
LOAD_DROP = 0.5           # V at tt
RSH_HIGH_PO = 325.0       # ohm per square, nominal, as in size_servo.py
UNIT_WIDTH = 0.35


def matching_constants():
    """sw_mm_vth0 of each device, in V um, from the kit's models_global.spice."""
    path = os.path.join(kit.pdk_combined(), "continuous", "models_global.spice")
    constants = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", line)
            if match:
                constants[match.group(1)] = float(match.group(2)) * 1e6 * 1e-6
    return constants


def at_density(device, corner, length, density, name):
    """A table column (vgs, gm/ID or cgg per um2) at a current density in A/um."""
    table = gmid.load(device, corner)
    row = int(np.flatnonzero(np.isclose(table["lengths"], length))[0])
    current = table["id"][row] / TABLE_WIDTH
    valid = current > 1e-15
    x = np.log(current[valid])
    if name == "vgs":
        values = table["vgs"][valid]
    elif name == "gm_id":
        values = table["gm"][row][valid] / table["id"][row][valid]
    else:
        values = table["cgg"][row][valid] / (TABLE_WIDTH * length)
    return float(np.interp(math.log(density), x, values))


def section(title):
    print()
    print(title)
    print("-" * len(title))


def main():
    avt = matching_constants()
    section("Matching constants of the kit (sigma of VT times sqrt(W L))")
    for device in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"):
        print(f"{device:14s} {avt[device] * 1e3:.2f} mV um")

    # PAIR
    section("Preamplifier pair")
    area = 2 * (avt["nfet_01v8"] / SIGMA_PAIR) ** 2
    width, length = 12.0, 1.0
    sigma_pair = math.sqrt(2) * avt["nfet_01v8"] / math.sqrt(width * length)
    print(f"nfet_01v8 pair: W L >= {area:.1f} um2 for {SIGMA_PAIR * 1e3:.1f} mV; "
          f"W = {width:g}, L = {length:g} gives {sigma_pair * 1e3:.2f} mV")
    lvt_area = 2 * (avt["nfet_01v8_lvt"] / SIGMA_PAIR) ** 2
    print(f"nfet_01v8_lvt would need {lvt_area:.1f} um2, about {lvt_area / area:.1f} times the gate capacitance")

    # HEADROOM
    # The standard-VT pair is chosen if the tail keeps about four thermal
    # voltages at ss_cold, where the input common mode is 0.81 V. The reference
    # current is taken at the nominal sheet resistance; the drop and the gain
    # are resistor ratios and do not depend on it.
    reference = {}
    for corner in CORNERS:
        vgs_diode = at_density("nfet_01v8", corner, 2.0, I_REFERENCE / 2.0, "vgs")
        reference[corner] = (VDD[corner] - 0.02 - vgs_diode) / (5 * 250e3)
    resistance = (VDD["tt"] - 0.02 - at_density("nfet_01v8", "tt", 2.0, I_REFERENCE / 2.0, "vgs")) / I_REFERENCE
    print(f"reference string {resistance / 1e6:.2f} Mohm for {I_REFERENCE * 1e6:.0f} uA at tt: five units of 250 kohm")
    load = LOAD_DROP / (TAIL_UNITS * I_REFERENCE / 2)
    print(f"load {load / 1e3:.0f} kohm for {LOAD_DROP} V at {TAIL_UNITS * I_REFERENCE / 2 * 1e6:.0f} uA per side: "
          f"res_high_po w = {UNIT_WIDTH}, l = {load * UNIT_WIDTH / RSH_HIGH_PO:.0f} um")
    print("corner    I_ref   per side  J pair   VGS pair  tail Vds  4 kT/q   gm/ID  drop    gain")
    gains = {}
    for corner in CORNERS:
        side = TAIL_UNITS * reference[corner] / 2
        density = side / width
        vgs = at_density("nfet_01v8", corner, length, density, "vgs") + BODY_ALLOWANCE
        tail = VDD[corner] / 2 - vgs
        thermal = 4 * K_BOLTZMANN * (TEMPS[corner] + 273.15) / Q_ELECTRON
        gm_id = at_density("nfet_01v8", corner, length, density, "gm_id")
        drop = side * load
        gains[corner] = gm_id * drop
        print(f"{corner:8s} {reference[corner] * 1e6:5.2f} uA {side * 1e6:5.2f} uA  {density * 1e6:5.3f}  "
              f"{vgs:6.3f} V  {tail:6.3f} V  {thermal:5.3f} V  {gm_id:5.1f}  {drop:5.3f} V  {gains[corner]:5.1f}")
    for corner in CORNERS:
        lvt_vgs = at_density("nfet_01v8_lvt", corner, length, TAIL_UNITS * reference[corner] / 2 / width, "vgs")
        print(f"  {corner:8s} an lvt pair would leave {VDD[corner] / 2 - lvt_vgs - BODY_ALLOWANCE:.3f} V")

    # LOADS
    sigma_load = math.sqrt(2) * 2.06e-2 / math.sqrt(UNIT_WIDTH * load * UNIT_WIDTH / RSH_HIGH_PO)
    gm_id_tt = gains["tt"] / LOAD_DROP
    print(f"load mismatch {sigma_load * 100:.2f} % of the pair, referred to the input "
          f"{sigma_load / gm_id_tt * 1e3:.2f} mV")

    # LATCH
    # Its offset is referred through the preamplifier gain at the lowest corner.
    section("Latch")
    latch = [("input pair nfet_01v8", avt["nfet_01v8"], 4.0, 0.5, 1.0),
             ("cross NMOS nfet_01v8", avt["nfet_01v8"], 1.0, 0.5, 0.5),
             ("cross PMOS pfet_01v8", avt["pfet_01v8"], 1.0, 0.5, 0.3)]
    total = 0.0
    for name, constant, w, l, weight in latch:
        sigma = math.sqrt(2) * constant / math.sqrt(w * l)
        total += (weight * sigma) ** 2
        print(f"{name:22s} W = {w:g} L = {l:g}: pair sigma {sigma * 1e3:.1f} mV, weight at the latch input {weight}")
    sigma_latch = math.sqrt(total)
    lowest = min(gains.values())
    print(f"latch sigma about {sigma_latch * 1e3:.1f} mV (the weights are estimates), "
          f"referred through a gain of {lowest:.1f}: {sigma_latch / lowest * 1e3:.2f} mV")
    estimate = math.sqrt(sigma_pair ** 2 + (sigma_latch / lowest) ** 2 + (sigma_load / gm_id_tt) ** 2)
    print(f"estimated input offset sigma {estimate * 1e3:.2f} mV against the aim of {SIGMA_TOTAL * 1e3:.1f} mV")

    # INPUT CAPACITANCE
    section("Input capacitance")
    cgg = at_density("nfet_01v8", "tt", length, TAIL_UNITS * reference["tt"] / 2 / width, "cgg")
    overlap = 0.3e-15 * width
    print(f"pair Cgg {cgg * 1e15:.2f} fF/um2, {cgg * width * length * 1e15:.0f} fF a device; "
          f"overlap about {overlap * 1e15:.1f} fF, {overlap * (1 + gains['tt']) * 1e15:.0f} fF with the Miller gain")


if __name__ == "__main__":
    main()
