comparator input offset by binary search, after a decision of either sign, at three input common modes
.include $ROOT/circuits/pbs_comp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* The clock runs at a quarter of the logic's period, which only shortens the
* preamplifier's recovery, so any memory shows more here than at 250 kHz.
* Falling edges at 0.25 us (the previous decision) and 1.25 us (the one
* searched), read at 1.8 us, after the rising edge that the logic samples on.
vclk clk 0 pulse({vdd} 0 0.25u 2n 2n 0.5u 1u)

* The input steps from the previous value to the searched one at the rising edge at 0.75 us.
vprev dprev 0 0
vtest dtest 0 0
vstep w 0 pwl(0 0 0.75u 0 0.76u 1)
vcm cm 0 {vdd/2}
bd d 0 v = v(dprev) + (v(dtest) - v(dprev)) * v(w)
bip inp 0 v = v(cm) + v(d) / 2
bin inn 0 v = v(cm) - v(d) / 2

xcomp vdd vss inp inn clk en comp pbs_comp

* The latch regenerates in well under 1 ns. With the default truncation-error
* tolerance, or with steps of 0.5 ns and more, the solver settled it on the
* wrong side for inputs up to 10 mV. With trtol=1 and 1 ns steps the decisions
* agree with runs at 0.1 ns.
.option trtol=1

.control
set num_threads=1
save comp vdd
let found = vector(4)
let commons = vector(4)
let commons[2] = 0.8
let commons[3] = 1.0
let prev_side = vector(4)
let prev_side[0] = 1e-3
let prev_side[1] = -1e-3
let prev_side[2] = -1e-3
let prev_side[3] = -1e-3

* SEARCH
* The previous input sits 1 mV to one side of the searched one, so near the
* threshold the two decisions alternate. Runs 0 and 1 keep vcm at vdd/2.
let run = 0
repeat 4
  if run > 1
    let common = commons[run]
    alter vcm = $&common
  end
  let lo = -0.02
  let hi = 0.02
  repeat 12
    let mid = (lo + hi) / 2
    let before = mid + prev_side[run]
    alter vtest = $&mid
    alter vprev = $&before
    tran 1n 1.8u
    let last = length(v(comp)) - 1
    let margin = v(comp)[last] - v(vdd)[last] / 2
    if margin > 0
      set high = 1
    else
      set high = 0
    end
    setplot const
    if $high = 1
      let hi = mid
    else
      let lo = mid
    end
    destroy all
  end
  let found[run] = (lo + hi) / 2 * 1000
  let run = run + 1
end

let after_high = found[0]
let after_low = found[1]
let vos = (after_high + after_low) / 2
let hysteresis = after_high - after_low
let vos_08 = found[2]
let vos_10 = found[3]
echo "offset_mv = $&vos"
echo "offset_after_high_mv = $&after_high"
echo "offset_after_low_mv = $&after_low"
echo "hysteresis_mv = $&hysteresis"
echo "offset_cm0p8_mv = $&vos_08"
echo "offset_cm1p0_mv = $&vos_10"
.endc
.end
