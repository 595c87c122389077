# Crossings outside the sign-off corners

We ran the channel benches and the block decks once at crossings that the
specification's ranges allow, outside CI. The first two tables were made on
the schematic after the stack change of the pseudo-resistor. The offset, fn and
thd benches were run later, with the servo core drawn, on its extraction. No
row was missed, so no crossing was added to the sign-off configuration.

## Channel benches

Run with `signoff sim signoff/putbackservo.toml BENCH --corner C --at X` on
2026-12-22 between 23:34 and 23:45 UTC.

| Bench | ff_hot at 1.62 V | ff_hot at −40 C | ss_cold at 1.98 V | Limit |
|---|---|---|---|---|
| gain, worst code (dB) | 0.072 | 0.114 | 0.079 | ≤ 0.5 |
| bw (kHz) | 612 | 785 | 565 | ≥ 250 |
| hp, five codes (Hz) | 134 to 141 | 170 to 175 | 128 to 130 | 30 to 600 |
| noise (µVrms) | 10.9 | 8.8 | 9.3 | ≤ 30 |
| settle (µs) | 77 | 56 | 67 | ≤ 500 |
| startup, codes 0 and 4 (µs) | 94 | 81 | 100 | ≤ 1000 |
| stab, main / CM / integrator / integrator CM (deg) | 75 / 65 / 86 / 95 | 79 / 71 / 86 / 94 | 88 / 80 / 87 / 93 | ≥ 50 / 45 / 45 / 45 |

## Offset, main function and THD on the extracted servo

Run with `make crossings` on 2026-12-23 between 07:52 and 08:00 UTC, on eeb6e16,
with the resistor in series with the replica's loop capacitor and the digital
sequencer clock. The four servo blocks (pbs_integrator, pbs_pseudores,
pbs_replica, pbs_injector) were simulated from their extracted layouts with
coupling capacitance, and the bias, gain network and OTA from their schematics.
The offset bench ran its 30 fixed-seed mismatch samples at each crossing.

| Bench | ff_hot at 1.62 V | ff_hot at −40 C | ss_cold at 1.98 V | Limit |
|---|---|---|---|---|
| offset, \|mean\| + 3σ (mV) | 10.30 | 9.96 | 9.94 | ≤ 20 |
| offset, σ over 30 samples (mV) | 3.07 | 3.04 | 3.03 | |
| fn, tone gain error at 36 dB (dB) | 0.093 | 0.0001 | 0.005 | ≤ 0.5 |
| fn, output DC after start-up (mV) | −0.30 | 0.10 | 0.09 | ±20 |
| fn, supply current (µA) | 411 | 417 | 418 | ≤ 1100 |
| thd (dBc) | −80.1 | −74.4 | −78.2 | ≤ −60 |

The low supply at ff_hot costs nothing that these benches see. THD is worst
at ff_hot and −40 C, −74.4 dBc, still 14.4 dB inside its limit. The earlier
run (02:10 to 02:53 UTC, before the replica's resistor) gave offsets of 8.90,
8.57 and 8.53 mV, with σ about 2.8 mV where it is now 3.0 mV. The resistor
is one more device with a mismatch draw, which would give the same seeds'
draws to other devices; we did not check that this is the cause. The other figures moved by less than 0.2 dB or 0.05 mV.

## Passives against transistors

`signoff sim --at` sets only supply and temperature, so the resistor and
capacitor corners were crossed at block level with `sizing/runblock.py`, whose
kit header has two extra corners: slow transistors at −40 C and 1.62 V with low
resistors and capacitors (ss_cold_rclow), and fast transistors at 105 C and
1.98 V with high ones (ff_hot_rchigh).

| Block deck | Figure | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|
| gainnet_ac | worst gain error (dB) | 0.044 | 0.060 |
| gainnet_ac | bandwidth at code 4 (kHz) | 800 | 467 |
| ota_openloop | DC gain (dB), GBW (MHz) | 82.9, 68.7 | 77.4, 43.7 |
| ota_stab | main loop worst / CM (deg) | 77 / 70 | 84 / 76 |
| ota_startup | both outputs clamped at code 0: CM within 20 mV after release (µs) | 0.26 | 0.41 |
| integrator_ol | DC gain (dB) | 63.5 | 63.9 |
| injector_gm | Gm (µS), CM current at 256 mV (µA) | 19.2, 0.11 | 13.3, 0.06 |
| pseudores_r | R slow / R fast (Mohm) | 1070 / 9.6 | 1286 / 14.9 |
| pseudores_iv | weakest rail current (nA) | 15.1 | 47.7 |
| servo_loop | slow corner (Hz) | 201 | 90 |

These block figures were made before `sizing/runblock.py` wrote the kit's
ngspice start-up settings (doc/failures/runblock-kit-settings.md), so devices of
several fingers simulated as wider single devices. The integrator's gain in
particular reads 3 to 4 dB higher here than under sign-off's settings. They
have not been rerun.

The injector's largest common-mode current over its sweep is 0.79 µA at
ss_cold_rclow, which is outside the 0.3 µA of the plan. It occurs only for
inputs beyond the 0.26 V that 40 mV at 36 dB needs, where the current is
0.11 µA.
