trim DAC noise at full scale, referred to the input at 36 dB
.include $ROOT/circuits/pbs_trimdac.spice

vdd vdd 0 {vdd}
vss vss 0 0

* VIRTUAL GROUNDS
* Each side is held at vdd/2 through a 0 V sense source. At 36 dB the input
* sees Rf/64 = 10 kohm times i(fp) - i(fn), so nd carries the input-referred
* voltage directly, and noise common to both sides cancels as it does in the channel.
vcp fpx 0 dc {vdd/2} ac 1
vcn fnx 0 {vdd/2}
vfp fp fpx 0
vfn fn fnx 0
hdiff nd 0 poly(2) vfp vfn 0 1e4 -1e4

* CODE 255 AND THE HALF UNIT, POSITIVE SIGN
vts ts 0 0
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
vt6 t6 0 {vdd}
vt7 t7 0 {vdd}
vth th 0 {vdd}

xdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th loop loop pbs_trimdac

.control
set num_threads=1
save nd vfp#branch vfn#branch
op
let idiff_ua = (i(vfp) - i(vfn)) * 1e6
echo "idiff_fs_ua = $&idiff_ua"

* DENSITY AND INTEGRAL, 100 HZ TO 100 KHZ
save all
noise v(nd) vcp dec 20 100 1e5
setplot noise1
let vn = onoise_spectrum * 1e9
* 20 points a decade from 100 Hz, so 1 kHz and 10 kHz are points 20 and 40
let vn_100hz_nv = vn[0]
let vn_1khz_nv = vn[20]
let vn_10khz_nv = vn[40]
echo "vn_100hz_nv = $&vn_100hz_nv"
echo "vn_1khz_nv = $&vn_1khz_nv"
echo "vn_10khz_nv = $&vn_10khz_nv"
setplot noise2
let vn_int_uv = onoise_total * 1e6
let vn_avg_nv = onoise_total / sqrt(1e5 - 100) * 1e9
echo "vn_int_uv = $&vn_int_uv"
echo "vn_avg_nv = $&vn_avg_nv"

* CAPACITANCE AT FP AND FN, FULL SCALE AND EVERY LINE LOW
* One side is driven at a time, at 100 kHz.
alter vcn ac = 0
ac lin 1 1e5 1e5
let cfp_fs_ff = abs(imag(vfp#branch)) / (2 * pi * 1e5) * 1e15
echo "cfp_fs_ff = $&cfp_fs_ff"
alter vcp ac = 0
alter vcn ac = 1
ac lin 1 1e5 1e5
let cfn_fs_ff = abs(imag(vfn#branch)) / (2 * pi * 1e5) * 1e15
echo "cfn_fs_ff = $&cfn_fs_ff"
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vt6 dc = 0
alter vt7 dc = 0
alter vth dc = 0
ac lin 1 1e5 1e5
let cfn_off_ff = abs(imag(vfn#branch)) / (2 * pi * 1e5) * 1e15
echo "cfn_off_ff = $&cfn_off_ff"
alter vcp ac = 1
alter vcn ac = 0
ac lin 1 1e5 1e5
let cfp_off_ff = abs(imag(vfp#branch)) / (2 * pi * 1e5) * 1e15
echo "cfp_off_ff = $&cfp_off_ff"
.endc
.end
