# Bias layout: two slips in the first DRC run

## What happened

The first `signoff run signoff/pbs_bias.toml` on the drawn bias block failed DRC with two kinds of error. Magic reported 10 marks of capm.11 (MIM spacing to unrelated met3 under 1.34 um) and KLayout one of capm.2b_a (bottom plate to met3 under 1.2 um), all at the right end of the vcm track. Magic also reported 56 marks of via.5a - via.4a (met1 overlap of via1 under 0.03 um in one direction) along both ends of the vcm divider.

## Cause

- The top plate of the MIM leaves on met4 to a via3 at the end of the vcm track. That via sat 1.0 um left of the capacitor, so the track's met3 ended 0.6 um from the bottom plate, which is also met3. Only the vss track may touch the bottom plate.
- The segments of the divider end in met1 pads 0.25 um high. Each via1 on a pad had its own 0.26 by 0.32 um met1 patch, which stuck out of the pad by 35 nm on both sides and left small notches next to the cut. The transistor strips take the same patch without error, because there the patch lies across the strip and not along it.

## Fix

- The via3 now sits 2.0 um left of the capacitor, so the vcm track ends 1.6 um from it.
- A pad that takes a via1 is covered along its whole length by a met1 bar 0.3 um high, and the cut is placed in the bar. The lines from the string ends to their via stacks are 0.32 um high, the height of the stack's own met1.

The next run gave zero DRC errors in both decks, an LVS match and the ratio row met at all three corners on the extracted netlist.
