OTA open-loop gain-bandwidth and phase margin, with ideal sources and an ideal stand-in for the gain network at 36 dB

vdd vdd 0 {vdd}
iib ib 0 10u
vvcm vcm 0 {vdd/2}

* LOAD
* Rf and Cf of code 4 in series with Rin and the 100 ohm source to the input
* common mode, and the 2 pF ADC input, on each side.
vsrc src 0 {vdd/2}
rfp outp fp 640k
cfp outp fp 143f
rinp fp src 10.1k
rfn outn fn 640k
cfn outn fn 143f
rinn fn src 10.1k
clp outp 0 2p
cln outn 0 2p

* DC FEEDBACK, AC DRIVE
* 1 Gohm from each output to the opposite input holds the operating point, and
* 1 F couples the drive, so above a few mHz the OTA runs open loop.
rdcp outp ainn 1g
rdcn outn ainp 1g
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp ainp 1
cacn acn ainn 1
xota vdd 0 ainp ainn outp outn vcm ib cm cm pbs_ota

.control
set num_threads=1
save outp outn vcm vdd#branch
op
let idd_ua = -i(vdd) * 1e6
let vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
echo "idd_ua = $&idd_ua"
echo "vocm_err_mv = $&vocm_mv"

ac dec 40 1 1e9
let adb = db(v(outp) - v(outn))
let aph = 180 / pi * cph(v(outp) - v(outn))
meas ac a0_db find adb at=10
meas ac a1m_db find adb at=1e6
meas ac fu when adb=0
meas ac ph_fu find aph when adb=0
let gbw_mhz = 10^(a1m_db / 20)
let fu_mhz = fu / 1e6
let pm_deg = 180 + ph_fu
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
