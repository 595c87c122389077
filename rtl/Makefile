ROOT := $(abspath ..)
BUILD := $(ROOT)/build
COSIM := $(BUILD)/cosim
CORE := $(ROOT)/rtl/pbs_ctrl.sv
WRAPPERS := pbs_ctrl_cosim pbs_ctrl_tap4_cosim

.PHONY: all cosim lint bench clean

all: cosim

cosim: $(foreach wrapper,$(WRAPPERS),$(COSIM)/$(wrapper).so)

# vlnggen names its output after a .v file only, so a .sv build comes out as
# the hidden file ".so" and is renamed here. It also exits 0 when Verilator
# fails, hence the explicit check for the library.
# The tap-4 wrapper sets a parameter of the plain one, so both go to every build.
$(COSIM)/%.so: $(ROOT)/rtl/%.sv $(ROOT)/rtl/pbs_ctrl_cosim.sv $(CORE)
	rm -rf $(COSIM)/work_$*
	mkdir -p $(COSIM)/work_$*
	cd $(COSIM)/work_$* && ngspice vlnggen -- --build-jobs 2 $(ROOT)/rtl/$*.sv $(filter-out $(ROOT)/rtl/$*.sv,$(ROOT)/rtl/pbs_ctrl_cosim.sv) $(CORE) > vlnggen.log 2>&1
	test -f $(COSIM)/work_$*/.so || { cat $(COSIM)/work_$*/vlnggen.log; exit 1; }
	mv $(COSIM)/work_$*/.so $@

lint:
	verilator --lint-only -Wall $(ROOT)/rtl/pbs_ctrl_cosim.sv $(CORE)
	verilator --lint-only -Wall $(ROOT)/rtl/pbs_ctrl_tap4_cosim.sv $(ROOT)/rtl/pbs_ctrl_cosim.sv $(CORE)

bench:
	cd $(ROOT) && tb/run_rtl.sh

clean:
	rm -rf $(COSIM) $(BUILD)/rtl
