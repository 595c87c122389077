.subckt pbs_ota vdd vss inp inn outp outn vcm ib cmo cmi

* SIZES (um), from sizing/size_ota.py
.param wb=20 lb=2
.param wnb=10 lnb=2
.param wlv=1 llv=4 wpl=4
.param wt=62 lt=2
.param w1=100 l1=1
.param wc=20 lc=0.5
.param wl=41.5 ll=2
.param w2=70 l2=1
.param ws=100 ls=2
.param wcd=20 wcm=10 lcm=1 wct=15 wq=3 lq=8
.param ccw=30 ccl=30 rzl=5 rsl=1077 rdl=35 csw=7

* BIAS
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58} $ 10 uA reference diode, long L for matching
xpn nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wb} l={lb} ad={0.29*wb} as={0.29*wb} pd={2*wb+0.58} ps={2*wb+0.58} $ copies ib into the NMOS bias branch
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w={wnb} l={lnb} ad={0.29*wnb} as={0.29*wnb} pd={2*wnb+0.58} ps={2*wnb+0.58} $ gm/ID 14 at 10 uA, L 2 for output resistance

* CASCODE GATE
* A regular-Vt diode on the tail node holds the cascode gates a fixed step
* above the tail, so the input pair keeps about 0.25 V across it at every
* corner and input common mode.
xpl ncas ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wpl} l={lb} ad={0.29*wpl} as={0.29*wpl} pd={2*wpl+0.58} ps={2*wpl+0.58} $ 2 uA into the cascode-gate diode
xlv ncas ncas tail vss sky130_fd_pr__nfet_01v8 w={wlv} l={llv} ad={0.29*wlv} as={0.29*wlv} pd={2*wlv+0.58} ps={2*wlv+0.58} $ weak regular-Vt diode holds the cascodes about 0.25 V above the tail

* FIRST STAGE
xt tail nb vss vss sky130_fd_pr__nfet_01v8 w={wt} l={lt} ad={0.29*wt} as={0.29*wt} pd={2*wt+0.58} ps={2*wt+0.58} $ 60 uA tail, wide so it keeps 0.26 V at ss_cold
x1a da inp tail vss sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1} ad={0.29*w1} as={0.29*w1} pd={2*w1+0.58} ps={2*w1+0.58} $ gm/ID 21.5 at 30 uA, 100 um2 for flicker noise and offset
x1b db inn tail vss sky130_fd_pr__nfet_01v8_lvt w={w1} l={l1} ad={0.29*w1} as={0.29*w1} pd={2*w1+0.58} ps={2*w1+0.58} $ matched to x1a
xca ga ncas da vss sky130_fd_pr__nfet_01v8_lvt w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58} $ gm/ID 18.5 cascode, shields the pair from the Miller node
xcb gb ncas db vss sky130_fd_pr__nfet_01v8_lvt w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58} $ matched to xca
xla ga cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l={ll} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58} $ gm/ID 7.5 load, L 2 for gain and low noise
xlb gb cmi vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wl} l={ll} ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58} $ matched to xla

* SECOND STAGE
x2a outp ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w2} l={l2} ad={0.29*w2} as={0.29*w2} pd={2*w2+0.58} ps={2*w2+0.58} $ gm/ID 8 at 100 uA, sets the second pole above GBW
x2b outn gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w2} l={l2} ad={0.29*w2} as={0.29*w2} pd={2*w2+0.58} ps={2*w2+0.58} $ matched to x2a
xsa outp nb vss vss sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} $ 100 uA sink, copy of nb
xsb outn nb vss vss sky130_fd_pr__nfet_01v8 w={ws} l={ls} ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58} $ matched to xsa

* MILLER COMPENSATION
xrza ga za vss sky130_fd_pr__res_high_po w=1 l={rzl} $ nulling resistor above 1/gm2, zero in the left half plane
xrzb gb zb vss sky130_fd_pr__res_high_po w=1 l={rzl} $ matched to xrza
xcca za outp sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccl} $ Cc 1.8 pF for about 50 MHz with gm1
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccl} $ matched to xcca

* CMFB
* The CMFB pair has its own tail, so it can still shut the first-stage loads
* off when the outputs sit at ground and the input pair is starved. The
* degeneration resistor sets the common-mode loop bandwidth.
xrsa outp cms vss sky130_fd_pr__res_high_po w=0.35 l={rsl} $ output sensing, about 1 Mohm per side
xrsb outn cms vss sky130_fd_pr__res_high_po w=0.35 l={rsl} $ matched to xrsa
xcsa outp cms sky130_fd_pr__cap_mim_m3_1 w={csw} l={csw} $ feed-forward across the sensing resistor
xcsb outn cms sky130_fd_pr__cap_mim_m3_1 w={csw} l={csw} $ matched to xcsa
xm1 cmo cms cta vss sky130_fd_pr__nfet_01v8_lvt w={wcm} l={lcm} ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58} $ CMFB pair, 22 uS for a 4 MHz common-mode loop
xm2 cmx vcm ctb vss sky130_fd_pr__nfet_01v8_lvt w={wcm} l={lcm} ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58} $ matched to xm1
xrd cta ctb vss sky130_fd_pr__res_high_po w=0.35 l={rdl} $ degeneration widens the CMFB input range
xta cta nb vss vss sky130_fd_pr__nfet_01v8 w={wct} l={lnb} ad={0.29*wct} as={0.29*wct} pd={2*wct+0.58} ps={2*wct+0.58} $ CMFB tail half, copy of nb
xtb ctb nb vss vss sky130_fd_pr__nfet_01v8 w={wct} l={lnb} ad={0.29*wct} as={0.29*wct} pd={2*wct+0.58} ps={2*wct+0.58} $ matched to xta
xda cmo cmo vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wcd} l={ll} ad={0.29*wcd} as={0.29*wcd} pd={2*wcd+0.58} ps={2*wcd+0.58} $ CMFB diode, load ratio 2.08
xdb cmx cmx vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wcd} l={ll} ad={0.29*wcd} as={0.29*wcd} pd={2*wcd+0.58} ps={2*wcd+0.58} $ matched to xda

* START-UP SINKS
* About 1 uA on each first-stage output. With the outputs at ground the CMFB
* turns the loads off, and this is then the only current left there, so the
* second stage turns on even with the input pair off. The long channel keeps
* their flicker noise out of the input-referred figure.
xqa ga nb vss vss sky130_fd_pr__nfet_01v8 w={wq} l={lq} ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58} $ 1 uA start-up sink, turns the second stage on with the loads off
xqb gb nb vss vss sky130_fd_pr__nfet_01v8 w={wq} l={lq} ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58} $ matched to xqa

.ends pbs_ota
