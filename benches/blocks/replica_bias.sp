replica bias levels, gate headroom with the outputs at the rails, start-up and mode change
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice
.param mode=0 half={vdd/2}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iib ib 0 10u
vfast fast 0 pwl(0 0 10u {vdd} 300u {vdd} 301u 0)

* one stack pulled to 0.2 V, the other to vdd - 0.2 V, summing side at vdd/2
vap ap 0 0.2
van an 0 {vdd-0.2}
vbp bp 0 {vdd/2}
vbn bn 0 {vdd/2}

xrep vdd vss ib fast 0 0 0 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

.control
set num_threads=1
save vbias vbp xrep.mid xrep.grep xrep.drn xres.pg1 xres.pm1 xres.pg2 xres.pm2 xres.ng16 xres.nm16 vbp#branch
+ @m.xres.xps1.msky130_fd_pr__nfet_01v8[vdsat]

* FAST, at the end of the supply ramp
tran 1u 2.5m 0 2u
let vsg_low = v(xres.pm1) - v(xres.pg1)
let vsg_high = v(xres.nm16) - v(xres.ng16)
let vsg_rep = v(xrep.mid) - v(xrep.grep)
meas tran vbn_fast_v find v(vbias) at=295u
meas tran vbn_slow_v find v(vbias) at=2.5m
meas tran vbn_peak max v(vbias) from=10u to=300u
echo "vbn_peak_v = $&vbn_peak"
let band_fast = 0.01 * vbn_fast_v
meas tran t_start_us when v(vbias)=vbn_fast_v-band_fast cross=1
let t_start_us = t_start_us * 1e6 - 10
echo "t_start_after_ramp_us = $&t_start_us"
* Measured on the distance to the final value, because vbn can settle from
* either side once vbp switches with the mode.
let band_slow = 0.01 * vbn_slow_v
let slow_error = abs(v(vbias) - vbn_slow_v)
meas tran t_slow_us when slow_error=band_slow cross=last from=301u
let t_slow_us = (t_slow_us - 301u) * 1e6
echo "t_fast_to_slow_us = $&t_slow_us"
meas tran gate_low_fast_v find v(xres.pg1) at=295u
meas tran mid_low_fast_v find v(xres.pm1) at=295u
meas tran vsg_low_fast_v find vsg_low at=295u
meas tran gate_low_slow_v find v(xres.pg1) at=2.5m
meas tran mid_low_slow_v find v(xres.pm1) at=2.5m
meas tran vsg_low_slow_v find vsg_low at=2.5m
meas tran vsg_high_fast_v find vsg_high at=295u
meas tran vsg_high_slow_v find vsg_high at=2.5m
meas tran sink_vdsat_v find @m.xres.xps1.msky130_fd_pr__nfet_01v8[vdsat] at=295u
meas tran vsg_rep_fast_v find vsg_rep at=295u
meas tran vsg_rep_slow_v find vsg_rep at=2.5m
meas tran mid_v find v(xrep.mid) at=295u
meas tran vbp_v find v(vbp) at=295u
.endc
.end
