* Fully differential folded-cascode integrator of the servo with its own CMFB.
.subckt pbs_integrator vdd vss xp xn gp gn outp outn vcm ib cmo cmi hold

* BIAS
xib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from pbs_bias, 2 um fingers as in the top sources
xbn1 nb1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
xnb1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2 pb2 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xpb2 pb2 pb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode, leaves 0.2 V on the top sources
xbn2 nb2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xnb2 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode, leaves 0.2 V on the bottom sinks (l=2 left 0.13 V and put them in triode)

* INPUT PAIR
xtail tail nb1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 uA, wide for 0.2 V at ss_cold
xin1 f1 gp tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 20, 16 um2 for sigma(Vos) below 4 mV
xin2 f2 gn tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLDED CASCODE
xtop1 f1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 uA, gm/ID 8 keeps its noise and mismatch low
xtop2 f2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp1 outn pb2 f1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, gm/ID 15
xcp2 outp pb2 f2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn1 outn nb2 s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA
xcn2 outp nb2 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbot1 s1 cmi vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 uA, twice the CMFB diode
xbot2 s2 cmi vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE FEEDBACK
xct1 ct1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xct2 ct2 nb1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm1 sa outp ct1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low gm/ID for a linear sense over 0.25 V
xcm2 sb vcm ct1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm3 sa outn ct2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm4 sb vcm ct2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xla sa sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb sb sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc cmo sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET WHILE HELD
* With hold high the injector is off, so nothing would stop the integrator
* from winding up on the output's residual. The switches close the loop
* around each capacitor instead, so the integrator sits at its own offset and
* leaving hold starts from there. They close it through the gate tracks, which
* the channel ties to xp and xn.
xrsn outn hold gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: 0.9 V of gate drive at 1.62 V; a few hundred kohm against the gigaohm of the pseudo-resistor
xrsp outp hold gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATING AND LOAD CAPACITORS
xcip outn xp sky130_fd_pr__cap_mim_m3_1 w=70 l=72 $ 10 pF
xcin outp xn sky130_fd_pr__cap_mim_m3_1 w=70 l=72
* The output sees almost no load through the 10 pF, so a 1 pF load per side
* sets the unity-gain frequency below the folding-node pole.
xclp outp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=23 $ 1 pF
xcln outn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=23
.ends pbs_integrator
