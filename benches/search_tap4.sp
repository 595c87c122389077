offset search of tap 4 alone at 36 dB with 40 mV input DC, then DC mode, with a 10 kHz tone on during the search when tone=1
.include $ROOT/circuits/pbs_channel.spice

.param tone=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_supply bsup 0 {vdd}
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
vip srcp 0 sin({vdd/2 + 0.02} {tone * 2.5m} 10k)
vin srcn 0 sin({vdd/2 - 0.02} {-tone * 2.5m} 10k)
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32, reset released at 4 us (after the first clock edge has loaded the
* reset state), cal from 6 to 26 us, dc high, gain code 4. The search starts as
* early as the logic allows: before the hold, the servo's state does not reach
* the DC-mode output.
vrst rst_n 0 pwl(0 0 4u 0 4.005u {vdd})
vcal cal 0 pwl(0 0 6u 0 6.005u {vdd} 26u {vdd} 26.005u 0)
vdc dc 0 {vdd}
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 0
vc7 c7 0 0

* SEQUENCER
.include $ROOT/benches/sequencer_tap4.inc

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp pbs_channel

* The supply for the bridges' levels, read without an operating point.
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

* The operating points skip the direct Newton attempt, which never converges
* in this deck. Gmin stepping starts from zero anyway, so the solution is the
* same.
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* As in the tone bench, the bridges hold code 0 in slow mode until the first
* clock edge has loaded the reset state.
set vsupply = "$&supply_v"
altermod out_sel0 out_low = $vsupply
altermod out_fast out_high = 0
altermod out_step1 out_high = 0
altermod out_step2 out_high = 0
altermod out_step3 out_high = 0
save outp outn busy valid4
stop when time > 3u
* The transient keeps sign-off's tolerance of 1e-4. At ngspice's default of
* 1e-3 the comparator's latch resolved a decision the wrong way at ff_hot with
* 0.22 V on the preamplifier's outputs, so a tap came out not valid (design
* note "Search benches: the comparator's latch at the default tolerance").
tran 0.5u 134u 0 1u
altermod out_sel0 out_low = 0
altermod out_fast out_high = $vsupply
altermod out_step1 out_high = $vsupply
altermod out_step2 out_high = $vsupply
altermod out_step3 out_high = $vsupply
delete all
resume
let vd = v(outp) - v(outn)
wrdata search_tap4.dat vd busy valid4
.endc
.end
