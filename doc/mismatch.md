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

ss_hot is the slowest corner of the tone case. The settle bench, which then
held the tone case too, ran its two signs and two tone phases on 10 samples at
ss_hot (2026-12-23, 02:11 to 03:22 UTC). This run came before the resistor in
series with the replica's loop capacitor (doc/failures/replica-loop-fast-mode-ff-hot.md),
which changes the replica loop's response above 40 kHz only. It has not been
rerun since.

| Case | t_settle (µs) | tone_t_settle (µs) |
|---|---|---|
| no mismatch | 82.6 | 102 to 291 |
| 10 samples | 68.1 to 90.1 (σ 6.2) | 90.1 to 305 (σ 86.8) |

The worst sample takes 305 µs against the 500 µs of tone_settling, 14 µs more
than the worst case without mismatch.
