# sram16x16 build

PYTHON ?= python3
YOSYS ?= yosys
RTL_BUILD := build/rtl
SEQUENCER_SOURCES := rtl/sram_sequencer.sv rtl/synth.tcl

.PHONY: all clean

all: $(RTL_BUILD)/sram_sequencer.spice

# Sequencer gates
$(RTL_BUILD)/sram_sequencer.json $(RTL_BUILD)/sram_sequencer.v &: $(SEQUENCER_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -c rtl/synth.tcl

# Sequencer SPICE netlist
$(RTL_BUILD)/sram_sequencer.spice: $(RTL_BUILD)/sram_sequencer.json rtl/verilog_to_spice.py
	$(PYTHON) rtl/verilog_to_spice.py $< $@

clean:
	rm -rf build/rtl
