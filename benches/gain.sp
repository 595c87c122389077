gain error at 10 kHz for each gain code, slow mode, 40 mV input DC
.include $ROOT/circuits/pbs_channel.spice
.include $ROOT/benches/slow_mode.inc

.param code=0
.param vin_dc=0.04

.control
set num_threads=1
let codes = vector(5)
foreach code 0 1 2 3 4
  alterparam code = $code
  reset
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))
  let nominal = 4 * 2^$code
  let err_db = abs(20 * log10(gain / nominal))
  echo "err_db = $&err_db"
  destroy all
end
.endc
.end
