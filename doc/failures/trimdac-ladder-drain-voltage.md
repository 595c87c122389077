# Trim DAC: a MOS R-2R ladder divided by the drain voltages of its legs

The first rebuild of the DAC kept four unary segments per side and fed the
next segment into a MOS R-2R current divider of identical units for the six
lower bits. Its legs were saturated, so their drains could sit at pbus or at
dmp. With every device nominal the code sweep at tt (trimdac_codes through
sizing/runblock.py, schematic) read steps of 3.1, 0.9 and 1.8 LSB for the
first codes, a DNL of 1.4 LSB over the first 64 codes.

## Cause

The ladder divides exactly only if each device's current is one function of
its source potential minus the same function of its drain potential. In the
kit's long-channel models a saturated unit of W 8 um and L 20 um still moved
by 2.8 % between 150 and 450 mV across it, while the series devices of the
ladder carry their current with a few millivolts across them. Each leg
therefore ran a few percent high against the rest of the ladder, and the
error compounded toward the least significant legs, whose node sits closest
to the outputs.

## Fix

- The ladder was replaced by two levels of equal units on a common source
  node. Sixteen units of the first level split the segment, and one of them
  feeds eight units of the second level. Every unit of a level has the same
  source and gate, and their drains sit within a few tens of millivolts, so
  their shares depend only on their matching.
- The second level sits 0.12 to 0.15 V past the first, by its lower current
  density, so the feeding unit stays saturated. It still sees 0.1 V less
  than its neighbours, so it is drawn 1.8 % (P) and 3.2 % (N) wider, which
  took the step error at every fourth code from 0.15 and 0.32 LSB to under
  0.05 LSB at the four corners.
