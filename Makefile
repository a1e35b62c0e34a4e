# ============================================================================
# Makefile    Demtic netlists, benches, tests and sign-off
# ============================================================================

BLOCKS   := bias vset cp lpf vco buf div2 presc pcount pfd
TOP      := demtic
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIG   := signoff/demtic.toml
XSCHEM   := xschem -n -s -q -x --rcfile blocks/xschemrc

NETLISTS := $(patsubst %,blocks/%.spice,$(BLOCKS) $(TOP))

.PHONY: all netlists rtl loop test pytest signoff clean

# ----------------------------------------------------------------------------
# Default: the 6.0 GHz loop at the typical corner
# ----------------------------------------------------------------------------

all: loop

loop: netlists rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner typical

# ----------------------------------------------------------------------------
# Netlists exported from the schematics
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and writes the schematic's
# absolute path on the first line, which is replaced so that the export
# does not depend on where the project sits.
blocks/%.spice: blocks/%.sch blocks/xschemrc $(wildcard blocks/symbols/*.sym)
	@mkdir -p $(HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@test -s build/xschem/$*.spice
	{ echo "* $*.spice: generated from $*.sch by 'make netlists'; do not edit"; \
	  grep -v '^\*\* sch_path:' build/xschem/$*.spice; } > $@

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

rtl:
	$(MAKE) -C rtl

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
