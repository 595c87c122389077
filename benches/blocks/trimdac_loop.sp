trim DAC reference loop gain, every line low and one line high
.include $ROOT/circuits/pbs_trimdac.spice
.param line=0

vdd vdd 0 {vdd}
vss vss 0 0
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}
vts ts 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vth th 0 0

xdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th eo eg pbs_trimdac
vlp eg eo dc 0 ac 0

.control
set num_threads=1

* The probe drives the sink's gate, a gate load, so -v(eo)/v(eg) is the loop gain.
* Every line low closes the settling switches and puts the gate filters on the masters.
alter vlp acmag = 1
op
let vsupply = v(vdd)
let vq_err_mv_low = (v(xdac.snm) - v(xdac.vq)) * 1e3
echo "vq_err_mv_low = $&vq_err_mv_low"
ac dec 20 1e-2 1e8
let t = -v(eo) / v(eg)
let mag = db(t)
let ph = 180 * cph(t) / pi
meas ac dc_db_low find mag at=1e-2
meas ac ugf_low when mag=0
meas ac ph_low find ph when mag=0
let ugf_khz_low = ugf_low / 1e3
let pm_deg_low = 180 + ph_low
echo "ugf_khz_low = $&ugf_khz_low"
echo "pm_deg_low = $&pm_deg_low"

alter vth dc = op1.vsupply
ac dec 20 1e-2 1e8
let t = -v(eo) / v(eg)
let mag = db(t)
let ph = 180 * cph(t) / pi
meas ac dc_db_high find mag at=1e-2
meas ac ugf_high when mag=0
meas ac ph_high find ph when mag=0
let ugf_khz_high = ugf_high / 1e3
let pm_deg_high = 180 + ph_high
echo "ugf_khz_high = $&ugf_khz_high"
echo "pm_deg_high = $&pm_deg_high"
.endc
.end
