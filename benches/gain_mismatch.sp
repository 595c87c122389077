signed gain error at 10 kHz at one gain code, slow mode, 40 mV input DC, for the mismatch samples
.include $ROOT/circuits/pbs_channel.spice
.include $ROOT/benches/slow_mode.inc

.param code=0
.param vin_dc=0.04
vnominal nominal 0 {4 * pow(2, code)}

.control
set num_threads=1
save outp outn nominal
op
let nominal = v(nominal)
set nominal = "$&nominal"
ac lin 1 10k 10k
let gain = mag(v(outp) - v(outn))
let err_db = 20 * log10(gain / $nominal)
echo "err_db = $&err_db"
.endc
.end
