pseudo-resistor large-signal current in fast mode, output side driven toward the rails
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u
vfast fast 0 {vdd}

* ap falls while an rises by the same amount, integrator side held at vdd/2
vhalf half 0 {vdd/2}
vx x 0 0
bap ap 0 v = v(half) - v(x)
ban an 0 v = v(half) + v(x)
vbp bp 0 {vdd/2}
vbn bn 0 {vdd/2}

xrep vdd vss ib fast 0 0 0 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

.control
set num_threads=1
save i(vbp) i(vbn) v(ap) v(x) v(xres.pg1) v(xres.pm1) v(xres.ng1) v(xres.nm1) v(vbias)
dc vx 0 0.8 0.005
let vacross = v(x)
let ip = -i(vbp) * 1e9
let inn = i(vbn) * 1e9
wrdata iv.dat vacross ip inn
meas dc i_rail_p_na find ip when v(ap)=0.2
meas dc i_rail_n_na find inn when v(ap)=0.2
meas dc i_700mv_p_na find ip when vacross=0.7
meas dc i_700mv_n_na find inn when vacross=0.7
meas dc gate_low_v find v(xres.pg1) when v(ap)=0.2
meas dc mid_low_v find v(xres.pm1) when v(ap)=0.2
if i_rail_p_na < i_rail_n_na
  let weakest = i_rail_p_na
else
  let weakest = i_rail_n_na
end
echo "i_weakest_na = $&weakest"
.endc
.end
