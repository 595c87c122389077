# putbackservo

putbackservo is a DC-coupled, fully differential programmable-gain channel for
an industrial vibration-sensor chip on SKY130. It gives 12 to 36 dB in 6 dB
steps, and an on-chip analog servo removes up to 40 mV of input offset before
the signal reaches the ADC. The servo's integrator uses a MOS pseudo-resistor
held in subthreshold by a replica and source followers, so about a gigaohm and
10 pF of MIM set a slow high-pass corner between about 100 and 150 Hz. A
fast mode, timed by a small sequencer after each gain change, moves the corner
to 10 to 18 kHz so the channel settles quickly, and three exit steps bring it
back to the slow corner about three times at a time, so a signal present at
the change leaves no step behind.

Every block is hand-written SPICE on the SKY130 devices, sized by Python scripts
from gm/ID tables that the project sweeps itself. The seven blocks of the servo
channel and the trim DAC are drawn by gdstk scripts around Magic's device
cells, and every channel bench simulates them extracted from those layouts.
The comparator of the offset search is not drawn yet, and the benches
simulate it from its schematic.
The sequencer is synthesisable SystemVerilog and runs inside the transistor
benches through ngspice's d_cosim.

A clocked comparator on the outputs and a trim DAC into F let the sequencer
search a trim code for each of the five taps. With the pin dc high after a
search, the channel runs in DC mode: the servo is held, the stored trim of the
selected tap cancels most of the offset, and static input changes pass. The
comparator is simulated from its schematic and is not drawn yet.

```
           100 ohm (source)              Cf
 inp ──/\/\──┬─ R1 ─T1─ R2 ─T2 ... R5 ─T5   ┌──||──┐
 inn ──/\/\──┘  input string, one per side  ├─/\/\─┤ Rf 640k
                 sense switch   force switch │      │
                      │              │ F ────┘      │
                 ┌────▼──────────────┴──┐           │
                 │ pbs_ota, two-stage   ├───────────┴──── outp/outn ── 2 pF (ADC)
                 │ Miller, CT CMFB      │           │
                 └──────────▲───────────┘           │
                            │ current into F        │
                 ┌──────────┴───┐ ┌───────────────┐ ┌┴───────────────┐
                 │ pbs_injector │◄┤pbs_integrator │◄┤ pbs_pseudores  │
                 │ Gm = 1/R_deg │ │ 2 x 10 pF MIM │ │ 16 pairs/side  │
                 └──────────────┘ └───────────────┘ └───────▲────────┘
 gain[2:0], count[7:0]  ┌──────────┐ sel[4:0]       ┌───────┴────────┐
 clk 250 kHz, rst_n ───►│ pbs_ctrl ├──────────────► │  pbs_replica   │
 cal, dc ──────────────►│   (SV)   ├ fast, step ──► │ mode currents  │
 busy, valid[4:0] ◄─────┤  search  ├ hold ────────► pbs_injector off, pbs_integrator reset
                        │          ├ trim lines ──► pbs_trimdac ──► F (fp, fn)
                        │          ├ comp_clk ────► pbs_comp ◄── outp, outn
                        └────▲─────┘                    │
                             └──────── comp ────────────┘
 ibias 10 uA ──► pbs_bias ──► every block, vcm = vdd/2
```

The high-pass corner is f_HP = Rf·Gm / (2π·R·C). It does not depend on the
gain code, because the injected current always leaves through Rf.

## Ports of pbs_channel

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | from the sensor front-end, common mode vdd/2, up to ±40 mV differential DC |
| outp, outn | out | to the ADC, 2 pF per side, common mode vdd/2 |
| ibias | in | 10 µA into an NMOS diode |
| sel0 to sel4 | in | one-hot tap select from pbs_ctrl (code k selects 4·2^k V/V) |
| fast | in | servo fast mode from pbs_ctrl |
| step1 to step3 | in | servo exit steps from pbs_ctrl, one at a time |
| ts, t0 to t7, th | in | trim sign, magnitude (t0 is the LSB) and half-LSB unit from pbs_ctrl |
| hold | in | turns the injector's tails and sources off, and resets the integrator |
| comp_en | in | enables the comparator, at most 1 µA while low |
| clk | in | comparator clock (comp_clk of pbs_ctrl): reset while high, decision at the falling edge |
| comp | out | comparator decision, high when outp > outn, held until the next decision |

pbs_ctrl has clk, rst_n, gain[2:0] and count[7:0], and drives sel[4:0], fast
and step[2:0]. Codes 5 to 7 select 36 dB. A change of the decoded tap, or reset
release, holds fast mode for count clocks, and then raises step[0], step[1] and
step[2] in turn for 16 clocks each. A change during any of them starts again
with fast mode. Count = 0 gives neither. We recommend count 32 (128 µs), which
the benches use, because fast mode only has to carry the DC change.

| Mode | Lines high | Corner at tt |
|---|---|---|
| fast | fast | about 12 kHz |
| exit step 1 | step1 | about 3.7 kHz |
| exit step 2 | step2 | about 1.2 kHz |
| exit step 3 | step3 | about 400 Hz |
| slow | none | about 139 Hz |

The corners scale the slow corner by the pseudo-resistance of each mode from
the replica_modes block deck at tt (schematic). doc/exit_steps.md gives the
reasoning and the model's comparison of schedules.

## Offset search and DC mode

pbs_ctrl also has the inputs cal, dc and comp, and the outputs ts, t[7:0], th,
hold, comp_en, comp_clk, busy and valid[4:0]. A rising edge of cal starts a
search. The servo is held and the comparator enabled, and each tap 0 to 4 is
selected in turn for 24 clocks: two clocks of settling, the sign and eight
magnitude bits at two clocks each, then the final code c and c + 1 once more.
The trial code changes on a rising edge, comp_clk falls 6 µs later and the
comparator decides, and the bit is taken at the next rising edge. A tap is
valid only if the last two decisions differ. A signal present during the
search can still leave a tap valid with a wrong trim, so a search needs a quiet
input. The stored trim is c with the half-LSB unit on. The residual right
after a search can exceed half an LSB, and the stored trims move while the
trim DAC's gate filters settle over seconds (datasheet, section Offset search
and modes). A search takes 120 clocks, 480 µs at 250 kHz, plus the two clocks of the
cal synchroniser.

| Mode | Entered by | Servo | Trim | Gain change |
|---|---|---|---|---|
| servo | reset, dc low, or a tap not valid | running | zero | fast mode and exit steps |
| search | rising edge of cal | held | successive approximation | ignored until the end |
| DC | dc high after a search, selected tap valid | held | stored code of the selected tap | code changes in the same clock; a tap not valid returns to servo mode |

While held, the integrator is reset: a switch from each of its outputs to its
summing node holds it at its own offset, however long DC mode lasts. Leaving
hold (the end of a search that leaves servo mode, dc falling, or a tap that is
not valid) starts fast mode and the exit steps, as a gain change does, so the
servo re-acquires the offset from there. The trim DAC gives
±(code + th/2) LSB per side. Four equal segments of 64 LSB a side cover t7 and
t6, and the next segment feeds a divider of two levels of equal units for the
rest, so the DAC is monotonic whatever the segments' mismatch. Its reference
is vdd/8 across a res_high_po string, so one LSB moves the output by about
13.3 mV at 1.8 V (trimdac_codes at tt on the schematic, `signoff sim
--schematic` on 2026-12-24 at 05:50 UTC), a resistor ratio times vdd, at
every tap. A stored trim therefore follows
the supply, at about −1.4 mV of output per mV of vdd at 36 dB with 40 mV in,
as a ratiometric sensor's offset does too.

## Results at typical

The figures below come from the sign-off run `signoff run
signoff/putbackservo.toml` that `.ci/run` made on a clean clone of fa9621c on
2026-12-24 between 22:45 and 23:32 UTC. The eight drawn blocks were simulated
from their layouts with the capacitance that Magic finds, and the comparator
from its schematic. The corner is tt, 1.8 V, 27 C, with 40 mV of
input DC, and every row of the specification runs in servo mode with the trim
at zero.
doc/datasheet.rst gives every corner.

| Row | Limit | tt |
|---|---|---|
| a) Gain error at 10 kHz, worst code | ≤ 0.5 dB | 0.047 dB |
| a) over mismatch, \|mean\| + 3σ of 30 samples, worst code (gain_mismatch_code0 to 4) | ≤ 0.5 dB | 0.251 dB |
| b) Upper −3 dB bandwidth at 36 dB | ≥ 250 kHz | 568 kHz |
| c) Slow-mode high-pass corner, five codes | 30 to 600 Hz | 133.7 to 137.2 Hz |
| d) Output offset at 36 dB, \|mean\| + 3σ of 30 mismatch samples | ≤ 20 mV | 8.8 mV |
| e) Settling after a 12 to 36 dB change, either sign | ≤ 500 µs | 69 µs |
| e) with a 5 mV peak 10 kHz tone, either sign, two phases (tone_settling) | ≤ 500 µs | 213 µs |
| f) Input noise, 100 Hz to 100 kHz, 36 dB (from .noise) | ≤ 30 µVrms | 10.2 µVrms |
| g) Supply current, comparator disabled | ≤ 1.1 mA | 418 µA |
| Tone gain error from power-up, 36 dB | ≤ 0.5 dB | 0.002 dB |
| Output DC from power-up with the tone on | ±20 mV | −0.017 mV |
| Phase margin, main loop, worst code | ≥ 50° | 79° |
| Phase margin, main common-mode loop | ≥ 45° | 73° |
| Phase margin, integrator loop, worst mode | ≥ 45° | 83° |
| Phase margin, integrator common-mode loop | ≥ 45° | 90° |
| Phase margin, replica bias loop, worst mode (stability_replica) | ≥ 45° | 86° |
| Phase margin, trim DAC reference loop, lines low and th high (stability_trimdac) | ≥ 45° | 77° |
| Start-up from a 10 µs ramp, codes 0 and 4 | ≤ 1000 µs | 95 µs |
| Model against transistors, slow corner, worst code | ≤ 15 % | 2.7 % |
| Model's slow corner, five codes (model_corner) | 30 to 600 Hz | 130.6 to 133.5 Hz |
| THD at 1 Vpp, 10 kHz, 36 dB (stretch) | ≤ −60 dBc | −77.4 dBc |
| DC-mode offset at tap 4 right after the search, \|mean\| + 3σ of 30 samples (search_offset) | ≤ 20 mV | 12.4 mV |
| DC-mode offset right after the search, worst of five taps (search_residual) | ≤ 20 mV | 5.8 mV |
| Taps valid after a quiet search (search_valid, search_tap4_valid) | all | 5 of 5, tap 4 alone 1 |
| Tap 4 valid with the tone on during the search, at one tone phase (search_tone_valid) | not valid | not valid |
| Search time, cal to busy low (search_time) | ≤ 500 µs | 490 µs |
| DC-mode gain error for a 5 mV step at 36 dB (dc_gain) | ±0.5 dB | −0.038 dB |
| DC mode left with the tone on, settling (dc_exit_settling) | ≤ 500 µs | 93 µs |
| DC mode left after a long DC mode, input moved 1 mV while held (dc_exit_settling_held) | ≤ 500 µs | 59 µs |
| e) from a long DC mode at 12 dB, input moved 1 mV while held (hold_change_settling) | ≤ 500 µs | 59 µs |
| DC-mode drift with a 27 C trim held, −40 to 105 C (search_drift) | ±0.5 mV/K | −0.010 mV/K |
| DC-mode output after the operating-point search at 27 C (dc_search_residual) | ±20 mV | 4.6 mV |
| f) with the trim at full scale (noise_trim) | ≤ 30 µVrms | 10.1 µVrms |

The worst corners are in the datasheet. The replica loop's margin is lowest in
fast mode at ff_hot (55.6°), the tone case is slowest at ss_hot (286 µs), the
bandwidth is lowest at ss_hot (430 kHz), and leaving DC mode is slowest at
ss_cold (195 µs), or at ss_hot (73 µs) after a long DC mode. The search's rows
are met at every corner they run at. CI
runs the mismatch row at tt, and `make search-mismatch` gave 11.2, 11.9 and
15.1 mV at ss_cold, ss_hot and ff_hot (doc/mismatch.md).
The logic rows come from the same run: the self-checking bench compared 56127
output samples with no failure, the Icarus reset test found no unknown output,
and the stock flow routed pbs_ctrl on sky130hd with no violation, 1197 ns of
setup slack at the slow corner and 0.078 ns of hold slack at the fast corner,
both with a 5 % derate.

The model bench of the same run prints the model's own figures beside these.
At tt the model gives 7.9 mV of offset (|mean| + 3σ of 30 samples of its
block decks) against 8.8 mV, 10.1 µVrms of noise against 10.2 µVrms, and
73 µs and up to 198 µs of settling without and with the tone against 69 µs and
213 µs. The model has no DC mode. The datasheet has every corner and how far apart they are.

![Differential output from power-up at tt](doc/fn_tt.png)

The plot is the fn bench's record from the `.ci/run` of 169d810, before the
trim DAC and comparator, drawn by benches/plot_fn.py.
The servo removes the 2.56 V that 40 mV would give at 36 dB within a few
hundred microseconds of power-up, the exit steps leave no visible step, and the
10 kHz tone stays.

## Set-up and use

The project needs the machine's ngspice 45, Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, SKY130 in `$PDK_ROOT`, and
the sign-off command `signoff`, and Magic and Netgen for the drawn blocks.
Python 3.11 with numpy, scipy, matplotlib, pytest and gdstk is installed into
`.venv` by `.ci/run`.

| Command | What it does |
|---|---|
| `make sim` | runs the main-function bench at tt and writes `build/fn_tt.png` |
| `make layout` | draws the eight drawn blocks into `build/gds/` |
| `make floorplan` | places the eight drawn blocks, writes the wire loads between them into pbs_channel and the stab bench, and draws doc/channel.png |
| `make mismatch` | the slow corner over 30 mismatch samples at tt, and the tone case over 10 at ss_hot |
| `make search-mismatch` | the DC-mode offset after a tap-4 search over 30 mismatch samples at ss_cold, ss_hot and ff_hot |
| `make trimdac-mismatch` | the trim DAC's worst DNL over 30 mismatch samples at tt, on the schematic |
| `make crossings` | the offset, fn and thd benches at three crossings of supply and temperature |
| `make test` | builds everything, runs pytest, runs `signoff run` on each configuration in signoff/ and prints signoff/pending |
| `make tables` | sweeps gm/ID, gm/gds, current density and fT of the four core devices at every corner into `build/sizing/` |
| `make model-records` | the model's 50 ms records at every corner, in `build/model/`, drawn into doc/model_records.png |
| `make curves` | the gain, settling and noise curves of the datasheet at tt, into doc/ |
| `make datasheet-tables` | doc/results.rst, the datasheet's tables, from the last whole sign-off run |
| `signoff sim signoff/putbackservo.toml BENCH --corner tt` | one bench at one corner, while designing |
| `signoff run signoff/pbs_gainnet.toml` | one drawn block: DRC, LVS and its own row (likewise pbs_bias, pbs_ota, pbs_injector, pbs_integrator, pbs_pseudores, pbs_replica) |

Activate the environment first (`source .venv/bin/activate`, after running
`.ci/run` once or `python3 -m venv .venv && .venv/bin/pip install numpy scipy
matplotlib pytest gdstk`). `make test` is the test command that `.ci/run` calls.

## Sign-off

The project is judged by `signoff`, a tool that it needs but does not contain.
`signoff run signoff/putbackservo.toml` simulates every bench at the four
corners of the specification on the channel, its eight drawn blocks extracted
and the comparator from its schematic, holds each
figure to the locked limits and to the project's own rows (tone_settling,
offset_corners, stability_replica, stability_trimdac, gain_mismatch_code0 to gain_mismatch_code4,
model_corner and the rows of
the offset search and DC mode), and plants the faults of tests/faults/ in
copies. The skipped exit steps are planted
twice: the logic bench catches them in every run, and the tone rows catch
them under `--release`, because rerunning the tone bench at every corner, sign
and phase takes about 13 minutes. The integrator capacitor slip is also
planted twice, against the hp bench and against the model's own corner
(model_corner). The tap slip of the gain network (swapped_tap_switches) is
planted in its schematic and its layout together, because the channel
simulates the extraction.
The search's bit order reversed (search_bit_order_reversed) is caught by the
logic bench. The comparator's inputs crossed (comp_inputs_crossed) is planted
twice: the quiet search of tap 4 catches it in every run, and the mismatch
row search_offset catches it under `--release`, because that entry reruns 30
transistor-level searches.

Each block has a configuration of its own (signoff/pbs_*.toml) in which
Magic's and KLayout's DRC, netgen's LVS and one row on that block alone are
judged at tt, ss_cold and ff_hot. The integrator's, the gain network's and
the trim DAC's configurations each plant a layout fault that LVS catches. The
trim DAC's row is its DNL over the 512 levels of the positive sign, on the
extraction. Only a last line
of SIGNOFF PASS is signed off. What is not built yet or not met stands in
signoff/pending, which the test command prints. It now holds the block-level
budgets of the plan that are still missed, the comparator that is not drawn
yet, and CI's time and CPU aims.

The clean-clone `.ci/run` of fa9621c (2026-12-24, 22:45 to 23:32 UTC) took
47 minutes 3 seconds on 8 cores and 247 CPU-minutes (14529 s user and 274 s
system, from `/usr/bin/time`), past the 30 minutes and 150 CPU-minutes that
CI aims at; both stand in signoff/pending. It ran pytest (130 passed), the
nine configurations, the spec check (46 rows in 1590 s) and the seven faults
planted in every run (all caught). Spread over 2 cores the same CPU time
would take about two hours, which is CI's limit; that is an estimate, not a
run on 2 cores. The largest shares of its simulator time, sampled per run
folder: search_tap4 with its 30 mismatch searches 48 CPU-minutes, the faults
19, offset 19, search 19, stab 17 and the trim DAC's codes 16.

## Tree

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, pbs_channel.spice on top |
| benches/ | sign-off decks, their post script and the measurement library; blocks/ holds the block decks |
| rtl/, tb/, flow/ | sequencer, its benches and its flow script |
| sizing/ | model header, gm/ID and delay sweeps, sizing scripts |
| layout/ | one gdstk script a block, the layers and helpers they share (sky130_layout.py), and the floorplan (floorplan.py) |
| model/ | behavioural model, its parameter extraction and its bench |
| signoff/ | sign-off configurations (the channel and its eight drawn blocks), the copied limits, pending, studies/ outside CI |
| doc/ | design review, datasheet, failure notes |
| tests/ | pytest, cases/, fixtures/, faults/ |
