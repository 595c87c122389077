bias mirror output ratios and vcm with every output held at half the supply

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias dc 10u

* OUTPUTS
* Each output is held at vdd/2, near where the diode-connected PMOS of the
* block that owns it sits.
vota ib_ota 0 {vdd/2}
vint ib_int 0 {vdd/2}
vinj ib_inj 0 {vdd/2}
vrep ib_rep 0 {vdd/2}
xbias vdd vss ibias vcm ib_ota ib_int ib_inj ib_rep pbs_bias

.control
set num_threads=1
save vdd vdd#branch vota#branch vint#branch vinj#branch vrep#branch vcm ibias
op
let ratio_ota = -i(vota) / 10u
let ratio_int = -i(vint) / 10u
let ratio_inj = -i(vinj) / 10u
let ratio_rep = -i(vrep) / 10u

* the output farthest from the bench current
let worst = ratio_ota
if abs(ratio_int - 1) > abs(worst - 1)
  let worst = ratio_int
end
if abs(ratio_inj - 1) > abs(worst - 1)
  let worst = ratio_inj
end
if abs(ratio_rep - 1) > abs(worst - 1)
  let worst = ratio_rep
end

let vcm_err = (v(vcm) - v(vdd) / 2) * 1e3
let ibias_v = v(ibias)
let i_total = (-i(vdd) - i(vota) - i(vint) - i(vinj) - i(vrep)) * 1e6
echo "ratio_ota = $&ratio_ota"
echo "ratio_int = $&ratio_int"
echo "ratio_inj = $&ratio_inj"
echo "ratio_rep = $&ratio_rep"
echo "ratio_worst = $&worst"
echo "vcm_err_mv = $&vcm_err"
echo "ibias_v = $&ibias_v"
echo "bias_total_ua = $&i_total"
.endc
.end
