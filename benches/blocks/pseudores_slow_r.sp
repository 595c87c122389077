pseudo-resistor slow-mode small-signal resistance of each stack
.include $ROOT/circuits/pbs_replica.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u

* 10 mV across each stack, summing ends at vdd/2
vap ap 0 {vdd/2+0.01}
vbp bp 0 {vdd/2}
van an 0 {vdd/2-0.01}
vbn bn 0 {vdd/2}

* replica in slow mode, every exit step off
xrep vdd vss ib 0 0 0 0 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

.control
set num_threads=1
save vbp#branch vbn#branch
op
let r_p = 0.01 / i(vbp) / 1e9
let r_n = -0.01 / i(vbn) / 1e9
echo "r_slow_gohm = $&r_p"
echo "r_slow_gohm = $&r_n"
.endc
.end
