* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_supply bsup 0 {vdd}
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* With the tone on, the source adds 5 mV peak differential at 10 kHz. The
* step that fast mode leaves depends on the tone's phase when it ends, so the
* phase is a parameter of each run.
vip srcp 0 sin({vdd/2 + polarity*0.02} {tone*2.5m} 10k 0 0 {phase})
vin srcn 0 sin({vdd/2 - polarity*0.02} {-tone*2.5m} 10k 0 0 {phase})
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32 (00100000), reset released at 10 us, gain code 0 then 4 at tchange.
.param tchange=450u
vrst rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 pwl(0 0 {tchange} 0 {tchange + 5n} {vdd})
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
