# ----------------------------------------------------------------------------
# loop.mk  closed loop at tt and its lock plot
# ----------------------------------------------------------------------------

LOOP_CELLS    := bias dco tdc divider dca outbuf averager comparator
LOOP_NETLISTS := $(patsubst %,build/netlist/%.spice,$(LOOP_CELLS))
LOOP_DIR      := build/loop_tt
LOOP_HARNESS  := build/cosim/loop_harness.so
BEHAV_DIR     := build/loop_behav

.PHONY: loop loop_behav steps

# ----------------------------------------------------------------------------
# ngspice start-up file
# ----------------------------------------------------------------------------

# The kit's models need ngspice's HSPICE compatibility mode. Runs outside
# signoff read the kit's own start-up lines through SPICE_USERINIT_DIR, as
# signoff's runs do, so that both simulate alike.
$(SPICE_INIT): $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit
	@mkdir -p $(@D)
	{ echo 'set num_threads=1'; cat $<; } >$@

# ----------------------------------------------------------------------------
# Transistor warm start at tt, run until 20 cycles after lock
# ----------------------------------------------------------------------------

$(LOOP_DIR)/header.spice:
	@mkdir -p $(LOOP_DIR)
	printf '%s\n' '* tt_1v80_27c' \
	    '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	    '.temp 27' '.param vdd=1.8' >$@

$(LOOP_DIR)/cells.spice: $(LOOP_NETLISTS)
	@mkdir -p $(LOOP_DIR)
	cat $^ >$@

loop: $(LOOP_DIR)/header.spice $(LOOP_DIR)/cells.spice $(LOOP_HARNESS) $(SPICE_INIT)
	set -o pipefail; cd $(LOOP_DIR) && $(SPICE_ENV) SIGNOFF_HEADER=$(CURDIR)/$(LOOP_DIR)/header.spice \
	    SIGNOFF_NETLIST=$(CURDIR)/$(LOOP_DIR)/cells.spice SIGNOFF_DIR=$(CURDIR)/$(LOOP_DIR) \
	    SIGNOFF_CORNER=tt_1v80_27c SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	    python3 $(CURDIR)/benches/loop.py --long | tee figures.txt
	@mkdir -p doc/plots
	python3 benches/loop.py --plot $(LOOP_DIR)/loop_trace.csv doc/plots/lock_tt.png tt_1v80_27c

# ----------------------------------------------------------------------------
# Behavioural cold start
# ----------------------------------------------------------------------------

# The harness reads its start file when ngspice loads the deck.
loop_behav: $(LOOP_HARNESS) build/netlist/averager.spice build/netlist/comparator.spice $(SPICE_INIT)
	@mkdir -p $(BEHAV_DIR)
	printf '0\n10\n0\n400\n0\n' >$(BEHAV_DIR)/cosim_start.hex
	set -o pipefail; cd $(BEHAV_DIR) && $(SPICE_ENV) ngspice -b $(CURDIR)/benches/loop_behav.spice | tee loop_behav.log | grep ' = '

# ----------------------------------------------------------------------------
# DCO settling after a band change and after a fine-code change, at tt
# ----------------------------------------------------------------------------

steps: $(NETLISTS) $(SPICE_INIT)
	set -o pipefail; cd benches && $(SPICE_ENV) ngspice -b dco_band_step_tb.spice | grep ' = '
	set -o pipefail; cd benches && $(SPICE_ENV) ngspice -b dco_code_step_tb.spice | grep ' = '
	set -o pipefail; cd benches && $(SPICE_ENV) ngspice -b dco_dump_tb.spice | grep ' = '
	@mkdir -p build/steps
	cd benches && $(SPICE_ENV) ngspice -b dco_carry_step_tb.spice >../build/steps/dco_carry_step.log 2>&1
	python3 benches/carry_step.py build/steps/dco_carry_step.txt

