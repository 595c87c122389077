.subckt pbs_pseudores vdd vss ap bp an bn vbn vbp

* Each pair's two followers sit in their own isolated p-well (deep n-well),
* body tied to the gate node. A body at vss would leave the pairs near the
* low rail up to ten times weaker than the replica.

* The two stack devices of a pair share their middle diffusion, and the two
* sinks their series node, so those junctions are drawn at half size.

* STACK P
xpa1 ap pg1 pm1 pm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ W/L 2 keeps the fast VSG at ss_cold near 0.62 V, under vdd/2
xpb1 pn1 pg1 pm1 pm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl1 pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on vbp, which is at vdd in fast mode and cuts the wide follower off
xpw1 pd1 pm1 pg1 pg1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slow mode, VGS -0.07 V at ff_hot, L 0.5 keeps DIBL out of the pair swing
xpf1 vdd pm1 pg1 pg1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast mode, VGS 0.67 V at ss_cold at about 100 nA
xps1 pg1 vbn pt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71 $ two in series hold the leakage floor near 2 pA at ff_hot
xpt1 pt1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa2 pn1 pg2 pm2 pm2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb2 pn2 pg2 pm2 pm2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl2 pd2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw2 pd2 pm2 pg2 pg2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf2 vdd pm2 pg2 pg2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps2 pg2 vbn pt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt2 pt2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa3 pn2 pg3 pm3 pm3 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb3 pn3 pg3 pm3 pm3 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl3 pd3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw3 pd3 pm3 pg3 pg3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf3 vdd pm3 pg3 pg3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps3 pg3 vbn pt3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt3 pt3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa4 pn3 pg4 pm4 pm4 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb4 pn4 pg4 pm4 pm4 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl4 pd4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw4 pd4 pm4 pg4 pg4 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf4 vdd pm4 pg4 pg4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps4 pg4 vbn pt4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt4 pt4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa5 pn4 pg5 pm5 pm5 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb5 pn5 pg5 pm5 pm5 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl5 pd5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw5 pd5 pm5 pg5 pg5 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf5 vdd pm5 pg5 pg5 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps5 pg5 vbn pt5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt5 pt5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa6 pn5 pg6 pm6 pm6 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb6 pn6 pg6 pm6 pm6 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl6 pd6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw6 pd6 pm6 pg6 pg6 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf6 vdd pm6 pg6 pg6 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps6 pg6 vbn pt6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt6 pt6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa7 pn6 pg7 pm7 pm7 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb7 pn7 pg7 pm7 pm7 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl7 pd7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw7 pd7 pm7 pg7 pg7 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf7 vdd pm7 pg7 pg7 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps7 pg7 vbn pt7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt7 pt7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa8 pn7 pg8 pm8 pm8 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb8 pn8 pg8 pm8 pm8 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl8 pd8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw8 pd8 pm8 pg8 pg8 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf8 vdd pm8 pg8 pg8 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps8 pg8 vbn pt8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt8 pt8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa9 pn8 pg9 pm9 pm9 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb9 pn9 pg9 pm9 pm9 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl9 pd9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw9 pd9 pm9 pg9 pg9 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf9 vdd pm9 pg9 pg9 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps9 pg9 vbn pt9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt9 pt9 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa10 pn9 pg10 pm10 pm10 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb10 pn10 pg10 pm10 pm10 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl10 pd10 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw10 pd10 pm10 pg10 pg10 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf10 vdd pm10 pg10 pg10 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps10 pg10 vbn pt10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt10 pt10 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa11 pn10 pg11 pm11 pm11 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb11 pn11 pg11 pm11 pm11 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl11 pd11 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw11 pd11 pm11 pg11 pg11 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf11 vdd pm11 pg11 pg11 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps11 pg11 vbn pt11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt11 pt11 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa12 pn11 pg12 pm12 pm12 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb12 pn12 pg12 pm12 pm12 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl12 pd12 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw12 pd12 pm12 pg12 pg12 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf12 vdd pm12 pg12 pg12 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps12 pg12 vbn pt12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt12 pt12 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa13 pn12 pg13 pm13 pm13 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb13 pn13 pg13 pm13 pm13 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl13 pd13 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw13 pd13 pm13 pg13 pg13 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf13 vdd pm13 pg13 pg13 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps13 pg13 vbn pt13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt13 pt13 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa14 pn13 pg14 pm14 pm14 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb14 pn14 pg14 pm14 pm14 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl14 pd14 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw14 pd14 pm14 pg14 pg14 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf14 vdd pm14 pg14 pg14 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps14 pg14 vbn pt14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt14 pt14 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa15 pn14 pg15 pm15 pm15 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb15 pn15 pg15 pm15 pm15 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl15 pd15 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw15 pd15 pm15 pg15 pg15 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf15 vdd pm15 pg15 pg15 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps15 pg15 vbn pt15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt15 pt15 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xpa16 pn15 pg16 pm16 pm16 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpb16 bp pg16 pm16 pm16 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xpl16 pd16 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpw16 pd16 pm16 pg16 pg16 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpf16 vdd pm16 pg16 pg16 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps16 pg16 vbn pt16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xpt16 pt16 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42

* STACK N
xna1 an ng1 nm1 nm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb1 nn1 ng1 nm1 nm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl1 nd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw1 nd1 nm1 ng1 ng1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf1 vdd nm1 ng1 ng1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns1 ng1 vbn nt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt1 nt1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna2 nn1 ng2 nm2 nm2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb2 nn2 ng2 nm2 nm2 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl2 nd2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw2 nd2 nm2 ng2 ng2 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf2 vdd nm2 ng2 ng2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns2 ng2 vbn nt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt2 nt2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna3 nn2 ng3 nm3 nm3 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb3 nn3 ng3 nm3 nm3 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl3 nd3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw3 nd3 nm3 ng3 ng3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf3 vdd nm3 ng3 ng3 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns3 ng3 vbn nt3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt3 nt3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna4 nn3 ng4 nm4 nm4 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb4 nn4 ng4 nm4 nm4 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl4 nd4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw4 nd4 nm4 ng4 ng4 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf4 vdd nm4 ng4 ng4 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns4 ng4 vbn nt4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt4 nt4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna5 nn4 ng5 nm5 nm5 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb5 nn5 ng5 nm5 nm5 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl5 nd5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw5 nd5 nm5 ng5 ng5 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf5 vdd nm5 ng5 ng5 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns5 ng5 vbn nt5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt5 nt5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna6 nn5 ng6 nm6 nm6 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb6 nn6 ng6 nm6 nm6 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl6 nd6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw6 nd6 nm6 ng6 ng6 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf6 vdd nm6 ng6 ng6 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns6 ng6 vbn nt6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt6 nt6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna7 nn6 ng7 nm7 nm7 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb7 nn7 ng7 nm7 nm7 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl7 nd7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw7 nd7 nm7 ng7 ng7 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf7 vdd nm7 ng7 ng7 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns7 ng7 vbn nt7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt7 nt7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna8 nn7 ng8 nm8 nm8 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb8 nn8 ng8 nm8 nm8 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl8 nd8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw8 nd8 nm8 ng8 ng8 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf8 vdd nm8 ng8 ng8 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns8 ng8 vbn nt8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt8 nt8 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna9 nn8 ng9 nm9 nm9 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb9 nn9 ng9 nm9 nm9 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl9 nd9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw9 nd9 nm9 ng9 ng9 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf9 vdd nm9 ng9 ng9 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns9 ng9 vbn nt9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt9 nt9 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna10 nn9 ng10 nm10 nm10 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb10 nn10 ng10 nm10 nm10 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl10 nd10 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw10 nd10 nm10 ng10 ng10 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf10 vdd nm10 ng10 ng10 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns10 ng10 vbn nt10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt10 nt10 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna11 nn10 ng11 nm11 nm11 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb11 nn11 ng11 nm11 nm11 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl11 nd11 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw11 nd11 nm11 ng11 ng11 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf11 vdd nm11 ng11 ng11 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns11 ng11 vbn nt11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt11 nt11 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna12 nn11 ng12 nm12 nm12 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb12 nn12 ng12 nm12 nm12 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl12 nd12 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw12 nd12 nm12 ng12 ng12 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf12 vdd nm12 ng12 ng12 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns12 ng12 vbn nt12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt12 nt12 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna13 nn12 ng13 nm13 nm13 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb13 nn13 ng13 nm13 nm13 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl13 nd13 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw13 nd13 nm13 ng13 ng13 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf13 vdd nm13 ng13 ng13 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns13 ng13 vbn nt13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt13 nt13 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna14 nn13 ng14 nm14 nm14 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb14 nn14 ng14 nm14 nm14 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl14 nd14 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw14 nd14 nm14 ng14 ng14 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf14 vdd nm14 ng14 ng14 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns14 ng14 vbn nt14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt14 nt14 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna15 nn14 ng15 nm15 nm15 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb15 nn15 ng15 nm15 nm15 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl15 nd15 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw15 nd15 nm15 ng15 ng15 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf15 vdd nm15 ng15 ng15 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns15 ng15 vbn nt15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt15 nt15 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42
xna16 nn15 ng16 nm16 nm16 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnb16 bn ng16 nm16 nm16 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=0.58 pd=8.58 ps=4.29
xnl16 nd16 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw16 nd16 nm16 ng16 ng16 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf16 vdd nm16 ng16 ng16 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns16 ng16 vbn nt16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.061 pd=1.42 ps=0.71
xnt16 nt16 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.061 as=0.122 pd=0.71 ps=1.42

.ends pbs_pseudores
