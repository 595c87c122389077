* INPUT BRIDGES
abridge_in [comp dc cal c7 c6 c5 c4 c3 c2 c1 c0 g2 g1 g0 rst_n] [dcomp ddc dcal dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dg2 dg1 dg0 drst] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

* CLOCK
* The 250 kHz clock, rising at 2 us and every 4 us after, is a digital source:
* the logic is its only load, and an analog pulse's corners would cut the
* solver's time step at every edge (four times the time points for the same
* figures in a tone run at tt).
vclk_cntl clk_cntl 0 0
aclk clk_cntl dclk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[250k 250k] duty_cycle=0.5 init_phase=0 rise_delay=5n fall_delay=5n)

* LOGIC
* The first node of each list is the top bit of the wrapper's vector.
actrl [dcomp ddc dcal dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dg2 dg1 dg0 drst dclk]
+ [dcomp_clk dvalid4 dvalid3 dvalid2 dvalid1 dvalid0 dbusy dcomp_en dhold dth dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dts
+ dstep3 dstep2 dstep1 dfast dsel4 dsel3 dsel2 dsel1 dsel0] ctrl

* OUTPUT BRIDGES
abridge_sel0 [dsel0] [sel0] out_sel0
abridge_sel1 [dsel1] [sel1] out_sel1
abridge_sel2 [dsel2] [sel2] out_sel2
abridge_sel3 [dsel3] [sel3] out_sel3
abridge_sel4 [dsel4] [sel4] out_sel4
abridge_fast [dfast] [fast] out_fast
abridge_step1 [dstep1] [step1] out_step1
abridge_step2 [dstep2] [step2] out_step2
abridge_step3 [dstep3] [step3] out_step3
.model out_sel0 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_sel1 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_sel2 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_sel3 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_sel4 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_fast dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_step1 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_step2 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model out_step3 dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* SEARCH AND TRIM BRIDGES
* Unknown at the operating point reads as low, so the trim is zero and the
* injector runs until the first clock edge loads the reset state.
* Each trim line and hold has a model of its own, so that a bench can pin it
* to the level of a stored trim for an operating point.
abridge_ts [dts] [ts] out_ts
abridge_t0 [dt0] [t0] out_t0
abridge_t1 [dt1] [t1] out_t1
abridge_t2 [dt2] [t2] out_t2
abridge_t3 [dt3] [t3] out_t3
abridge_t4 [dt4] [t4] out_t4
abridge_t5 [dt5] [t5] out_t5
abridge_t6 [dt6] [t6] out_t6
abridge_t7 [dt7] [t7] out_t7
abridge_th [dth] [th] out_th
abridge_hold [dhold] [hold] out_hold
abridge_comp_en [dcomp_en] [comp_en] out_line
.model out_ts dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t1 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t2 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t3 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t4 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t5 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t6 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_t7 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_th dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
.model out_hold dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
abridge_clk [dcomp_clk] [clk] out_line
abridge_flags [dbusy dvalid0 dvalid1 dvalid2 dvalid3 dvalid4] [busy valid0 valid1 valid2 valid3 valid4] out_line
.model out_line dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n)
