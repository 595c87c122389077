gain error at 10 kHz for each gain code, slow mode, 40 mV input DC
.include $ROOT/circuits/pbs_channel.spice
.include $ROOT/benches/slow_mode.inc

.param code=0
.param vin_dc=0.04

* The supply for the select levels, read without an operating point.
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set vsupply = "$&supply_v"
* The select sources are altered in place: alterparam would need a reset,
* which expands the whole netlist again.
let codes = vector(5)
foreach code 0 1 2 3 4
  foreach k 0 1 2 3 4
    let level = $vsupply * ($k eq $code)
    set level = "$&level"
    alter vsel$k dc = $level
  end
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))
  let nominal = 4 * 2^$code
  let err_db = abs(20 * log10(gain / nominal))
  echo "err_db = $&err_db"
  destroy all
end
.endc
.end
