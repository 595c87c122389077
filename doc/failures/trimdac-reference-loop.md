# Trim DAC: the reference loop oscillated

The error amplifier holds the N master's source at vdd/4 by driving the sink under the diode-connected P master, and the P master's copy feeds the N master. The first cut had a 1 um by 4 um low-Vt pair, an undegenerated sink and a 0.2 pF capacitor on the amplifier output. The loop has three poles (the amplifier output, the P master's gate line and the N master's gate line), and its crossover sat well above the two master poles. In a transient at tt the gate line of the P master swung between 0.04 V and 1.4 V as soon as a code line moved, and the array gates followed it through the pseudo-resistor, which conducts once it has more than a few hundred millivolts across it. The same netlist needed gmin stepping at every point of a DC sweep.

Two first attempts at lowering the loop gain fell short. A 740 kohm degeneration under the sink put its gate above the amplifier's output range, and the loop gain fell to 20 dB at ff_hot. With 370 kohm the gain came back to 20 to 34 dB, but the phase margin was 31 to 41 degrees, because the 10 pF filter capacitors sat on the master gate lines through the settling switches while every line was low.

## Fix

- The pair is 0.42 um by 20 um, in strong inversion at about 80 nA, so its gm is about 0.4 uS.
- The sink has 100 kohm of degeneration and the amplifier output 8 pF of MOS capacitance.
- The mirror loads are 16 um long, for about 57 dB of loop gain at tt.
- The settling switches are 20 um long, so the filter capacitors stay off the master gate lines at the loop's crossover.

benches/blocks/trimdac_loop.sp (schematic) now reads, over the four corners:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Loop gain at 10 mHz (dB) | 56.8 | 61.4 | 54.4 | 49.4 |
| Phase margin, every line low (deg) | 69.4 | 80.6 | 73.3 | 62.1 |
| Phase margin, a line high (deg) | 80.3 | 81.8 | 82.9 | 79.9 |
| Regulated node above vq (mV) | 0.44 | 0.13 | 0.55 | 1.91 |
