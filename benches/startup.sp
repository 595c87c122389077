start-up from a 10 us supply ramp with 40 mV input DC, gain codes 0 and 4
.include $ROOT/circuits/pbs_channel.spice

.param code=0

* SUPPLY AND BIAS
* The operating point takes the DC value, the transient the ramp.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vbias_supply bsup 0 dc {vdd} pwl(0 0 10u {vdd})
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* The sensor front-end is already up, so the inputs sit at their common mode
* while the channel's supply ramps.
vip srcp 0 dc {vdd/2 + 0.02}
vin srcn 0 dc {vdd/2 - 0.02}
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32 (00100000), reset released at 20 us, gain pins fixed at the code.
vrst rst_n 0 pwl(0 0 20u 0 20.005u {vdd})
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 {code == 4 ? vdd : 0}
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

* The supply for the bridges' levels, read without an operating point.
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 4
  alterparam code = $code
  reset

* FINAL VALUE
* The bridges are pinned to the code in slow mode for the operating point.
  set vsupply = "$&supply_v"
  altermod out_sel0 out_high = 0
  altermod out_sel1 out_high = 0
  altermod out_sel2 out_high = 0
  altermod out_sel3 out_high = 0
  altermod out_sel4 out_high = 0
  altermod out_fast out_high = 0
  altermod out_step1 out_high = 0
  altermod out_step2 out_high = 0
  altermod out_step3 out_high = 0
  altermod out_sel$code out_low = $vsupply
  altermod out_sel$code out_high = $vsupply
  op
  let final = v(outp) - v(outn)
  let final_cm = (v(outp) + v(outn)) / 2
  wrdata startup_final{$code}.dat final final_cm
  altermod out_sel$code out_low = 0
  altermod out_sel0 out_high = $vsupply
  altermod out_sel1 out_high = $vsupply
  altermod out_sel2 out_high = $vsupply
  altermod out_sel3 out_high = $vsupply
  altermod out_sel4 out_high = $vsupply
  altermod out_fast out_high = $vsupply
  altermod out_step1 out_high = $vsupply
  altermod out_step2 out_high = $vsupply
  altermod out_step3 out_high = $vsupply
  destroy all

* POWER-UP
  save outp outn
  * The transient runs at ngspice's default tolerance: fewer time points than at
  * 1e-4 for the same figures of this bench, which has no comparator decisions
  * (design note "CI past its time and CPU aims").
  * The reset at the top of the loop restores 1e-4 for the next operating point.
  option reltol=1e-3
  tran 0.5u 1.2m 0 1u
  let vd = v(outp) - v(outn)
  let vc = (v(outp) + v(outn)) / 2
  wrdata startup{$code}.dat vd vc
  destroy all
end
.endc
.end
