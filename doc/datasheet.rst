putbackservo datasheet
======================

putbackservo is a fully differential, DC-coupled programmable-gain channel for
SKY130 with five gains from 12 to 36 dB and an analog servo that removes up to
40 mV of input offset. The servo's slow high-pass corner sits near 130 Hz, and
after every gain change a sequencer holds a fast corner and leaves it through
three exit steps, so the output is back within 50 mV well inside 500 µs. A
comparator and a successive-approximation search store a trim for each tap,
and in DC mode the servo is held while the stored trim removes most of the
offset, so static input changes pass.

The tables of the section Results at every corner come from the sign-off run
``signoff run signoff/putbackservo.toml`` that ``.ci/run`` made on a clean
clone of fa9621c on 2026-12-24 between 22:45 and 23:32 UTC. In that run the
eight drawn blocks, the trim DAC and the integrator's reset switches among
them, were simulated from their layouts with the capacitance that Magic
finds, and the comparator from its schematic. Every other transistor figure
comes from the sign-off run that ``.ci/run`` made on a clean clone of 95699eb
on 2026-12-24 between 01:03 and 01:26 UTC, unless a section names another
run. In that run the seven drawn blocks (pbs_bias, pbs_gainnet,
pbs_ota, pbs_replica, pbs_pseudores, pbs_integrator and pbs_injector) were
simulated from their layouts with the capacitance that Magic finds, the nets
between them carry the loads of the floorplan in doc/channel.png, and the trim
DAC (pbs_trimdac) and comparator (pbs_comp) were simulated from their
schematics with an estimated 9 fF of wire on each net they share with the
channel. Model figures come from the model bench of the same run as the
table they stand in, whose parameters are block simulations at the same
corner on the same netlists.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Description
   * - vdd, vss
     - pbs_channel
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - pbs_channel
     - in
     - from the sensor front-end, common mode vdd/2, up to ±40 mV differential DC
   * - outp, outn
     - pbs_channel
     - out
     - to the ADC, 2 pF per side, common mode vdd/2
   * - ibias
     - pbs_channel
     - in
     - 10 µA from the bench into an NMOS diode
   * - sel0 to sel4
     - pbs_channel
     - in
     - one-hot tap select from pbs_ctrl, code k gives 4·2^k V/V
   * - fast, step1 to step3
     - pbs_channel
     - in
     - servo mode lines from pbs_ctrl, at most one high
   * - ts, t0 to t7, th
     - pbs_channel
     - in
     - trim sign, magnitude (t0 is the LSB) and half-LSB unit from pbs_ctrl;
       all low gives no trim current
   * - hold
     - pbs_channel
     - in
     - turns the injector's tails and sources off, and resets the integrator
   * - comp_en
     - pbs_channel
     - in
     - enables the comparator's bias
   * - clk
     - pbs_channel
     - in
     - comparator clock from comp_clk: reset while high, decision at the
       falling edge
   * - comp
     - pbs_channel
     - out
     - high when outp > outn, held until the next decision, low while
       comp_en is low
   * - clk
     - pbs_ctrl
     - in
     - 250 kHz
   * - rst_n
     - pbs_ctrl
     - in
     - asynchronous reset, active low, released through two flops
   * - gain[2:0]
     - pbs_ctrl
     - in
     - gain code, synchronised by two flops; codes 5 to 7 select 36 dB
   * - count[7:0]
     - pbs_ctrl
     - in
     - clocks of fast mode after a start, read at the start and not
       synchronised, so it must be held static
   * - sel[4:0], fast, step[2:0]
     - pbs_ctrl
     - out
     - registered, to the channel's pins of the same names
   * - cal
     - pbs_ctrl
     - in
     - a rising edge starts a search, synchronised by two flops
   * - dc
     - pbs_ctrl
     - in
     - DC mode after a search, synchronised by two flops
   * - comp
     - pbs_ctrl
     - in
     - from the comparator, taken at the rising edge without a synchroniser,
       because the comparator decided at the falling edge 2 µs before
   * - trim_s, trim[7:0], trim_h, hold, comp_en
     - pbs_ctrl
     - out
     - registered, to the channel's ts, t0 to t7, th, hold and comp_en
   * - comp_clk
     - pbs_ctrl
     - out
     - from a falling-edge flop, high for one clock before each decision
   * - busy, valid[4:0]
     - pbs_ctrl
     - out
     - busy is high during a search; valid[k] is high when tap k holds a
       trim, cleared at reset and at the start of a search

Offset search and modes
-----------------------

A search is started by a rising edge of cal and takes 120 clocks after the
two clocks of the cal synchroniser. The servo is held (hold high) and the
comparator enabled for its whole length, and the taps are searched in order 0
to 4, each for 24 clocks.

.. list-table::
   :header-rows: 1

   * - Clocks of a tap
     - Trim lines
     - Decision
   * - 0 to 1
     - zero, tap selected at clock 0
     - none, the output settles
   * - 2 to 3
     - zero
     - sign, ts = comp
   * - 4 to 19
     - each magnitude bit from t7 to t0 set for two clocks
     - bit kept while comp still equals the sign
   * - 20 to 21
     - final code c
     - first check
   * - 22 to 23
     - c + 1
     - second check; the tap is valid when the two checks differ and
       c is below 255

Each trial code changes on a rising edge. comp_clk rises at the next falling
edge and falls at the one after, 6 µs after the code changed, when the
comparator decides, and the logic takes comp at the following rising edge. The
stored trim of a tap is its sign and c, applied with th high. The residual
right after a search can exceed half an LSB. The DAC's gate filters then
settle over seconds from the charge that the settling switch left, which
moves each stored trim, and at tap 4 at tt the DC-mode offset then fails the
20 mV of the search rows.

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Servo
     - Trim lines
     - Gain change
   * - servo
     - reset, dc low after a search, or the selected tap not valid
     - running
     - zero
     - fast mode and the three exit steps
   * - search
     - rising edge of cal
     - held
     - the search's trial codes
     - ignored until the search ends
   * - DC
     - dc high after a search, with the selected tap valid
     - held
     - stored trim of the selected tap
     - the trim changes with the tap in the same clock; a tap not valid
       returns to servo mode

While hold is high, a switch from each integrator output to its summing node
holds the integrator at its own offset, however long DC mode lasts. Leaving
hold (a search that ends in servo mode, dc falling, or a change to a tap that
is not valid) starts fast mode and the exit steps as a gain change does, and
the servo re-acquires the offset from there: after a long DC mode, with the
input moved 1 mV while held, the output is within 50 mV of final 56 to 73 µs
after DC mode is left or the gain changes from 12 to 36 dB
(dc_exit_settling_held and hold_change_settling, four corners, clean-clone
run of fa9621c, extraction). Reset during a search
clears the stored trims and the valid flags. A search needs a quiet input.
With a signal present the check can still pass, and the tap is then stored
valid with a wrong trim.

Blocks of the offset search
---------------------------

The trim DAC is drawn (layout/pbs_trimdac.py, 335 by 227 µm, 273 extracted
devices of which 20 are dummies). Each side has four equal self-cascoded
segments of 64 LSB for t7 and t6. A segment goes to the output bus below the
code of t7 and t6, to the dump node above it, and at that code it feeds a
divider of two levels of equal units: sixteen units of 4 LSB (eight for t5,
four for t4, two for t3, one for t2 and one that feeds the second level), and
eight units of 0.5 LSB (four for t1, two for t0, one for th and one always
dumped). Because the next segment feeds the divider, the DAC is monotonic
whatever the segments' mismatch, and its DNL rests on the divider units. The
reference is vdd/8 across a 336 µm res_high_po string held by an error
amplifier, so the output step is a resistor ratio times vdd. The sign swaps
the P and N arrays between fp and fn.

The DAC's figures come from ``signoff sim signoff/pbs_trimdac.toml codes
noise --corner C``, on the schematic (``--schematic``, 2026-12-24 05:50 to
05:58 UTC, sweeping both signs) and on the extraction (tt only, 2026-12-24 05:49 to 06:02 UTC, with the layout as drawn then, before its eg pin moved). The clean-clone run of 3934840 gave 0.155 LSB as the worst extracted DNL over its three corners.
The comparator is not drawn yet. Its figures come from its block decks on
the schematic (``python3 sizing/runblock.py DECK --corner C``), run on
2026-12-23. It is a static preamplifier (standard-Vt pair, W 12 µm, L 1 µm,
250 kΩ loads), a StrongARM latch and an SR latch.

.. list-table::
   :header-rows: 1

   * - Figure (deck)
     - Budget
     - tt, schematic
     - tt, extraction
     - ss_cold, schematic
     - ss_cold, extraction
     - ff_hot, schematic
     - ff_hot, extraction
   * - DNL, worst level (trimdac_codes)
     - ≤ 0.5 LSB
     - 0.126
     - 0.126
     - 0.155
     - in the 0.155 worst
     - 0.083
     - in the 0.155 worst
   * - LSB current (trimdac_codes)
     - about 10 nA
     - 10.43 nA
     - 10.32 nA
     - 8.80 nA
     - not run apart
     - 12.56 nA
     - not run apart
   * - Common-mode current into F at full scale (trimdac_codes)
     - ≤ 0.3 µA
     - 0.050 µA
     - 0.051 µA
     - 0.068 µA
     - not run apart
     - 0.043 µA
     - not run apart
   * - Supply current, any code (trimdac_codes)
     - ≤ 10 µA
     - 6.4 µA
     - 6.3 µA
     - 5.3 µA
     - not run apart
     - 7.8 µA
     - not run apart
   * - Noise at full scale, input-referred at 36 dB (trimdac_noise, 100 Hz to 100 kHz average)
     - ≤ 8 nV/√Hz
     - 6.5 nV/√Hz
     - 6.5 nV/√Hz
     - 5.6 nV/√Hz
     - not run apart
     - 7.6 nV/√Hz
     - not run apart

.. list-table::
   :header-rows: 1

   * - Figure (deck)
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Comparator offset σ (comp_offset, 30 seeds at tt, 10 at the others)
     - ≤ 3 mV
     - 1.63 mV
     - 2.08 mV
     - 2.14 mV
   * - Comparator decision at 1 mV overdrive (comp_delay)
     - ≤ 200 ns at ss_cold
     - 1.5 ns
     - 2.5 ns
     - 1.0 ns
   * - Comparator differential kickback, 100 mV in (comp_kickback)
     - ≤ 1 mV
     - 0.52 mV
     - 0.40 mV
     - 0.58 mV
   * - Comparator current, enabled (comp_current)
     - ≤ 20 µA
     - 4.2 µA
     - 3.1 µA
     - 5.6 µA
   * - Comparator current, disabled (comp_current)
     - ≤ 1 µA
     - 0.06 nA
     - 0.02 nA
     - 0.59 nA


At full scale the DAC adds 656 and 750 fF at fp and fn, and 112 and 90 fF with
every line low (trimdac_noise, extraction at tt), against about 100 fF in the
plan. On the schematic the same figures are 223 and 357 fF, and 22 and 12 fF.
Most of the difference is the wiring of the output buses across the block.
The item stays in signoff/pending. The worst DNL of each of 30 mismatch samples
at tt (``make trimdac-mismatch``, schematic, 2429542) lies between 0.110 and
0.283 LSB, 0.283 LSB as \|mean\| + 3σ, and every sample is monotonic
(doc/mismatch.md). The comparator adds about 86 fF differentially at its
inputs. Its offset decks clock it at 1 µs instead of 4 µs.

Operating and bench conditions
------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - −40 C
     - high
   * - ss_hot
     - slow
     - 1.62 V
     - 105 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 105 C
     - low

.. list-table::
   :header-rows: 1

   * - Bench condition
     - Value
   * - Source
     - 100 Ω per side, common mode vdd/2, 40 mV differential DC (either sign
       where the bench says so)
   * - Tone, where used
     - 10 kHz, 5 mV peak differential at the source
   * - Load
     - 2 pF per side
   * - Bias
     - 10 µA into ibias
   * - Clock
     - 250 kHz, a digital source at the logic's input with 5 ns edges,
       because nothing analog sees it
   * - Logic outputs
     - through bridges with 2 ns edges into the channel's own inverters
   * - Count
     - 32 (128 µs of fast mode) in every bench that runs the sequencer

Results at every corner
-----------------------

The tables below are generated from the run of fa9621c named above by
``make datasheet-tables`` (doc/make_tables.py). Each cell is the worst value
over the cases that the row runs at that corner (codes, signs, tone phases,
loops or modes), or the range where the row has two bounds. Rows of
mismatch samples give the larger magnitude of mean − 3σ and mean + 3σ. Row
d) and the project's gain_mismatch_code0 to gain_mismatch_code4 rows run
their 30 fixed-seed mismatch samples at tt, and the project's offset_corners row runs the same samples at
the other three corners. The supply current is specified
at typical only, and the fn bench measures it at every corner over its last
millisecond. The noise is an estimate from ``.noise`` at the slow-mode
operating point, because ngspice's devices are silent in transient and it has
no periodic noise analysis.

The rows of the offset search run the channel with the logic through d_cosim.
The search bench searches all five taps at every corner without mismatch, then
steps the gain pins through the five codes in DC mode (the residual of each
tap), applies a 5 mV input step at 36 dB (the DC-mode gain) and leaves DC mode
with the 10 kHz tone on. The search_tap4 bench uses a build of the same logic
that searches tap 4 alone; it gives the mismatch row at tt and the case with
the tone on during the search. The dcmode bench repeats the search's decisions
with ideal comparisons in operating points at 27 C, then holds the trim at
−40 C and 105 C and at vdd ± 2 %. The trim DAC is simulated from its
extraction and the comparator from its schematic in every channel bench.

.. include:: results.rst

The last table sets the model's figures beside the transistors' at each
corner. The model's slow corner is code 4's, against the hp bench's code 4.
Its offset is \|mean\| + 3σ over 30 fixed-seed samples of its own block decks,
against the channel's 30 samples. Its settling runs the sequencer's schedule,
with the three-clock synchroniser delay and the replica loop's lag, through
the same period averaging and 50 mV band as the settle and tone benches.

Model
-----

The model (model/pbs_model.py) is linear at each corner and takes every
parameter from block decks that the model bench runs on the sign-off netlists
(model/extract.py):

- gain and bandwidth from the gain network's resistors and Cf and the OTA's
  open-loop gain, unity-gain frequency and phase
- the servo corner f_HP = Rf·Gm/(2π·R·C) in each of the five servo modes, from
  the pseudo-resistance of each mode, the integrating capacitance and the
  injector's Gm at each code's offset current
- the output offset as the integrator's offset plus what the amplifier would
  put at the output without the servo, divided by the loop gain A_int·Gm·Rf,
  with each block's spread from 30 fixed-seed samples of a deck of the three
  amplifiers
- the input noise from the OTA's input noise, 4kTR of Rin, the source and Rf,
  the injector's output current noise, the stacks' current noise and the
  integrator's input noise, each through its path to the output and the
  servo's high-pass
- the servo corner after a gain change, which follows the sequencer's
  schedule and moves towards each mode's value in log with the time constant
  that a replica block transient gives on entering that mode

The model has no slew of the stacks, and it clips the differential output at
±1.4 V, where the transistor output reached about ±1.77 V at tt in the settle
bench of ``make curves`` (2026-12-23 17:12 to 17:15 UTC, whole channel extracted).

Curves
------

.. figure:: gain_tt.png

   Gain from the source to outp − outn for the five codes at tt, slow mode,
   40 mV input DC. Solid lines are the transistor channel (benches/response.sp)
   and dashed lines the model with the model bench's block parameters, both
   from ``make curves`` on 2026-12-23 between 17:12 and 17:15 UTC, whole channel extracted.

.. figure:: settle_tt.png

   Differential output after the gain pins change from 12 to 36 dB under the
   sequencer at tt, 40 mV input DC of either sign, without the tone (top) and
   with the 10 kHz tone at phases 0° and 90° (bottom, thin lines the output
   and thick lines its average over each tone period). The band is the final
   value ± 50 mV. Transistor settle and tone benches from ``make curves`` on
   2026-12-23 between 17:12 and 17:15 UTC, whole channel extracted.

.. figure:: noise_tt.png

   Input-referred noise density at 36 dB, tt. The transistor noise bench's
   output density over its 10 kHz gain, and the model's density (dashed), from
   ``make curves`` on 2026-12-23 between 17:12 and 17:15 UTC, whole channel extracted. They
   integrate to 10.2 and 10.1 µVrms from 100 Hz to 100 kHz.

.. figure:: model_records.png

   The model's 50 ms records at every corner, drawn by ``make model-records``
   on 2026-12-23 between 09:48 and 09:51 UTC from block parameters on the
   schematic: a 40 mV offset step in slow mode with the tone, a 12 to 36 dB
   change under the sequencer with the tone, and the offset stepping through
   +40, −40, +20, −20 and 0 mV. These are model figures, not transistor runs.
   Within 50 mV of zero, the slow-mode recovery from a 40 mV step takes 4.7 ms
   (ss_cold) to 6.2 ms (ss_hot), and from +40 to −40 mV 6.7 to 9.0 ms.

Sequencer timing
----------------

The figures below are the logic's at 250 kHz, as its self-checking testbench
and the Icarus reset test (tb/run_rtl.sh) check them. In the sign-off run
named above the testbench compared 56127 output samples, at every clock edge
and including the offset search and the modes, with no failure, and the reset
test found no unknown output. The stock flow routed pbs_ctrl on sky130hd with
no violation, 1197 ns of setup slack at the slow corner and 0.078 ns of hold
slack at the fast corner, both with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Event
     - Clocks
     - Time
     - Notes
   * - Gain pin change to start
     - 2 to 3
     - 8 to 12 µs
     - sel, fast and the gain change on the third rising edge after the pins
   * - Reset release to start
     - 2 to 3
     - 8 to 12 µs
     - fast rises on the third rising edge after release
   * - Fast mode
     - count
     - 4 µs × count, 128 µs at count 32
     - tested at counts 1, 5, 20, 100 and 255
   * - Exit step 1, 2 and 3
     - 16 each
     - 64 µs each
     - one line at a time, in order, fast low
   * - Start to slow mode
     - count + 48
     - 320 µs at count 32
     -
   * - Tap change during fast mode or an exit step
     - count + 48
     - as from a start
     - fast mode and the three steps begin again; a change between codes 4
       to 7 starts nothing
   * - Reset assertion
     - 0
     - at once
     - sel 00001, fast 0, step 000 without a clock
   * - Count 0
     - 0
     - none
     - no fast mode and no exit steps, the tap still changes; a start at
       count 0 during an exit step ends the steps

Drawn blocks
------------

Every block is drawn by one gdstk script around Magic's device cells and has
its own configuration, in which Magic's and KLayout's DRC and netgen's LVS are
judged and one row is simulated on the block's extraction at tt, ss_cold and
ff_hot. Figures from the same ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - pbs_integrator
     - DC gain (dB)
     - ≥ 60
     - 62.8
     - 62.0
     - 62.9
   * - pbs_injector
     - Gm (µS)
     - 11 to 22
     - 15.7
     - 14.8
     - 16.7
   * - pbs_pseudores
     - R slow per side (GΩ)
     - 0.5 to 3
     - 1.13
     - 1.06 to 1.07
     - 1.28 to 1.29
   * - pbs_replica
     - vbn in slow mode (V)
     - 0.15 to 0.72
     - 0.424
     - 0.687
     - 0.183
   * - pbs_gainnet
     - Gain at code 4 against 64 (dB)
     - ±0.1
     - 0.003
     - 0.023
     - −0.006
   * - pbs_ota
     - Gain-bandwidth product (MHz)
     - 35 to 80
     - 52.3
     - 51.2
     - 52.1
   * - pbs_bias
     - Worst output over the bench current
     - 0.98 to 1.02
     - 1.0003
     - 1.0000
     - 1.0010

Two configurations also plant a layout fault, and LVS catches both. In the
integrator two fingers of the input pair are crossed, and in the gain network
the force and sense strips of one tap's switch are exchanged.

The gain network is one array of the 10 kΩ unit, two rows of 82 columns of
two units each. Both Rf arrays and both input strings are interleaved in it
with a dummy column at each end, so every Rf/Rin ratio and every P/N pair
shares the array's centroid. The exception is the one-column group R1 + R2,
which sits half a column from the centre on the P side and one and a half on
the N side. The OTA's input pair is ABBA BAAB with dummies, and its sinks,
second stage, loads and cascodes are matched pairs about one axis, with the
Miller capacitors and nulling resistors mirrored across it. The bias block's
reference and four outputs are one row of two-finger units with the reference
in the middle and a dummy finger at each end, and the vcm divider's halves are
interleaved segments.

.. figure:: channel.png

   The seven drawn blocks in the floorplan that ``make floorplan``
   (layout/floorplan.py) uses to size the wire loads between them in
   pbs_channel. The channel's top level stays a netlist.

Gain error over mismatch
------------------------

The project's rows gain_mismatch_code0 to gain_mismatch_code4 run 30
fixed-seed samples of the gain_mismatch bench at tt; each sample steps all
five codes in one run, on one mismatch draw. The table gives mean − 3σ and mean + 3σ of the signed gain error at
10 kHz in dB. The extraction column is the ``.ci/run`` named above. The
schematic column is a ``signoff sim`` of the same bench at 16:07 UTC on the
same day, with the gain network, OTA and bias from their schematics and the
servo core extracted.

.. list-table::
   :header-rows: 1

   * - Code
     - Schematic
     - Extraction
   * - 0 (12 dB)
     - −0.056 to +0.139
     - −0.063 to +0.164
   * - 1 (18 dB)
     - −0.084 to +0.165
     - −0.069 to +0.174
   * - 2 (24 dB)
     - −0.104 to +0.181
     - −0.060 to +0.164
   * - 3 (30 dB)
     - −0.182 to +0.209
     - −0.136 to +0.198
   * - 4 (36 dB)
     - −0.242 to +0.249
     - −0.236 to +0.249

The spread grows with the code, because the tap of a high gain leaves fewer
units in Rin. Drawing the array moved no code by more than 0.05 dB.

Mismatch and crossings
----------------------

Outside CI, the slow corner over 30 mismatch samples at tt spans 101.7 to
209.3 Hz (σ 21.4 Hz), in a run before the replica's zero resistor, which does
not move the operating point. The tone case over 10 samples at ss_hot takes at
most 311 µs, in a run with the resistor (doc/mismatch.md). The offset, fn and
thd benches at the three crossings of supply and temperature, run with the
resistor, meet their rows with at least 9.7 mV and 14.4 dB to spare
(doc/crossings.md). Both studies ran with the servo core extracted and the
gain network, OTA and bias from their schematics, before those three were
drawn. They were not run again on the whole extracted channel.


Limitations and what was not run
--------------------------------

- The supply current is specified at typical only. The other corners are
  measured and shown, and not judged.
- Mismatch is sampled in CI on the offset only. The slow corner and the tone
  case were sampled outside CI, at tt and at ss_hot only.
- Noise is a small-signal estimate from ``.noise`` in slow mode. No noise of
  the clocked sequencer or of fast mode is estimated.
- The offset, fn and thd benches ran at three crossings of supply and
  temperature outside CI. The other benches did not.
- The gain, bandwidth, hp, settling and noise curves are drawn at tt only.
- The model records ran on block parameters from the schematic, not from the
  extracted core.
- count is read at each start and is not synchronised, so it must not change
  while the gain pins do.
- A change of the gain pins with a signal present leaves a residue that the
  exit steps shrink, and tone_settling holds it to 500 µs at every corner.
  Larger tones than 5 mV peak at the input were not run.
- These block budgets of the plan are still missed, and no row holds them
  (signoff/pending): the pseudo-resistor gates reach their followers' floor in
  fast mode with the output at a rail, the per-pair swing is 23.2 to 23.4 mV
  against 22 mV, the fast pseudo-resistance is 8.8 to 15 MΩ against about
  30 MΩ, the OTA's 1/f corner is 7.9 to 15.8 kHz against 2 kHz, and the
  integrator's output common mode has no row.
- The isolated p-wells' junctions are in no simulated netlist, because the
  layout has no device for LVS to match. Placed on every pocket in a block
  deck they move the slow corner by 0.13 % at ff_hot (design review DR-28).
- Extraction gives wiring capacitance only, with no wire resistance.
- The two Cf capacitors are matched units mirrored about the gain network's
  array, about 90 µm apart, with no guard ring.
- The channel's top level is not drawn. Its wire loads are estimates from the
  floorplan's pin distances, not an extraction.
