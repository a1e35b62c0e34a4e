# ============================================================================
# Makefile    Demtic netlists, benches, tests and sign-off
# ============================================================================

BLOCKS   := bias vset cp lpf vco buf div2 presc pcount pfd
TOP      := demtic
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/demtic.toml
XSCHEM   := xschem -n -s -q -x --rcfile blocks/xschemrc

NETLIST  := blocks/$(TOP).spice
LEAVES   := $(patsubst %,blocks/%.spice,$(BLOCKS))
SYMBOLS  := $(wildcard blocks/*.sym blocks/symbols/*.sym)

.PHONY: all netlists rtl loop tuning-cases test pytest signoff clean

# ----------------------------------------------------------------------------
# Default: the 6.0 GHz loop at the typical corner
# ----------------------------------------------------------------------------

all: loop

loop: netlists rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner typical

# ----------------------------------------------------------------------------
# Top netlist exported from its schematic
# ----------------------------------------------------------------------------

netlists: $(NETLIST)

# xschem orders each block's pins by the .subckt line of the file that the
# symbol's spice_sym_def includes, and silently falls back to the symbol's own
# order when that file is missing, so the leaf subcircuits are prerequisites.
# It needs its own folder under HOME. The sch_path and sym_path lines are
# dropped, because they can hold absolute paths.
$(NETLIST): blocks/$(TOP).sch blocks/xschemrc $(SYMBOLS) $(LEAVES)
	@mkdir -p $(HOME)/.xschem build/xschem
	rm -f build/xschem/$(TOP).spice
	$(XSCHEM) -o build/xschem -N $(TOP).spice $<
	@grep -q '^\.subckt $(TOP) ' build/xschem/$(TOP).spice
	{ echo "* $(TOP).spice: generated from $(TOP).sch by 'make netlists'; do not edit"; \
	  grep -v '^\*\* s[cy][hm]_path:' build/xschem/$(TOP).spice; } > $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl:
	$(MAKE) -C rtl

# ----------------------------------------------------------------------------
# Tuning cases of the logic bench's loop model
# ----------------------------------------------------------------------------

# The vco bench at each corner, about five minutes apiece, read into
# tests/cases/tuning_typical.csv and tuning_slow.csv
tuning-cases:
	$(PYTHON) -m sim.tuning_cases typical
	$(PYTHON) -m sim.tuning_cases slow

# ----------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ----------------------------------------------------------------------------

test: netlists rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build rtl/build
