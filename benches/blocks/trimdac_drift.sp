trim DAC full-scale output step over temperature and supply
.include $ROOT/circuits/pbs_trimdac.spice
.param wr=0.35 lu=9.08

vdd vdd 0 {vdd}
vss vss 0 0
vfp fp 0 {vdd/2}
vfn fn 0 {vdd/2}

* CODE 255 AND THE HALF UNIT, POSITIVE SIGN
vts ts 0 0
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
vt6 t6 0 {vdd}
vt7 t7 0 {vdd}
vth th 0 {vdd}

xdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th loop loop pbs_trimdac

* RF, 64 UNITS OF THE GAIN NETWORK AT THE SAME TEMPERATURE
vrf rf0 0 1
xrf1 rf0 rf1 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf2 rf1 rf2 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf3 rf2 rf3 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf4 rf3 rf4 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf5 rf4 rf5 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf6 rf5 rf6 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf7 rf6 rf7 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf8 rf7 rf8 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf9 rf8 rf9 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf10 rf9 rf10 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf11 rf10 rf11 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf12 rf11 rf12 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf13 rf12 rf13 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf14 rf13 rf14 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf15 rf14 rf15 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf16 rf15 rf16 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf17 rf16 rf17 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf18 rf17 rf18 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf19 rf18 rf19 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf20 rf19 rf20 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf21 rf20 rf21 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf22 rf21 rf22 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf23 rf22 rf23 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf24 rf23 rf24 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf25 rf24 rf25 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf26 rf25 rf26 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf27 rf26 rf27 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf28 rf27 rf28 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf29 rf28 rf29 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf30 rf29 rf30 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf31 rf30 rf31 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf32 rf31 rf32 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf33 rf32 rf33 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf34 rf33 rf34 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf35 rf34 rf35 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf36 rf35 rf36 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf37 rf36 rf37 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf38 rf37 rf38 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf39 rf38 rf39 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf40 rf39 rf40 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf41 rf40 rf41 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf42 rf41 rf42 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf43 rf42 rf43 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf44 rf43 rf44 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf45 rf44 rf45 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf46 rf45 rf46 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf47 rf46 rf47 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf48 rf47 rf48 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf49 rf48 rf49 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf50 rf49 rf50 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf51 rf50 rf51 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf52 rf51 rf52 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf53 rf52 rf53 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf54 rf53 rf54 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf55 rf54 rf55 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf56 rf55 rf56 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf57 rf56 rf57 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf58 rf57 rf58 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf59 rf58 rf59 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf60 rf59 rf60 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf61 rf60 rf61 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf62 rf61 rf62 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf63 rf62 rf63 0 sky130_fd_pr__res_high_po w={wr} l={lu}
xrf64 rf63 0 0 sky130_fd_pr__res_high_po w={wr} l={lu}

.control
set num_threads=1
save vfp#branch vfn#branch vrf#branch vdd#branch vdd

* SUPPLY AT +-2 %, AT THE CORNER'S OWN TEMPERATURE
op
let vnom = v(vdd)
alter vdd dc = 1.02 * op1.vnom
op
alter vdd dc = 0.98 * op1.vnom
op
alter vdd dc = op1.vnom
let snom = (op1.vfp#branch - op1.vfn#branch) / op1.vrf#branch
let sup = (op2.vfp#branch - op2.vfn#branch) / op2.vrf#branch
let sdn = (op3.vfp#branch - op3.vfn#branch) / op3.vrf#branch
let supply_mv_per_mv = (sdn - sup) / (0.04 * op1.vnom)
let step_over_vdd = -snom / op1.vnom
echo "supply_mv_per_mv = $&supply_mv_per_mv"
echo "step_over_vdd = $&step_over_vdd"

* STEP AT -40, 27 AND 105 C
* The step is (i(fp) - i(fn)) Rf, the differential output that the full-scale
* code gives when its current leaves through Rf (1 V across vrf reads 1/Rf).
option temp=-40
op
option temp=27
op
option temp=105
op
let rf_kohm_cold = -1e-3 / op4.vrf#branch
let rf_kohm_room = -1e-3 / op5.vrf#branch
let rf_kohm_hot = -1e-3 / op6.vrf#branch
let step_fs_mv_cold = -1e3 * (op4.vfp#branch - op4.vfn#branch) / op4.vrf#branch
let step_fs_mv_room = -1e3 * (op5.vfp#branch - op5.vfn#branch) / op5.vrf#branch
let step_fs_mv_hot = -1e3 * (op6.vfp#branch - op6.vfn#branch) / op6.vrf#branch
let tc_mv_per_k = (step_fs_mv_hot - step_fs_mv_cold) / 145
let tc_hot_mv_per_k = (step_fs_mv_hot - step_fs_mv_room) / 78
echo "rf_kohm_cold = $&rf_kohm_cold"
echo "rf_kohm_room = $&rf_kohm_room"
echo "rf_kohm_hot = $&rf_kohm_hot"
echo "step_fs_mv_cold = $&step_fs_mv_cold"
echo "step_fs_mv_room = $&step_fs_mv_room"
echo "step_fs_mv_hot = $&step_fs_mv_hot"
echo "tc_mv_per_k = $&tc_mv_per_k"
echo "tc_hot_mv_per_k = $&tc_hot_mv_per_k"
.endc
.end
