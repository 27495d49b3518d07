# ----------------------------------------------------------------------------
# bias.mk  bias and ring start-up at the three corners
# ----------------------------------------------------------------------------

BIAS_CORNERS := tt_1v80_27c ss_1v71_125c ff_1v89_m40c

.PHONY: bias_startup

# Two corners run at a time, to leave the machine's other cores free.
bias_startup: build/netlist/bias.spice build/netlist/dco.spice $(SPICE_INIT)
	printf '%s\n' $(BIAS_CORNERS) | xargs -P 2 -I{} benches/run_corner.sh bias_startup_tb {}
	python3 benches/corner_table.py bias_startup_tb $(BIAS_CORNERS) settled_mhz error_0ns_pct \
	    error_100ns_pct error_200ns_pct error_400ns_pct error_1280ns_pct
