DC mode at 36 dB with 40 mV input: a trim found at 27 C held over temperature and supply
.include $ROOT/circuits/pbs_channel.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* SOURCE, 100 OHM PER SIDE
vip srcp 0 dc {vdd/2 + 0.02}
vin srcn 0 dc {vdd/2 - 0.02}
rsp srcp inp 100
rsn srcn inn 100

* CODE 4, SERVO HELD
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 {vdd}
vfast fast 0 0
vstep1 step1 0 0
vstep2 step2 0 0
vstep3 step3 0 0
vhold hold 0 {vdd}
vcomp_en comp_en 0 0
vclk clk 0 0

* TRIM LINES
* The code, sign and half unit are voltages here, so the search below only
* alters three sources. Each line is decoded from the code.
vcode code 0 0
vsign sign 0 0
vhalf half 0 0
bts ts 0 v = {vdd} * v(sign)
bth th 0 v = {vdd} * v(half)
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(v(code) / 2 + 0.25))
bt1 t1 0 v = {vdd} * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
bt2 t2 0 v = {vdd} * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
bt3 t3 0 v = {vdd} * (floor(v(code) / 8 + 0.0625) - 2 * floor(v(code) / 16 + 0.03125))
bt4 t4 0 v = {vdd} * (floor(v(code) / 16 + 0.03125) - 2 * floor(v(code) / 32 + 0.015625))
bt5 t5 0 v = {vdd} * (floor(v(code) / 32 + 0.015625) - 2 * floor(v(code) / 64 + 0.0078125))
bt6 t6 0 v = {vdd} * (floor(v(code) / 64 + 0.0078125) - 2 * floor(v(code) / 128 + 0.00390625))
bt7 t7 0 v = {vdd} * (floor(v(code) / 128 + 0.00390625) - 2 * floor(v(code) / 256 + 0.001953125))

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp pbs_channel

* Sparse, not KLU. This bench's operating points fail gmin stepping under
* either solver and settle by source stepping; under KLU they settled with the
* output at a rail.

.control
set num_threads=1
option temp=27

* SEARCH AT 27 C
* The same decisions as the logic's, with an ideal comparator: the sign at
* zero trim, then each bit kept while the output stays on the sign's side.
* Each op makes a new plot, so the search state is kept in variables.
op
let positive = (v(outp) - v(outn)) gt 0
set sgn = "$&positive"
alter vsign dc = $sgn
set code = 0
set weight = 128
repeat 8
  let trial = $code + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  op
  let above = (v(outp) - v(outn)) gt 0
  let kept = $code + $weight * (1 - abs(above - $sgn))
  let half_weight = $weight / 2
  set code = "$&kept"
  set weight = "$&half_weight"
end
alter vcode dc = $code
alter vhalf dc = 1
echo "trim_code = $code"
echo "trim_sign = $sgn"

* HELD OVER TEMPERATURE
op
let vos = 1000 * (v(outp) - v(outn))
set warm = "$&vos"
option temp=-40
op
let vos = 1000 * (v(outp) - v(outn))
set cold = "$&vos"
option temp=105
op
let vos = 1000 * (v(outp) - v(outn))
set hot = "$&vos"
option temp=27
let drift = ($hot - $cold) / 145
echo "vos_27c_mv = $warm"
echo "vos_m40c_mv = $cold"
echo "vos_105c_mv = $hot"
echo "drift_mv_per_k = $&drift"

* HELD OVER SUPPLY
let low = 0.98 * v(vdd)
let high = 1.02 * v(vdd)
let vnom = v(vdd)
set nominal = "$&vnom"
set low = "$&low"
set high = "$&high"
alter vdd dc = $low
op
let vos = 1000 * (v(outp) - v(outn))
set vos_low = "$&vos"
alter vdd dc = $high
op
let vos = 1000 * (v(outp) - v(outn))
let supply = (vos - $vos_low) / (1000 * ($high - $low))
echo "supply_mv_per_mv = $&supply"
alter vdd dc = $nominal
.endc
.end
