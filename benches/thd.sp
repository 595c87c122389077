total harmonic distortion at 1 Vpp differential output, 10 kHz, 36 dB, 40 mV input DC
.include $ROOT/circuits/pbs_channel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* 7.8125 mV peak differential, so 0.5 V peak at the output
vip srcp 0 dc {vdd/2 + 0.02} sin({vdd/2 + 0.02} 3.90625m 10k)
vin srcn 0 dc {vdd/2 - 0.02} sin({vdd/2 - 0.02} -3.90625m 10k)
rsp srcp inp 100
rsn srcn inn 100

* CODE 4, SLOW MODE
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 {vdd}
vfast fast 0 0
vstep1 step1 0 0
vstep2 step2 0 0
vstep3 step3 0 0

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

.include $ROOT/benches/trim_off.inc

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp pbs_channel

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.1u 1m 0 0.2u
let vd = v(outp) - v(outn)
linearize vd
wrdata thd.dat vd
.endc
.end
