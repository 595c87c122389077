PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables cosim layout floorplan pytest signoff pending test sim model-records mismatch search-mismatch trimdac-mismatch crossings curves datasheet-tables clean

all: tables cosim layout

# SIZING TABLES
tables: $(BUILD)/sizing/gmid_nfet_01v8_lvt_tt.npz

$(BUILD)/sizing/gmid_nfet_01v8_lvt_tt.npz: sizing/gmid_sweep.py sizing/kit.py
	$(PYTHON) sizing/gmid_sweep.py --out $(BUILD)/sizing

# LAYOUT
# Each layout/pbs_*.py draws one block into build/gds.
LAYOUT_BLOCKS := $(patsubst layout/%.py,%,$(wildcard layout/pbs_*.py))

layout: $(foreach block,$(LAYOUT_BLOCKS),$(BUILD)/gds/$(block).gds)

$(BUILD)/gds/%.gds: layout/%.py layout/sky130_layout.py
	$(PYTHON) layout/$*.py $@

# The replica draws its pair with the pseudo-resistor's code.
$(BUILD)/gds/pbs_replica.gds: layout/pbs_pseudores.py

# Floorplan of the eight drawn blocks, its picture and the wire loads between them
floorplan: layout
	$(PYTHON) layout/floorplan.py $(BUILD)/gds --write --png doc/channel.png

# CONTROL LOGIC FOR D_COSIM
cosim:
	$(MAKE) -C rtl cosim

# TESTS
# pytest exits 5 when it collects nothing, which must fail here too.
pytest: all
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no tests"; fi; exit $$status

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

# MAIN-FUNCTION BENCH AT TYPICAL
sim: all
	signoff sim signoff/putbackservo.toml fn --corner tt
	$(PYTHON) benches/plot_fn.py build/signoff/putbackservo.sim.fn/spec/fn/tt/fn.dat $(BUILD)/fn_tt.png

# MODEL RECORDS, 50 MS, EVERY CORNER
model-records: all
	for corner in tt ss_cold ss_hot ff_hot; do $(PYTHON) model/records.py $$corner || exit 1; done
	$(PYTHON) model/plot_records.py $(BUILD)/model doc/model_records.png

# STUDIES OUTSIDE CI
# Mismatch of the slow corner at typical and of the tone case at ss_hot.
mismatch: all
	signoff sim signoff/studies/mismatch.toml hp --corner tt --out $(BUILD)/study/hp_mismatch
	signoff sim signoff/studies/mismatch.toml tone --corner ss_hot --samples 10 --out $(BUILD)/study/tone_mismatch

# DC-mode offset after a search of tap 4 over mismatch at the three corners
# that CI leaves out, about 90 samples of a minute each.
search-mismatch: all
	for corner in ss_cold ss_hot ff_hot; do \
	  signoff sim signoff/studies/mismatch.toml search_tap4 --corner $$corner --out $(BUILD)/study/search_mismatch_$$corner || exit 1; \
	done

# Worst DNL of the trim DAC over 30 mismatch samples at typical, on the
# schematic, about 90 CPU-minutes.
trimdac-mismatch: all
	signoff sim signoff/studies/trimdac_mismatch.toml codes --corner tt --schematic --out $(BUILD)/study/trimdac_mismatch

# Offset, main function and THD where the specification's ranges cross.
crossings: all
	signoff sim signoff/putbackservo.toml offset fn thd --corner ff_hot --at vdd=1.62 --out $(BUILD)/study/cross_ff_162
	signoff sim signoff/putbackservo.toml offset fn thd --corner ff_hot --at temp=-40 --out $(BUILD)/study/cross_ff_cold
	signoff sim signoff/putbackservo.toml offset fn thd --corner ss_cold --at vdd=1.98 --out $(BUILD)/study/cross_ss_198

# DATASHEET CURVES AT TYPICAL
curves: all
	signoff sim signoff/studies/curves.toml response settle tone noise model --corner tt -j 2 --out $(BUILD)/curves
	$(PYTHON) benches/plot_curves.py $(BUILD)/curves doc

# DATASHEET TABLES FROM THE LAST SIGN-OFF RUN
datasheet-tables:
	$(PYTHON) doc/make_tables.py $(BUILD)/signoff/putbackservo doc/results.rst

clean:
	rm -rf $(BUILD)
