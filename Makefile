# sram16x16 build

PYTHON ?= python3
LAYOUT_BUILD := build/layout
LAYOUT_SOURCES := $(wildcard layout/*.py)
YOSYS ?= yosys
RTL_BUILD := build/rtl
SEQUENCER_SOURCES := rtl/sram_sequencer.sv rtl/synth.tcl

.PHONY: all clean netlists benches layout test crossings

all: $(RTL_BUILD)/sram_sequencer.spice netlists benches layout

# Column and macro netlists
netlists: macro/column.sp macro/sram16x16.sp

macro/column.sp macro/sram16x16.sp &: macro/gen_netlists.py
	$(PYTHON) macro/gen_netlists.py

# Whole-macro testbenches
benches: benches/macro_rw.sp benches/macro_read.sp benches/macro_power.sp benches/macro_retention.sp

benches/macro_rw.sp benches/macro_read.sp benches/macro_power.sp benches/macro_retention.sp &: benches/gen_benches.py $(RTL_BUILD)/sram_sequencer.spice
	$(PYTHON) benches/gen_benches.py

# Drawn column
layout: $(LAYOUT_BUILD)/column.gds

$(LAYOUT_BUILD)/column.gds: $(LAYOUT_SOURCES)
	@mkdir -p $(LAYOUT_BUILD)
	$(PYTHON) layout/column.py $@

# Unit tests and the sequencer bench
test: $(RTL_BUILD)/sram_sequencer.spice
	$(PYTHON) -m pytest -q tests

# Sequencer gates
$(RTL_BUILD)/sram_sequencer.json $(RTL_BUILD)/sram_sequencer.v &: $(SEQUENCER_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

# Sequencer SPICE netlist
$(RTL_BUILD)/sram_sequencer.spice: $(RTL_BUILD)/sram_sequencer.json rtl/verilog_to_spice.py
	$(PYTHON) rtl/verilog_to_spice.py $< $@

clean:
	rm -rf build/rtl build/layout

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
	$(call crossing_run,crossings/crossings_sram16x16.toml,cell_snm cell_write sa_offset macro_read macro_rw,sram16x16)
	$(call crossing_run,crossings/crossings_sram16x16.toml,macro_retention --samples 0,retention)
