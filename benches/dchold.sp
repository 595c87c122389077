settling under sequencer control after a long DC mode: a change from 12 to 36 dB, and DC mode left at 36 dB, with 40 mV input DC moved 1 mV down while held
.include $ROOT/circuits/pbs_channel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_supply bsup 0 {vdd}
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* 40 mV for the searches; the control block moves it to 39 mV before DC mode.
vip srcp 0 dc {vdd/2 + 0.02}
vin srcn 0 dc {vdd/2 - 0.02}
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32 (00100000) and gain code 4 throughout, reset released at 1 us.
* The core leaves reset at the rising edge of 6 us, and at 10 us it takes the
* branch that dc falling with a gain change takes too: hold falls, the trim
* goes to zero, sel4 rises, and fast mode runs for count clocks before the
* three exit steps.
vrst rst_n 0 pwl(0 0 1u 0 1.005u {vdd})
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

* The supply for the bridges' levels, read without an operating point.
.csparam supply_v = {vdd}

.option klu
.option noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vsupply = "$&supply_v"
let level = supply_v / 2 + 0.02
set inp_search = "$&level"
let level = supply_v / 2 - 0.02
set inn_search = "$&level"
let level = supply_v / 2 + 0.0195
set inp_held = "$&level"
let level = supply_v / 2 - 0.0195
set inn_held = "$&level"

* The bridges are pinned for the operating points: slow mode, and the servo
* lines of each case below. A pinned line has its three levels alike.
altermod out_fast out_high = 0
altermod out_step1 out_high = 0
altermod out_step2 out_high = 0
altermod out_step3 out_high = 0
foreach line ts t0 t1 t2 t3 t4 t5 t6 t7 th hold
  altermod out_$line out_high = 0
end

* FINAL VALUE
* Code 4 in slow mode, trim at zero, servo running, 39 mV in.
altermod out_sel0 out_high = 0
altermod out_sel1 out_high = 0
altermod out_sel2 out_high = 0
altermod out_sel3 out_high = 0
altermod out_sel4 out_low = $vsupply
alter vip dc = $inp_held
alter vin dc = $inn_held
op
let final = v(outp) - v(outn)
wrdata dchold_final.dat final
destroy all

foreach tap 0 4
* DC MODE AT THE TAP
* The servo is held, and the trim searched at 40 mV by operating points with
* the logic's decisions and an ideal comparator: the sign at zero trim, then
* each bit kept while the output stays on the sign's side.
  foreach line sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold
    altermod out_$line out_low = 0
    altermod out_$line out_high = 0
  end
  altermod out_sel$tap out_low = $vsupply
  altermod out_sel$tap out_high = $vsupply
  altermod out_hold out_low = $vsupply
  altermod out_hold out_high = $vsupply
  altermod out_hold out_undef = $vsupply
  alter vip dc = $inp_search
  alter vin dc = $inn_search
  op
  let positive = (v(outp) - v(outn)) gt 0
  set sgn = "$&positive"
  destroy all
  let level = $sgn * supply_v
  set sign_level = "$&level"
  altermod out_ts out_low = $sign_level
  altermod out_ts out_high = $sign_level
  altermod out_ts out_undef = $sign_level
  set code = 0
  set weight = 128
  set bit = 7
  repeat 8
    altermod out_t$bit out_low = $vsupply
    altermod out_t$bit out_high = $vsupply
    altermod out_t$bit out_undef = $vsupply
    op
    let above = (v(outp) - v(outn)) gt 0
    let kept = 1 - abs(above - $sgn)
    set kept = "$&kept"
    destroy all
    if $kept eq 0
      altermod out_t$bit out_low = 0
      altermod out_t$bit out_high = 0
      altermod out_t$bit out_undef = 0
    end
    let next = $code + $weight * $kept
    set code = "$&next"
    let next = $weight / 2
    set weight = "$&next"
    let next = $bit - 1
    set bit = "$&next"
  end
  echo "tap $tap: trim_code = $code, trim_sign = $sgn"

* LONG DC MODE, THEN THE CHANGE
* The operating point with hold high, the stored trim and its half unit on the
* lines, and the input 1 mV below the searched 40 mV, is the state that DC
* mode reaches when it lasts long. A reset undoes every alter, so the pins are
* set again after it. At 10 us the pins are released, and the logic's outputs
* drive the change.
  reset
  alter vip dc = $inp_held
  alter vin dc = $inn_held
  foreach line sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold
    altermod out_$line out_low = 0
    altermod out_$line out_high = 0
  end
  altermod out_sel$tap out_low = $vsupply
  altermod out_sel$tap out_high = $vsupply
  altermod out_ts out_low = $sign_level
  altermod out_ts out_high = $sign_level
  altermod out_ts out_undef = $sign_level
  set rest = $code
  set weight = 128
  set bit = 7
  repeat 8
    let on = $rest ge $weight
    set on = "$&on"
    if $on eq 1
      altermod out_t$bit out_low = $vsupply
      altermod out_t$bit out_high = $vsupply
      altermod out_t$bit out_undef = $vsupply
    end
    let next = $rest - $weight * $on
    set rest = "$&next"
    let next = $weight / 2
    set weight = "$&next"
    let next = $bit - 1
    set bit = "$&next"
  end
  foreach line th hold
    altermod out_$line out_low = $vsupply
    altermod out_$line out_high = $vsupply
    altermod out_$line out_undef = $vsupply
  end
  save outp outn
  stop when time > 10.1u
* ngspice's default tolerance, as in the settle bench: the comparator is
* disabled here, so no latch decision needs sign-off's 1e-4.
  option reltol=1e-3
  tran 0.5u 710u 0 1u
  foreach line sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3
    altermod out_$line out_low = 0
    altermod out_$line out_high = $vsupply
  end
  foreach line ts t0 t1 t2 t3 t4 t5 t6 t7 th hold
    altermod out_$line out_low = 0
    altermod out_$line out_high = $vsupply
    altermod out_$line out_undef = 0
  end
  delete all
  resume
  let vd = v(outp) - v(outn)
  wrdata dchold{$tap}.dat vd
  destroy all
* The reset restores 1e-4 and the bridges' levels for the next case, whose
* operating points pin every line again.
  reset
end
.endc
.end
