# Trim DAC layout: via cuts and a well gap in the first DRC

## What happened

The first `signoff run signoff/pbs_trimdac.toml --only drc,lvs` on the drawn trim DAC matched in LVS but failed DRC at three places. KLayout reported two via1 cuts under 0.15 um (via.1a_a), and Magic reported via.1a + 2 * via.4a and via.5a - via.4a errors at the same two vias, one in the P first-level row and one in the N first-level row. Both decks also reported an n-well spacing of 1.0 um (nwell.2a) between the right-hand dummy of the P second level and the gate filter xfp.

Before that, the script's own spacing check had stopped on the N segment bottoms. On each quarter copy (xbqb, xbmb), the met2 stub of the guard ring came within 0.21 um of the stub of the strip nearer the channel.

## Cause

- The first-level units lie on their side and take their strip vias at a quarter and three quarters of the strip, on the strip's centre line. These points are off the 5 nm grid. The via was drawn around its centre with each edge snapped on its own, and on the two wider feed units (xup15 and xun15) the edges rounded in opposite directions.
- The P and N devices of the middle region are placed on one pitch, each centred in its slot, so every slot keeps half a gap on either side. The row's end was taken a full gap before the last slot's end, half a gap short of the last device's edge. The next device, in a well on gpm, then stood 1.0 um from the vdd well instead of the intended 1.5 um.
- The ring stub of a lying device sat 0.6 um inside the ring's right edge. On a 1 um wide device that is where the near strip's via lies.

## Fix

- Every via centre is snapped to the grid before the via is drawn.
- The end of a paired row is taken half a gap before the end of its last slot, where the wider of its two devices ends.
- The ring stub of a lying device sits at the ring's corner, beyond the end of the strips.

A later run, after the script was reorganised, reported one nwell.4 error (n-well without a tap) in the N load staircase. The n-well bridging between levels of a staircase had been applied to the NMOS loads xla and xlb as well. It is now drawn for the P staircases only.

The next run gave zero errors in both decks and an LVS match, with 273 devices in the extracted netlist. The codes bench was not run on the extraction.
