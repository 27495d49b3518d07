# ----------------------------------------------------------------------------
# Makefile  build, loop run and tests of the clock generator
# ----------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias dco tdc divider dca outbuf averager comparator
NETLISTS  := $(patsubst %,build/netlist/%.spice,$(CELLS))
SIGNOFF_J ?= 8
SPICE_INIT := build/spice/.spiceinit
SPICE_ENV  := SPICE_USERINIT_DIR=$(CURDIR)/build/spice

.PHONY: all netlists test pytest signoff
all: netlists layout build/cosim/loop_harness.so build/logic/Vlogic_tb build/reset/reset_tb.vvp

netlists: $(NETLISTS)

# xschem leaf netlists
# The top .subckt line is uncommented so that plain decks can include the file.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $< >/dev/null
	@test -s $@
	sed -i '/^\*\*\.subckt /{s/^\*\*//;:a;n;s/^\*+/+/;ta}; s/^\*\*\.ends/.ends/' $@

-include mk/*.mk

# tests and sign-off
pytest:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/dco.toml -j $(SIGNOFF_J)
	signoff run signoff/gantrim.toml -j $(SIGNOFF_J)

test: all pytest signoff
