offset search of the five taps at 36 dB with 40 mV input DC, then DC mode: each tap's residual, the gain for a 5 mV step, and DC mode left with a 10 kHz tone on
.include $ROOT/circuits/pbs_channel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_supply bsup 0 {vdd}
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* After the search: a 5 mV step from 700 to 730 us, then the tone.
vip_dc srcp_dc 0 dc {vdd/2 + 0.02}
vin_dc srcn_dc 0 dc {vdd/2 - 0.02}
vip_step srcp_step srcp_dc pwl(0 0 700u 0 700.1u 2.5m 730u 2.5m 730.1u 0)
vin_step srcn_step srcn_dc pwl(0 0 700u 0 700.1u -2.5m 730u -2.5m 730.1u 0)
vip_tone srcp srcp_step sin(0 2.5m 10k 730u)
vin_tone srcn srcn_step sin(0 -2.5m 10k 730u)
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32, reset released at 10 us, cal from 20 to 40 us, dc high until
* 760 us. Gain code 4 for the search, then codes 0 to 4 for 30 us each from
* 540 us.
vrst rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
vcal cal 0 pwl(0 0 20u 0 20.005u {vdd} 40u {vdd} 40.005u 0)
vdc dc 0 pwl(0 {vdd} 760u {vdd} 760.005u 0)
vg0 g0 0 pwl(0 0 570u 0 570.005u {vdd} 600u {vdd} 600.005u 0 630u 0 630.005u {vdd} 660u {vdd} 660.005u 0)
vg1 g1 0 pwl(0 0 600u 0 600.005u {vdd} 660u {vdd} 660.005u 0)
vg2 g2 0 pwl(0 {vdd} 540u {vdd} 540.005u 0 660u 0 660.005u {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 0
vc7 c7 0 0

* SEQUENCER
.include $ROOT/benches/sequencer.inc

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

* SERVO-MODE FINAL VALUE
* Code 4 in slow mode with the trim at zero, for the settling after DC mode
* is left.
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
wrdata search_final.dat final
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

* SEARCH AND DC MODE
* As in the tone bench, the bridges hold code 0 in slow mode until the first
* clock edge has loaded the reset state. The reset stays although the levels
* are restored in place above: without it the transient's device evaluation
* took about 30 % longer for the same record (design note "Cost of the search
* and DC-mode benches").
reset
altermod out_sel0 out_low = $vsupply
altermod out_fast out_high = 0
altermod out_step1 out_high = 0
altermod out_step2 out_high = 0
altermod out_step3 out_high = 0
save outp outn busy valid0 valid1 valid2 valid3 valid4
stop when time > 3u
* The transient keeps sign-off's tolerance of 1e-4. At ngspice's default of
* 1e-3 the comparator's latch resolved a decision the wrong way at ff_hot with
* 0.22 V on the preamplifier's outputs, so a tap came out not valid (design
* note "Search benches: the comparator's latch at the default tolerance").
tran 0.5u 1.76m 0 1u
altermod out_sel0 out_low = 0
altermod out_fast out_high = $vsupply
altermod out_step1 out_high = $vsupply
altermod out_step2 out_high = $vsupply
altermod out_step3 out_high = $vsupply
delete all
resume
let vd = v(outp) - v(outn)
wrdata search.dat vd busy valid0 valid1 valid2 valid3 valid4
.endc
.end
