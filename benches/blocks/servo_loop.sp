servo alone, closed around an ideal stand-in for the main amplifier at 36 dB
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice
.include $ROOT/circuits/pbs_integrator.spice
.include $ROOT/circuits/pbs_injector.spice
.param vin_dc=0.04

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iibr ibr 0 10u
iibi ibi 0 10u
iibj ibj 0 10u
vfast fast 0 0

* MAIN AMPLIFIER STAND-IN
* Each side is an inverting stage, Rin = 10k and Rf = 640k, whose virtual
* ground fa or fb is held at vdd/2 by an ideal high-gain source that clips
* 0.2 V from the rails like the real amplifier.
vin ind 0 dc 0 ac 1
bina ina 0 v = half + vin_dc / 2 + v(ind) / 2
binb inb 0 v = half - vin_dc / 2 - v(ind) / 2
rina ina fa 10k
rinb inb fb 10k
rfa fa outa 640k
rfb fb outb 640k
.param half={vdd/2} swing={vdd/2-0.2}
ba outa 0 v = half + swing * tanh(1e5 * (half - v(fa)) / swing)
bb outb 0 v = half + swing * tanh(1e5 * (half - v(fb)) / swing)
* The loop also has latched solutions with the outputs clipped, so the
* operating point starts from the corrected integrator output (3.2 * vin_dc per side).
.nodeset v(outa)={vdd/2} v(outb)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2} v(intp)={vdd/2-vin_dc*3.2} v(intn)={vdd/2+vin_dc*3.2}
cla outa 0 2p
clb outb 0 2p

* SERVO
* The injector takes vip from intn, so a rising outa sources current into fa
* and pulls outa back down.
xrep vdd vss ibr fast 0 0 0 vbn vbn vbp pbs_replica
xres vdd vss outa xp outb xn vbn vbp pbs_pseudores
xint vdd vss xp xn xp xn intp intn vcm ibi cm cm 0 pbs_integrator
xinj vdd vss intn intp fa fb ibj vss pbs_injector

.control
set num_threads=1
save outa outb intp intn ind vdd vdd#branch

* SLOW
op
let supply = v(vdd)
set fastlevel = $&supply
let vout = (v(outa) - v(outb)) * 1000
let vopen = -64 * 40
let vint = v(intp) - v(intn)
let idd = -i(vdd) * 1e6
echo "residual_out_slow_mv = $&vout"
echo "uncorrected_out_mv = $&vopen"
echo "integrator_diff_slow_v = $&vint"
echo "servo_idd_ua = $&idd"
ac dec 20 1 1e6
let h = db((v(outa) - v(outb)) / v(ind))
meas ac gain_10k_db find h at=1e4
let h3 = gain_10k_db - 3.0103
meas ac fhp_slow_hz when h=h3 cross=1

* FAST
* The fast operating point is taken from the slow one by altering the mode
* source without a reset, so it cannot fall into a latched solution.
alter vfast dc = $fastlevel
op
let vout = (v(outa) - v(outb)) * 1000
echo "residual_out_fast_mv = $&vout"
ac dec 20 1 1e6
let h = db((v(outa) - v(outb)) / v(ind))
meas ac gain_10k_fast_db find h at=1e4
let h3 = gain_10k_fast_db - 3.0103
meas ac fhp_fast_hz when h=h3 cross=1
.endc
.end
