* Degenerated transconductor that returns the servo correction into the virtual grounds.
.subckt pbs_injector vdd vss vip vin fp fn ib hold

* BIAS
xib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from pbs_bias
xpb nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ about 2.75 uA, half of one side
xnd nbias nbias rnd vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ half of a tail
xrnd rnd vss vss sky130_fd_pr__res_high_po w=0.69 l=78 $ 37 kohm

* The PMOS diode takes its current from a copy of the tail, so the sources
* and the tails carry the same current and the outputs stay free of common-mode current.
* A quarter-size copy of the pair sits above the tail copy to give it the
* drain voltage of the real tails.
xdm1 pbias vip dcopy vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xdm2 pbias vin dcopy vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtc dcopy nbias rtc vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ tail copy
xrtc rtc vss vss sky130_fd_pr__res_high_po w=0.69 l=78
xpd pbias pbias rpd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of a source
xrpd vdd rpd vss sky130_fd_pr__res_high_po w=0.69 l=156 $ 73 kohm

* SOURCES
* Each source and each tail is two copies of its bias unit, so the ratio to
* the bias branch is exact and the outputs carry no common-mode current.
xsp1 fp pbias rsp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.75 uA, gm/ID 10
xsp2 fp pbias rsp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1 fn pbias rsn1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2 fn pbias rsn2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp1 vdd rsp1 vss sky130_fd_pr__res_high_po w=0.69 l=156 $ 0.2 V drop keeps the source noise near 0.6 pA/rtHz
xrsp2 vdd rsp2 vss sky130_fd_pr__res_high_po w=0.69 l=156
xrsn1 vdd rsn1 vss sky130_fd_pr__res_high_po w=0.69 l=156
xrsn2 vdd rsn2 vss sky130_fd_pr__res_high_po w=0.69 l=156

* PAIR
xinp fp vip sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ gm/ID 25 at 5.5 uA for a low VGS at ss_cold, 2/gm is 14 kohm
xinn fn vin sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrd1 sp sm vss sky130_fd_pr__res_high_po w=1.41 l=209 $ 48 kohm, with the pair 2/Gm is 128 kohm, so Gm is about 15.6 uS
xrd2 sm sn vss sky130_fd_pr__res_high_po w=1.41 l=209

* HOLD
* Hold pulls both bias lines to their rails, so the tails and the sources
* stop together and the outputs carry neither differential nor common-mode
* current. Nothing here touches the integrator's summing nodes.
xhi holdb hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter, only switch gates load it
xhip holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhn nbias hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 2.75 uA of xpb with nbias under 20 mV
xhp pbias holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ only pulls the idle diode node up

* TAILS
xtp1 sp nbias rtp1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 2.75 uA, gm/ID 20 leaves 0.1 V of saturation at ss_cold
xtp2 sp nbias rtp2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xtn1 sn nbias rtn1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xtn2 sn nbias rtn2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrtp1 rtp1 vss vss sky130_fd_pr__res_high_po w=0.69 l=78 $ 0.1 V, the most that ss_cold leaves under the pair
xrtp2 rtp2 vss vss sky130_fd_pr__res_high_po w=0.69 l=78
xrtn1 rtn1 vss vss sky130_fd_pr__res_high_po w=0.69 l=78
xrtn2 rtn2 vss vss sky130_fd_pr__res_high_po w=0.69 l=78

.ends pbs_injector
