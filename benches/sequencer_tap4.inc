.include $ROOT/benches/sequencer_bridges.inc

* LOGIC MODEL
* The same logic built to search tap 4 alone.
.model ctrl d_cosim(simulation="$ROOT/build/cosim/pbs_ctrl_tap4_cosim.so" delay=1n)
