# ----------------------------------------------------------------------------
# layout.mk  drawn cells, built from their Magic scripts
# ----------------------------------------------------------------------------

MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DCO_PARTS := dco_ring dco_coarse dco_units dco_binary dco_bias
DCO_TCL   := layout/devices.tcl layout/dco.tcl $(patsubst %,layout/%.tcl,$(DCO_PARTS)) layout/dco_top.tcl

.PHONY: layout
layout: build/layout/dco.gds build/layout/dco_extracted.spice

# one part alone, in its own run folder
build/layout/dco_%.gds: $(DCO_TCL)
	@mkdir -p build/layout/run_dco_$*
	cd build/layout/run_dco_$* && DCO_CELL=dco_$* LAYOUT_DIR=$(CURDIR)/build/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dco.tcl < /dev/null > magic.log 2>&1
	@test -s $@

build/layout/dco.gds: $(DCO_TCL)
	@mkdir -p build/layout/run_dco
	cd build/layout/run_dco && DCO_CELL=dco LAYOUT_DIR=$(CURDIR)/build/layout \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dco.tcl < /dev/null > magic.log 2>&1
	@test -s $@

# partial schematics of the parts, for their own checks
build/layout/partial/%.spice: build/netlist/dco.spice layout/partial.py
	@mkdir -p build/layout/partial
	python3 layout/partial.py $< $* $@

# extracted DCO with its parallel fingers joined
build/extracted/dco.spice: build/layout/dco.gds build/netlist/dco.spice layout/extract.toml
	signoff extract layout/extract.toml dco
	@test -s $@

build/layout/dco_extracted.spice: build/extracted/dco.spice layout/merge.py
	python3 layout/merge.py $< $@

# picture of the drawn DCO for the datasheet (committed; drawn by layout/plot.py)
.PHONY: layout-plot
layout-plot: build/layout/dco.gds layout/plot.py
	python3 layout/plot.py build/layout/dco.gds doc/plots/dco_layout.png 1600
