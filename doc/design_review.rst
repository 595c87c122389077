Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
only the specification and the plan. Each finding below names a failing case
that was worked through by hand, the fix that went into the plan, and the
bench or run of this project that now covers it. A second reading of the plan
added DR-11. Findings are numbered as in the review. Channel figures in the
last column come from the sign-off run of 2026-12-22 23:27 UTC and block
figures from the named block decks, all on the schematic, unless a row names
another run. Rows DR-12 to DR-15 quote the ``.ci/run`` of dbac14c
(2026-12-23, 04:51 to 05:33 UTC), in which the servo core was simulated from
its extracted layout and the bias, gain network and OTA from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - With Cf across Rf the two time constants add at 36 dB. A 0.4 pF Cf and
       a 35 MHz GBW give 212 kHz at ss_hot, below 250 kHz.
     - blocks b
     - Cf about 0.1 pF, sized to cancel the virtual-ground pole at code 0.
       GBW at least 35 MHz at ss_hot. Budget
       Rf·Cf + (1 + Rf/Rin)/(2π·GBW) ≤ 0.4 µs.
     - bw bench (bandwidth row) and stab bench (stability_main, each code),
       every corner. Cf came out at about 140 fF because the larger input
       pair adds virtual-ground capacitance. Met: 450 kHz and 76° worst.
   * - DR-2
     - Standard pfet_01v8 pseudo-resistors need a gate near −0.01 V in fast
       mode at ss_cold once the output clips, so R_fast is far too high.
     - blocks e at ss_cold
     - pfet_01v8_lvt for the stacks and the replica. Every gate stays between
       its follower's floor and the lowest middle node less 0.1 V.
     - settle and startup benches at ss_cold (met, 62 and 96 µs).
       pseudores_r and replica_bias block decks: at ff_hot the wide follower
       lifts the gate 84 mV above its middle node, but in fast mode with the
       output at a rail the lowest gate still sits at its followers' floor.
       Open, in signoff/pending.
   * - DR-3
     - With a 5 nA stack floor and eight pairs the servo slews for about
       4 ms after a gain change at ss_hot.
     - blocks e and startup
     - 16 pairs per side, weakest-pair current at least 15 nA with the output
       at a rail at both ss corners, count 100.
     - settle and startup benches (met at every corner, 81 and 110 µs
       worst). The pseudores_iv block deck gives 16.0 nA at ss_cold and
       33.1 nA at ss_hot for the weakest pair. The pair swing is 23.2 to
       23.4 mV against 22 mV, in signoff/pending.
   * - DR-4
     - Settling judged against the last sample of the record passes a design
       that is still moving, or still clamped.
     - false pass of e and startup
     - Final value from a .op of the same deck at code 4 with the same input.
       A record that ends clamped or more than 50 mV away prints no figure.
     - settle and startup benches (post script), tests of settling_time with
       a record still moving and one clamped at its end. The settle bench
       also pins the logic's bridges to code 0 for the transient's operating
       point, because the logic has no defined output before its first clock.
   * - DR-5
     - An injector that sources current into F as the integrator output
       rises closes a positive loop, and the output latches at a rail.
     - blocks every row
     - The injector sinks current from F as the integrator output rises. The
       integrator outputs are wired to the injector accordingly in
       pbs_channel.
     - settle bench with +40 mV and −40 mV, offset and fn benches, and the
       servo_loop block deck. Met at every corner.
   * - DR-6
     - The force switch carries the feedback current, so the gain is
       (Rf + R_on)/Rin and not Rf/Rin.
     - margin of a
     - R_on/Rf carried in the gain budget.
     - gain bench at ss_cold (force switch 1.1 kΩ, worst error 0.10 dB)
   * - DR-7
     - At 36 dB with 40 mV the injector pair is unbalanced and Gm falls 22 %,
       so f_HP moves with the code.
     - margin of c, model_agreement
     - ±5 µA full scale per side, the hp and gain benches run with 40 mV
       input DC, and the model takes Gm at each code's operating point.
     - hp bench at every code (106 to 141 Hz), and the model bench, whose
       extraction takes the injector's slope at each code's offset current
       (worst disagreement 6.8 %)
   * - DR-8
     - A change from code 4 to code 5 restarts fast mode although the tap
       stays the same.
     - degrades function
     - Fast mode starts on a change of the decoded tap.
     - RTL bench, case 4 → 5 → 7 → 6 → 4, and the planted fault
       raw_code_restart, which the bench catches
   * - DR-9
     - The integrator keeps its share of the tone when fast mode ends, and a
       short record reads it as a DC error.
     - blocks function_dc on a short record
     - fn runs 6 ms with the tone on from power-up and measures the last
       1 ms. The exit steps of DR-12 later removed the step itself.
     - fn bench (function_dc, function_typical_dc), −5.6 mV worst before the
       exit steps, −0.42 mV in the run of dbac14c
   * - DR-10
     - Undegenerated injector current sources give about 17 nV/√Hz at the
       input, and their flicker noise was not evaluated.
     - margin of f
     - Degenerated current sources in the injector, budget 12 nV/√Hz.
     - noise bench at every corner (11.7 µVrms worst). The injector's
       current noise is 1.0 to 1.2 pA/√Hz per side at 10 kHz in its block
       deck.
   * - DR-11
     - At ss_cold and code 0 both outputs start at ground, the feedback
       divider holds the OTA inputs near 0.65 V, the input pair is starved,
       and the amplifier can stay latched with both outputs low. Start-up was
       checked only at code 4 and on the differential output.
     - blocks every row at code 0
     - The startup bench runs at codes 0 and 4 and holds both the common
       mode (within 20 mV) and the differential output (within 50 mV).
       The CMFB must raise both outputs when the input pair is starved.
     - startup bench, codes 0 and 4, every corner (110 µs worst). The case
       held in part: the first OTA latched with both outputs at ground in
       an open-loop deck at ss_cold and ff_hot. A fixed 1 µA sink on each
       first-stage output now turns the second stage on whatever the input
       pair does, and the ota_startup block deck clamps both outputs to
       ground for 10 µs at code 0 to show it.
   * - DR-12
     - With 40 mV and a 5 mV peak 10 kHz tone, a 12 to 36 dB change left a
       period-averaged step of 140 to 172 mV when fast mode ended, and the
       output needed 1.6 to 1.9 ms to come within 50 mV.
     - blocks e with signal present
     - Three exit steps of 16 clocks after fast mode, each lowering the
       corner about three times, and count 32 in the benches. Described in
       doc/exit_steps.md.
     - tone bench, tone_settling row (two tone phases, each sign), every
       corner, 91 to 285 µs. The planted fault exit_steps_skipped is caught by the logic
       bench in every run and, as exit_steps_skipped_tone, by tone_settling
       with ``--release``: in the clean-clone ``.ci/run`` of c878680, where
       that entry ran without ``--release``, it was caught with 16 values from
       102.5 to 2215.9 µs, 10 of them over 500 µs, worst at ss_hot (servo core
       extracted).
   * - DR-13
     - Row d) ran its mismatch samples at typical only.
     - margin of d
     - The same 30 fixed-seed samples at ss_cold, ss_hot and ff_hot.
     - offset bench, offset_corners row, 10.2 mV worst (ss_hot)
   * - DR-14
     - The replica's bias loop had no stability figure, and it now changes
       its current five ways.
     - blocks c and e if it rings
     - The loop is opened between the replica's vbo and vbn ports, which
       pbs_channel ties together.
     - stab bench, stability_replica row, slow, fast and each exit step,
       every corner. It found 27° in fast mode at ff_hot, which a resistor in
       series with the loop capacitor raised to 55.8° (80° or more elsewhere)
       (doc/failures/replica-loop-fast-mode-ff-hot.md).
   * - DR-15
     - The followers' isolated p-wells leak into their gate nodes, and no
       netlist holds those junctions.
     - margin of c at ff_hot
     - The replica's follower pocket is drawn with the same area and edge as
       each pair's (51.66 µm², 30.44 µm), so the bias loop sees the same
       leakage as the stacks.
     - well_leakage block deck: 10.4 pA a pocket against a 66 pA follower
       sink at ff_hot (ratio 0.16), 0.012 at ss_hot and 0.002 at tt. The
       junctions are placed on every pocket and their shift measured in
       DR-28.

Review of the exit steps
------------------------

The change of doc/exit_steps.md was read by one reviewer who had only the
specification, the plan and that note, and who worked the cases with small
numpy models. No circuit was simulated in the review. The findings and what
now covers them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-16
     - Count 32 leaves 128 µs of fast mode after reset release. If the
       replica's vbo took more than about 45 µs to reach its fast value,
       start-up would finish at the step and slow corners, 2 to 5 ms later.
     - margin of startup and function_dc
     - None needed on transistors: start-up at ss_cold is 96 µs with count
       32, the same as with count 100, so the DC is settled well inside fast
       mode.
     - startup bench, every corner (96.3 µs at ss_cold, 96.6 µs at tt,
       schematic, `signoff sim` 01:15 to 01:25 UTC), fn bench
   * - DR-17
     - One tone phase per sign lets a single-step exit pass at about one
       phase in six.
     - coverage of tone_settling
     - Two tone phases 90° apart for each sign, and a planted fault that
       skips the exit steps.
     - tone bench; exit_steps_skipped read 369 µs at one phase and
       1611 µs at the other at tt
   * - DR-18
     - The replica loop's time constant is 36 to 47 µs in exit step 3 and
       106 to 138 µs in slow mode, so the steps are not instant.
     - model fidelity
     - The transistor benches include the lag. The model's time-varying
       servo now moves the corner towards each mode's value in log, with the
       time constant that a replica block transient gives on entering that
       mode (2.4, 18.8, 27.2, 63.7 and 149 µs for fast, the three steps and
       slow at tt, servo core extracted, in
       ``signoff sim signoff/putbackservo.toml model --corner tt`` of
       2026-12-23 12:30 UTC).
     - tone bench on transistors; model bench at every corner
       (tone_t_settle_us beside the tone bench's figure)
   * - DR-19
     - pbs_channel ties vbo to vbn, so a deck around it cannot open the
       replica loop, and the step lines must be driven low in every deck
       without the sequencer.
     - stability_replica could not run as written
     - The stab bench builds the channel from its leaves, as it does for the
       other loops, and every other deck drives step1 to step3 low.
     - stab bench; every channel deck
   * - DR-20
     - The model's table in doc/exit_steps.md did not reproduce (179 µs
       against 129 µs), with the phases and the time origin unstated.
     - documentation
     - The note now states eight phases, the time origin and the missing
       synchroniser delay.
     - model/exit_schedule.py

Review of the landed channel
----------------------------

A review of the landed channel found two cases that no run held. Figures of
DR-28 come from ``benches/blocks/pocket_junctions.py`` run on the extracted
pbs_pseudores and pbs_replica (2026-12-23, 16:05 UTC). Figures of DR-29 come
from the ``.ci/run`` of 169d810 (2026-12-23, 16:55 to 17:11 UTC), in which
every block of the channel was simulated from its extracted layout, and from
a ``signoff sim`` of the gain_mismatch bench at tt with the gain network, OTA
and bias from their schematics (16:07 UTC).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-28
     - DR-15 held the pocket junctions out of every netlist because the
       junction seemed to read no current above ground. That is true of an
       instance of the combined library's subcircuit, which reads exactly
       zero once its anode is above ground. The kit's model card placed as a
       ``d`` element reads 9.5 pA at ff_hot with its anode at 0.9 V.
     - margin of c at ff_hot
     - None needed. With a ``d`` element on each of the 33 pockets (32 pairs
       and the replica), cathode at vdd, the slow pseudo-resistance rises by
       0.134 % at ff_hot, 0.010 % at ss_hot, 0.006 % at tt and 0.002 % at
       ss_cold, and the fast one moves by 0.001 % or less. The replica's
       pocket leaks as much as each pair's, so the bias loop takes up most of
       it. The junctions have no device in the layout for LVS to match, so
       they stay out of the simulated netlists, and the item is closed with
       this shift.
     - pocket_junctions.py at every corner, against the same deck with the
       junctions at zero area (1283.4 against 1285.1 Mohm at ff_hot)
   * - DR-29
     - Row a) runs without mismatch, so it holds the amplifier and the mean
       ratio but not the spread of the resistor units, which sets the gain
       that a user of several channels meets. On the schematic the signed
       error at 10 kHz spread to −0.24 and +0.25 dB at code 4 over 30
       samples.
     - margin of a over mismatch
     - The project's rows gain_mismatch_code0 to gain_mismatch_code4 hold
       \|mean\| + 3σ of 30 fixed-seed samples at each code to row a)'s 0.5 dB. The gain network is drawn
       from one unit, its P and N strings and both Rf arrays interleaved in
       one array with dummy units at both ends, so each ratio shares a
       centroid as far as the one-column groups allow.
     - gain_mismatch bench at tt, every code, whole channel extracted:
       0.164, 0.174, 0.164, 0.198 and 0.249 dB for codes 0 to 4, against
       0.139, 0.165, 0.181, 0.209 and 0.249 dB with the gain network from
       its schematic

The drawn gain network carries a planted layout fault of its own,
tap_force_sense_swapped in signoff/pbs_gainnet.toml: the force and sense
strips of the P-side switch unit of tap T3 are exchanged, so that tap has
20 µm of force switch and 12 µm of sense switch where the schematic has 12
and 20 µm. LVS catches it in every run. The channel's fault of row a),
swapped_tap_switches, now puts the switches of codes 3 and 4 on each other's
taps in the schematic and the layout together, and gain_error catches it.

Review of the plan beyond the specification
-------------------------------------------

Before the offset search was built, its plan was read against the
specification and the landed channel's figures, and seven cases were worked
through by hand. The fixes went into the plan before any circuit. Figures in
the last column come from the ``.ci/run`` of d9367f3 (2026-12-23, 21:33 to
22:11 UTC), in which the seven drawn blocks were simulated from their
extracted layouts and the trim DAC and comparator from their schematics,
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-21
     - A hold switch across each integrating capacitor sees about ±130 mV in
       servo mode at 36 dB with 40 mV, and its off-current flows into a
       summing node fed by 1.2 GΩ: 2.4 mV of output offset per pA, about
       65 mV at ff_hot for a minimum low-Vt switch.
     - blocks d at ff_hot
     - hold pulls the injector's two bias lines to their rails, so its tails
       and sources stop together. The integrator's reset switches (DR-38) do
       touch the summing nodes. Off, their gates sit about 0.8 V below both
       terminals, and what leaks is alike on both sides.
     - offset and offset_corners with the hold switches, trim DAC and
       comparator in the netlist: 10.4 mV at tt and 10.8 mV worst (ss_hot).
       pbs_injector's hold rows on its extraction: 884 pA differential and
       27.8 nA common mode at ff_hot with hold high. With the reset switches
       drawn, offset_corners at ff_hot: mean about 0 mV, 8.7 mV as
       \|mean\| + 3σ (``signoff sim`` on the extraction, 2026-12-24)
   * - DR-22
     - Trimmed-servo mode without fast mode trusts a trim that may be stale,
       for example searched at 27 C and used at 105 C.
     - blocks e in that mode
     - Open with trimmed-servo mode, which is not built. In this build the
       stored trims are used in DC mode only.
     - not covered yet
   * - DR-23
     - A sign-magnitude search with its threshold at zero truncates, so the
       residual lies on the offset's side, and a 1 LSB DNL allows codes two
       LSB wide.
     - blocks the DC-mode offset goal
     - The search compares at c·LSB with the half unit off and stores c with
       it on, which centres the rounding. The residual right after a search
       can still exceed half an LSB, and the stored trims move while the
       DAC's gate filters settle (datasheet, Offset search and modes).
     - search_residual, worst of five taps over the four corners 6.4 mV
       (tt); search_offset 13.7 mV at tt over 30 samples, both right after
       the search; the trim DAC's dnl row, 0.155 LSB worst at tt, ss_cold
       and ff_hot on the extraction (clean-clone run of 3934840)
   * - DR-24
     - An LSB from the bench current follows Rf's temperature coefficient,
       about 1.3 mV/K of output at full scale.
     - blocks DC mode over temperature
     - The LSB is vdd/8 across a res_high_po string, so the output step is a
       resistor ratio times vdd. The remaining supply
       dependence is stated.
     - search_drift, 0.044 to 0.058 mV/K over the four corners, and −1.4 mV
       of output per mV of vdd at tt (dcmode bench)
   * - DR-25
     - A vote over many decisions cannot take a tone out of the search in
       any practical time, so a signal present makes the search decide on
       the signal.
     - the search-time row and the plan's claim
     - No vote. The final code and the one above are compared once more and
       the tap is valid only if they disagree. A signal can still pass this
       check, so a search needs a quiet input.
     - search_tone_valid: tap 4 not valid with the tone on at tt and ss_hot,
       at one tone phase;
       search_valid and search_tap4_valid: every tap valid with a quiet
       input at every corner
   * - DR-26
     - Thirty transistor-level searches at each of four corners would take CI
       far past its time.
     - CI
     - The mismatch row searches tap 4 alone, with a build of the logic that
       starts there, and runs its 30 samples at tt. The other three corners
       are ``make search-mismatch`` (11.2, 11.9 and 15.1 mV at ss_cold,
       ss_hot and ff_hot, doc/mismatch.md). The benches solve with KLU
       (except dcmode and noise), run their settling transients at ngspice's
       default tolerance and the search transients at 1e-4, read the supply
       without an operating
       point and step codes without resets (design note "CI past its time and
       CPU aims").
     - The clean-clone run times in the README: within 30 minutes on 8 cores
       and 150 CPU-minutes since f52971d.
   * - DR-27
     - Turning the injector off and on again without re-acquiring steps the
       output by about Gm·Rf times the integrator's offset and takes about
       1.3 ms to settle.
     - degrades the end of a search and DC mode left
     - Leaving hold starts fast mode and the exit steps, as a gain change
       does.
     - dc_exit_settling, DC mode left with the tone on: 87 µs at tt and
       196 µs worst (ss_cold); after a long DC mode, dc_exit_settling_held
       (DR-38)

Review of the landed search and of the drawn search blocks
----------------------------------------------------------

A review of the landed search ran a fresh-clone ``.ci/run`` and a set of
searches, and a review of the plan for the drawn search blocks worked its
cases by hand. Two of their faults are closed by the rebuilt and drawn trim
DAC. DR-30, DR-31 and DR-33 (the search at zero offset, the comparator still
a schematic and the supply window of DC mode) and DR-34 to DR-36 (trimmed-servo
mode) are still open and covered by no run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-32
     - A fresh-clone ``.ci/run`` of the landed search took 31 min 8 s and
       173 CPU-minutes on the reviewer's machine, past both aims, before the
       trim DAC was drawn.
     - CI past its aims
     - The DAC's block row sweeps the 512 levels of the positive sign at
       three corners, and its 30-sample mismatch sweep is the make target
       ``trimdac-mismatch``. The search benches skip the direct Newton
       attempt of their operating points, which saves about 1 %; nothing
       else in them could be cut without moving a figure (design note "Cost
       of the search and DC-mode benches"). The extracted DAC (273 devices,
       2185 capacitors) makes every channel bench slower than the schematic
       whose units ran as m-multiplied devices.
     - The clean-clone run of fa9621c: 47 min 3 s and 247 CPU-minutes,
       past both aims, so DR-32 stays open in signoff/pending
   * - DR-37
     - Drawn with few devices, a DAC of wide devices in place of units steps
       by 0.16 LSB at 127 to 128 and 0.44 LSB under segments before any
       mismatch, because the kit shifts each instance's threshold with its
       width, and the landed DAC's 512 units a side would extract to about
       2,900 devices.
     - DAC monotonicity and DNL
     - Four equal self-cascoded segments a side on t7 and t6, the next one
       feeding a divider of two levels of equal units (sixteen of 4 LSB,
       eight of 0.5 LSB). The divider fed by the next segment makes the DAC
       monotonic whatever the segments' mismatch, and every unit of a level
       shares its source, gate and width. Only the feed unit is wider, by
       1.8 % (P) and 3.2 % (N), for the lower voltage across it (design note
       "Trim DAC: a MOS R-2R ladder divided by the drain voltages of its
       legs").
     - signoff/pbs_trimdac.toml, rows dnl and monotonic on the extraction at
       tt, ss_cold and ff_hot (0.155 LSB worst, every corner monotonic, clean-clone run of 3934840); ``make trimdac-mismatch``,
       30 samples at tt on the schematic (0.283 LSB as |mean| + 3σ, every sample monotonic, doc/mismatch.md)
   * - DR-38
     - A long DC mode winds the integrator to its limit, and leaving it
       misses row e).
     - row e)
     - hold closes a reset switch across each integrating capacitor.
     - hold_change_settling and dc_exit_settling_held: 56 to 73 µs, four
       corners (fa9621c run)

Changes after the review
------------------------

Three departures from the reviewed plan of the channel, and three from that of
the offset search, have not had a review of their own yet.

- The pseudo-resistor followers have their bodies tied to the gate node they
  drive, so each pair's followers need an isolated p-well in deep n-well. Each
  pair has a wide follower for slow mode and a narrow one for fast mode. This
  was needed to meet the 15 nA rail current of DR-3.
- The fast resistance is 9 to 15 Mohm instead of about 30 Mohm, so the fast
  corner is higher than the planned 5 kHz. The settling row gains from it. The
  larger step that it left at the end of fast mode with a tone present is
  removed by the exit steps (DR-12).
- The replica's loop capacitor has a 1.24 Mohm resistor in series, which puts
  a zero under the fast-mode crossing at ff_hot. The dominant pole stays at
  the capacitor. With it, the tone bench gave 91 to 212 µs at tt (servo core
  extracted, `signoff sim` at 04:40 UTC on 2026-12-23).
- pbs_ctrl drives the comparator's clock itself (comp_clk, a falling-edge
  flop), once for each decision, where the plan clocked the comparator on
  every cycle. It halves the comparator's decisions and kickback, and the
  channel's search benches take half the time steps.
- pbs_ctrl has a parameter FIRST_TAP, 0 in the product, which a bench build
  sets to 4 so that the mismatch row searches tap 4 alone.
- The mismatch row search_offset runs its 30 samples at tt in CI, and the
  other three corners are a make target, because each sample is a
  transistor-level search of about a minute.

