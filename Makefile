# sram16x16 build

PYTHON ?= python3
YOSYS ?= yosys
RTL_BUILD := build/rtl
SEQUENCER_SOURCES := rtl/sram_sequencer.sv rtl/synth.tcl

.PHONY: all clean netlists benches test

all: $(RTL_BUILD)/sram_sequencer.spice netlists benches

# Column and macro netlists
netlists: macro/column.sp macro/sram16x16.sp

macro/column.sp macro/sram16x16.sp &: macro/gen_netlists.py
	$(PYTHON) macro/gen_netlists.py

# Whole-macro testbenches
benches: benches/macro_rw.sp benches/macro_read.sp benches/macro_power.sp benches/macro_retention.sp

benches/macro_rw.sp benches/macro_read.sp benches/macro_power.sp benches/macro_retention.sp &: benches/gen_benches.py $(RTL_BUILD)/sram_sequencer.spice
	$(PYTHON) benches/gen_benches.py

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
	rm -rf build/rtl
