slow-mode high-pass corner for each gain code, 40 mV input DC
.include $ROOT/circuits/pbs_channel.spice

.param code=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* SOURCE, 100 OHM PER SIDE
vip srcp 0 dc {vdd/2 + 0.02} ac 0.5
vin srcn 0 dc {vdd/2 - 0.02} ac 0.5 180
rsp srcp inp 100
rsn srcn inn 100

* GAIN PINS AND MODE
vsel0 sel0 0 {code == 0 ? vdd : 0}
vsel1 sel1 0 {code == 1 ? vdd : 0}
vsel2 sel2 0 {code == 2 ? vdd : 0}
vsel3 sel3 0 {code == 3 ? vdd : 0}
vsel4 sel4 0 {code == 4 ? vdd : 0}
vfast fast 0 0
vstep1 step1 0 0
vstep2 step2 0 0
vstep3 step3 0 0

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

.include $ROOT/benches/trim_off.inc

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp pbs_channel

* The supply for the select levels, read without an operating point.
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set vsupply = "$&supply_v"
* The select sources are altered in place: alterparam would need a reset,
* which expands the whole netlist again.
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4
  foreach k 0 1 2 3 4
    let level = $vsupply * ($k eq $code)
    set level = "$&level"
    alter vsel$k dc = $level
  end
  ac dec 40 1 100k
  let gain = mag(v(outp) - v(outn))
  wrdata hp{$code}.dat gain
  destroy all
end
.endc
.end
