# ulua-hygro build and run targets
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.cir)))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all schematics netlist
all: netlist

schematics: $(SCHEMATICS)

netlist: $(NETLISTS)

# The schematics are drawn from each cell's source and committed with it.
xschem/%.sch: xschem/%.cir tools/sch_from_spice.py
	python3 tools/sch_from_spice.py $< > $@.tmp && mv $@.tmp $@

# Each run keeps its undo in memory, so runs started together do not collide.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
