injector transconductance, range, common-mode current, noise and supply current
.include $ROOT/circuits/pbs_injector.spice

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u

* virtual grounds held at vdd/2, nout carries the differential half current (i(vfp) - i(vfn))/2
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}
hout nout 0 poly(2) vfp vfn 0 0.5 -0.5

vd d 0 dc 0 ac 1
.param half={vdd/2}
bip vip 0 v = half + v(d) / 2
bin vin 0 v = half - v(d) / 2

xinj vdd vss vip vin fp fn ib vss pbs_injector

.control
set num_threads=1
save d nout vfp#branch vfn#branch vdd#branch

op
let idd = -i(vdd) * 1e6
let icm = (i(vfp) + i(vfn)) * 1e9
echo "idd_ua = $&idd"
echo "cm_error_na = $&icm"

dc vd -0.9 0.9 0.002
let ifp = i(vfp) * 1e6
let ifn = i(vfn) * 1e6
let icm = (i(vfp) + i(vfn)) * 1e6
let gfp = deriv(ifp)
meas dc gm_half_us find gfp when v(d)=0
let gm = -2 * gm_half_us
echo "gm_us = $&gm"
meas dc ifp_at_256mv_ua find ifp when v(d)=0.256
meas dc ifp_at_640mv_ua find ifp when v(d)=0.64
meas dc ifp_at_m640mv_ua find ifp when v(d)=-0.64
meas dc cm_at_256mv_ua find icm when v(d)=0.256

meas dc ifp_max max ifp from=-0.9 to=0.9
meas dc ifp_min min ifp from=-0.9 to=0.9
meas dc cm_max max icm from=-0.9 to=0.9
meas dc cm_min min icm from=-0.9 to=0.9
echo "ifp_full_scale_pos_ua = $&ifp_max"
echo "ifp_full_scale_neg_ua = $&ifp_min"
echo "cm_error_max_ua = $&cm_max"
echo "cm_error_min_ua = $&cm_min"

* differential current noise per side at 100 Hz, 1 kHz and 10 kHz, common-mode noise cancels in the channel
save all
noise v(nout) vd dec 1 100 1e4
setplot noise1
let inoise = onoise_spectrum * 1e12
let n100 = inoise[0]
let n1k = inoise[1]
let n10k = inoise[2]
echo "in_100hz_pa = $&n100"
echo "in_1khz_pa = $&n1k"
echo "in_10khz_pa = $&n10k"
.endc
.end
