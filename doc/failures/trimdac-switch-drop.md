# Trim DAC: bit 7 lost its share at ss_cold

Every steering switch was first a minimum device (W 0.42 um), and the sign switches 1 um wide. At tt and ff_hot the code deck was clean, but at ss_cold the step from code 127 to 128 was -33 LSB and the code steps below it were 1.37 LSB, so the DAC was far from monotonic.

At ss_cold the low-Vt switches have only about 0.8 V of gate drive at vdd/2, and bit 7 carries 1.05 uA. The on switch dropped 63 mV and the sign switch 74 mV at full scale, and the dump switch of bit 7 dropped a similar amount while the bit was off. The self-cascode top of bit 7 was then left with 57 mV and ran in the triode region. Because all bits share one degenerated source node, a starved bit 7 hands its current to the bits that are on, so code 127 read 1334 nA against 1068 nA for code 128.

## Fix

The on and dump switches of bits 5, 6 and 7 are 2, 4 and 8 times the minimum width, so every switch drops about the same voltage for its current. The sign switches are 8 um (P) and 4 um (N). At ss_cold the top of bit 7 now keeps 0.14 V at full scale, and the largest code step error is 0.03 LSB.

Figures from benches/blocks/trimdac_codes.sp at ss_cold and a full-scale operating point at ss_cold (schematic).
