comparator supply current, enabled and disabled, from transients
.include $ROOT/circuits/pbs_comp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2u 2n 2n 2u 4u)

* The inputs alternate by 10 mV at each rising edge, so every decision flips the output.
vd d 0 pulse({-10m} {10m} 2.002u 10n 10n 3.99u 8u)
vcm cm 0 {vdd/2}
bip inp 0 v = v(cm) + v(d) / 2
bin inn 0 v = v(cm) - v(d) / 2

xcomp vdd vss inp inn clk en comp pbs_comp

* See comp_offset.sp for the step and tolerance.
.option trtol=1

.control
set num_threads=1
save vdd#branch comp

* ENABLED
* Average over four whole clock periods after the first decisions.
tran 1n 22u
let idd = -i(vdd) * 1e6
meas tran on_average avg idd from=6u to=22u
echo "idd_on_ua = $&on_average"

* DISABLED
* en low from the start with the clock running, averaged over the last two periods.
alter ven = 0
tran 1n 22u
let idd = -i(vdd) * 1e6
meas tran off_average avg idd from=14u to=22u
meas tran off_comp max v(comp) from=14u to=22u
echo "idd_off_ua = $&off_average"
echo "comp_off_v = $&off_comp"
.endc
.end
