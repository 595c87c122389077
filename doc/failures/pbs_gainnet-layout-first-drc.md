# Gain network layout: via2 enclosure at the first taps

## What happened

The first DRC run on the drawn gain network (`signoff run signoff/pbs_gainnet.toml --only drc`) failed at two places only, the joints in the middle of the columns that hold R1 and R2 of each side. Magic reported 16 edges of via2.4a (met2 overlap of via2 under 0.085 um in one direction) and KLayout two via2.5 errors (met2 enclosure of via2 on two opposite edges under 0.085 um). The extraction had already matched.

## Cause

The first taps (t1p, t1n) leave the array from the joint between R1 and R2, so their met4 drops start on a via stack in the middle of the column. The met2 landing of that stack was a 0.32 um square, which gives 0.06 um around the 0.2 um via2 on every side and 0.085 um on none. Every other via2 of the block lands on a met2 track or stub that runs on past the via, so the rule was met there by the length of the wire.

Before that, the script's own spacing check had stopped on the driver row. The via1 landings on the strips of the 1 um driver transistors were 0.32 um wide, and the two strips of a single-finger device are only 0.44 um apart, so the landings of source and drain came within 0.12 um.

## Fix

- The met2 landing of the middle stacks is now 0.32 um by 0.4 um, so the via has 0.1 um of met2 above and below it.
- Strip landings are 0.26 um wide, as in the injector, which leaves 0.18 um between source and drain.

The next run gave zero errors in both decks and an LVS match, and `signoff run signoff/pbs_gainnet.toml` then passed with the ratio row met at all three corners on the extracted netlist.
