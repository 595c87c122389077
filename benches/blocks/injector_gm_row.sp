injector differential transconductance and output common-mode current at balance

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u

* VIRTUAL GROUNDS
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}

* INPUTS
vd d 0 0
.param half={vdd/2}
bip vip 0 v = half + v(d) / 2
bin vin 0 v = half - v(d) / 2

xinj vdd vss vip vin fp fn ib vss pbs_injector

.control
set num_threads=1
save d vfp#branch vfn#branch

* The current out of each output pin is the current into its source.
dc vd -0.02 0.02 0.001
let idiff = (i(vfn) - i(vfp)) * 1e6
let icm = (i(vfp) + i(vfn)) * 1e6
let slope = deriv(idiff)
meas dc slope_at_balance find slope when v(d)=0
meas dc icm_at_balance find icm when v(d)=0
let gm = slope_at_balance
let cm = icm_at_balance
echo "gm_us = $&gm"
echo "cm_error_ua = $&cm"
.endc
.end
