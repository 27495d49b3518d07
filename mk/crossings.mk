# ----------------------------------------------------------------------------
# crossings.mk  each block's shortest bench at the corner crossings
# ----------------------------------------------------------------------------

CROSSINGS        := ss_1v71_m40c_rchigh ff_1v71_125c_rclow tt_1v80_27c_rclow tt_1v80_27c_rchigh
CROSSING_BENCHES := tdc_tb dco comparator_tb divider_tb dca_tb outbuf_tb averager_tb bias_check
CROSSINGS_TABLE  := doc/crossings_table.rst

.PHONY: crossings

# ----------------------------------------------------------------------------
# Runs and table
# ----------------------------------------------------------------------------

# Two runs at a time, longest first, to leave the machine's other cores
# free. Every run is made even when one fails, and the table marks a run
# that gave no figure.
crossings: netlists build/layout/dco_extracted.spice build/spice/.spiceinit
	status=0; \
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done \
	    | xargs -P 2 -n 2 benches/run_corner.sh || status=1; \
	python3 benches/crossings_table.py $(CROSSINGS_TABLE) $(CROSSINGS) || status=1; \
	exit $$status
