.include $ROOT/benches/sequencer_bridges.inc

* LOGIC MODEL
.model ctrl d_cosim(simulation="$ROOT/build/cosim/pbs_ctrl_cosim.so" delay=1n)
