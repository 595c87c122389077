.subckt pbs_trimdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th eo eg

* SIZES (um), from sizing/size_trimdac.py
.param wr=0.35 $ resistor width, the gain network's
.param lq=400 $ reference divider section
.param lm=336 $ master degeneration, vdd/8 at about 0.67 uA
.param la=75 $ array degeneration, the master's over 4.5 for four segments and two quarter copies

* REFERENCE DIVIDER
* Eight equal sections put vq at vdd/8, so the reference current is a
* resistor ratio times vdd.
xrq1 vdd rq1 vss sky130_fd_pr__res_high_po w={wr} l={lq} $ about 3 Mohm in all, 0.6 uA at 1.8 V
xrq2 rq1 rq2 vss sky130_fd_pr__res_high_po w={wr} l={lq}
xrq3 rq2 rq3 vss sky130_fd_pr__res_high_po w={wr} l={lq}
xrq4 rq3 rq4 vss sky130_fd_pr__res_high_po w={wr} l={lq}
xrq5 rq4 rq5 vss sky130_fd_pr__res_high_po w={wr} l={lq}
xrq6 rq5 rq6 vss sky130_fd_pr__res_high_po w={wr} l={lq}
xrq7 rq6 vq vss sky130_fd_pr__res_high_po w={wr} l={lq}
xrq8 vq vss vss sky130_fd_pr__res_high_po w={wr} l={lq}

* DIVIDER TAPS
* The taps set the first divider level of each side about 0.25 V beyond the
* outputs. A separate string keeps the bias branches' imbalance off vq.
xrt1 vdd rt1 vss sky130_fd_pr__res_high_po w={wr} l=560 $ tapp at 0.65 vdd
xrt2 rt1 tapp vss sky130_fd_pr__res_high_po w={wr} l=560
xrt3 tapp rt2 vss sky130_fd_pr__res_high_po w={wr} l=552
xrt4 rt2 tapn vss sky130_fd_pr__res_high_po w={wr} l=552 $ tapn at 0.305 vdd
xrt5 tapn rt3 vss sky130_fd_pr__res_high_po w={wr} l=488
xrt6 rt3 vss vss sky130_fd_pr__res_high_po w={wr} l=488

* DUMP HOLDER
* Units that are off go to dmp, the P units in and the N units out, so only
* their mismatch flows here.
xrha vdd dmp vss sky130_fd_pr__res_high_po w={wr} l=1200 $ 1.1 Mohm a side, 50 nA of imbalance moves dmp by 28 mV
xrhb dmp vss vss sky130_fd_pr__res_high_po w={wr} l=1200

* ERROR AMPLIFIER
* Holds the N master's source at vq. Its output eo reaches the sink's gate eg
* outside the block, where the stability bench opens the loop.
xta1 ta1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on tail of three in series, needs no start-up
xta2 ta2 vss ta1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xta3 tl vss ta2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xea ea vq tl tl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair for a low gm, so a small capacitor sets the dominant pole
xeb eo snm tl tl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla ea ea vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ low-Vt mirror, so the pair keeps its drop with inputs at vdd/8
xlb eo ea vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc vss eo vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ compensation, about 8 pF, one finger

* MASTERS
* The P master is a diode pulled by the amplifier's sink. Its copy feeds the N
* master, whose source is the regulated node. Each master is one segment unit.
xsk gpm eg rsk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of the P master
xrsk rsk vss vss sky130_fd_pr__res_high_po w={wr} l=108 $ 100 kohm degeneration, lowers the loop gain
xrpm vdd spm vss sky130_fd_pr__res_high_po w={wr} l={lm}
xpmb kpm gpm spm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpmt gpm gpm kpm vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrpc vdd spc vss sky130_fd_pr__res_high_po w={wr} l={lm}
xpcb kpc gpm spc vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of the P master into the N master
xpct gnm gpm kpc vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xnmt gnm gnm knm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xnmb knm gnm snm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnm snm vss vss sky130_fd_pr__res_high_po w={wr} l={lm} $ vdd/8 across it sets the segment current

* GATE FILTERS
* The segment gates see the masters through a leakage-level pseudo-resistor
* and 10 pF, so the reference loop's noise does not reach fp and fn. The
* switch across it closes while every line is low, which settles the gates
* after power-up and before each search.
xfp gp gpm gpm gpm sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor, above 1 Gohm at every corner
xwp gp any gpm gpm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settling switch, long so the reference loop does not see the 10 pF
xcp vdd gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 10 pF to vdd, one finger
xfn gn gnm gnm gnm sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn gn any gnm gnm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn vss gn vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=120.58 ps=120.58

* ARRAY DEGENERATION
xrpa vdd spa vss sky130_fd_pr__res_high_po w={wr} l={la}
xrna sna vss vss sky130_fd_pr__res_high_po w={wr} l={la}

* DIVIDER BIAS
* A first-level unit as a diode with its source on the tap gives each side's
* divider gate. Quarter-size copies of the segment feed it, and the tap takes
* their mismatch.
xbpb kbp gp spa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of a P segment
xbpt tapp gp kbp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrpp vgp vgp tapp vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ P first-level unit, at four times its density
xbqt vgp gn kbq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbqb kbq gn sna vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of an N segment
xbnb kbn gp spa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbnt vgn gp kbn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
xrpn vgn vgn tapn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ N first-level unit
xbmt tapn gn kbm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbmb kbm gn sna vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P SEGMENTS
* Four equal self-cascoded sources of 64 LSB. The top is 27 times the bottom's
* W/L at the shortest length, so a segment moves by under 0.3 % between the
* outputs and the divider without a wide drain on fp and fn.
xspb0 kp0 gp spa vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 0.67 uA at tt, moderate inversion
xspt0 cp0 gp kp0 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ weak-inversion top
xspb1 kp1 gp spa vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xspt1 cp1 gp kp1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xspb2 kp2 gp spa vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xspt2 cp2 gp kp2 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xspb3 kp3 gp spa vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xspt3 cp3 gp kp3 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* P STEERING
* Segment j goes to pbus below the code k of t7 and t6, to the divider at k
* and to dmp above it. The divider is fed by the next segment, so the DAC is
* monotonic whatever the segments' mismatch.
xsp00t pbus t7b cp0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV at 625 nA and ss_cold
xsp00c p0a t7 cp0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp01t pbus t6b p0a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp01c lp1 t6 p0a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp10t pbus t7b cp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp10c p1a t7 cp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp11t dmp t6 p1a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp11c lp1 t6b p1a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp20t dmp t7 cp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp20c p2a t7b cp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp21t pbus t6b p2a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp21c lp1 t6 p2a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp30t dmp t7 cp3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp30c p3a t7b cp3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp31t dmp t6 p3a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp31c lp1 t6b p3a vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* P DIVIDER, FIRST LEVEL
* Sixteen equal units of 4 LSB share the segment's current: eight for t5,
* four for t4, two for t3, one for t2 and one that feeds the second level.
* Every unit is saturated, so its drain does not set its share.
xup00 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 280 um2, 0.8 % a unit over mismatch
xup01 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup02 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup03 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup04 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup05 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup06 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup07 dp5 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup08 dp4 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup09 dp4 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup10 dp4 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup11 dp4 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup12 dp3 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup13 dp3 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup14 dp2 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=20 ad=4.06 as=4.06 pd=28.58 ps=28.58
xup15 lp2 vgp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=14.25 l=20 ad=4.1325 as=4.1325 pd=29.08 ps=29.08 $ 1.8 % wider, for the 0.1 V less across it at the second level's node

* P DIVIDER, SECOND LEVEL
* Eight units of 0.5 LSB share the feed: four for t1, two for t0, one for th
* and one always dumped. Their density is a twentieth of the first level's,
* so lp2 sits 0.12 to 0.15 V under lp1 and every first-level unit stays
* saturated.
xuq0 dp1 vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq1 dp1 vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq2 dp1 vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq3 dp1 vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq4 dp0 vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq5 dp0 vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq6 dph vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xuq7 dmp vgp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* P UNIT SWITCHES
xop5 pbus t5b dp5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp5 dmp t5 dp5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop4 pbus t4b dp4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp4 dmp t4 dp4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop3 pbus t3b dp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp3 dmp t3 dp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop2 pbus t2b dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 dmp t2 dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop1 pbus t1b dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 dmp t1 dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop0 pbus t0b dp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp0 dmp t0 dp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoph pbus thb dph vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdph dmp th dph vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N SEGMENTS
xsnb0 kn0 gn sna vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long and narrow, so the top can be small
xsnt0 cn0 gn kn0 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ top at 96 times the bottom's W/L
xsnb1 kn1 gn sna vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnt1 cn1 gn kn1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsnb2 kn2 gn sna vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnt2 cn2 gn kn2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsnb3 kn3 gn sna vss sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnt3 cn3 gn kn3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* N STEERING
xsn00t nbus t7 cn0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn00c n0a t7b cn0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn01t nbus t6 n0a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn01c ln1 t6b n0a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn10t nbus t7 cn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn10c n1a t7b cn1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn11t dmp t6b n1a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn11c ln1 t6 n1a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn20t dmp t7b cn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn20c n2a t7 cn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn21t nbus t6 n2a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn21c ln1 t6b n2a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn30t dmp t7b cn3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn30c n3a t7 cn3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn31t dmp t6b n3a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn31c ln1 t6 n3a vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N DIVIDER, FIRST LEVEL
xun00 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 140 um2, 1.1 % a unit over mismatch
xun01 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun02 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun03 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun04 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun05 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun06 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun07 dn5 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun08 dn4 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun09 dn4 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun10 dn4 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun11 dn4 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun12 dn3 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun13 dn3 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun14 dn2 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58
xun15 ln2 vgn ln1 vss sky130_fd_pr__nfet_01v8_lvt w=7.225 l=20 ad=2.0953 as=2.0953 pd=15.03 ps=15.03 $ 3.2 % wider, for the drop it loses to ln2

* N DIVIDER, SECOND LEVEL
xvn0 dn1 vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ a ninetieth of the first level's density, ln2 0.09 to 0.15 V over ln1
xvn1 dn1 vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvn2 dn1 vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvn3 dn1 vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvn4 dn0 vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvn5 dn0 vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvn6 dnh vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvn7 dmp vgn ln2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* N UNIT SWITCHES
xon5 nbus t5 dn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn5 dmp t5b dn5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon4 nbus t4 dn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn4 dmp t4b dn4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon3 nbus t3 dn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn3 dmp t3b dn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2 nbus t2 dn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2 dmp t2b dn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon1 nbus t1 dn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1 dmp t1b dn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon0 nbus t0 dn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0 dmp t0b dn0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonh nbus th dnh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnh dmp thb dnh vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SIGN
xsg0 fp ts pbus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.6 uA at most, under 10 mV at ss_cold
xsg1 fn tsb pbus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsg2 fn tsb nbus vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsg3 fp ts nbus vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOGIC
xitsp tsb ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xitsn tsb ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit3p t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit3n t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit4p t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit4n t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit5p t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit5n t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit6p t6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit6n t6b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit7p t7b t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xit7n t7b t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xithp thb th vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xithn thb th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* any is high while some line is high: three NOR3 and a NAND4 with thb
xr0p1 r0a ts vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0p2 r0b t0 r0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0p3 nr0 t1 r0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0n1 nr0 ts vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0n2 nr0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0n3 nr0 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p1 r1a t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p2 r1b t3 r1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p3 nr1 t4 r1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n1 nr1 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n2 nr1 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n3 nr1 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p1 r2a t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p2 r2b t6 r2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p3 nr2 t7 r2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n1 nr2 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n2 nr2 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n3 nr2 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p any nr0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p any nr1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p any nr2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4p any thb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1n any nr0 an1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n an1 nr1 an2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3n an2 nr2 an3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4n an3 thb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pbs_trimdac
