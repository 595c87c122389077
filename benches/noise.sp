input-referred noise from 100 Hz to 100 kHz at 36 dB, slow mode, 40 mV input DC
.include $ROOT/circuits/pbs_channel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* SOURCE, 100 OHM PER SIDE
vip srcp 0 dc {vdd/2 + 0.02} ac 0.5
vin srcn 0 dc {vdd/2 - 0.02} ac 0.5 180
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

* TRIM
* With trim=1 the trim is at full scale against the input's sign, and the
* servo removes what it overshoots.
.param trim=0
vts ts 0 {trim * vdd}
vt0 t0 0 {trim * vdd}
vt1 t1 0 {trim * vdd}
vt2 t2 0 {trim * vdd}
vt3 t3 0 {trim * vdd}
vt4 t4 0 {trim * vdd}
vt5 t5 0 {trim * vdd}
vt6 t6 0 {trim * vdd}
vt7 t7 0 {trim * vdd}
vth th 0 {trim * vdd}
vhold hold 0 0
vcomp_en comp_en 0 0
vclk clk 0 0

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp pbs_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
wrdata noise_gain.dat gain
noise v(outp, outn) vip dec 40 100 100k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
