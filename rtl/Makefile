# ============================================================================
# Makefile    modulator, cosim library and logic top checks
# ============================================================================

VERILATOR ?= verilator
NGSPICE   ?= ngspice
IVERILOG  ?= iverilog
VVP       ?= vvp
YOSYS     ?= yosys
BUILD     := build
DESIGN    := mash.sv
WRAPPER   := mash_cosim.sv
LOGIC     := demtic_logic.sv registers.sv sequencer.sv ring_counter.sv divider.sv \
             lock_detect.sv channel_sync.sv synchroniser.sv $(DESIGN)

# Verilator's own -Os build, with no host-specific tuning. Without
# --x-initial-edge a reset that is already high at the first evaluation is
# not an edge, and the registers keep their initial values.
EDGE      := --x-initial-edge
VFLAGS    := -Wall --cc --exe --build -j 1 $(EDGE)
XFLAGS    := --x-assign unique --x-initial unique --public-flat-rw

.PHONY: all lint bench sequence cosim test lint-logic synth-logic reset-test logic-files clean

all: lint lint-logic bench sequence cosim

# ----------------------------------------------------------------------------
# Lint
# ----------------------------------------------------------------------------

lint: $(BUILD)/lint.stamp

$(BUILD)/lint.stamp: $(DESIGN) $(WRAPPER)
	@mkdir -p $(BUILD)
	$(VERILATOR) --lint-only -Wall --top-module mash_cosim $(WRAPPER) $(DESIGN)
	@touch $@

# ----------------------------------------------------------------------------
# Testbench and sequence tool
# ----------------------------------------------------------------------------

bench: $(BUILD)/tb/mash_tb

sequence: $(BUILD)/sequence/mash_sequence

$(BUILD)/tb/mash_tb: $(DESIGN) tb/mash_tb.cpp
	@mkdir -p $(BUILD)
	$(VERILATOR) $(VFLAGS) $(XFLAGS) --Mdir $(BUILD)/tb --top-module mash -o mash_tb \
	    $(DESIGN) tb/mash_tb.cpp

$(BUILD)/sequence/mash_sequence: $(DESIGN) tb/mash_sequence.cpp
	@mkdir -p $(BUILD)
	$(VERILATOR) $(VFLAGS) --Mdir $(BUILD)/sequence --top-module mash -o mash_sequence \
	    $(DESIGN) tb/mash_sequence.cpp

test: $(BUILD)/tb/mash_tb
	$(BUILD)/tb/mash_tb

# ----------------------------------------------------------------------------
# Library for ngspice d_cosim
# ----------------------------------------------------------------------------

cosim: $(BUILD)/mash_cosim.so

# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes a file called ".so", which is renamed here. ngspice exits
# with 0 whatever the script met, so the library itself is checked.
$(BUILD)/mash_cosim.so: $(DESIGN) $(WRAPPER)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && $(NGSPICE) vlnggen -- -Wall $(EDGE) --top-module mash_cosim \
	    ../../$(WRAPPER) ../../$(DESIGN) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; \
	    echo "vlnggen built no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@

# ----------------------------------------------------------------------------
# Logic top: lint, synthesis check and reset test
# ----------------------------------------------------------------------------

logic-files:
	@echo $(LOGIC)

lint-logic: $(LOGIC)
	$(VERILATOR) --lint-only -Wall --top-module demtic_logic $(LOGIC)

# Generic cells only, as a check that the top synthesises; the flow maps it.
synth-logic: $(LOGIC)
	@mkdir -p $(BUILD)/synth
	$(YOSYS) -l $(BUILD)/synth/yosys.log -q \
	    -p 'read_slang $(LOGIC); synth -top demtic_logic; check -assert; tee -o $(BUILD)/synth/stat.txt stat'
	@grep -E '^ +[0-9]+ +cells$$' $(BUILD)/synth/stat.txt | tail -1 | awk '{print "cells = " $$1}'

# The run prints unknown_outputs = N, and the target fails unless N is 0.
reset-test: $(LOGIC) tb/reset_test.sv
	@mkdir -p $(BUILD)/reset
	$(IVERILOG) -g2012 -s reset_test -o $(BUILD)/reset/reset_test.vvp tb/reset_test.sv $(LOGIC)
	$(VVP) -n $(BUILD)/reset/reset_test.vvp > $(BUILD)/reset/reset_test.log
	@cat $(BUILD)/reset/reset_test.log
	@grep -qx 'unknown_outputs = 0' $(BUILD)/reset/reset_test.log

clean:
	rm -rf $(BUILD)
