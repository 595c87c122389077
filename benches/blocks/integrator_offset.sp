integrator input-referred offset, unity feedback at DC
.include $ROOT/circuits/pbs_integrator.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iib ib 0 10u
xint vdd vss xp xn gp gn outp outn vcm ib cm cm 0 pbs_integrator
vxp xp 0 {vdd/2}
vxn xn 0 {vdd/2}

* the outputs drive their own inverting inputs, so gp - gn is the offset
rfp outn gp 1
rfn outp gn 1

.control
set num_threads=1
save gp gn outp outn
op
let vos = (v(gp) - v(gn)) * 1000
echo "vos_mv = $&vos"
.endc
.end
