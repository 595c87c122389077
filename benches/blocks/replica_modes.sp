pseudo-resistance per side in slow mode, in each exit step and in fast mode
.include $ROOT/circuits/pbs_replica.spice
.include $ROOT/circuits/pbs_pseudores.spice
.param mode=0 across=0.01

vdd vdd 0 {vdd}
vss vss 0 0
iib ib 0 10u
vfast fast 0 {mode == 1 ? vdd : 0}
vstep1 step1 0 {mode == 2 ? vdd : 0}
vstep2 step2 0 {mode == 3 ? vdd : 0}
vstep3 step3 0 {mode == 4 ? vdd : 0}

* 10 mV across each stack around vdd/2
vap ap 0 {vdd/2+across}
vbp bp 0 {vdd/2}
van an 0 {vdd/2-across}
vbn bn 0 {vdd/2}

xrep vdd vss ib fast step1 step2 step3 vbias vbias vbp pbs_replica
xres vdd vss ap bp an bn vbias vbp pbs_pseudores

.control
set num_threads=1
foreach mode 0 4 3 2 1
  alterparam mode = $mode
  reset
  op
  let r = 0.01 / i(vbp) / 1e6
  echo "r_mode{$mode}_mohm = $&r"
end
.endc
.end
