# Mismatch outside CI

The sign-off configuration samples mismatch on the offset only (row d at tt and
offset_corners at ss_cold, ss_hot and ff_hot, 30 fixed-seed samples each). Two
more figures depend on matching between devices that sit apart in the circuit,
so we ran them over mismatch samples with `make mismatch`
(signoff/studies/mismatch.toml), outside CI. Both runs used the drawn servo
core: pbs_integrator, pbs_pseudores, pbs_replica and pbs_injector from their
extraction with coupling capacitance, the bias, gain network and OTA from their
schematics.

## Slow corner c) at tt

The slow-mode corner is set by the replica's copy of one stack pair, so every
mismatch between the replica and the two stacks moves it. The hp bench ran its
five codes on 30 samples at tt (2026-12-23, 03:07 to 03:13 UTC), before the
replica's zero resistor, which does not move the operating point.

| Case | Lowest (Hz) | Highest (Hz) | σ (Hz) |
|---|---|---|---|
| no mismatch, five codes | 133.9 | 137.4 | |
| 30 samples, five codes each (150 values) | 101.7 | 209.3 | 21.4 |

Mismatch spreads the corner by about −25 % and +55 % around its typical value,
far more than the 3 % that the code changes. The extremes still sit 3.4 times
above the 30 Hz limit and 2.9 times below the 600 Hz one. The spread is skewed
upward because the stack's resistance depends exponentially on the threshold
difference between the replica and the stack devices.

## tone_settling at ss_hot

ss_hot is the slowest corner of the tone case. The tone bench ran its two signs
and two tone phases on 10 samples at ss_hot with `make mismatch` (2026-12-23,
07:42 to 07:52 UTC), with the resistor in series with the replica's loop
capacitor (doc/failures/replica-loop-fast-mode-ff-hot.md) and the digital
sequencer clock. The settle bench's t_settle column, without the tone, comes
from the earlier run (02:11 to 03:22 UTC), when the settle bench still held the
tone case and the replica had no resistor; it has not been rerun since.

| Case | t_settle (µs) | tone_t_settle (µs) |
|---|---|---|
| no mismatch | 82.6 | 101.9 to 284.6 |
| 10 samples | 68.1 to 90.1 (σ 6.2) | 91.5 to 311.4 (σ 86.3 over 40 values) |

By sign and phase, the 10 samples give 231 to 311 µs (σ 22.2) and 232 to 304
µs (σ 23.9) at phase 0, and 91 to 152 µs (σ 25.9) and 95 to 109 µs (σ 4.3) at
phase 90, for the positive and negative sign. The worst sample takes 311 µs
against the 500 µs of tone_settling, 27 µs more than the worst case without
mismatch. The run before the resistor gave 90.1 to 305 µs.

## DC-mode offset after a search at the other corners

The project's row search_offset runs the tap-4 search on 30 samples at tt in
CI (13.7 mV against 20 mV in the `.ci/run` of d9367f3, mean 0.4 mV and σ
4.4 mV). `make search-mismatch` ran the same 30 samples at the other three
corners (row search_offset_corners of signoff/studies/mismatch.toml,
2026-12-23, 22:19 to 22:48 UTC, on the netlists of d9367f3: the seven drawn
blocks extracted, the trim DAC and comparator from their schematics). Every
corner meets the row.

| Corner | Mean (mV) | σ (mV) | \|mean\| + 3σ (mV) |
|---|---|---|---|
| ss_cold | −0.1 | 3.7 | 11.2 |
| ss_hot | −0.35 | 3.9 | 11.9 |
| ff_hot | −0.76 | 4.8 | 15.1 |

The spread is highest at ff_hot, where the LSB is largest (12.9 nA, so about
16 mV of output a code), because the quantisation's half LSB is part of it.

## Trim DAC DNL at tt

The trim DAC's DNL rests on the matching of its divider units, since the
segment that feeds the divider makes every segment transition one LSB
whatever the segments' mismatch. `make trimdac-mismatch`
(signoff/studies/trimdac_mismatch.toml) swept the 512 levels of the positive
sign on each of 30 fixed-seed samples at tt, on the schematic, at 2429542
(2026-12-24, 06:45 to 07:03 UTC). The extraction was not run over mismatch,
because it takes about twice as long as the schematic.

| Figure | Lowest | Highest | σ | \|mean\| + 3σ | Limit |
|---|---|---|---|---|---|
| Worst DNL of a sample (LSB) | 0.110 | 0.283 | 0.040 | 0.283 | 0.5 |
| Worst half-unit DNL of a sample (LSB) | 0.007 | 0.044 | 0.011 | | |
| Worst INL of a sample (LSB) | 0.26 | 0.87 | 0.16 | | |
| LSB current (nA) | 9.49 | 11.10 | 0.37 | | |

Every sample was monotonic. The INL and the LSB spread come from the
segments' and the masters' mismatch, which the divider does not see.
