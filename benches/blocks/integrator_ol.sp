integrator open loop, gain, unity-gain frequency, swing and supply current
.include $ROOT/circuits/pbs_integrator.spice

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iib ib 0 10u
xint vdd vss xp xn gp gn outp outn vcm ib cm cm 0 pbs_integrator

* summing nodes held at vdd/2, the 10 pF capacitors load the outputs
vxp xp 0 {vdd/2}
vxn xn 0 {vdd/2}

* DC loop through large inductors, AC drive through large capacitors
lfp outn gp 1e9
lfn outp gn 1e9
vac drive 0 dc 0 ac 1
bdrn driven 0 v = -v(drive)
cdp drive gp 1
cdn driven gn 1

.control
set num_threads=1
save outp outn gp gn vcm vdd#branch
op
let idd = -i(vdd) * 1e6
let vcm_err = (v(outp) + v(outn)) / 2 - v(vcm)
echo "idd_ua = $&idd"
echo "out_cm_error_mv = $&vcm_err"
ac dec 20 1 1e9
let a = (v(outp) - v(outn)) / (v(gp) - v(gn))
let adb = db(a)
let aph = 180 * cph(a) / pi
meas ac dc_gain_db find adb at=10
meas ac ugf_hz when adb=0
meas ac phase_at_ugf find aph when adb=0
let pm = 180 + phase_at_ugf
echo "pm_open_deg = $&pm"
.endc
.end
