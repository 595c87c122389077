.subckt pbs_trimdac vdd vss fp fn ts t0 t1 t2 t3 t4 t5 t6 t7 th

* SIZES (um), from sizing/size_trimdac.py
.param wr=0.35 lu=9.08 $ the gain network's 10 kohm unit
.param lseg=400 $ long segment of the divider and the dump holder
.param wu=0.42 au=0.0609 pu=0.71 $ array unit; neighbouring units share their diffusions

* REFERENCE DIVIDER
* Four equal sections put vq at vdd/4. Only their ratio matters, so they are
* long segments rather than units.
xrd11 vdd rd11 vss sky130_fd_pr__res_high_po w={wr} l={lseg} $ about 1.5 Mohm a section, 0.3 uA at 1.8 V
xrd12 rd11 rd12 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd13 rd12 rd13 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd14 rd13 vd3 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd21 vd3 rd21 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd22 rd21 rd22 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd23 rd22 rd23 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd24 rd23 vd2 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd31 vd2 rd31 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd32 rd31 rd32 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd33 rd32 rd33 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd34 rd33 vq vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd41 vq rd41 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd42 rd41 rd42 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd43 rd42 rd43 vss sky130_fd_pr__res_high_po w={wr} l={lseg}
xrd44 rd43 vss vss sky130_fd_pr__res_high_po w={wr} l={lseg}

* DUMP HOLDER
* Bits that are off steer into dmp, the P bits in and the N bits out, so only
* their mismatch flows here. The holder keeps dmp near vdd/2, where the
* outputs sit, so a bit draws the same current whether it is on or dumped.
xrha1 vdd dmp vss sky130_fd_pr__res_high_po w={wr} l={lseg} $ 370 kohm each side, 20 nA of imbalance moves dmp by 4 mV
xrhb1 dmp vss vss sky130_fd_pr__res_high_po w={wr} l={lseg}

* ERROR AMPLIFIER
* Holds the N master's source at vq, so the reference current is vdd/4 across
* 72 units.
xta1 ta1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always-on tail of three in series, about 0.16 uA at tt, needs no start-up
xta2 ta2 vss ta1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xta3 tl vss ta2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xea ea vq tl tl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair for a low gm, so a small capacitor sets the dominant pole
xeb eo snm tl tl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla ea ea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror load
xlb eo ea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc vss eo vss vss sky130_fd_pr__nfet_01v8 w=50 l=20 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ compensation, about 8 pF

* MASTERS
* The P master is a diode pulled by the amplifier's sink, because its gate
* sits below the amplifier's output range at ss_cold. Its copy feeds the N
* master, whose source is the regulated node. A string of units in series is
* one device here, as netgen merges it, so it adds one node to a simulation.
vlp eo eg 0 $ loop probe, the sink's gate is the high-impedance side
xsk gpm eg rsk vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of the P master
xrsk1 rsk vss vss sky130_fd_pr__res_high_po w={wr} l=108 $ 100 kohm degeneration, lowers the loop gain
xrpm vdd spm vss sky130_fd_pr__res_high_po w={wr} l={72*lu} $ 72 units in series, vdd/4 across them at the reference current
xpmb kpm gpm spm spm sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128 $ 128 array units, a quarter of the P array
xpmt gpm gpm kpm spm sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xrpc vdd spc vss sky130_fd_pr__res_high_po w={wr} l={72*lu} $ 72 units in series, matched to the P master
xpcb kpc gpm spc spc sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128 $ copy of the P master into the N master
xpct gnm gpm kpc spc sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xnmt gnm gnm knm vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xnmb knm gnm snm vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128 $ 128 array units, a quarter of the N array
xrnm snm vss vss sky130_fd_pr__res_high_po w={wr} l={72*lu} $ 72 units in series, the reference string

* GATE FILTERS
* The array gates see the masters through a leakage-level pseudo-resistor and
* a large capacitor, so the reference loop's noise does not reach fp and fn.
* The switch across it closes while every line is low, which settles the
* gates after power-up and before each search. Every diffusion on gp and gn
* sits in a well tied to the driven side, to avoid leakage onto the held node.
xfp gp gpm gpm gpm sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pseudo-resistor, above 1 Gohm at every corner
xwp gp any gpm gpm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ settling switch, long so the reference loop does not see the 10 pF
xcp vdd gp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 10 pF to vdd
xfn gn gnm gnm gnm sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn gn any gnm gnm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn vss gn vss vss sky130_fd_pr__nfet_01v8 w=60 l=20 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 10 pF to vss

* P ARRAY
* Every bit is made of half-LSB units on one degenerated source node, so the
* bits divide the array current by their unit counts. A bit is one unit
* device with m and mult, which ngspice multiplies and whose mismatch draw
* the kit scales by mult. One wide device a bit would not do, because the
* kit scales its corner threshold shift with the device's total width.
xrpa vdd spa vss sky130_fd_pr__res_high_po w={wr} l={18*lu} $ 18 units in series, a quarter of the master's
xpb0 kp0 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=2 mult=2 $ 4.9 nA a unit, weak inversion
xpt0 cp0 gp kp0 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=2 mult=2 $ self-cascode top, 23 times the bottom's W/L
xpb1 kp1 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=4 mult=4
xpt1 cp1 gp kp1 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=4 mult=4
xpb2 kp2 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=8 mult=8
xpt2 cp2 gp kp2 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=8 mult=8
xpb3 kp3 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=16 mult=16
xpt3 cp3 gp kp3 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=16 mult=16
xpb4 kp4 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=32 mult=32
xpt4 cp4 gp kp4 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=32 mult=32
xpb5 kp5 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=64 mult=64
xpt5 cp5 gp kp5 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=64 mult=64
xpb6 kp6 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xpt6 cp6 gp kp6 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xpb7 kp7 gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=256 mult=256
xpt7 cp7 gp kp7 spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu} m=256 mult=256
xpbh kph gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu}
xpth cph gp kph spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu}
xpbx kpx gp spa spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} $ dummy unit, rounds the array to 512 units
xptx dmp gp kpx spa sky130_fd_pr__pfet_01v8_lvt w={wu} l=0.35 ad={au} as={au} pd={pu} ps={pu}

* N ARRAY
xrna sna vss vss sky130_fd_pr__res_high_po w={wr} l={18*lu} $ 18 units in series
xnb0 kn0 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=2 mult=2
xnt0 cn0 gn kn0 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=2 mult=2 $ self-cascode top, 16 times the bottom's W/L
xnb1 kn1 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=4 mult=4
xnt1 cn1 gn kn1 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=4 mult=4
xnb2 kn2 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=8 mult=8
xnt2 cn2 gn kn2 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=8 mult=8
xnb3 kn3 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=16 mult=16
xnt3 cn3 gn kn3 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=16 mult=16
xnb4 kn4 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=32 mult=32
xnt4 cn4 gn kn4 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=32 mult=32
xnb5 kn5 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=64 mult=64
xnt5 cn5 gn kn5 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=64 mult=64
xnb6 kn6 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xnt6 cn6 gn kn6 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=128 mult=128
xnb7 kn7 gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu} m=256 mult=256
xnt7 cn7 gn kn7 vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu} m=256 mult=256
xnbh knh gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu}
xnth cnh gn knh vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu}
xnbx knx gn sna vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=8 ad={au} as={au} pd={pu} ps={pu}
xntx dmp gn knx vss sky130_fd_pr__nfet_01v8_lvt w={wu} l=0.5 ad={au} as={au} pd={pu} ps={pu}

* STEERING
xpo0 cp0 t0b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on switch, widened with the bit to keep its drop near 10 mV at ss_cold
xpd0 cp0 t0b dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump switch, same drop, so a dumped bit keeps its share
xno0 cn0 t0 nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd0 cn0 t0 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo1 cp1 t1b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd1 cp1 t1b dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno1 cn1 t1 nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd1 cn1 t1 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo2 cp2 t2b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 cp2 t2b dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno2 cn2 t2 nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd2 cn2 t2 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo3 cp3 t3b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 cp3 t3b dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno3 cn3 t3 nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd3 cn3 t3 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo4 cp4 t4b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 cp4 t4b dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno4 cn4 t4 nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd4 cn4 t4 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpo5 cp5 t5b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd5 cp5 t5b dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xno5 cn5 t5 nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd5 cn5 t5 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpo6 cp6 t6b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd6 cp6 t6b dmp vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xno6 cn6 t6 nbus vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnd6 cn6 t6 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpo7 cp7 t7b pbus vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpd7 cp7 t7b dmp vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xno7 cn7 t7 nbus vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnd7 cn7 t7 dmp vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpoh cph thb pbus vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdh cph thb dmp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoh cnh th nbus vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndh cnh th dmp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SIGN
xsp0 fp ts pbus vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA at most, about 10 mV of drop at ss_cold
xsp1 fn tsb pbus vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn0 fn tsb nbus vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1 fp ts nbus vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
