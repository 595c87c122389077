.subckt pbs_channel vdd vss inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3
+ ts t0 t1 t2 t3 t4 t5 t6 t7 th hold comp_en clk comp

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
xint vdd vss sump sumn sump sumn intp intn vcm ib_int int_cm int_cm hold pbs_integrator
xinj vdd vss intp intn fp fn ib_inj hold pbs_injector

* OFFSET SEARCH
* The trim enters F beside the injector's current, so it leaves through Rf
* like the servo's correction. The DAC's reference loop closes through
* dac_loop here, which the stability bench opens. The comparator looks at the
* outputs.
xdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th dac_loop dac_loop pbs_trimdac
xcomp vdd vss outp outn clk comp_en comp pbs_comp

* WIRE LOADS OF THE UNDRAWN BLOCKS
* The comparator is not drawn yet. It is taken as placed beside the outputs,
* with 100 um of 0.3 um met3 (9 fF) a net.
ce_comp_outp outp vss 9f
ce_comp_outn outn vss 9f

* WIRE LOADS
* Written by layout/floorplan.py (make floorplan) from the pins of the eight
* drawn blocks in its floorplan: the half-perimeter of each net's pins plus
* 20 um a pin, as 0.3 um met3 at 0.086 fF/um. Rerun it when a block's pins move.
cw_dac_loop dac_loop vss 6f $ 66 um
cw_fn fn vss 39f $ 450 um
cw_fp fp vss 38f $ 444 um
cw_hold hold vss 19f $ 226 um
cw_ib_inj ib_inj vss 20f $ 234 um
cw_ib_int ib_int vss 22f $ 255 um
cw_ib_ota ib_ota vss 10f $ 118 um
cw_ib_rep ib_rep vss 30f $ 345 um
cw_int_cm int_cm vss 7f $ 76 um
cw_intn intn vss 11f $ 129 um
cw_intp intp vss 11f $ 133 um
cw_ota_cm ota_cm vss 9f $ 108 um
cw_outn outn vss 48f $ 560 um
cw_outp outp vss 50f $ 585 um
cw_sumn sumn vss 18f $ 213 um
cw_sump sump vss 21f $ 244 um
cw_vbn vbn vss 37f $ 427 um
cw_vbp vbp vss 34f $ 394 um
cw_vcm vcm vss 29f $ 339 um
cw_vsn vsn vss 12f $ 136 um
cw_vsp vsp vss 12f $ 138 um
.ends pbs_channel
