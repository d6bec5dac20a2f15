# ----------------------------------------------------------------
# Makefile : netlists, benches and tests of pincyc
# ----------------------------------------------------------------
SHELL      := /bin/bash
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
XSCHEM_RUN := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG     := signoff/pincyc.toml
CORNER     ?= tt

LAYOUTS    := $(addprefix build/layout/,$(addsuffix .gds,$(basename $(notdir $(filter-out layout/rows.tcl,$(wildcard layout/*.tcl))))))
MAGIC_RUN  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: netlist layout cosim convert bench model macro trim-words trim-transistors test signoff clean

netlist: $(NETLISTS)

# ---------------- python packages ----------------
build/python.stamp: requirements.txt
	@mkdir -p build
	python3 -m pip install -q -r requirements.txt
	@touch $@

# ---------------- logic through d_cosim ----------------
# ngspice's vlnggen script builds pincyc_seq with Verilator as a shared library, and the
# model line of d_cosim names that library by its absolute path for every run folder.
COSIM := build/verilator/pincyc_cosim.so build/verilator/pincyc_cosim.spice

cosim: $(COSIM)

build/verilator/pincyc_cosim.so: rtl/pincyc_cosim.v rtl/pincyc_seq.sv
	@rm -rf build/verilator/work && mkdir -p build/verilator/work
	cd build/verilator/work && ngspice -b vlnggen $(abspath rtl/pincyc_cosim.v) $(abspath rtl/pincyc_seq.sv) >../vlnggen.log 2>&1
	@test -s build/verilator/work/pincyc_cosim.so || { echo "vlnggen built no library, see build/verilator/vlnggen.log"; exit 1; }
	cp build/verilator/work/pincyc_cosim.so $@

build/verilator/pincyc_cosim.spice: build/verilator/pincyc_cosim.so
	echo '.model pincyc_seq_cosim d_cosim simulation="$(abspath $<)" delay=100p' >$@

# ---------------- layout ----------------
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	$(MAGIC_RUN) $< >build/layout/$*.magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/ota.gds build/layout/mdac_switches.gds: layout/rows.tcl

# the MDAC places the drawn leaves as they are in build/layout
build/layout/mdac.gds: build/layout/ota.gds build/layout/mdac_caps.gds build/layout/mdac_switches.gds

# picture of the drawn MDAC for the docs, with the kit's layer colours
doc/mdac_layout.png: build/layout/mdac.gds layout/png.py
	$$PYTHON_EXE layout/png.py $< $@

# xschem wants its own folder under HOME, which CI starts without
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $$HOME/.xschem
	$(XSCHEM_RUN) -o build/netlist -N $*.spice $< >build/netlist/$*.xschem.log 2>&1
	@grep -qi "^\.subckt $* " $@ || { echo "netlist of $* has no .subckt"; exit 1; }

# ---------------- benches ----------------
# the sixteen codes, without the mismatch samples
convert: netlist layout cosim build/python.stamp
	signoff sim $(CONFIG) convert --corner $(CORNER) --samples 0
	@grep "^vin" build/signoff/pincyc.sim.convert/spec/convert/$(CORNER)/command.log

# the model at one corner: its block runs, the trim and 200 capacitor-mismatch draws
model: netlist layout build/python.stamp
	signoff sim $(CONFIG) model --corner $(CORNER)

# The typical trim setting is generated: the model bench at tt writes the
# words and the model they were found on, and a test repeats the search.
trim-words: netlist layout build/python.stamp
	-signoff sim $(CONFIG) model --corner tt --out build/signoff/trim-words
	@test -s build/signoff/trim-words/spec/model/tt/trim_setting.json || { echo "the model bench wrote no trim setting"; exit 1; }
	cp build/signoff/trim-words/spec/model/tt/trim_setting.json pincyc/typical_trim.json

# The procedure on the transistors at tt, 64 conversions, recorded with its
# outcome in doc/trim_transistors.txt, a failure too.
trim-transistors: netlist layout cosim build/python.stamp
	@mkdir -p build/trim
	{ cat $(CONFIG); printf '\n[[bench]]\nname    = "trim_transistors"\ncommand = "python3 -m benches.trim_transistors"\ncell    = ["bias", "ref_ladder", "comparator", "dac_ctrl", "ota", "mdac"]\nminutes = 600\n'; } > build/trim/transistors.toml
	signoff sim build/trim/transistors.toml trim_transistors --corner tt --out build/trim/run > build/trim/run.txt 2>&1; \
	status=$$?; { echo "make trim-transistors, exit $$status"; cat build/trim/run.txt; \
	cat build/trim/run/spec/trim_transistors/tt/command.log 2>/dev/null; } > doc/trim_transistors.txt; exit $$status

# The macro with its own phases and logic at tt, outside CI, recorded with its outcome
# in doc/macro.txt, a failure too.
macro: netlist layout cosim build/python.stamp
	@mkdir -p build/macro
	cat $(CONFIG) benches/macro.toml > build/macro/macro.toml
	signoff sim build/macro/macro.toml macro --corner tt --out build/macro/run > build/macro/run.txt 2>&1; \
	status=$$?; { echo "make macro, exit $$status"; cat build/macro/run.txt; \
	cat build/macro/run/spec/macro/tt/command.log 2>/dev/null; } > doc/macro.txt; exit $$status

bench: netlist layout cosim build/python.stamp
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---------------- tests and sign-off ----------------
test: netlist cosim build/python.stamp
	python3 -m pytest -q tests

signoff: netlist layout cosim build/python.stamp
	signoff run $(CONFIG)

clean:
	rm -rf build runs

# ---------------- crossings ----------------
# crossing corners outside CI, recorded in doc/crossings.txt
.PHONY: crossings
crossings: netlist layout build/python.stamp
	python3 crossings/run.py
