PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: build netlists

build: netlists

netlists: $(NETLISTS)

# every leaf depends on every schematic, since sense_amp carries its sub-blocks
# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o ../build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]' $*.sch
	@test -s $@

# tests: unit tests of the measurement code, then every configuration, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff

test: build unit signoff

unit:
	python3 -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# sequencer image for co-simulation in ngspice (d_cosim, Icarus)
SEQ_SOURCES := rtl/daylong_sequencer.sv rtl/daylong_cosim.sv

.PHONY: seq

build: seq

seq: build/seq/daylong_cosim.vvp

build/seq/daylong_cosim.vvp: $(SEQ_SOURCES)
	@mkdir -p build/seq
	iverilog -g2012 -s daylong_cosim -o $@ $(SEQ_SOURCES)

# the main job: the whole macro at tt, and one column's access time
.PHONY: macro

macro: build
	signoff sim signoff/daylong.toml macro_typical read_access --corner tt

# sense amplifier drawn in Magic by its script; the GDS is written here, never committed
.PHONY: layout

build: layout

layout: build/layout/sense_amp.gds

build/layout/sense_amp.gds: layout/sense_amp.py
	python3 layout/sense_amp.py build/layout
