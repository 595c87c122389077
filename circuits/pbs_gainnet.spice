.subckt pbs_gainnet vdd vss inp inn vsp vsn fp fn outp outn sel0 sel1 sel2 sel3 sel4

* SIZES (um), from sizing/size_gainnet.py
.param wr=0.35 lu=9.08 l1=8.98 $ 10 kohm unit at w 0.35, R1 one unit less 100 ohm
.param wfs=12 wss=20 lsw=0.15 $ switch widths from the on-resistance budget at ss_cold
.param cfw=8.31 cfl=8.31
.param wdn=1 wdp=2 ldr=0.15 $ drivers: 0.2 to 0.43 ns into the switch gates, sizing/delay_sweep.py

* INPUT STRING, SIDE P
* Every resistor is built from the same 10 kohm unit, so the gain is a unit
* count. R1 is one unit less the 100 ohm bench source.
xr1p inp t1p vss sky130_fd_pr__res_high_po w={wr} l={l1} $ one 10 kohm unit less the 100 ohm source
xr2p1 t1p t2p vss sky130_fd_pr__res_high_po w={wr} l={lu} $ 10 kohm unit, every resistor is built from it so the gain is a unit count
xr3p1 t2p s3p1 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr3p2 s3p1 t3p vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4p1 t3p s4p1 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4p2 s4p1 s4p2 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4p3 s4p2 s4p3 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4p4 s4p3 t4p vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p1 t4p s5p1 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p2 s5p1 s5p2 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p3 s5p2 s5p3 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p4 s5p3 s5p4 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p5 s5p4 s5p5 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p6 s5p5 s5p6 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p7 s5p6 s5p7 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5p8 s5p7 t5p vss sky130_fd_pr__res_high_po w={wr} l={lu}

* INPUT STRING, SIDE N
xr1n inn t1n vss sky130_fd_pr__res_high_po w={wr} l={l1} $ matched to xr1p
xr2n1 t1n t2n vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr3n1 t2n s3n1 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr3n2 s3n1 t3n vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4n1 t3n s4n1 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4n2 s4n1 s4n2 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4n3 s4n2 s4n3 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr4n4 s4n3 t4n vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n1 t4n s5n1 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n2 s5n1 s5n2 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n3 s5n2 s5n3 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n4 s5n3 s5n4 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n5 s5n4 s5n5 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n6 s5n5 s5n6 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n7 s5n6 s5n7 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xr5n8 s5n7 t5n vss sky130_fd_pr__res_high_po w={wr} l={lu}

* FEEDBACK, fp TO outn
xrfp1 fp rfp1 vss sky130_fd_pr__res_high_po w={wr} l={lu} $ Rf is 64 units, segmented so its distributed capacitance is seen
xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp4 rfp3 rfp4 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp5 rfp4 rfp5 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp6 rfp5 rfp6 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp7 rfp6 rfp7 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp8 rfp7 rfp8 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp9 rfp8 rfp9 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp10 rfp9 rfp10 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp11 rfp10 rfp11 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp12 rfp11 rfp12 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp13 rfp12 rfp13 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp14 rfp13 rfp14 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp15 rfp14 rfp15 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp16 rfp15 rfp16 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp17 rfp16 rfp17 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp18 rfp17 rfp18 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp19 rfp18 rfp19 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp20 rfp19 rfp20 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp21 rfp20 rfp21 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp22 rfp21 rfp22 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp23 rfp22 rfp23 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp24 rfp23 rfp24 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp25 rfp24 rfp25 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp26 rfp25 rfp26 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp27 rfp26 rfp27 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp28 rfp27 rfp28 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp29 rfp28 rfp29 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp30 rfp29 rfp30 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp31 rfp30 rfp31 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp32 rfp31 rfp32 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp33 rfp32 rfp33 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp34 rfp33 rfp34 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp35 rfp34 rfp35 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp36 rfp35 rfp36 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp37 rfp36 rfp37 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp38 rfp37 rfp38 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp39 rfp38 rfp39 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp40 rfp39 rfp40 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp41 rfp40 rfp41 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp42 rfp41 rfp42 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp43 rfp42 rfp43 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp44 rfp43 rfp44 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp45 rfp44 rfp45 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp46 rfp45 rfp46 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp47 rfp46 rfp47 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp48 rfp47 rfp48 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp49 rfp48 rfp49 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp50 rfp49 rfp50 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp51 rfp50 rfp51 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp52 rfp51 rfp52 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp53 rfp52 rfp53 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp54 rfp53 rfp54 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp55 rfp54 rfp55 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp56 rfp55 rfp56 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp57 rfp56 rfp57 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp58 rfp57 rfp58 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp59 rfp58 rfp59 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp60 rfp59 rfp60 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp61 rfp60 rfp61 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp62 rfp61 rfp62 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp63 rfp62 rfp63 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfp64 rfp63 outn vss sky130_fd_pr__res_high_po w={wr} l={lu}
xcfp fp outn sky130_fd_pr__cap_mim_m3_1 w={cfw} l={cfl} $ Cf about 140 fF, Rf*Cf = C_vg*(Rin||Rf) at code 0

* FEEDBACK, fn TO outp
xrfn1 fn rfn1 vss sky130_fd_pr__res_high_po w={wr} l={lu} $ matched to xrfp1
xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn4 rfn3 rfn4 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn5 rfn4 rfn5 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn6 rfn5 rfn6 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn7 rfn6 rfn7 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn8 rfn7 rfn8 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn9 rfn8 rfn9 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn10 rfn9 rfn10 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn11 rfn10 rfn11 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn12 rfn11 rfn12 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn13 rfn12 rfn13 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn14 rfn13 rfn14 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn15 rfn14 rfn15 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn16 rfn15 rfn16 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn17 rfn16 rfn17 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn18 rfn17 rfn18 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn19 rfn18 rfn19 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn20 rfn19 rfn20 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn21 rfn20 rfn21 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn22 rfn21 rfn22 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn23 rfn22 rfn23 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn24 rfn23 rfn24 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn25 rfn24 rfn25 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn26 rfn25 rfn26 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn27 rfn26 rfn27 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn28 rfn27 rfn28 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn29 rfn28 rfn29 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn30 rfn29 rfn30 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn31 rfn30 rfn31 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn32 rfn31 rfn32 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn33 rfn32 rfn33 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn34 rfn33 rfn34 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn35 rfn34 rfn35 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn36 rfn35 rfn36 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn37 rfn36 rfn37 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn38 rfn37 rfn38 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn39 rfn38 rfn39 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn40 rfn39 rfn40 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn41 rfn40 rfn41 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn42 rfn41 rfn42 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn43 rfn42 rfn43 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn44 rfn43 rfn44 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn45 rfn44 rfn45 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn46 rfn45 rfn46 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn47 rfn46 rfn47 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn48 rfn47 rfn48 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn49 rfn48 rfn49 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn50 rfn49 rfn50 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn51 rfn50 rfn51 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn52 rfn51 rfn52 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn53 rfn52 rfn53 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn54 rfn53 rfn54 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn55 rfn54 rfn55 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn56 rfn55 rfn56 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn57 rfn56 rfn57 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn58 rfn57 rfn58 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn59 rfn58 rfn59 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn60 rfn59 rfn60 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn61 rfn60 rfn61 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn62 rfn61 rfn62 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn63 rfn62 rfn63 vss sky130_fd_pr__res_high_po w={wr} l={lu}
xrfn64 rfn63 outp vss sky130_fd_pr__res_high_po w={wr} l={lu}
xcfn fn outp sky130_fd_pr__cap_mim_m3_1 w={cfw} l={cfl} $ matched to xcfp

* TAP SWITCHES
* Low-Vt NMOS alone: at vdd/2 on a 1.62 V supply a PMOS adds little conductance
* at ss_cold, and one gate polarity keeps the drivers simple.
xfp0 t5p g0 fp vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58} $ force switch, 1.1 kohm at ss_cold against 2 kohm
xsp0 t5p g0 vsp vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58} $ sense switch, 0.65 kohm at ss_cold against 1 kohm
xfn0 t5n g0 fn vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsn0 t5n g0 vsn vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfp1 t4p g1 fp vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsp1 t4p g1 vsp vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfn1 t4n g1 fn vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsn1 t4n g1 vsn vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfp2 t3p g2 fp vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsp2 t3p g2 vsp vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfn2 t3n g2 fn vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsn2 t3n g2 vsn vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfp3 t2p g3 fp vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsp3 t2p g3 vsp vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfn3 t2n g3 fn vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsn3 t2n g3 vsn vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfp4 t1p g4 fp vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsp4 t1p g4 vsp vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}
xfn4 t1n g4 fn vss sky130_fd_pr__nfet_01v8_lvt w={wfs} l={lsw} ad={0.29*wfs} as={0.29*wfs} pd={2*wfs+0.58} ps={2*wfs+0.58}
xsn4 t1n g4 vsn vss sky130_fd_pr__nfet_01v8_lvt w={wss} l={lsw} ad={0.29*wss} as={0.29*wss} pd={2*wss+0.58} ps={2*wss+0.58}

* SWITCH DRIVERS
xdn0a b0 sel0 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp0a b0 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn0b g0 b0 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp0b g0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn1a b1 sel1 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp1a b1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn1b g1 b1 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp1b g1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn2a b2 sel2 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp2a b2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn2b g2 b2 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp2b g2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn3a b3 sel3 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp3a b3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn3b g3 b3 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp3b g3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn4a b4 sel4 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp4a b4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}
xdn4b g4 b4 vss vss sky130_fd_pr__nfet_01v8 w={wdn} l={ldr} ad={0.29*wdn} as={0.29*wdn} pd={2*wdn+0.58} ps={2*wdn+0.58}
xdp4b g4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w={wdp} l={ldr} ad={0.29*wdp} as={0.29*wdp} pd={2*wdp+0.58} ps={2*wdp+0.58}

.ends pbs_gainnet
