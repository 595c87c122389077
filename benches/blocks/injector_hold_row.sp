injector output current with hold asserted and the integrator outputs apart
.include $ROOT/circuits/pbs_injector.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u
vhold hold 0 {vdd}

* VIRTUAL GROUNDS
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}

* INPUTS
* A held integrator wanders, so its outputs are taken 0.3 V apart.
vd d 0 0
.param half={vdd/2}
bip vip 0 v = half + v(d) / 2
bin vin 0 v = half - v(d) / 2

xinj vdd vss vip vin fp fn ib hold pbs_injector

.control
set num_threads=1
save d vfp#branch vfn#branch
dc vd -0.3 0.3 0.3
let idiff = abs(i(vfn) - i(vfp)) * 1e12
let icm = abs(i(vfp) + i(vfn)) * 1e12
let diff = vecmax(idiff)
let common = vecmax(icm)
echo "held_diff_pa = $&diff"
echo "held_cm_pa = $&common"
.endc
.end
