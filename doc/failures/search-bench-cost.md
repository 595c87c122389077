# Cost of the search and DC-mode benches

Three channel benches simulate the offset search. search_tap4 searches tap 4
alone and runs 36 times in CI (30 mismatch samples at tt, the four corners,
and the tone case at tt and ss_hot). search runs the five taps, DC mode and
its exit once a corner, and dcmode repeats the search with operating points
and holds its trim over temperature and supply, also once a corner. In the
clean-clone run of 95699eb they took 17.0, 6.6 and 9.4 of the 116
CPU-minutes. We looked for work in them that their figures do not need, and
found little. Nearly all of their time goes into the comparator's decisions
and into operating points that need every step they take, and every change
to the numerics that we tried moved a figure.

## Where the time goes

The counts come from `rusage` added to copies of the run decks that
`signoff sim` wrote at tt, run under signoff's start-up file on the tree with
the trim DAC extracted (2026-12-24, 06:00 to 07:05 UTC).

| Bench | Operating points | Transient | CPU of one run |
|---|---|---|---|
| search_tap4 | 1, 1629 iterations | 9162 iterations, 2348 time points | 58 s |
| search | 2, 3071 and 1629 iterations | 46178 iterations, 12479 time points | 164 s |
| dcmode | 14, 1527 to 3746 iterations each, 41727 in all | none | 243 s |

- In the tap-4 search, 34 clock edges change an analog line: the trial code
  at the DAC, comp_clk rising (the comparator's reset and its kickback into
  the outputs) and comp_clk falling (the decision). They carry 1557 of the
  1844 accepted time points, 17 to 61 each. An edge that changes no analog
  line costs two points, which is the 1 us maximum step, so neither the d_osc
  clock nor the d_cosim model forces short steps.
- The record before the search (0 to 26 us) holds 246 points and the record
  after 116 us holds 19, so neither an earlier start nor a shorter record can
  save much.
- The rejected time points are rejected for truncation error. With itl4
  raised from 10 to 20 the run took exactly the same points (428 rejected,
  tree with the trim DAC from its schematic).
- ngspice sets trtol to 1 in any deck with XSPICE devices. The comparator
  needs that (design note "Comparator decks decided on the solver's step").
- Every operating point of the two search decks starts with a direct Newton
  attempt that fails after 100 iterations, then converges by dynamic gmin
  stepping.
- In dcmode every operating point but the first fails dynamic gmin stepping
  and converges by true gmin stepping, which starts again from zero.
- Reading and parsing the netlist takes about 4 s of each run. Without
  signoff's start-up file (`set ng_nomodcheck`) the model checks make it 11 to
  16 s, which matters when a deck is timed by hand.

## What changed

search_tap4 and search set `.option noopiter`, which skips the direct
attempt. Dynamic gmin stepping clears the node voltages and device states
before its first step (cktop.c in ngspice 45), so the solution is the same.
A deck option survives the reset in search. Each operating point saves 101
iterations, about 1 % of a tap-4 run and 0.4 % of a search run. Every record
of the runs below is the same byte for byte before and after the change.

## Tried and not kept

The first two trials ran on copies of the tap-4 run deck at tt, on the tree
with the trim DAC extracted (06:55 to 07:00 UTC).

- `set xtrtol=7`, which gives the transient ngspice's usual trtol of 7,
  took 6753 iterations against 10690 and 1074 accepted points against 1844.
  The comparator then took the sign wrongly on a residual of +34 mV, and the
  search ended at +42.9 mV against +2.16 mV.
- `option bypass=1` took more iterations (11174), and the DC-mode output
  already differed before the first decision (1216 against 872 mV at 39 us).
  The search ended at -9.28 mV.
- search without its reset (the bridges' levels restored in place, noopiter
  set) gave the same records, but the transient took longer. Side by side,
  `signoff sim` took 226 s against 157 s and the run deck alone 211 s against
  164 s, of which device evaluation took 136 s against 103 s. We did not find
  why, and the reset stays.
- search keeps its maximum step and its record length. The tone tail after
  DC mode is left (760 to 1760 us) runs at the 1 us maximum step, but the
  output averaged over a tone period undershoots its final value by 23.5 mV
  at 1005 us at tt and by 25.7 mV at 891 us at ss_hot, half the 50 mV band,
  before it settles. Before the last decision a larger step can move the
  search as bypass did.
- dcmode with source stepping alone (`option noopiter gminsteps=0`) settled
  with trim code 255 and 1765 mV of output at 27 C, the rail that KLU found
  before. With itl2 at 100 or 200 the operating points took more iterations.
  noopiter alone saved 1.7 % of the iterations and moved vos_105c_mv by
  2e-5 mV, because Sparse orders its pivots on the first matrix that it
  factors. None of these was kept, and dcmode stays on Sparse. These dcmode
  trials ran at tt on the tree with the trim DAC from its schematic (05:45 to
  06:10 UTC), where the search found trim code 191.

## Figures before and after

Each pair is `signoff sim ... -j 1` of the decks of 26e450d (from a copy of
the configuration) and of the changed decks, side by side on the same tree
(trim DAC extracted, comparator from its schematic), 2026-12-24 from 06:27
to 06:56 UTC. The runs of each pair printed the same figures in every digit.

| Run | search_tap4 valid4 | search_tap4 vos_tap4_mv |
|---|---|---|
| tt | 1 | 2.16456 |
| tt, sample 1 | 1 | 1.26352 |
| tt, sample 2 | 1 | -6.2898 |
| tt, tone | 0 | 1399.87 |
| ss_hot | 1 | 1.54414 |
| ss_hot, tone | 0 | 1501.92 |
| ff_hot | 1 | 4.58059 |
| ff_hot, tone | 0 | 1384.11 |

| Corner | residual_mv | taps_valid | search_time_us | dc_gain_err_db | exit_t_settle_us |
|---|---|---|---|---|---|
| tt | 5.4493 | 5 | 490 | -0.037933 | 86.755 |
| ss_hot | 8.9149 | 5 | 490 | -0.028822 | 96.859 |
| ff_hot | 7.6291 | 5 | 490 | -0.083069 | 93.964 |

CPU is user plus system time of each `signoff sim` from `/usr/bin/time`,
extraction included. Runs of the same work on the shared machine differed by
up to about 20 %, so these columns show that noise more than the change.

| Bench | Corner | Runs | CPU before | CPU after |
|---|---|---|---|---|
| search_tap4 | tt | 4 (nominal, samples 1 and 2, tone) | 286.6 s | 244.1 s |
| search_tap4 | ss_hot | 2 (nominal, tone) | 163.8 s | 166.1 s |
| search_tap4 | ff_hot | 2 (nominal, tone) | 149.0 s | 130.3 s |
| search | tt | 1 | 174.2 s | 174.7 s |
| search | ss_hot | 1 | 199.4 s | 198.4 s |
| search | ff_hot | 1 | 240.0 s | 260.4 s |

dcmode did not change. Its `signoff sim` at tt on the same tree (07:02 UTC)
took 255.9 s and gave trim code 193, vos_27c_mv 4.6196 and drift_mv_per_k
-0.0086131.

## What this leaves for CI

The change saves a few CPU-seconds in a CI run, so room for another drawn
block must come from other benches. The only larger saving found here, trtol
7 with 37 % fewer iterations in the tap-4 search, makes the comparator decide
wrongly.
