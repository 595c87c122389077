settling of the output averaged over each tone period after a gain change from 12 to 36 dB under sequencer control, 40 mV input DC and a 10 kHz tone, one sign and one tone phase a run
.include $ROOT/circuits/pbs_channel.spice
.include $ROOT/benches/gain_change.inc

.param polarity=1 tone=1 phase=0

* The supply for the bridges' levels, read without an operating point.
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FINAL VALUE
* The bridges are pinned to code 4 in slow mode for the operating point, so the
* final value does not depend on the logic's state.
set vsupply = "$&supply_v"
altermod out_sel0 out_high = 0
altermod out_sel1 out_high = 0
altermod out_sel2 out_high = 0
altermod out_sel3 out_high = 0
altermod out_sel4 out_low = $vsupply
altermod out_fast out_high = 0
altermod out_step1 out_high = 0
altermod out_step2 out_high = 0
altermod out_step3 out_high = 0
op
let final = v(outp) - v(outn)
wrdata tone_final.dat final
altermod out_sel0 out_high = $vsupply
altermod out_sel1 out_high = $vsupply
altermod out_sel2 out_high = $vsupply
altermod out_sel3 out_high = $vsupply
altermod out_sel4 out_low = 0
altermod out_fast out_high = $vsupply
altermod out_step1 out_high = $vsupply
altermod out_step2 out_high = $vsupply
altermod out_step3 out_high = $vsupply
destroy all

* GAIN CHANGE
reset
* The logic's outputs are undefined at the transient's operating point, so the
* bridges are pinned to code 0 in slow mode until the first clock edge has
* loaded the reset state. The record then starts from the settled code-0 state.
altermod out_sel0 out_low = $vsupply
altermod out_fast out_high = 0
altermod out_step1 out_high = 0
altermod out_step2 out_high = 0
altermod out_step3 out_high = 0
save outp outn
stop when time > 3u
* The record runs long enough for an exit that leaves a step at the slow
* corner to settle too, so such a design prints a figure.
* The transient runs at ngspice's default tolerance: fewer time points than at
* 1e-4 for the same figures of this bench, which has no comparator decisions
* (design note "CI past its time and CPU aims").
option reltol=1e-3
tran 0.5u 3.2m 0 1u
altermod out_sel0 out_low = 0
altermod out_fast out_high = $vsupply
altermod out_step1 out_high = $vsupply
altermod out_step2 out_high = $vsupply
altermod out_step3 out_high = $vsupply
delete all
resume
let vd = v(outp) - v(outn)
wrdata tone.dat vd
.endc
.end
