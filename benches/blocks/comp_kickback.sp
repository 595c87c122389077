comparator kickback into the channel's output load, and its input capacitance
.include $ROOT/circuits/pbs_comp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2u 2n 2n 2u 4u)

* SOURCE AND LOAD
* Each input is driven through 1 kohm and carries the ADC's 2 pF, as a channel output does.
vd d 0 0
vcm cm 0 {vdd/2}
bsp sp 0 v = v(cm) + v(d) / 2
bsn sn 0 v = v(cm) - v(d) / 2
rsp sp inp 1k
rsn sn inn 1k
cinp inp 0 2p
cinn inn 0 2p

xcomp vdd vss inp inn clk en comp pbs_comp

* INPUT CAPACITANCE
* A second comparator, held in reset, on ideal sources for the .ac.
vdd2 vdd2 0 {vdd}
vhold hold 0 {vdd}
vcp cinp 0 dc {vdd/2} ac 0.5
vcn cinn 0 dc {vdd/2} ac 0.5 180
xcap vdd2 vss cinp cinn hold en ccomp pbs_comp

* See comp_offset.sp for the step and tolerance.
.option trtol=1

.control
set num_threads=1
save inp inn sp sn comp

* KICKBACK
* Four decisions at each input, from 3 us (after the start-up step) to 19 us.
let worst_dm = 0
let worst_cm = 0
foreach input 1m -1m 100m -100m
  alter vd = $input
  tran 1n 19u
  let dm = (v(inp) - v(inn) - v(sp) + v(sn)) * 1000
  let cm = ((v(inp) + v(inn)) - (v(sp) + v(sn))) / 2 * 1000
  meas tran dm_max max dm from=3u to=19u
  meas tran dm_min min dm from=3u to=19u
  meas tran cm_max max cm from=3u to=19u
  meas tran cm_min min cm from=3u to=19u
  let dm_peak = max(abs(dm_max), abs(dm_min))
  let cm_peak = max(abs(cm_max), abs(cm_min))
  echo "kickback at $input: differential $&dm_peak mV, common mode $&cm_peak mV"
  if dm_peak > const.worst_dm
    let const.worst_dm = dm_peak
  end
  if cm_peak > const.worst_cm
    let const.worst_cm = cm_peak
  end
end
setplot const
echo "kickback_dm_mv = $&worst_dm"
echo "kickback_cm_mv = $&worst_cm"

* CAPACITANCE
save all
ac lin 1 100k 100k
let cin_dm = -imag(i(vcp)) / (2 * pi * 100e3 * 0.5) * 1e15
echo "cin_dm_ff = $&cin_dm"
alter @vcn[acphase] = 0
ac lin 1 100k 100k
let cin_cm = -imag(i(vcp)) / (2 * pi * 100e3 * 0.5) * 1e15
echo "cin_cm_ff = $&cin_cm"
.endc
.end
