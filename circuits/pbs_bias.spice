.subckt pbs_bias vdd vss ibias vcm ib_ota ib_int ib_inj ib_rep

* SIZES (um), from sizing/size_ota.py
.param wm=4 lm=2 wk=8 lk=1
.param rbl=20 rvl=400

* REFERENCE
* The bench current drops across rb before it reaches the cascode, so the
* mirror devices sit about 0.2 V above ground and the outputs stay in
* saturation down to about 0.3 V.
xrb ibias ng vss sky130_fd_pr__res_high_po w=0.35 l={rbl} $ 20 kohm drops 0.2 V so one branch biases mirrors and cascodes
xk0 ng ibias nm0 vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} nf=2 ad={0.29*wk} as={0.145*wk} pd={2*wk+1.16} ps={wk+0.58} $ cascode, gm/ID 16 at 10 uA, two fingers around a shared source
xm0 nm0 ng vss vss sky130_fd_pr__nfet_01v8 w={wm} l={lm} nf=2 ad={0.145*wm} as={0.145*wm} pd={wm+0.58} ps={wm+0.58} $ mirror, gm/ID 11 at 10 uA, L 2 for matching, two fingers around a shared drain

* OUTPUTS
xk1 ib_ota ibias nm1 vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} nf=2 ad={0.29*wk} as={0.145*wk} pd={2*wk+1.16} ps={wk+0.58} $ cascode of the OTA output
xm1 nm1 ng vss vss sky130_fd_pr__nfet_01v8 w={wm} l={lm} nf=2 ad={0.145*wm} as={0.145*wm} pd={wm+0.58} ps={wm+0.58} $ 10 uA to the OTA
xk2 ib_int ibias nm2 vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} nf=2 ad={0.29*wk} as={0.145*wk} pd={2*wk+1.16} ps={wk+0.58} $ cascode of the integrator output
xm2 nm2 ng vss vss sky130_fd_pr__nfet_01v8 w={wm} l={lm} nf=2 ad={0.145*wm} as={0.145*wm} pd={wm+0.58} ps={wm+0.58} $ 10 uA to the integrator
xk3 ib_inj ibias nm3 vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} nf=2 ad={0.29*wk} as={0.145*wk} pd={2*wk+1.16} ps={wk+0.58} $ cascode of the injector output
xm3 nm3 ng vss vss sky130_fd_pr__nfet_01v8 w={wm} l={lm} nf=2 ad={0.145*wm} as={0.145*wm} pd={wm+0.58} ps={wm+0.58} $ 10 uA to the injector
xk4 ib_rep ibias nm4 vss sky130_fd_pr__nfet_01v8 w={wk} l={lk} nf=2 ad={0.29*wk} as={0.145*wk} pd={2*wk+1.16} ps={wk+0.58} $ cascode of the replica output
xm4 nm4 ng vss vss sky130_fd_pr__nfet_01v8 w={wm} l={lm} nf=2 ad={0.145*wm} as={0.145*wm} pd={wm+0.58} ps={wm+0.58} $ 10 uA to the replica

* COMMON-MODE REFERENCE
* Each half is drawn as eight interleaved 50 um segments. Their extra end
* contacts raise each half by about 1.7 % against one 400 um resistor, alike
* on both sides (bias_row bench at tt, extraction against schematic).
xrvt vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l={rvl} $ vcm divider, high-ohmic, drives only gates
xrvb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l={rvl} $ matched to xrvt
xcv vcm vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF holds vcm against coupling

.ends pbs_bias
