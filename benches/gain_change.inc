* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias_supply bsup 0 {vdd}
ibias bsup ibias dc 10u

* SOURCE, 100 OHM PER SIDE
* With the tone on, the source adds 5 mV peak differential at 10 kHz. The
* step that fast mode leaves depends on the tone's phase when it ends, so the
* phase is a parameter of each run.
vip srcp 0 sin({vdd/2 + polarity*0.02} {tone*2.5m} 10k 0 0 {phase})
vin srcn 0 sin({vdd/2 - polarity*0.02} {-tone*2.5m} 10k 0 0 {phase})
rsp srcp inp 100
rsn srcn inn 100

* SEQUENCER PINS
* Count 32 (00100000), reset released at 10 us, gain code 0 then 4 at tchange.
.param tchange=450u
vrst rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
vg0 g0 0 0
vg1 g1 0 0
vg2 g2 0 pwl(0 0 {tchange} 0 {tchange + 5n} {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 0
vc7 c7 0 0

* SEQUENCER
abridge_in [c7 c6 c5 c4 c3 c2 c1 c0 g2 g1 g0 rst_n] [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dg2 dg1 dg0 drst] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
* The 250 kHz clock, rising at 2 us and every 4 us after, is a digital source:
* the logic is its only load, and an analog pulse's corners would cut the
* solver's time step at every edge (four times the time points for the same
* figures in a tone run at tt).
vclk_cntl clk_cntl 0 0
aclk clk_cntl dclk clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[250k 250k] duty_cycle=0.5 init_phase=0 rise_delay=5n fall_delay=5n)
* The first node of each list is the top bit of the wrapper's vector.
actrl [dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dg2 dg1 dg0 drst dclk] [dstep3 dstep2 dstep1 dfast dsel4 dsel3 dsel2 dsel1 dsel0] ctrl
.model ctrl d_cosim(simulation="$ROOT/build/cosim/pbs_ctrl_cosim.so" delay=1n)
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

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

xdut vdd 0 inp inn outp outn ibias sel0 sel1 sel2 sel3 sel4 fast step1 step2 step3 pbs_channel
