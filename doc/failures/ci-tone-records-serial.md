# Clean-clone run over its time with the servo core extracted

The first clean-clone run with the servo core extracted (e0d1a46, 2026-12-23
03:30 UTC) spent 2138 s in the channel's spec check, and its planted fault on
the tone row reran the settle bench at every corner two at a time. It was
ended after 77 minutes, during the fault runs.

## Cause

The settle bench then ran six records in one ngspice process for each corner:
each sign without the tone (1 ms) and with the tone at two phases (3.2 ms
each). One corner took about 29 minutes on one core, so no number of cores
could shorten the check below that. The extraction also makes each transient
slower than on the schematic. The four tone runs at tt took 6.5 min extracted
(04:40 to 04:47 UTC, with the settle bench beside them) and 3.6 min on the
schematic (05:35 to 05:38 UTC), both with `signoff sim`.

## Fix

The tone case became a bench of its own (benches/tone.sp), one sign and one
phase a run through the row's `at`, sharing its circuit with the settle bench
in benches/gain_change.inc. The planted skipped exit is caught by the logic
bench in every run, and by the tone row only with `--release`. The clean-clone
run of dbac14c then passed in 2502 s (41.7 min), still over the 30 minutes
that CI aims at: the spec check used 291 CPU-minutes, of which the tone bench
took 119 and fn 59. The run of ffd7457, with the same benches, took 2857 s
(47.6 min). This stays open in signoff/pending.
