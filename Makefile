# sram16x16 build

PYTHON ?= python3
LAYOUT_BUILD := build/layout
LAYOUT_SOURCES := $(wildcard layout/*.py)
FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/orfs/results/sky130hd/sram_sequencer/base
FLOW_SOURCES := rtl/sram_sequencer.sv flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) flow/seq_flow.py

.PHONY: all clean netlists benches layout test crossings hold

all: $(FLOW_BUILD)/sram_sequencer.spice netlists benches layout

# Column and macro netlists
netlists: macro/column.sp macro/sram16x16.sp

macro/column.sp macro/sram16x16.sp &: macro/gen_netlists.py
	$(PYTHON) macro/gen_netlists.py

# Whole-macro testbenches
BENCH_DECKS := benches/macro_rw.sp benches/macro_read.sp benches/macro_power.sp \
	benches/macro_power_words.sp \
	benches/macro_retention.sp benches/macro_retention_complement.sp \
	benches/macro_wake_slow.sp

benches: $(BENCH_DECKS)

$(BENCH_DECKS) &: benches/gen_benches.py $(FLOW_BUILD)/sram_sequencer.spice
	$(PYTHON) benches/gen_benches.py

# Drawn column
layout: $(LAYOUT_BUILD)/column.gds

$(LAYOUT_BUILD)/column.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON) layout/column.py $@

# Unit tests and the sequencer bench on the routed netlist
test: $(FLOW_BUILD)/sram_sequencer.spice
	$(PYTHON) -m pytest -q tests

# Routed sequencer through the kit's OpenROAD flow
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef &: $(FLOW_SOURCES)
	rm -rf $(FLOW_BUILD)/orfs
	$(PYTHON) flow/seq_flow.py build --work $(FLOW_BUILD)/orfs

# Kit cells of the routed sequencer, extracted from the kit's layouts
$(FLOW_BUILD)/kit_cells.spice: $(FLOW_RESULTS)/6_final.v flow/kit_cells.py flow/routed_to_spice.py
	$(PYTHON) flow/kit_cells.py $(FLOW_RESULTS)/6_final.v $@

# Routed sequencer SPICE netlist with its wire capacitance and extracted cells
$(FLOW_BUILD)/sram_sequencer.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
		$(FLOW_BUILD)/kit_cells.spice flow/routed_to_spice.py
	$(PYTHON) flow/routed_to_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $@ \
	  --cells $(FLOW_BUILD)/kit_cells.spice

clean:
	rm -rf build/layout build/flow

# Crossings of the specification's ranges, outside CI
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ss_passives_low,ff_passives_high
CROSSING_JOBS ?= 5

# signoff sim of config $(1) and benches $(2) at every crossing into build/crossings/$(3)
crossing_run = signoff sim $(1) $(2) --corner $(CROSSINGS) -j $(CROSSING_JOBS) \
	  --out build/crossings/$(3) > build/crossings/$(3).log 2>&1; \
	  status=$$?; cat build/crossings/$(3).log; exit $$status

crossings: all
	@mkdir -p build/crossings
	$(call crossing_run,crossings/crossings_column.toml,column_read column_offset,column)
	$(call crossing_run,crossings/crossings_sram16x16.toml,cell_snm cell_write sa_offset wake_detector macro_read macro_rw,sram16x16)
	$(call crossing_run,crossings/crossings_sram16x16.toml,macro_retention --samples 0,retention)
	$(call crossing_run,crossings/crossings_sram16x16.toml,macro_retention_complement --samples 0,retention_complement)

# Hold margin at the retention level with 100 samples a corner, outside CI
HOLD_CORNERS ?= tt,ss,ff,sf,fs
HOLD_SAMPLES ?= 100
HOLD_JOBS ?= 2

hold:
	@mkdir -p build/hold
	signoff sim signoff/sram16x16.toml cell_hold --corner $(HOLD_CORNERS) \
	  --samples $(HOLD_SAMPLES) -j $(HOLD_JOBS) --out build/hold/run > build/hold/run.log 2>&1; \
	  status=$$?; cat build/hold/run.log; exit $$status
