loop gains of the main amplifier and the integrator by double injection (Tian)
.include $ROOT/circuits/pbs_channel.spice

* Injection levels, one loop at a time: main differential (mdv, mdi), main
* common mode (mcv, mci), integrator differential (idv, idi), integrator
* common mode (icv, ici), replica bias (rbv, rbi), trim DAC reference (dav,
* dai). Modes: 0 slow, 1 fast, 2 to 4 the exit steps.
.param code=4 mode=0
.param mdv=0 mdi=0 mcv=0 mci=0 idv=0 idi=0 icv=0 ici=0 rbv=0 rbi=0 dav=0 dai=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* SOURCE, 100 OHM PER SIDE
vip srcp 0 dc {vdd/2 + 0.02}
vin srcn 0 dc {vdd/2 - 0.02}
rsp srcp inp 100
rsn srcn inn 100

* GAIN PINS AND MODE
vsel0 sel0 0 {code == 0 ? vdd : 0}
vsel1 sel1 0 {code == 1 ? vdd : 0}
vsel2 sel2 0 {code == 2 ? vdd : 0}
vsel3 sel3 0 {code == 3 ? vdd : 0}
vsel4 sel4 0 {code == 4 ? vdd : 0}
vfast fast 0 {mode == 1 ? vdd : 0}
vstep1 step1 0 {mode == 2 ? vdd : 0}
vstep2 step2 0 {mode == 3 ? vdd : 0}
vstep3 step3 0 {mode == 4 ? vdd : 0}

* ADC LOAD
clp outp 0 2p
cln outn 0 2p

* CHANNEL WITH ITS LOOPS OPEN AT THE PROBES
* Same leaves and wiring as pbs_channel. Each probe is a zero-volt source from
* the driving side (x) to the loaded side (y), with a current injected into y.
xbias vdd 0 ibias vcm ib_ota ib_int ib_inj ib_rep pbs_bias
xgain vdd 0 inp inn vsp vsn fp fn outp outn sel0 sel1 sel2 sel3 sel4 pbs_gainnet
xota vdd 0 ota_inp ota_inn outp outn vcm ib_ota ota_cmo ota_cmi pbs_ota
xrep vdd 0 ib_rep fast step1 step2 step3 vbo vbn vbp pbs_replica
xpr vdd 0 outp sump outn sumn vbn vbp pbs_pseudores
xint vdd 0 sump sumn int_gp int_gn intp intn vcm ib_int int_cmo int_cmi hold pbs_integrator
xinj vdd 0 intp intn fp fn ib_inj hold pbs_injector
xdac vdd 0 fp fn 0 0 0 0 0 0 0 0 0 dac_th dac_eo dac_eg pbs_trimdac
xcomp vdd 0 outp outn 0 0 comp pbs_comp
ce_comp_outp outp 0 9f
ce_comp_outn outn 0 9f

vprobe_mp ota_inp vsp dc 0 ac {mdv/2}
vprobe_mn ota_inn vsn dc 0 ac {-mdv/2}
iprobe_mp 0 ota_inp dc 0 ac {mdi/2}
iprobe_mn 0 ota_inn dc 0 ac {-mdi/2}
vprobe_mc ota_cmi ota_cmo dc 0 ac {mcv}
iprobe_mc 0 ota_cmi dc 0 ac {mci}
vprobe_ip int_gp sump dc 0 ac {idv/2}
vprobe_in int_gn sumn dc 0 ac {-idv/2}
iprobe_ip 0 int_gp dc 0 ac {idi/2}
iprobe_in 0 int_gn dc 0 ac {-idi/2}
vprobe_ic int_cmi int_cmo dc 0 ac {icv}
iprobe_ic 0 int_cmi dc 0 ac {ici}
vprobe_rb vbn vbo dc 0 ac {rbv}
iprobe_rb 0 vbn dc 0 ac {rbi}
vprobe_da dac_eg dac_eo dc 0 ac {dav}
iprobe_da 0 dac_eg dc 0 ac {dai}

* TRIM LINE FOR THE DAC LOOP
* Every line low closes the DAC's gate-filter switches onto its masters, and
* one line high opens them, so its loop runs in both states.
vdac_th dac_th 0 0

* SERVO RUNNING
vhold hold 0 0

* WIRE LOADS
* The same as pbs_channel's, from layout/floorplan.py.
cw_dac_loop dac_eo 0 6f
cw_fn fn 0 39f
cw_fp fp 0 38f
cw_hold hold 0 19f
cw_ib_inj ib_inj 0 20f
cw_ib_int ib_int 0 22f
cw_ib_ota ib_ota 0 10f
cw_ib_rep ib_rep 0 30f
cw_int_cm int_cmo 0 7f
cw_intn intn 0 11f
cw_intp intp 0 11f
cw_ota_cm ota_cmo 0 9f
cw_outn outn 0 48f
cw_outp outp 0 50f
cw_sumn sumn 0 18f
cw_sump sump 0 21f
cw_vbn vbn 0 37f
cw_vbp vbp 0 34f
cw_vcm vcm 0 29f
cw_vsn vsn 0 12f
cw_vsp vsp 0 12f

* The supply for the select and mode levels, read without an operating point.
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set vsupply = "$&supply_v"
* Every level is altered in place. alterparam would need a reset, and each
* reset expands the whole netlist again (28 of them a run). The parameters
* above set the starting state: code 4, slow mode, every probe at zero.

* MAIN DIFFERENTIAL LOOP, EACH CODE
foreach code 0 1 2 3 4
  foreach k 0 1 2 3 4
    let level = $vsupply * ($k eq $code)
    set level = "$&level"
    alter vsel$k dc = $level
  end
  alter vprobe_mp acmag = 0.5
  alter vprobe_mn acmag = -0.5
  ac dec 20 10 2G
  let vy_re = real(v(ota_inp) - v(ota_inn))
  let vy_im = imag(v(ota_inp) - v(ota_inn))
  let i_re = real(i(vprobe_mn) - i(vprobe_mp))
  let i_im = imag(i(vprobe_mn) - i(vprobe_mp))
  wrdata stab_main{$code}.v.dat vy_re vy_im i_re i_im
  destroy all
  alter vprobe_mp acmag = 0
  alter vprobe_mn acmag = 0
  alter iprobe_mp acmag = 0.5
  alter iprobe_mn acmag = -0.5
  ac dec 20 10 2G
  let vy_re = real(v(ota_inp) - v(ota_inn))
  let vy_im = imag(v(ota_inp) - v(ota_inn))
  wrdata stab_main{$code}.i.dat vy_re vy_im
  destroy all
  alter iprobe_mp acmag = 0
  alter iprobe_mn acmag = 0
end

* MAIN COMMON-MODE LOOP, CODES 0 AND 4
foreach code 0 4
  foreach k 0 1 2 3 4
    let level = $vsupply * ($k eq $code)
    set level = "$&level"
    alter vsel$k dc = $level
  end
  alter vprobe_mc acmag = 1
  ac dec 20 10 2G
  let vy_re = real(v(ota_cmi))
  let vy_im = imag(v(ota_cmi))
  let i_re = real(-i(vprobe_mc))
  let i_im = imag(-i(vprobe_mc))
  wrdata stab_maincm{$code}.v.dat vy_re vy_im i_re i_im
  destroy all
  alter vprobe_mc acmag = 0
  alter iprobe_mc acmag = 1
  ac dec 20 10 2G
  let vy_re = real(v(ota_cmi))
  let vy_im = imag(v(ota_cmi))
  wrdata stab_maincm{$code}.i.dat vy_re vy_im
  destroy all
  alter iprobe_mc acmag = 0
end
* The last code of the loop above is 4, as every loop below needs.

* INTEGRATOR DIFFERENTIAL LOOP, SLOW AND FAST MODE
foreach mode 0 1
  let level = $vsupply * ($mode eq 1)
  set level = "$&level"
  alter vfast dc = $level
  alter vprobe_ip acmag = 0.5
  alter vprobe_in acmag = -0.5
  ac dec 20 0.1 2G
  let vy_re = real(v(int_gp) - v(int_gn))
  let vy_im = imag(v(int_gp) - v(int_gn))
  let i_re = real(i(vprobe_in) - i(vprobe_ip))
  let i_im = imag(i(vprobe_in) - i(vprobe_ip))
  wrdata stab_int{$mode}.v.dat vy_re vy_im i_re i_im
  destroy all
  alter vprobe_ip acmag = 0
  alter vprobe_in acmag = 0
  alter iprobe_ip acmag = 0.5
  alter iprobe_in acmag = -0.5
  ac dec 20 0.1 2G
  let vy_re = real(v(int_gp) - v(int_gn))
  let vy_im = imag(v(int_gp) - v(int_gn))
  wrdata stab_int{$mode}.i.dat vy_re vy_im
  destroy all
  alter iprobe_ip acmag = 0
  alter iprobe_in acmag = 0
end
alter vfast dc = 0

* INTEGRATOR COMMON-MODE LOOP
alter vprobe_ic acmag = 1
ac dec 20 10 2G
let vy_re = real(v(int_cmi))
let vy_im = imag(v(int_cmi))
let i_re = real(-i(vprobe_ic))
let i_im = imag(-i(vprobe_ic))
wrdata stab_intcm.v.dat vy_re vy_im i_re i_im
destroy all
alter vprobe_ic acmag = 0
alter iprobe_ic acmag = 1
ac dec 20 10 2G
let vy_re = real(v(int_cmi))
let vy_im = imag(v(int_cmi))
wrdata stab_intcm.i.dat vy_re vy_im
destroy all
alter iprobe_ic acmag = 0

* REPLICA BIAS LOOP, EVERY MODE
foreach mode 0 1 2 3 4
  let k = 1
  foreach source vfast vstep1 vstep2 vstep3
    let level = $vsupply * (k eq $mode)
    set level = "$&level"
    alter $source dc = $level
    let k = k + 1
  end
  alter vprobe_rb acmag = 1
  ac dec 20 1m 1G
  let vy_re = real(v(vbn))
  let vy_im = imag(v(vbn))
  let i_re = real(-i(vprobe_rb))
  let i_im = imag(-i(vprobe_rb))
  wrdata stab_rep{$mode}.v.dat vy_re vy_im i_re i_im
  destroy all
  alter vprobe_rb acmag = 0
  alter iprobe_rb acmag = 1
  ac dec 20 1m 1G
  let vy_re = real(v(vbn))
  let vy_im = imag(v(vbn))
  wrdata stab_rep{$mode}.i.dat vy_re vy_im
  destroy all
  alter iprobe_rb acmag = 0
end

* TRIM DAC REFERENCE LOOP, EVERY LINE LOW AND TH HIGH
foreach high 0 1
  let level = $vsupply * $high
  set level = "$&level"
  alter vdac_th dc = $level
  alter vprobe_da acmag = 1
  ac dec 20 1m 1G
  let vy_re = real(v(dac_eg))
  let vy_im = imag(v(dac_eg))
  let i_re = real(-i(vprobe_da))
  let i_im = imag(-i(vprobe_da))
  wrdata stab_dac{$high}.v.dat vy_re vy_im i_re i_im
  destroy all
  alter vprobe_da acmag = 0
  alter iprobe_da acmag = 1
  ac dec 20 1m 1G
  let vy_re = real(v(dac_eg))
  let vy_im = imag(v(dac_eg))
  wrdata stab_dac{$high}.i.dat vy_re vy_im
  destroy all
  alter iprobe_da acmag = 0
end
alter vdac_th dc = 0
.endc
.end
