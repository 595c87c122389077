# Injector layout: two slips in the first DRC run

## What happened

The first `signoff run signoff/pbs_injector.toml` on the drawn injector matched in LVS but failed DRC with two kinds of error. Magic and KLayout both reported 12 mcons on the guard ring of the tail resistor array with too little met1 around them (met1.4, 0.03 um), and KLayout reported two via2 cuts that overlapped into one shape longer than 0.2 um (via2.1a_b).

## Cause

- The vss strap over the right ends of the tail resistors stopped exactly at the outer edge of the guard ring, so the mcons that tie the ring to it had no met1 enclosure on that side.
- The drain column of one input pair unit and a drain column of the first current source (both `fp`) landed 75 nm apart in x. Their met2 stubs, one from each row, each placed a via2 on the `fp` track, and the two cuts overlapped. The script's spacing check compares shapes of different nets only, so it did not see this.

## Fix

- The strap now runs 0.06 um past the ring.
- A stub that meets another stub of its own net within 0.45 um on a track gets a short met2 bridge to it instead of a second via2.

The next run gave zero DRC errors in both decks, an LVS match and the Gm row met at all three corners on the extracted netlist.
