"""Sizes of the trim DAC, circuits/pbs_trimdac.spice.

Reads the gm/ID tables of build/sizing (make tables) and prints every size that
the netlist uses, with the number it came from.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
TEMPS = {"tt": 27, "ss_cold": -40, "ss_hot": 105, "ff_hot": 105}
K_BOLTZMANN = 1.380649e-23
TABLE_WIDTH = 5.0

# TARGETS
UNIT = 10e3              # gain network unit, res_high_po w 0.35 l 9.08
RF_UNITS = 64
STEP_TARGET = 12.8e-3    # differential output per LSB at 1.8 V
HALF_UNITS = 512         # 511 half-LSB units and one dummy
MASTER_RATIO = 4         # array current over master current
REF_FRACTION = 0.25      # vq = vdd/4 across the reference string
GAIN_36DB = 64

# UNIT DEVICES
WIDTH = 0.42
L_BOTTOM, L_TOP_P, L_TOP_N = 8.0, 0.35, 0.5
OXIDE_CAP = 8.3e-15      # F per um2, 1.8 V devices


def section(title):
    print()
    print(title)
    print("-" * len(title))


def vgs_at(device, corner, length, width, current):
    table = gmid.load(device, corner)
    row = int(np.flatnonzero(np.isclose(table["lengths"], length))[0])
    density = table["id"][row] / TABLE_WIDTH
    valid = density > 0
    return float(np.interp(np.log(current / width), np.log(density[valid]), table["vgs"][valid]))


def gm_id_at(device, corner, length, width, current):
    table = gmid.load(device, corner)
    row = int(np.flatnonzero(np.isclose(table["lengths"], length))[0])
    current_row = table["id"][row]
    valid = current_row > 1e-15
    ratio = table["gm"][row][valid] / current_row[valid]
    density = current_row[valid] / TABLE_WIDTH
    return float(np.interp(np.log(current / width), np.log(density), ratio))


def reference():
    section("Reference and scaling")
    # step = 2 I_lsb 64 R with I_lsb = K (vdd/4) / (n R) / 256
    units = MASTER_RATIO * REF_FRACTION * 2 * RF_UNITS * 1.8 / (256 * STEP_TARGET)
    master_units = int(round(units / 4)) * 4
    array_units = master_units // MASTER_RATIO
    for corner in ("tt",):
        vdd = VDD[corner]
        i_master = REF_FRACTION * vdd / (master_units * UNIT)
        i_array = MASTER_RATIO * i_master
        i_lsb = 2 * i_array / HALF_UNITS
        step = 2 * i_lsb * RF_UNITS * UNIT
        print(f"reference string {master_units} units (ideal {units:.1f}), array degeneration {array_units} units")
        print(f"at 1.8 V: master {i_master * 1e9:.0f} nA, array {i_array * 1e6:.2f} uA, "
              f"I_lsb {i_lsb * 1e9:.2f} nA, step {step * 1e3:.2f} mV, full scale {255.5 * step:.2f} V differential")
    return master_units, array_units


def units(master_units):
    section("Half-LSB unit, self-cascode")
    for name, device, top in (("P", "pfet_01v8_lvt", L_TOP_P), ("N", "nfet_01v8_lvt", L_TOP_N)):
        ratio = (WIDTH / top) / (WIDTH / L_BOTTOM)
        print(f"{name} unit {device} W {WIDTH} L {L_BOTTOM} under a top of L {top}: W/L ratio {ratio:.0f}")
        for corner in CORNERS:
            vdd = VDD[corner]
            i_unit = REF_FRACTION * vdd / (master_units * UNIT) * MASTER_RATIO / HALF_UNITS
            vgs = vgs_at(device, corner, L_BOTTOM, WIDTH, i_unit)
            ratio_gm = gm_id_at(device, corner, L_BOTTOM, WIDTH, i_unit)
            headroom = vdd / 4
            print(f"  {corner:8s} {i_unit * 1e9:.2f} nA, |VGS| {vgs:.2f} V, gm/ID {ratio_gm:.0f}, "
                  f"{headroom:.3f} V between the source node and vdd/2 for the unit and its switches")
        # the P gate line sits |VGS| below 3 vdd/4, which the error amplifier cannot reach,
        # hence the sink and the diode-connected P master


def noise(array_units):
    section("Noise at full scale, input-referred at 36 dB")
    for corner in ("tt", "ss_hot"):
        vdd = VDD[corner]
        i_array = REF_FRACTION * vdd / (array_units * UNIT)
        drop = REF_FRACTION * vdd
        kt4 = 4 * K_BOLTZMANN * (TEMPS[corner] + 273.15)
        per_side = math.sqrt(kt4 * i_array / drop)
        referred = math.sqrt(2) * per_side * RF_UNITS * UNIT / GAIN_36DB
        print(f"  {corner:8s} degeneration {drop:.3f} V at {i_array * 1e6:.2f} uA: {per_side * 1e12:.2f} pA/rtHz a side, "
              f"{referred * 1e9:.2f} nV/rtHz at the input (budget 8)")
    print("gate filters: 10 pF on each array gate line behind a zero-bias pfet_01v8, W 0.42 L 1; "
          f"xcp and xcn W 60 L 20, {60 * 20 * OXIDE_CAP * 1e12:.1f} pF")


def amplifier():
    section("Error amplifier and loop")
    tail = 160e-9  # three pfet_01v8 of L 20 in series, gate at vss, as simulated at tt
    for corner in CORNERS:
        ratio_gm = gm_id_at("pfet_01v8_lvt", corner, 8.0, WIDTH * 8 / 20, tail / 2)
        vsg = vgs_at("pfet_01v8_lvt", corner, 8.0, WIDTH * 8 / 20, tail / 2)
        print(f"  {corner:8s} pair pfet_01v8_lvt W 0.42 L 20 at {tail / 2 * 1e9:.0f} nA (read at L 8, equal W/L): "
              f"gm/ID {ratio_gm:.1f}, |VGS| {vsg:.2f} V")
    gm = 6 * tail / 2
    master_impedance = 800e3
    sink = 1 / (100e3 + 1 / (25 * 0.625e-6))
    loop = sink * master_impedance * 0.9
    cap = 5 * 20 * 10 * OXIDE_CAP
    print(f"sink nfet_01v8_lvt W 2 L 4 over 100 kohm: loop factor {loop:.1f} after the amplifier")
    print(f"compensation W 50 L 20 ({cap * 1e12:.1f} pF): unity gain near {gm * loop / (2 * math.pi * cap) / 1e3:.0f} kHz, "
          "below the master poles near 150 kHz; trimdac_loop.sp reads 17 kHz and 69 degrees at tt")


def gm_at_vgs(device, corner, length, vgs):
    table = gmid.load(device, corner)
    row = int(np.flatnonzero(np.isclose(table["lengths"], length))[0])
    return float(np.interp(vgs, table["vgs"], table["gm"][row])) / TABLE_WIDTH


def switches():
    section("Steering and sign switches at ss_cold")
    # In triode at a small drop the channel conductance is close to the
    # saturated gm at the same gate drive, which the tables give.
    drive = VDD["ss_cold"] / 2
    i_lsb = 2 * REF_FRACTION * VDD["ss_cold"] / (72 * UNIT) * MASTER_RATIO / HALF_UNITS
    for device, length in (("pfet_01v8_lvt", 0.35), ("nfet_01v8_lvt", 0.15)):
        per_um = gm_at_vgs(device, "ss_cold", length, drive)
        print(f"{device} L {length} at {drive:.2f} V of drive: {1 / per_um / 1e3:.0f} kohm um")
        for bit in range(8):
            n = 2 ** (bit + 1)
            width = WIDTH * max(1, n // 32)
            drop = n / 2 * i_lsb / (per_um * width)
            print(f"  bit {bit}: W {width:.2f} um, {drop * 1e3:.1f} mV at {n / 2 * i_lsb * 1e9:.0f} nA")
        sign = 8.0 if device.startswith("p") else 4.0
        full = 255.5 * i_lsb
        print(f"  sign switch W {sign} um: {full / (per_um * sign) * 1e3:.1f} mV at {full * 1e6:.2f} uA")
    print("The switch wells sit at vdd and vss, and the body effect raises the P drops about 2.5 times:")
    print("the full-scale operating point at ss_cold (schematic) has 14 mV on the bit 7 and sign switches.")


def main():
    master_units, array_units = reference()
    units(master_units)
    noise(array_units)
    amplifier()
    switches()


if __name__ == "__main__":
    main()
