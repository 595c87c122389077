signed gain error at 10 kHz at each of the five gain codes, slow mode, 40 mV input DC, for the mismatch samples
.include $ROOT/circuits/pbs_channel.spice

.param code=0
.param vin_dc=0.04
.include $ROOT/benches/slow_mode.inc
.csparam supply_v = {vdd}

* KLU solves the same matrices as Sparse in less time, and a reset keeps it;
* ngspice has no .noise with KLU, so the noise bench keeps Sparse.
.option klu

.control
set num_threads=1
set vsupply = "$&supply_v"
save outp outn
* The five codes share one netlist and one mismatch draw. The select sources
* are altered in place: alterparam would need a reset, which expands the whole
* netlist again. Each ac finds its own operating point.
foreach c 0 1 2 3 4
  foreach k 0 1 2 3 4
    let level = $vsupply * ($k eq $c)
    set level = "$&level"
    alter vsel$k dc = $level
  end
  ac lin 1 10k 10k
  let err_db = 20 * log10(mag(v(outp) - v(outn)) / (4 * 2^$c))
  echo "err_db_c$c = $&err_db"
end
.endc
.end
