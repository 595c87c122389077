# Trim DAC: the feeding segment lost current in the divider

A segment goes to the outputs below the code of t7 and t6 and feeds the
divider at that code, so the step into the next segment is one LSB whatever
the segments' mismatch. With self-cascoded segments of a short top (P top
W 6 um L 0.35 um, N top W 2 um L 0.25 um) the step from code 31 to 32 read
2.3 LSB at tt and from 63 to 64 up to 2.0 LSB at ss_cold (trimdac_codes and
the first 64 codes apart for each side, sizing/runblock.py, schematic).

## Cause

The divider's input sits about 0.25 V (P) and 0.4 V (N) past the outputs,
and the segment's current followed its drain. The N composite moved by 7.7 %
between those two drain levels, because its short top ran in moderate
inversion with little output resistance.

## Fix

The top of each segment is in weak inversion at 27 (P, W 28 um L 0.35 um over
a bottom of W 24 um L 8 um) and 96 times (N, W 24 um L 1 um over W 4 um L
16 um) the bottom's W/L. A segment now moves by 0.16 to 0.26 % (P) and about
0.3 % (N) between the two drain levels, and the step into the next segment
is within 0.2 LSB. A wider top with a longer length did as well but put up to
90 fF more on fp and fn at full scale.
