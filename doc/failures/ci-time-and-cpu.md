# CI past its time and CPU aims

The clean-clone `.ci/run` of d9367f3 (2026-12-23, 21:33 to 22:11 UTC) passed,
but took 38 min and 238 CPU-minutes against aims of 30 min on 8 cores and 150
CPU-minutes. On 2 cores it would have needed about two hours, CI's limit.

## Cause

Per-bench sums of that run, from the times of each run's deck and log (so
under the load of eight runs at once), in CPU-minutes:

| Bench | Runs | Sum |
|---|---|---|
| search_tap4 | 36 | 52.1 |
| gain_mismatch | 150 | 41.7 |
| offset | 120 | 20.5 |
| search | 4 | 20.1 |
| tone | 16 | 15.3 |
| dcmode | 4 | 13.5 |
| stab | 4 | 13.1 |
| the other eight | 32 | 25.3 |

The faults' reruns added about 18 CPU-minutes. Copies of the decks, run
alone with `rusage all` under signoff's own start-up file, showed where the
time went:

- Five benches (search, search_tap4, settle, startup, tone) ran an operating
  point only to read the supply for the bridges' levels, about 4 s each time.
- gain_mismatch ran one deck per code and sample, 150 in all. Each expanded
  the whole netlist (about 2 s) and ran an operating point before its `ac`,
  which finds its own, so each code paid for two.
- stab, gain and hp stepped their codes and probes with `alterparam` and
  `reset`. Each reset expands the netlist again: 28 a run in stab.
- The transients ran at reltol 1e-4, the configuration's tolerance for the
  offset rows' operating points. The tap-4 search at tt took 4464 time points
  (999 rejected) at 1e-4, and 2164 at ngspice's default of 1e-3.
- Sparse factored each matrix. KLU cut the tap-4 search's analysis time from
  54 to 44 s in the same comparison.

## Fix

- `.csparam supply_v = {vdd}` gives the five benches the supply level without
  an operating point.
- One gain_mismatch run steps all five codes on one mismatch draw, by
  altering the select sources in place, and its `ac` finds the only operating
  point. The row became five rows, gain_mismatch_code0 to gain_mismatch_code4,
  one for each code's statistic as before: 30 runs instead of 150.
- stab, gain and hp alter their sources in place; none of them resets.
- The settling transients (settle, startup, tone, and dchold since) set
  `option reltol=1e-3` just before `tran`. Their operating points, and every
  row of fn and thd, stay at 1e-4. The search transients (search,
  search_tap4) did too until the comparator's latch was found to resolve a
  decision wrongly at that tolerance (design note "Search benches: the
  comparator's latch at the default tolerance"); they are back at 1e-4.
- Every channel bench but noise has `.option klu`, which a reset keeps.
  ngspice has no `.noise` with KLU.
- The tap-4 search releases reset at 4 us and raises cal at 6 us instead of
  10 and 20 us. This saved only 12 us of a 134 us record, because the time
  points gather at the clock edges of the search itself.

## Figures before and after

`signoff sim` of the changed benches at every corner (2026-12-24, 00:00 to
00:15 UTC, the benches as committed in f52971d except that KLU was then set
in the configuration's options, the seven drawn blocks extracted and the trim
DAC and comparator from schematics) against the CI run of
d9367f3:

- search_residual moved by at most 0.005 mV, dc_gain by 0.0004 dB,
  dc_exit_settling by 0.014 us, search_time and search_valid not at all.
- settling moved by at most 0.02 us, startup by 0.04 us, tone_settling by
  0.13 us over its 16 cases.
- search_tap4 at the four corners moved by 0.008 to 0.11 mV, and each of the
  30 mismatch samples at tt by 0.009 to 0.020 mV. The row search_offset gives
  13.726 mV against 13.7 mV. The cases with the tone on are not valid in both
  runs; their outputs are not held to a value.
- stability_replica gives 55.62 deg as before; gain_error 0.0867 dB against
  0.0866 dB.
- Two samples of gain_mismatch at tt gave the same signed errors as the old
  decks' runs of the same seeds to within 0.0034 dB; KLU alone moved a copy of
  one old deck by 0.003 dB.

A first try put `klu` in the configuration's `[spice]` options. The model
bench then failed: its noise decks run `.noise`, which ngspice refuses under
KLU. The option moved into the benches' decks.

## The clean-clone run of f52971d, and a failure that it showed

The clean-clone `.ci/run` of f52971d (2026-12-24, 00:17 to 00:42 UTC) passed
in 24 min 34 s on 8 cores with 131 CPU-minutes (7652.6 s user and 206.0 s
system, from `/usr/bin/time`). Per-bench sums, as above:

| Bench | Runs | Sum |
|---|---|---|
| search_tap4 | 36 | 21.9 |
| offset | 120 | 14.8 |
| dcmode | 4 | 12.7 |
| stab | 4 | 9.9 |
| gain_mismatch | 30 | 9.7 |
| tone | 16 | 7.3 |
| search | 4 | 7.2 |
| the other eight | 32 | 20.5 |

The spec check took 930 s and the seven faults 454 s.

That run passed with the DC-mode bench broken. dcmode's operating points
fail both kinds of gmin stepping under either solver and settle by source
stepping. Under Sparse that lands on the searched output; under KLU it
landed with the output at a rail: trim code 255 and 1.56 to 1.95 V of
output at 27 C at every corner. search_drift still passed, at -0.19 to -0.23
mV/K, because a railed output hardly moves with temperature. Signoff's only
sign was a note that an operating point of dcmode converged by a fallback.

- Fix: dcmode keeps Sparse. A `signoff sim` of dcmode at every corner (00:50
  UTC) gives trim codes 185, 207 and 168, 0.35 to 5.9 mV of output at 27 C
  and 0.044 to 0.058 mV/K, as in the run of d9367f3.
- Guard: a new row, dc_search_residual, holds that output at 27 C within
  20 mV, as search_residual does for the transient search, so a railed search
  fails instead of passing its drift.
- The other benches under KLU were read for the same sign. No other run
  failed gmin stepping; the one noise run that did (ss_cold, trim at full
  scale) runs Sparse, and its figure is in line with the other corners.

## The clean-clone run of 95699eb

With dcmode back on Sparse and the new row, the clean-clone `.ci/run` of
95699eb (2026-12-24, 01:03 to 01:26 UTC) passed in 22 min 12 s on 8 cores
with 116 CPU-minutes (6779 s user and 206 s system). The spec check took
809 s and the seven faults 432 s. Per-bench sums, as above: search_tap4 17.0,
offset 12.7, gain_mismatch 12.3, dcmode 9.4, stab 8.4, tone 7.4, search 6.6
and the other eight 18.3 CPU-minutes. dcmode gives trim codes 185, 207 and
168 and 0.044 to 0.058 mV/K again, and dc_search_residual 0.35 to 5.9 mV.
