Gain network alone at code 4: Rf/Rin from the DC transfer with ideal amplifiers and a 100 ohm source per side

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}

* SOURCE, 100 OHM PER SIDE
vd d 0 0
.param half={vdd/2}
bsp srcp 0 v = half + v(d) / 2
bsn srcn 0 v = half - v(d) / 2
rsp srcp inp 100
rsn srcn inn 100

* CODE 4
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 {vdd}

* IDEAL AMPLIFIERS
* Each output holds its sense line at half supply, as the OTA does, so no
* current flows in the sense switch and the force switch sits outside the ratio.
eon outn 0 cm vsp 1e6
eop outp 0 cm vsn 1e6

xgain vdd vss inp inn vsp vsn fp fn outp outn sel0 sel1 sel2 sel3 sel4 pbs_gainnet

.control
set num_threads=1
save d outp outn
dc vd -0.01 0.01 0.02
let vout = v(outp) - v(outn)
let gain = (vout[1] - vout[0]) / 0.02
let err = 20 * log10(gain / 64)
echo "gain_c4 = $&gain"
echo "err_db_c4 = $&err"
.endc
.end
