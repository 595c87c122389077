# Replica loop with little phase margin in fast mode at ff_hot

The first whole sign-off run with the servo core extracted (clean clone of
e0d1a46, 2026-12-23 03:30 UTC) failed stability_replica at ff_hot: the replica
bias loop had 27.3° of phase margin in fast mode. Every other mode and corner
had 74° or more. The schematic gave 31.2° in the same case (`signoff sim stab
--corner ff_hot --schematic`), so the layout only made it worse. The loop had
been checked at tt and ss_cold only before.

## Cause

In fast mode the wide follower is off, and the narrow follower alone drives the
replica pair's gate. At ff_hot its current is only 0.44 nA, so the pole at the
gate node sits near 70 kHz on the schematic and near 40 kHz with the drawn
wiring (about 14 fF more). The fast-mode current of the replica is 128 nA, so
the loop crosses unity at about 50 kHz, on top of that pole.

## Fix

A resistor in series with the 3 pF integrating capacitor puts a zero under the
crossing. The resistor also makes a pole with the capacitance of the vbn
wiring to the stacks, so it cannot grow without limit. We swept it at block
level with the extracted replica and stacks (loop broken between vbo and vbn),
then ran the channel's stab bench on each design:

| Design | Resistor | Worst phase margin | Run |
|---|---|---|---|
| first | none | 27.3° (ff_hot, fast mode) | clean-clone sign-off of e0d1a46, extracted |
| second | 750 kΩ (zero at 71 kHz) | 47.9° (ff_hot, fast mode) | `signoff sim stab --corner ff_hot` at 04:30 UTC, extracted |
| third | 1.24 MΩ (zero at 43 kHz) | 55.8° (ff_hot, fast mode) | `signoff sim stab` at four corners, finished 04:38 UTC, extracted |

The third design gave the same 55.8° in the clean-clone sign-off of dbac14c.

The block sweep (sizing/runblock.py on the extracted netlists, between the
second and third runs) found 1.6 MΩ better at ff_hot but worse at tt (60°),
where the fast-mode crossing moves above 800 kHz and meets the vbn pole. With
1.24 MΩ the stab bench gave 55.8 to 102.6° at ff_hot, 85.9 to 105.0° at tt,
87.6 to 125.9° at ss_cold and 80.5 to 107.9° at ss_hot (`signoff sim stab`,
servo core extracted, 2026-12-23, finished 04:38 UTC). The block sweep gave a
gain margin of at least 12 dB in every mode and corner. The resistor is a
0.35 µm high-resistance poly snake of 33 segments, drawn beside the divider.
