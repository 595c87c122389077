putbackservo datasheet
======================

putbackservo is a fully differential, DC-coupled programmable-gain channel with
five gains from 12 to 36 dB and an analog servo that removes up to 40 mV of
input offset. Every figure here comes from the sign-off run
``signoff run signoff/putbackservo.toml`` that ``.ci/run`` made on a clean
clone of c878680 on 2026-12-23 between 08:05 and 08:34 UTC; the commits after
it changed documents and the list of faults run without ``--release``, not
circuits or benches. The servo core
(pbs_integrator, pbs_pseudores, pbs_replica and pbs_injector) was simulated
from its extracted layout, with the coupling capacitance that Magic finds, and
the bias, gain network and OTA from their schematics. signoff's table calls
these rows met on the schematic, while each run's netlists folder holds the
four blocks as extracted by Magic and the other three as schematics.
The model figures are the model bench's, from block simulations at the same
corner.

Operating conditions
--------------------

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

The bench drives the channel through 100 Ω per side, loads each output with
2 pF, sources 10 µA into ibias and clocks the sequencer at 250 kHz. The
clock is a digital source at the logic's input, because nothing analog sees
it. The input carries 40 mV of differential DC.

Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - a) Gain error at 10 kHz, worst of five codes (dB)
     - ≤ 0.5
     - 0.046
     - 0.059
     - 0.029
     - 0.087
   * - b) Upper −3 dB bandwidth at 36 dB (kHz)
     - ≥ 250
     - 575
     - 530
     - 436
     - 601
   * - c) Slow-mode high-pass corner, five codes (Hz)
     - 30 to 600
     - 134 to 137
     - 130 to 132
     - 104 to 106
     - 130 to 136
   * - d) Output offset at 36 dB, \|mean\| + 3σ of 30 samples (mV)
     - ≤ 20
     - 10.0
     - 10.2
     - 10.2
     - 9.9
   * - e) Settling after a 12 to 36 dB change, worst sign (µs)
     - ≤ 500
     - 69
     - 64
     - 82
     - 77
   * - f) Input noise, 100 Hz to 100 kHz, 36 dB (µVrms)
     - ≤ 30
     - 10.2
     - 9.5
     - 11.8
     - 11.1
   * - g) Supply current (µA)
     - ≤ 1100 at tt
     - 413
     - not run
     - not run
     - not run

Row d) runs its 30 fixed-seed samples at tt, and the project's offset_corners
row runs the same samples at the other three corners. The supply current is
specified at typical only. The noise is an estimate from .noise at the
operating point in slow mode, because ngspice's devices are silent in transient
and it has no periodic noise analysis.

Gain change with signal present
-------------------------------

The sequencer leaves fast mode through three exit steps of 16 clocks each
(doc/exit_steps.md). The tone bench repeats row e) with a 5 mV peak 10 kHz
tone added to the 40 mV of DC, for each sign and two tone phases 90° apart,
and times the output averaged over each tone period into the 50 mV band.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Settling with the tone, four cases (µs)
     - ≤ 500
     - 91 to 212
     - 192 to 194
     - 102 to 285
     - 99 to 208

Main function and stability
---------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Tone gain error from power-up, 36 dB (dB)
     - ≤ 0.5
     - 0.002
     - 0.020
     - 0.011
     - 0.090
   * - Output DC from power-up with the tone on (mV)
     - ±20
     - 0.01
     - 0.23
     - −0.37
     - −0.39
   * - Phase margin, main loop, worst code (deg)
     - ≥ 50
     - 81
     - 86
     - 83
     - 75
   * - Phase margin, main common-mode loop (deg)
     - ≥ 45
     - 74
     - 79
     - 75
     - 67
   * - Phase margin, integrator loop, worst mode (deg)
     - ≥ 45
     - 83
     - 84
     - 84
     - 82
   * - Phase margin, integrator common-mode loop (deg)
     - ≥ 45
     - 90
     - 94
     - 91
     - 87
   * - Phase margin, replica bias loop, worst mode (deg)
     - ≥ 45
     - 86
     - 88
     - 80
     - 56
   * - Start-up from a 10 µs ramp, worst of codes 0 and 4 (µs)
     - ≤ 1000
     - 95
     - 100
     - 109
     - 91
   * - Model against transistors, slow corner, worst code (%)
     - ≤ 15
     - 2.8
     - 6.7
     - 2.8
     - 5.0
   * - THD at 1 Vpp, 10 kHz, 36 dB (dBc, stretch)
     - ≤ −60
     - −77.4
     - −78.1
     - −82.7
     - −80.7

The slow corner spans 104 to 137 Hz over corners and codes, a ratio of 1.32
against the stretch goal of 4. The replica loop's worst case is fast mode at
ff_hot, where a resistor in series with its capacitor holds the margin
(doc/failures/replica-loop-fast-mode-ff-hot.md).

Drawn blocks
------------

Each drawn block has its own configuration, in which Magic's DRC and netgen's
LVS are judged and one row is simulated on the block's extraction at tt,
ss_cold and ff_hot. Figures from the same ``.ci/run``.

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

The integrator's configuration also plants a layout fault, two fingers of its
input pair crossed, which LVS catches. doc/core.png shows the four blocks.

Mismatch and crossings
----------------------

Outside CI, the slow corner over 30 mismatch samples at tt spans 101.7 to
209.3 Hz (σ 21.4 Hz), in a run before the replica's zero resistor, which does
not move the operating point. The tone case over 10 samples at ss_hot takes at
most 311 µs, in a run with the resistor (doc/mismatch.md). The offset, fn and
thd benches at the three crossings of supply and temperature, run with the
resistor, meet their rows with at least 9.7 mV and 14.4 dB to spare
(doc/crossings.md). Both studies ran with the servo core extracted.

Model records
-------------

``make model-records`` runs the model with the block parameters of each corner
over 50 ms in slow mode after a 40 mV input step. The block parameters come
from block decks on the schematic. In the run of 2026-12-23 05:34 UTC the
output came within 50 mV after 4.6 ms at tt, 4.4 ms at ss_cold, 5.9 ms at
ss_hot and 4.8 ms at ff_hot at 36 dB, and after 1.3 to 1.7 ms at 12 dB. These
are model figures. On the channel the sequencer's fast mode shortens the same
recovery to the settling row above.
