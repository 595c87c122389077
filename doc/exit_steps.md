# Graded exit from fast mode

When fast mode ends with a signal present, the integrator keeps the servo's
share of that instant's signal, and the share decays at the slow corner. With a
single step from a 10 to 18 kHz fast corner to the 106 to 141 Hz slow corner, a
5 mV peak 10 kHz tone at 36 dB leaves a period-averaged step of up to about
170 mV after a 12 to 36 dB change. The output then needs 1.6 to 2.5 ms to come
within 50 mV. We hold this case to row e)'s 50 mV and 500 µs in a row of our
own, tone_settling.

## Schedule

The sequencer now leaves fast mode through three exit steps of 16 clocks
(64 µs) each, and the servo corner falls by about three times at every step.
The share that the integrator holds at each step is then close to the steady
share of the next, so each step leaves a residue that decays in one or two
tone periods.

| Mode | `fast` | `step1` | `step2` | `step3` | R per side at tt | Corner at tt |
|---|---|---|---|---|---|---|
| fast | 1 | 0 | 0 | 0 | 12.8 MΩ | 12.2 kHz |
| exit step 1 | 0 | 1 | 0 | 0 | 42.5 MΩ | 3.7 kHz |
| exit step 2 | 0 | 0 | 1 | 0 | 128 MΩ | 1.2 kHz |
| exit step 3 | 0 | 0 | 0 | 1 | 388 MΩ | 405 Hz |
| slow | 0 | 0 | 0 | 0 | 1130 MΩ | 139 Hz |

Resistances are from the replica_modes block deck at tt on the schematic. The
corners scale the hp bench's 139 Hz slow corner at tt by the resistance ratios.

The model's time-varying servo (model/exit_schedule.py, run at tt on
2026-12-23) gives the worst settling over eight tone phases, counted from the
start of fast mode:

| Count | Exit | Without tone | With the tone |
|---|---|---|---|
| 100 | single step | 52 µs | 2276 µs |
| 100 | three steps | 52 µs | 402 µs |
| 32 | single step | 52 µs | 2070 µs |
| 32 | three steps | 52 µs | 129 µs |

Each tone case takes the worst of eight tone phases, 45° apart. The output is
averaged over one tone period centred on each point, and time counts from the
start of fast mode. The model of this table had no slew limit, no lag of the
replica loop and no synchroniser delay (three clocks, 12 µs), so its figures
are a guide to the schedule and not a prediction of the bench. The model bench
now adds the delay and the replica's lag (design review DR-18) and prints
t_settle_us and tone_t_settle_us at every corner, timed as the settle and tone
benches time them. At tt (`signoff sim signoff/putbackservo.toml model --corner
tt`, 2026-12-23 09:52 UTC, servo core extracted) it gives 72.6 µs without the
tone and 162 to 198 µs with it, where the settle and tone benches gave 69 µs
and 91 to 212 µs at tt in the clean-clone sign-off run of 1539469.
Fast mode only has to carry the DC change, which the settle bench shows done
within 62 to 81 µs at count 100. A count of 100 leaves the exit to start
400 µs after the change, so the tone case would have about 100 µs left. The
benches that run the sequencer (settle, startup and fn) therefore use count 32,
which is what we recommend in the datasheet. Count 0 still gives no fast mode
and no exit steps.

## Logic

pbs_ctrl gains a three-bit output `step`. After the last fast clock, `step[0]`,
`step[1]` and `step[2]` are high in turn for 16 clocks each, and all are low
afterwards. A start (reset release or a change of the decoded tap) during fast
mode or an exit step loads the counter with count and begins again with fast
mode. A change between codes 4 to 7 starts nothing. Outputs are registered, so
no mode line glitches.

### Testbench and reset test

The Verilator testbench compares the outputs with a cycle model at every clock
and runs directed cases that are read back from a trace of `fast` and `step`,
so each mode line's pulse length and the order of the modes are checked
together. A failing case prints its name. The cases cover:

- the full schedule after counts of 1, 5 and 255, and no mode at all at count 0
- a tap change in fast mode and in each exit step, which gives full fast mode
  and the three steps again, and a tap change at count 0 in an exit step, which
  ends the steps
- a change between codes 4 to 7 in every mode, after which the schedule runs on
- reset halfway through every mode, which clears sel to 00001 and every mode
  line without a clock, and the new sequence after release

A pin change on a falling edge reaches sel on the third rising edge, and fast
mode starts on the third rising edge after release.

The Icarus reset test makes every flop of pbs_ctrl unknown before each reset
assertion. Icarus takes the else branch of an if and the default of a case on
an unknown value, so unknown pins alone leave most flops known. A copy whose
reset no longer clears `step` (tests/cases/rtl_step_reset_dropped.patch, also
run by tests/test_rtl.py) gave one unknown sample before that change, at power-up
only, and gives 281 of 1401 with it. The test looks at outputs only. Copies
without the reset of `armed` or `remaining` still give none, because the same
if statements keep the outputs known while those flops are unknown. A missing
reset of the gain synchroniser is harmless, because it refills from the pins
before the first start.

| Run (2026-12-23, RTL simulation) | failures | checks | reset_unknowns |
|---|---|---|---|
| `tb/run_rtl.sh`, 09:37 UTC | 0 | 7084 | 0 |
| reset test on the copy without the reset of `step`, iverilog and vvp, 09:38 UTC | | | 281 |

## Circuit

pbs_replica gets one switched current for each exit step, made of the same
unit devices as its other mode currents: two units in parallel for step 1, two
in series for step 2 and ten in series for step 3. Each adds to the slow
string, which stays on. In every exit step the wide followers stay on, as in
slow mode, and only fast mode moves `vbp` to vdd. Each step line has its own
inverter in the replica, so no logic output drives a switch gate directly.

The replica's bias loop integrates the mode current less the replica current on
a 3 pF MIM capacitor at `vbo`. That node is now a port of its own, and
pbs_channel ties it to `vbn`, which drives the follower sinks of the replica
and of both stacks. The stab bench opens the loop between the two ports and
prints its phase margin in every mode (stability_replica, at least 45° at
every corner). A 1.24 MΩ resistor in series with the capacitor was added after
the loop showed 27° in fast mode at ff_hot
(doc/failures/replica-loop-fast-mode-ff-hot.md).

## Benches and rows

| Row | Bench | Figure | Limit |
|---|---|---|---|
| tone_settling | tone, with a 5 mV peak 10 kHz tone, both signs and two phases | tone_t_settle_us | ≤ 500 µs |
| stability_replica | stab, replica loop in slow, fast and each exit step | pm_rep_deg | ≥ 45° |

The settle bench runs each polarity without the tone. The tone bench shares its
circuit (benches/gain_change.inc) and runs one sign and one tone phase a run,
so the four cases of each corner run side by side. Both take the final value
from an .op at code 4 in slow mode. With the tone, the differential output is
averaged over one tone period centred on each time point before the 50 mV band
is applied.

## Results on transistors

| Bench | tt | ss_hot | Source |
|---|---|---|---|
| settle, no tone (µs) | 69 | 82 | schematic |
| settle, with the tone, two phases and both signs (µs) | 92 to 205 | 273 to 275 | schematic, one phase at ss_hot |
| startup, codes 0 and 4 (µs) | 56 to 97 | | schematic; 96 µs at ss_cold |
| fn output DC (mV) | −0.01 | | schematic, −2.2 mV before the change |

These come from `signoff sim` one bench and one corner at a time on
2026-12-23 between 01:10 and 01:30 UTC, before the servo core was drawn.
The sign-off run's figures on the extracted servo are in the datasheet.

