whole channel from power-up at 36 dB with 40 mV input DC and a 10 kHz tone
.include $ROOT/circuits/pbs_channel.spice

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 10u {vdd})
vbias_supply bsup 0 pwl(0 0 10u {vdd})
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* 5 mV peak differential, so 320 mV peak at the output
vip srcp 0 sin({vdd/2 + 0.02} 2.5m 10k)
vin srcn 0 sin({vdd/2 - 0.02} -2.5m 10k)
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32 (00100000), reset released at 20 us, gain code 4 from power-up.
vrst rst_n 0 pwl(0 0 20u 0 20.005u {vdd})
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
vcal cal 0 0
vdc dc 0 0

* SEQUENCER
.include $ROOT/benches/sequencer.inc

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp pbs_channel

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd#branch
tran 0.5u 6m 0 1u
let vd = v(outp) - v(outn)
let idd = -i(vdd)
linearize vd idd
wrdata fn.dat vd idd
.endc
.end
