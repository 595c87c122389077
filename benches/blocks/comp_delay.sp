comparator decision time at 1 mV, alternating decisions, a decision at 0 V and clipped inputs
.include $ROOT/circuits/pbs_comp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* Rising edges at 2 us + k * 4 us as in the channel benches, so the
* comparator decides at 4, 8, 12 ... us and the logic samples 2 us later.
vclk clk 0 pulse(0 {vdd} 2u 2n 2n 2u 4u)

* INPUT
* The input changes 2 ns after each rising edge, as the trim does.
.param one=1m clip={vdd - 0.3}
vd d 0 pwl(0 {-one}
+ 6.002u {-one} 6.012u {one}
+ 10.002u {one} 10.012u {-one}
+ 14.002u {-one} 14.012u {one}
+ 18.002u {one} 18.012u {-one}
+ 22.002u {-one} 22.012u 0
+ 26.002u 0 26.012u {one}
+ 30.002u {one} 30.012u {-clip}
+ 34.002u {-clip} 34.012u {clip}
+ 38.002u {clip} 38.012u {-clip})
vcm cm 0 {vdd/2}
bip inp 0 v = v(cm) + v(d) / 2
bin inn 0 v = v(cm) - v(d) / 2

xcomp vdd vss inp inn clk en comp pbs_comp

* See comp_offset.sp for the step and tolerance.
.option trtol=1

.control
set num_threads=1
save comp vdd clk xcomp.xa xcomp.xb
tran 1n 43u

let half = v(vdd)[0] / 2
meas tran clk_fall_8 when v(clk)=$&half fall=2
meas tran clk_fall_12 when v(clk)=$&half fall=3
meas tran comp_rise when v(comp)=$&half rise=1 from=7u
meas tran comp_fall when v(comp)=$&half fall=1 from=11u
let delay_rise = (comp_rise - clk_fall_8) * 1e9
let delay_fall = (comp_fall - clk_fall_12) * 1e9
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
let delay = delay_rise
if delay_fall > delay_rise
  let delay = delay_fall
end
echo "delay_ns = $&delay"

* DECISIONS
* Read 10 ns after each rising edge, when the latch has been reset again and
* comp must still hold the last decision.
let sample_times = vector(9)
let expected = vector(9) * 0
let sample_times[0] = 6.01e-6
let sample_times[1] = 10.01e-6
let sample_times[2] = 14.01e-6
let sample_times[3] = 18.01e-6
let sample_times[4] = 22.01e-6
let sample_times[5] = 30.01e-6
let sample_times[6] = 34.01e-6
let sample_times[7] = 38.01e-6
let sample_times[8] = 42.01e-6
let expected[1] = 1
let expected[3] = 1
let expected[5] = 1
let expected[7] = 1
let errors = 0
let index = 0
repeat 9
  let when = sample_times[index]
  meas tran level find v(comp) at=$&when
  let bit = 0
  if level > half
    let bit = 1
  end
  let errors = errors + abs(bit - expected[index])
  let index = index + 1
end
echo "wrong_decisions = $&errors"

* DECISION AT 0 V
* The decision at 24 us is read at the rising edge at 26 us.
meas tran zero_level find v(comp) at=26u
let zero_valid = 0
if abs(zero_level - half) > 0.8 * half
  let zero_valid = 1
end
echo "zero_input_comp_v = $&zero_level"
echo "zero_input_valid = $&zero_valid"
let split = v(xcomp.xa) - v(xcomp.xb)
meas tran zero_split find split at=25.9u
echo "zero_input_latch_split_v = $&zero_split"
.endc
.end
