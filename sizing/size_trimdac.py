"""Sizes of the trim DAC, circuits/pbs_trimdac.spice.

Reads the gm/ID tables of build/sizing (make tables), measures the kit's
threshold matching on pairs of devices over 40 seeds, and prints every size
that the netlist uses with the number it came from.
"""

import concurrent.futures
import math
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402
import runblock  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_hot": 1.98}
TEMPS = {"tt": 27, "ss_cold": -40, "ss_hot": 105, "ff_hot": 105}
K_BOLTZMANN = 1.380649e-23
TABLE_WIDTH = 5.0
TABLE_LENGTH = 8.0

# TARGETS
RF = 640e3
STEP_TARGET = 12.8e-3    # differential output per LSB at 1.8 V, about
SEGMENTS = 4             # unary on t7 and t6, 64 LSB each
FIRST_UNITS = 16         # 4 LSB each
SECOND_UNITS = 8         # 0.5 LSB each
SHEET = 325.0            # res_high_po body, ohm per square
WIDTH_R = 0.35
DNL_SIGMA_GOAL = 0.15    # LSB, so that |mean| + 3 sigma stays under 1/2 LSB
NOISE_BUDGET = 8e-9      # V/rtHz at the input, 36 dB, full scale
GAIN_36DB = 64
SEEDS = 40

# DEVICES (W, L in um)
SEGMENT_P = (24, 8, 28, 0.35)    # bottom and top of the self-cascode
SEGMENT_N = (4, 16, 24, 1)
FIRST_P, FIRST_N = (14, 20), (7, 20)
SECOND_P, SECOND_N = (5, 3), (6, 1.5)
MASTER_LENGTH = 336              # um of res_high_po, vdd/8 across it

PAIR_DECK = """threshold matching of a pair
vdd vdd 0 1.8
in1 vdd g1 200n
xn1 g1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
in2 vdd g2 200n
xn2 g2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt w={w} l={l}
ip1 gp1 0 200n
xp1 gp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
ip2 gp2 0 200n
xp2 gp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w} l={l}
.control
set num_threads=1
op
let dn = (v(g1) - v(g2)) * 1e3
let dp = (v(gp1) - v(gp2)) * 1e3
echo "dn = $&dn"
echo "dp = $&dp"
.endc
.end
"""


def section(title):
    print()
    print(title)
    print("-" * len(title))


def resistor(length):
    # the kit narrows a strip under 0.69 um by 0.0672 of the shortfall
    width = WIDTH_R - 0.001 - 0.0672 * (0.69 - WIDTH_R)
    return SHEET * (length + 0.247) / width


def table_row(device, corner, w_over_l, current):
    """gm/ID and |VGS| at a current density, read at L 8 with the same W/L."""
    table = gmid.load(device, corner)
    row = int(np.flatnonzero(np.isclose(table["lengths"], TABLE_LENGTH))[0])
    drain = table["id"][row]
    valid = drain > 1e-15
    density = drain[valid] / (TABLE_WIDTH / TABLE_LENGTH)
    ratio = table["gm"][row][valid] / drain[valid]
    vgs = table["vgs"][valid]
    x = np.log(current / w_over_l)
    return float(np.interp(x, np.log(density), ratio)), float(np.interp(x, np.log(density), vgs))


def threshold_matching():
    """Avt in mV um of the low-Vt devices, from a pair at W 2 L 20 over SEEDS seeds."""
    width, length = 2.0, 20.0
    folder = tempfile.mkdtemp(prefix="avt_")
    deck = os.path.join(folder, "pair.sp")
    with open(deck, "w") as handle:
        handle.write(PAIR_DECK.format(w=width, l=length))

    def one(seed):
        code, figures, errors, _ = runblock.run(deck, "tt", True, seed, out=os.path.join(folder, f"s{seed}"))
        if code or errors or "dn" not in figures:
            raise RuntimeError(f"pair deck failed at seed {seed}")
        return figures["dn"], figures["dp"]

    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        pairs = np.array(list(pool.map(one, range(1, SEEDS + 1))))
    area = math.sqrt(width * length)
    return {name: float(np.std(pairs[:, k]) / math.sqrt(2) * area) for k, name in enumerate(("n", "p"))}


def reference():
    section("Reference and step")
    resistance = resistor(MASTER_LENGTH)
    for corner in ("tt",):
        vdd = VDD[corner]
        segment = vdd / 8 / resistance
        lsb = segment * SEGMENTS / 256
        step = 2 * lsb * RF
        print(f"master string {MASTER_LENGTH} um, {resistance / 1e3:.0f} kohm: segment {segment * 1e9:.0f} nA, "
              f"I_lsb {lsb * 1e9:.2f} nA, step {step * 1e3:.2f} mV (target about {STEP_TARGET * 1e3:.1f} mV)")
        print(f"array degeneration {MASTER_LENGTH / 4.5:.0f} um for four segments and two quarter copies")
    return resistance


def units(avt):
    section("Divider units, matching")
    for corner in ("tt", "ss_hot"):
        segment = VDD[corner] / 8 / resistor(MASTER_LENGTH)
        first = segment / FIRST_UNITS
        second = first / SECOND_UNITS
        for name, device, key, (w, l), (w2, l2) in (("P", "pfet_01v8_lvt", "p", FIRST_P, SECOND_P),
                                                     ("N", "nfet_01v8_lvt", "n", FIRST_N, SECOND_N)):
            ratio, vgs1 = table_row(device, corner, w / l, first)
            _, vgs2 = table_row(device, corner, w2 / l2, second)
            sigma_vt = avt[key] / math.sqrt(w * l)
            sigma_unit = ratio * sigma_vt * 1e-3
            # t5 carry: eight units against seven and the feed, 4 LSB each
            sigma_dnl = sigma_unit * math.sqrt(FIRST_UNITS) * 4
            print(f"  {corner:7s} {name} first W {w} L {l} at {first * 1e9:.1f} nA: gm/ID {ratio:.1f}, "
                  f"sigma Vt {sigma_vt:.2f} mV, {sigma_unit * 100:.2f} % a unit, {sigma_dnl:.3f} LSB at the t5 carry; "
                  f"second W {w2} L {l2} at {second * 1e9:.1f} nA sits {abs(vgs1 - vgs2) * 1e3:.0f} mV "
                  f"{'under' if name == 'P' else 'over'} the first")
    print(f"P and N average in the differential output, so the DNL spread is about the mean of the two "
          f"over sqrt(2), against {DNL_SIGMA_GOAL} LSB")


def segments():
    section("Segments, self-cascode ratio")
    for name, (wb, lb, wt, lt) in (("P", SEGMENT_P), ("N", SEGMENT_N)):
        print(f"{name} bottom W {wb} L {lb}, top W {wt} L {lt}: top W/L {wt / lt / (wb / lb):.0f} times the bottom's")
    for corner in CORNERS:
        segment = VDD[corner] / 8 / resistor(MASTER_LENGTH)
        ratio_p, vgs_p = table_row("pfet_01v8_lvt", corner, SEGMENT_P[0] / SEGMENT_P[1], segment)
        ratio_n, vgs_n = table_row("nfet_01v8_lvt", corner, SEGMENT_N[0] / SEGMENT_N[1], segment)
        print(f"  {corner:7s} {segment * 1e9:.0f} nA: P bottom gm/ID {ratio_p:.1f} |VGS| {vgs_p:.2f} V, "
              f"N bottom gm/ID {ratio_n:.1f} VGS {vgs_n:.2f} V, {VDD[corner] / 8:.3f} V of degeneration")


def noise():
    section("Noise at full scale, input-referred at 36 dB")
    for corner in ("tt", "ss_hot"):
        vdd = VDD[corner]
        array = SEGMENTS * vdd / 8 / resistor(MASTER_LENGTH)
        kt4 = 4 * K_BOLTZMANN * (TEMPS[corner] + 273.15)
        per_side = math.sqrt(kt4 * array / (vdd / 8))
        referred = math.sqrt(2) * per_side * RF / GAIN_36DB
        print(f"  {corner:7s} degeneration {vdd / 8:.3f} V at {array * 1e6:.2f} uA: {per_side * 1e12:.2f} pA/rtHz "
              f"a side, {referred * 1e9:.2f} nV/rtHz at the input (budget {NOISE_BUDGET * 1e9:.0f})")


def main():
    reference()
    avt = threshold_matching()
    section("Threshold matching")
    print(f"Avt over {SEEDS} seeds at tt: nfet_01v8_lvt {avt['n']:.2f} mV um, pfet_01v8_lvt {avt['p']:.2f} mV um")
    segments()
    units(avt)
    noise()


if __name__ == "__main__":
    main()
