# OTA layout: latch-up spacing and off-grid vias in the first DRC run

## What happened

The first `signoff run signoff/pbs_ota.toml` on the drawn OTA matched in LVS and met the GBW row, but failed DRC in both decks. Magic reported 68 LU.2 and 38 LU.3 errors (N diffusion more than 15 um from a P tap, P diffusion more than 15 um from an N tap), and 80 and 42 via1 cuts with too little met1 and met2 around them. KLayout reported 20 via1 cuts with too little met2 on two adjacent edges (m2.5) and 4 via1 cuts 0.155 um long (via.1a_b).

## Cause

- Each transistor row had its tap rail on the side away from the channel only. The fingers are up to 25 um wide, so their far ends, and the whole of every short finger hung from the channel side, lay more than 15 um from the rail.
- The vias on the resistor pads were centred on the middle of a generated pad, which is not always on the 5 nm grid. Each edge of the cut and of its met1 and met2 patch was snapped on its own, so a cut could grow to 0.155 um and a patch could lose 5 nm of enclosure on one side.

## Fix

- Both rows now sit in a closed tap ring, with a tap row between the gate contacts and the channel. The first tracks moved 0.6 um away from each row to make room for it.
- Every via centre is snapped to the grid before its cut and patches are drawn.

The next run gave zero DRC errors in both decks, an LVS match and the GBW row met at all three corners on the extracted netlist.
