integrator open-loop differential DC gain
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iib ib 0 10u
xint vdd vss xp xn gp gn outp outn vcm ib cm cm 0 pbs_integrator

* SUMMING NODES AT MID-SUPPLY
vxp xp 0 {vdd/2}
vxn xn 0 {vdd/2}

* DC LOOP AND AC DRIVE
* The inductors close unity feedback at DC only, so the outputs sit at their
* own operating point while the capacitors carry the differential drive.
lfp outn gp 1e9
lfn outp gn 1e9
vac drive 0 dc 0 ac 1
bdrn driven 0 v = -v(drive)
cdp drive gp 1
cdn driven gn 1

.control
set num_threads=1
save outp outn gp gn
ac dec 10 0.1 100
let a = (v(outp) - v(outn)) / (v(gp) - v(gn))
let adb = db(a)
meas ac dc_gain_db find adb at=1
.endc
.end
