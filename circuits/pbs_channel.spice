.subckt pbs_channel vdd vss inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3

* BIAS
xbias vdd vss ibias vcm ib_ota ib_int ib_inj ib_rep pbs_bias

* MAIN AMPLIFIER
xgain vdd vss inp inn vsp vsn fp fn outp outn sel0 sel1 sel2 sel3 sel4 pbs_gainnet
xota vdd vss vsp vsn outp outn vcm ib_ota ota_cm ota_cm pbs_ota

* SERVO
* The injector inputs are crossed so that the loop is negative: a positive
* output offset must pull current out of fp and push it into fn.
xrep vdd vss ib_rep fast step1 step2 step3 vbn vbn vbp pbs_replica
xpr vdd vss outp sump outn sumn vbn vbp pbs_pseudores
xint vdd vss sump sumn sump sumn intp intn vcm ib_int int_cm int_cm pbs_integrator
xinj vdd vss intp intn fp fn ib_inj pbs_injector

* WIRE LOADS
cw_vcm vcm vss 20f
cw_vsp vsp vss 10f
cw_vsn vsn vss 10f
cw_fp fp vss 15f
cw_fn fn vss 15f
cw_sump sump vss 10f
cw_sumn sumn vss 10f
cw_intp intp vss 10f
cw_intn intn vss 10f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_ota_cm ota_cm vss 5f
cw_int_cm int_cm vss 5f
cw_ib_ota ib_ota vss 10f
cw_ib_int ib_int vss 10f
cw_ib_inj ib_inj vss 10f
cw_ib_rep ib_rep vss 10f
.ends pbs_channel
