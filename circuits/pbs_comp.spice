* Clocked comparator on the channel outputs: static preamplifier, StrongARM latch and SR latch.
.subckt pbs_comp vdd vss inp inn clk en comp

* SIZES (um), from sizing/size_comp.py
.param wi=12 li=1 rul=270

* ENABLE AND CLOCK
* Every PMOS is at least 0.25 um long: at L 0.15 the off devices leaked
* 0.6 uA at ff_hot with the comparator disabled.
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
* eval is high while the clock is low and en is high
xevn1 eval clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-down
xevn2 eval enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-down
xevp1 evm clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series drive the latch tail and reset gates
xevp2 eval enb evm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with xevp1

* BIAS
* The reference current is set by vdd across a poly string, so the load drop
* is a resistor ratio times (vdd - VGS) and follows the supply with the output common mode.
xbsw rb0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, 20 mV at 1 uA
xrb1 rb0 rb1 vss sky130_fd_pr__res_high_po w=0.35 l={rul} $ reference string, five load units, about 1.25 Mohm
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l={rul}
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l={rul}
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l={rul}
xrb5 rb4 nb vss sky130_fd_pr__res_high_po w=0.35 l={rul}
xbd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode, about 0.5 uA/um
xboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the tail off while disabled

* PREAMPLIFIER
xta ps nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, four reference units, about 0.1 V of saturation
xtb ps nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtc ps nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtd ps nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xia pa inp ps vss sky130_fd_pr__nfet_01v8 w={wi} l={li} nf=2 ad={0.29*wi/2} as={0.29*wi/2} pd={wi+0.58} ps={wi+0.58} $ 12 um2 for 1.4 mV pair sigma, standard Vt leaves 0.14 V for the tail at ss_cold
xib pb inn ps vss sky130_fd_pr__nfet_01v8 w={wi} l={li} nf=2 ad={0.29*wi/2} as={0.29*wi/2} pd={wi+0.58} ps={wi+0.58}
xrla vdd pa vss sky130_fd_pr__res_high_po w=0.35 l={rul} $ 250 kohm, 0.5 V drop and a gain near 10 at tt
xrlb vdd pb vss sky130_fd_pr__res_high_po w=0.35 l={rul}

* LATCH
* pb above pa (inp above inn) pulls xb down first.
xlt lt eval vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
xla da pa lt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, its offset divided by the preamplifier gain
xlb db pb lt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna xa xb da vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, L 0.5 for matching
xnb xb xa db vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, L 0.5 for matching
xpb xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra xa eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
xrb xb eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrc da eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ resets the inner nodes too, so no charge is left from the last decision
xrd db eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT LATCH
* Inverters keep the SR latch's state off the latch outputs.
xsn sb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xsp sb xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrn rs xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp rs xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqn1 q rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR SR latch
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqp1 qm rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqp2 q qb qm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqbn1 qb sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqbp1 qbm sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xqbp2 qb q qbm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* OUTPUT
* comp = en and not qb, so it is low while disabled
xon1 comp qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR output stage
xon2 comp enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop1 com qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic's input and its wire
xop2 comp enb com vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pbs_comp
