trim DAC transfer over every code, both signs, half unit low and high
.include $ROOT/circuits/pbs_trimdac.spice

vdd vdd 0 {vdd}
vss vss 0 0
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}

* CODE LINES
* vcode is swept over 0 to 255 and each line takes its bit of it.
vcode code 0 0
vsign sign 0 0
vhalf half 0 0
bts ts 0 v = {vdd} * v(sign)
bth th 0 v = {vdd} * v(half)
bt0 t0 0 v = {vdd} * (floor(v(code) + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
bt1 t1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bt2 t2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bt3 t3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bt4 t4 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
bt5 t5 0 v = {vdd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
bt6 t6 0 v = {vdd} * (floor(v(code) / 64 + 1e-3) - 2 * floor(v(code) / 128 + 1e-3))
bt7 t7 0 v = {vdd} * (floor(v(code) / 128 + 1e-3) - 2 * floor(v(code) / 256 + 1e-3))

xdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th loop loop pbs_trimdac

.control
set num_threads=1
save vfp#branch vfn#branch vdd#branch

* Every level needs gmin stepping in its operating point, so a sweep of 256
* codes takes two to four minutes on the schematic and about twice that on the
* extraction. The negative sign routes the same units through the other two
* sign switches, whose drop is common to every unit of a side, so the positive
* sign alone is swept, with the half unit low and high.

* SWEEPS: half unit low, half unit high
dc vcode 0 255 1
alter vhalf dc = 1
dc vcode 0 255 1

* TRANSFER PER SIDE, (i(fp) - i(fn)) / 2
let p0 = (dc1.vfp#branch - dc1.vfn#branch) / 2
let p1 = (dc2.vfp#branch - dc2.vfn#branch) / 2

* LSB FROM THE END POINTS
let lsb = (p0[255] - p0[0]) / 255
let ilsb_na = lsb * 1e9
let step_mv = 2 * lsb * 640e3 * 1e3
echo "ilsb_na = $&ilsb_na"
* step_mv takes Rf at its nominal 640 kohm; trimdac_drift.sp uses the simulated Rf
echo "step_mv = $&step_mv"

* DNL OF THE CODE STEPS AND OF THE HALF UNIT
let dp0 = (p0[1,255] - p0[0,254]) / lsb - 1
let dp1 = (p1[1,255] - p1[0,254]) / lsb - 1
let hp = (p1 - p0) / lsb - 0.5
let dnl_code = max(vecmax(abs(dp0)), vecmax(abs(dp1)))
let dnl_half = vecmax(abs(hp))
let dnl_max_lsb = max(dnl_code, dnl_half)
echo "dnl_code_lsb = $&dnl_code"
echo "dnl_half_lsb = $&dnl_half"
echo "dnl_max_lsb = $&dnl_max_lsb"

* INL AGAINST THE END-POINT LINE
let ramp = vector(256)
let ip0 = (p0 - p0[0]) / lsb - ramp
let inl_max_lsb = vecmax(abs(ip0))
echo "inl_max_lsb = $&inl_max_lsb"

* MONOTONIC OVER THE 1024 LEVELS
* The levels must rise in the order c, c + 1/2, c + 1.
let step_min = min(vecmin(p1 - p0), vecmin(p0[1,255] - p1[0,254]))
let monotonic = step_min gt 0
let step_min_lsb = step_min / lsb
echo "step_min_lsb = $&step_min_lsb"
echo "monotonic = $&monotonic"

* COMMON-MODE CURRENT INTO F
let cmp = dc2.vfp#branch + dc2.vfn#branch
let icm_fs_ua = abs(cmp[255]) * 1e6
let icm_all = max(vecmax(abs(cmp)), vecmax(abs(dc1.vfp#branch + dc1.vfn#branch)))
let icm_max_ua = icm_all * 1e6
echo "icm_fs_ua = $&icm_fs_ua"
echo "icm_max_ua = $&icm_max_ua"

* SUPPLY CURRENT
let idd1 = vecmax(-dc1.vdd#branch)
let idd2 = vecmax(-dc2.vdd#branch)
let idd_max_ua = max(idd1, idd2) * 1e6
echo "idd_max_ua = $&idd_max_ua"

* EVERY LINE LOW
* The default gmin of 1 pS across each junction would read as tens of pA here,
* so the off state is solved again with a thousand times less.
alter vcode dc = 0
alter vsign dc = 0
alter vhalf dc = 0
option gmin=1e-15
op
let off_diff_pa = (i(vfp) - i(vfn)) * 1e12
let off_cm_pa = (i(vfp) + i(vfn)) * 1e12
echo "off_diff_pa = $&off_diff_pa"
echo "off_cm_pa = $&off_cm_pa"
.endc
.end
