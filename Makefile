# ulua-hygro build and run targets
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIG := signoff/hygro.toml
CORNER ?= tt
# CORNER takes a corner's name or a process as the specification writes it (tt, ss, ff); a process
# runs that process's corner of signoff/hygro.toml, with TEMP and VDD where they are given.
CORNER_NAME := $(or $(if $(filter ss,$(CORNER)),ss_hot),$(if $(filter ff,$(CORNER)),ff_hot),$(CORNER))
SIM_AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD)) $(if $(RX),--at rx0=$(RX) --at rx1=$(RX) --at rx2=$(RX)) \
          $(if $(CX),--at cx0=$(CX) --at cx1=$(CX) --at cx2=$(CX))

.SECONDEXPANSION:
.PHONY: all netlist rtl synth layout pex build sim wake extract test clean

all: build

build: netlist rtl synth pex

netlist: $(NETLISTS)

# Each run keeps its undo in memory, so runs started together do not collide.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# sequencer for d_cosim
rtl: build/rtl/hygro_seq_cosim.vvp

build/rtl/hygro_seq_cosim.vvp: rtl/hygro_seq.sv rtl/hygro_seq_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# sequencer on the kit's standard cells, for the pd bench
# Yosys's write_spice lists a cell's pins in its Liberty order and leaves out the power pins, while the
# kit's SPICE cells take VGND VNB VPB VPWR among their pins in an order of their own, so the mapped
# netlist is written by tools/gates_to_spice.py from Yosys's JSON.
synth: build/netlist/hygro_seq_gates.spice

build/synth/hygro_seq.json: rtl/hygro_seq.sv rtl/synth.ys
	@mkdir -p build/synth
	cp $(HD_LIBERTY) build/synth/hd_tt.lib
	yosys -q -l build/synth/yosys.log rtl/synth.ys

build/netlist/hygro_seq_gates.spice: build/synth/hygro_seq.json tools/gates_to_spice.py
	@mkdir -p build/netlist
	$(PYTHON) tools/gates_to_spice.py $< hygro_seq $(HD_SPICE) $@

# the drawn core: each cell's script writes its .mag and its generated devices into a folder of its own
DRAWN := drv_buf sw_cap cvc_amp
layout: build/layout/cvc_core/cvc_core.mag

build/layout/%.mag: layout/$$(notdir $$*).tcl layout/lib.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && $(MAGIC) $(CURDIR)/layout/$(notdir $*).tcl > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@test -f $@ || { echo "layout/$(notdir $*).tcl wrote no $@"; tail -20 $(dir $@)run.log; exit 1; }

build/layout/cvc_core/cvc_core.mag: $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).mag)

# Extracted netlists for simulation. Magic gives each finger a device of its own, about 4,500 for
# the core, which would make every whole-circuit run many times slower than the schematic, so the
# fingers of signoff's flat extraction are merged into m= as the schematic writes them; signoff
# checks the result against the schematic and against its own extraction's capacitance.
pex: $(foreach cell,$(DRAWN) cvc_core,build/pex/$(cell).spice)

build/pex/%.spice: build/layout/$$*/$$*.mag layout/pex.toml layout/merge.py $(NETLISTS)
	@mkdir -p build/pex
	signoff extract layout/pex.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# layout, DRC, LVS and one extracted run at tt
extract: build
	signoff run signoff/cvc_core.toml --only drc,lvs,pex
	signoff sim signoff/cvc_core.toml pm_cvc --corner tt

# one bench at one corner: make sim CORNER=ss_hot VDD=1.62 TEMP=85 RX=500k CX=260p
# The sim bench goes on to short the sense pins after its cycle; the conversion bench is the same
# deck ended there, and judges no row.
sim: build
	signoff sim $(CONFIG) conversion --corner $(CORNER_NAME) $(SIM_AT) --at pin_shorts=0

wake: build
	signoff sim $(CONFIG) wake --corner $(CORNER_NAME) $(SIM_AT)

test: build
	$(PYTHON) -m pytest -q tests
	@# The core's own run (DRC, LVS, one row) works in build/signoff/cvc_core alone and mostly on one
	@# core, so it runs beside the long one instead of before it.
	@start=$$(date +%s); status=0; \
	  signoff run signoff/cvc_core.toml > build/signoff_cvc_core.log 2>&1 & core=$$!; \
	  signoff run $(CONFIG) || status=$$?; \
	  wait $$core || status=$$?; cat build/signoff_cvc_core.log; \
	  echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; exit $$status

clean:
	rm -rf build
