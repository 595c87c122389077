integrator loop gains, differential loop through the capacitors in slow and fast mode, and CMFB loop
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice
.include $ROOT/circuits/pbs_integrator.spice
.param mode=0

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iibr ibr 0 10u
iibi ibi 0 10u
vfast fast 0 {mode*vdd}

* channel outputs held at vdd/2
vchp chp 0 {vdd/2}
vchn chn 0 {vdd/2}

xrep vdd vss ibr fast 0 0 0 vbn vbn vbp pbs_replica
xres vdd vss chp xp chn xn vbn vbp pbs_pseudores
xint vdd vss xp xn gp gn outp outn vcm ibi cmo cmi 0 pbs_integrator

* differential break between x and g, CMFB break between cmo and cmi
lbp xp gp 1e9
lbn xn gn 1e9
lbc cmo cmi 1e9
vdm dm 0 dc 0 ac 1
bdmn dmn 0 v = -v(dm)
vcmi cmac 0 dc 0 ac 0
cip dm gp 1
cin dmn gn 1
ccm cmac cmi 1

.control
set num_threads=1
save xp xn gp gn cmo cmi outp outn

* SLOW
op
let outcm = (v(outp) + v(outn)) / 2
echo "out_cm_slow_v = $&outcm"
ac dec 20 0.01 1e9
let t = -(v(xp) - v(xn)) / (v(gp) - v(gn))
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf_dm_slow_hz when tdb=0 fall=last
meas ac ph_dm_slow find tph when tdb=0 fall=last
let pm = 180 + ph_dm_slow
echo "pm_dm_slow_deg = $&pm"
meas ac t_dm_slow_peak_db max tdb

* FAST
alterparam mode=1
reset
ac dec 20 0.01 1e9
let t = -(v(xp) - v(xn)) / (v(gp) - v(gn))
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac ugf_dm_fast_hz when tdb=0 fall=last
meas ac ph_dm_fast find tph when tdb=0 fall=last
let pm = 180 + ph_dm_fast
echo "pm_dm_fast_deg = $&pm"

* CMFB
alter vdm ac = 0
alter vcmi ac = 1
ac dec 20 1 1e9
let t = -v(cmo) / v(cmi)
let tdb = db(t)
let tph = 180 * cph(t) / pi
meas ac cm_dc_gain_db find tdb at=10
meas ac ugf_cm_hz when tdb=0 fall=last
meas ac ph_cm find tph when tdb=0 fall=last
let pm = 180 + ph_cm
echo "pm_cm_deg = $&pm"
.endc
.end
