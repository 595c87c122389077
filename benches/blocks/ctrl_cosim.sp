pbs_ctrl through d_cosim: gain step 0 to 4 with count 100

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2u 5n 5n 1.995u 4u)
vrst rst_n 0 pwl(0 0 11u 0 11.005u {vdd})
vgain2 gain2 0 pwl(0 0 501u 0 501.005u {vdd})

* The count pins are tied, 100 = 0110 0100.
.param tie7=0 tie6=1 tie5=1 tie4=0 tie3=0 tie2=1 tie1=0 tie0=0
vc7 count7 0 {tie7*vdd}
vc6 count6 0 {tie6*vdd}
vc5 count5 0 {tie5*vdd}
vc4 count4 0 {tie4*vdd}
vc3 count3 0 {tie3*vdd}
vc2 count2 0 {tie2*vdd}
vc1 count1 0 {tie1*vdd}
vc0 count0 0 {tie0*vdd}

* No search: cal, dc and comp stay low.
vcal cal 0 0
vdc dc 0 0
vcomp comp 0 0

* INPUT BRIDGES
ain [comp dc cal count7 count6 count5 count4 count3 count2 count1 count0 gain2 0 0 rst_n clk]
+   [d_comp d_dc d_cal d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_g2 d_g1 d_g0 d_rst d_clk] to_logic
.model to_logic adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n)

* LOGIC
* d_cosim passes the first bit of each list to the top bit of the vector.
actrl [d_comp d_dc d_cal d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_g2 d_g1 d_g0 d_rst d_clk]
+     [d_comp_clk d_valid4 d_valid3 d_valid2 d_valid1 d_valid0 d_busy d_comp_en d_hold d_trim_h
+      d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_trim_s d_step3 d_step2 d_step1
+      d_fast d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] pbs_ctrl
.model pbs_ctrl d_cosim(simulation="$ROOT/build/cosim/pbs_ctrl_cosim.so" delay=1n)

* OUTPUT BRIDGES
aout [d_fast d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] [fast sel4 sel3 sel2 sel1 sel0] to_analog
asearch [d_busy d_hold d_trim_h d_t7] [busy hold trim_h t7] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=3n t_fall=3n)

* DRIVER INVERTERS
.subckt inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
xinv_fast fast fast_b vdd 0 inverter
xinv_sel4 sel4 sel4_b vdd 0 inverter
xinv_sel3 sel3 sel3_b vdd 0 inverter
xinv_sel2 sel2 sel2_b vdd 0 inverter
xinv_sel1 sel1 sel1_b vdd 0 inverter
xinv_sel0 sel0 sel0_b vdd 0 inverter
cl_fast fast_b 0 5f
cl_sel4 sel4_b 0 5f
cl_sel3 sel3_b 0 5f
cl_sel2 sel2_b 0 5f
cl_sel1 sel1_b 0 5f
cl_sel0 sel0_b 0 5f

.control
set num_threads=1
save clk gain2 fast sel4 sel0 fast_b sel4_b sel0_b vdd busy hold trim_h t7
tran 20n 1m

* NORMALISED WAVEFORMS
let fast_n = v(fast)/v(vdd)
let sel4_n = v(sel4)/v(vdd)
let gain2_n = v(gain2)/v(vdd)
let fast_b_n = v(fast_b)/v(vdd)

* EDGES
* Each result is preset to -1 because a meas that fails keeps its old value.
* The meas lines are silenced so that only the figures below reach the log.
let t_fast_on1 = -1
let t_fast_off1 = -1
let t_fast_on2 = -1
let t_fast_off2 = -1
let t_gain = -1
let t_sel4 = -1
let t_fast_b_fall = -1
meas tran t_fast_on1 when fast_n=0.5 rise=1 > /dev/null
meas tran t_fast_off1 when fast_n=0.5 fall=1 > /dev/null
meas tran t_fast_on2 when fast_n=0.5 rise=2 > /dev/null
meas tran t_fast_off2 when fast_n=0.5 fall=2 > /dev/null
meas tran t_gain when gain2_n=0.5 rise=1 > /dev/null
meas tran t_sel4 when sel4_n=0.5 rise=1 > /dev/null
meas tran t_fast_b_fall when fast_b_n=0.5 fall=2 > /dev/null

* LEVELS AT THE END
let sel4_v = -1
let sel0_v = -1
let sel4_b_v = -1
let fast_b_v = -1
meas tran sel4_v find v(sel4) at=990u > /dev/null
meas tran sel0_v find v(sel0) at=990u > /dev/null
meas tran sel4_b_v find v(sel4_b) at=990u > /dev/null
meas tran fast_b_v find v(fast_b) at=990u > /dev/null

* SEARCH LINES
* With cal low none of them may rise after the logic's first edge.
let busy_max = -1
let hold_max = -1
let trim_h_max = -1
let t7_max = -1
meas tran busy_max max v(busy) from=10u to=1m > /dev/null
meas tran hold_max max v(hold) from=10u to=1m > /dev/null
meas tran trim_h_max max v(trim_h) from=10u to=1m > /dev/null
meas tran t7_max max v(t7) from=10u to=1m > /dev/null

* FIGURES
let ok = t_fast_on1 gt 0 and t_fast_off1 gt 0 and t_fast_on2 gt 0 and t_fast_off2 gt 0
let ok = ok and t_gain gt 0 and t_sel4 gt 0 and t_fast_b_fall gt 0
let ok = ok and sel4_v ge 0 and sel0_v ge 0 and sel4_b_v ge 0 and fast_b_v ge 0
let ok = ok and busy_max ge 0 and hold_max ge 0 and trim_h_max ge 0 and t7_max ge 0
if ok
  let fast_reset_us = (t_fast_off1 - t_fast_on1)*1e6
  let fast_us = (t_fast_off2 - t_fast_on2)*1e6
  let sel_delay_us = (t_sel4 - t_gain)*1e6
  let sel_fast_skew_ns = (t_fast_on2 - t_sel4)*1e9
  let inverter_delay_ns = (t_fast_b_fall - t_fast_on2)*1e9
  echo "fast_reset_us = $&fast_reset_us"
  echo "fast_us = $&fast_us"
  echo "sel_delay_us = $&sel_delay_us"
  echo "sel_fast_skew_ns = $&sel_fast_skew_ns"
  echo "inverter_delay_ns = $&inverter_delay_ns"
  echo "sel4_v = $&sel4_v"
  echo "sel0_v = $&sel0_v"
  echo "sel4_b_v = $&sel4_b_v"
  echo "fast_b_v = $&fast_b_v"
  let search_lines_v = busy_max + hold_max + trim_h_max + t7_max
  echo "search_lines_v = $&search_lines_v"
else
  echo "ctrl_cosim error: an edge or level was not found"
end
.endc
.end
