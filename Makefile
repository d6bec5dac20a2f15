# ----------------------------------------------------------------
# Makefile : netlists, benches and tests of pincyc
# ----------------------------------------------------------------
SHELL      := /bin/bash
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
XSCHEM_RUN := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: netlist clean

netlist: $(NETLISTS)

# xschem wants its own folder under HOME, which CI starts without
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $$HOME/.xschem
	$(XSCHEM_RUN) -o build/netlist -N $*.spice $< >build/netlist/$*.xschem.log 2>&1
	@grep -qi "^\.subckt $* " $@ || { echo "netlist of $* has no .subckt"; exit 1; }

clean:
	rm -rf build runs
