# Trim DAC: the reference amplifier at vdd/8

The rebuilt DAC degenerates its masters and segments by vdd/8 instead of
vdd/4, because the two divider levels need the headroom. The error amplifier
then compares two inputs at 0.2 to 0.25 V. At ff_hot its regulated node sat
29 mV above vq (an operating point of the DAC alone, sizing/runblock.py,
schematic), so the segment current was 12 % high.

## Cause

The amplifier's PMOS pair sits a gate-source voltage above its inputs, and
its standard-Vt mirror held the drains at 0.6 to 0.7 V. At ff_hot the pair
was left with 0.4 V from source to drain, less than its saturation voltage,
and the amplifier's gain fell to about 7.

## Fix

The mirror is low-Vt (nfet_01v8_lvt, W 0.42 um L 16 um), which lowers the
drains by about 0.1 V. The regulated node is now within 0.5 mV of vq at tt,
ss_cold and ss_hot and 3.3 mV above it at ff_hot, where the loop gain is
20 dB (trimdac_loop), a 1.3 % error on the LSB. The loop keeps 80 to 92
degrees of phase margin at the four corners.
