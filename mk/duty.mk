# ----------------------------------------------------------------------------
# duty.mk  comparator and DCA benches at the three corners
# ----------------------------------------------------------------------------

CORNERS     := tt_1v80_27c ss_1v71_125c ff_1v89_m40c

# This file is read ahead of logic.mk and loop.mk, so names used in its
# prerequisites are set here.
DUTY_RTL    := $(wildcard rtl/*.sv)

.PHONY: comparator_corners dca_corners duty_cosim

DUTY_HARNESS := build/cosim_duty/duty_harness.so

all: $(DUTY_HARNESS)

# ----------------------------------------------------------------------------
# Corner runs and their tables
# ----------------------------------------------------------------------------

# Two corners run at a time, to leave the machine's other cores free.
comparator_corners: build/netlist/comparator.spice $(SPICE_INIT)
	printf '%s\n' $(CORNERS) | xargs -P 2 -I{} benches/run_corner.sh comparator_tb {}
	python3 benches/corner_table.py comparator_tb $(CORNERS) decision_ns trim_step_mv \
	    trim_range_low_mv trim_range_high_mv offset_mv errors

dca_corners: build/netlist/dca.spice build/netlist/outbuf.spice build/netlist/averager.spice $(SPICE_INIT)
	printf '%s\n' $(CORNERS) | xargs -P 2 -I{} benches/run_corner.sh dca_tb {}
	python3 benches/corner_table.py dca_tb $(CORNERS) duty_dca_c0_pct duty_dca_c32_pct \
	    duty_dca_c63_pct range_pct step_max_pct step_min_pct

# ----------------------------------------------------------------------------
# Co-simulation library of the duty bench
# ----------------------------------------------------------------------------

# vlnggen names the library after the first argument ending in .v, as for the
# loop harness. Its own folder keeps the two Verilator builds apart.
$(DUTY_HARNESS): $(DUTY_RTL) benches/cosim/duty_harness.sv
	@mkdir -p $(@D)
	cp benches/cosim/duty_harness.sv $(@D)/duty_harness.v
	cd $(@D) && ngspice vlnggen -- -sv --top-module duty_harness \
	    duty_harness.v $(addprefix ../../,$(DUTY_RTL)) >vlnggen.log 2>&1
	@test -s $@

duty_cosim: $(DUTY_HARNESS)
