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
(47.6 min).

## Second cause

`rusage all` after a shortened tone run (0.8 ms at tt, schematic of the
channel with the servo core extracted, `signoff sim`, 2026-12-23 07:30 UTC)
showed 7348 accepted time points where the 1 µs maximum step needs 800, and
1172 and 1168 of the 2945 points between 100 and 440 µs fell in the 250 ns
after the clock's two edges. The sequencer clock was an analog pulse source:
every corner of its edges is a breakpoint, after which ngspice cuts its step
and grows it again, so each 4 µs clock period cost about 27 time points,
although the clock's only load is the logic's input bridge.

## Second fix

The clock became a digital source (`d_osc` at 250 kHz, rising at 2 µs and
every 4 µs after, as the pulse did) that drives the logic directly, in the
gain-change circuit and in the fn and startup benches. Nothing analog sees the
clock, so the circuit is unchanged. The bench conditions of the specification
ask for clocks with real edges; this clock reaches only the logic's digital
model, which saw the pulse's 5 ns edges as one threshold crossing, and the
logic's outputs still reach the analog blocks through bridges with 2 ns edges. The same shortened run then took 1852
time points and 23 s of transient analysis against 83 s. Full runs at tt with
`signoff sim` (07:36 UTC) gave the same figures as the dbac14c clean-clone run
within 0.1 µs: tone_settling 211.92, 212.13, 91.25 and 93.52 µs (was 212.00,
212.21, 91.28, 93.55), settling 68.93 µs (68.97), startup 54.84 and 94.72 µs
(54.84, 94.72). The four tone runs took 100 s together on four cores, fn 91 s.
fn's tone gain error moved from 0.00008 to 0.0022 dB and its output DC from
0.019 to 0.009 mV at tt: the tone now gets about 100 time points a period
where it got many more, which is the trapezoidal rule's amplitude error of
about (2 pi f h)^2 / 12 = 0.003 dB at h = 1 µs, against the row's 0.5 dB.

## Result

The clean-clone `.ci/run` of c878680 (2026-12-23, 08:04 to 08:34 UTC) passed
in 1768 s on 8 cores, SIGNOFF PASS on all five configurations: the channel's
spec check took 913 s and met 26 of 26 rows, with the same figures as the
dbac14c run except fn's (above). In that run the tone fault ran without
`--release`: its 16 tone records ran about two at a time, so the fault check
took 767 s, where the other four faults ended within 130 s. That entry went
back to `--release` afterwards; the logic bench still catches the same patch
in every run. The clean-clone `.ci/run` of 24c7d92 (08:42 to 09:01 UTC), with
that change and the sequencer section shared in benches/sequencer.inc, passed
in 1157 s: spec 26 of 26 in 910 s with the same figures, faults 4 of 4 in
151 s.
