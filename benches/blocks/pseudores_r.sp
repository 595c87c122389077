pseudo-resistor small-signal resistance per side, slow and fast mode
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice
.param mode=0 across=0.01

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u
vfast fast 0 {mode*vdd}

* 10 mV across each stack around vdd/2
vap ap 0 {vdd/2+across}
vbp bp 0 {vdd/2}
van an 0 {vdd/2-across}
vbn bn 0 {vdd/2}

xrep vdd vss ib fast 0 0 0 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

.control
set num_threads=1
save all

* SLOW
op
let r_p = 0.01 / i(vbp) / 1e6
let r_n = -0.01 / i(vbn) / 1e6
let idd = -i(vdd) * 1e6
let vsg = v(xres.pm1) - v(xres.pg1)
echo "rp_slow_mohm = $&r_p"
echo "rn_slow_mohm = $&r_n"
echo "idd_slow_ua = $&idd"
echo "vsg_slow_v = $&vsg"
echo "vbn_slow_v = $&v(vbias)"

* FAST
alterparam mode=1
reset
op
let r_p = 0.01 / i(vbp) / 1e6
let r_n = -0.01 / i(vbn) / 1e6
let idd = -i(vdd) * 1e6
let vsg = v(xres.pm1) - v(xres.pg1)
echo "rp_fast_mohm = $&r_p"
echo "rn_fast_mohm = $&r_n"
echo "idd_fast_ua = $&idd"
echo "vsg_fast_v = $&vsg"
echo "vbn_fast_v = $&v(vbias)"
echo "mid_v = $&v(xrep.mid)"

* LARGEST PAIR VOLTAGE, SLOW MODE, 1.4 VPP DIFFERENTIAL OUTPUT
alterparam mode=0
alterparam across=0.35
reset
op
let swing = 0
let vpair = abs(v(ap) - v(xres.pn1))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn1) - v(xres.pn2))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn2) - v(xres.pn3))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn3) - v(xres.pn4))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn4) - v(xres.pn5))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn5) - v(xres.pn6))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn6) - v(xres.pn7))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn7) - v(xres.pn8))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn8) - v(xres.pn9))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn9) - v(xres.pn10))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn10) - v(xres.pn11))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn11) - v(xres.pn12))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn12) - v(xres.pn13))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn13) - v(xres.pn14))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn14) - v(xres.pn15))
if vpair > swing
  let swing = vpair
end
let vpair = abs(v(xres.pn15) - v(bp))
if vpair > swing
  let swing = vpair
end
let swing = swing * 1000
echo "pair_swing_max_mv = $&swing"
.endc
.end
