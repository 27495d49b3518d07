# ----------------------------------------------------------------------------
# noise.mk  jitter budget at tt and its phase-noise plot
# ----------------------------------------------------------------------------

NOISE_DIR     := build/noise_tt

# Codes, fine step and tap delay are measured in the same run with the
# loop bench's methods. The gains are the tracking gear at reset.
NOISE_LOOP    := f_out_hz=800e6 f_ref_hz=50e6 divide=16 kp=1.0 ki=0.015625 latency_cycles=1.5

.PHONY: noise

$(NOISE_DIR)/header.spice:
	@mkdir -p $(NOISE_DIR)
	printf '%s\n' '* tt_1v80_27c' \
	    '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	    '.temp 27' '.param vdd=1.8' >$@

$(NOISE_DIR)/cells.spice: $(NETLISTS)
	@mkdir -p $(NOISE_DIR)
	cat $^ >$@

noise: $(NOISE_DIR)/header.spice $(NOISE_DIR)/cells.spice $(SPICE_INIT)
	@mkdir -p doc/plots
	set -o pipefail; $(SPICE_ENV) SIGNOFF_HEADER=$(CURDIR)/$(NOISE_DIR)/header.spice \
	    SIGNOFF_NETLIST=$(CURDIR)/$(NOISE_DIR)/cells.spice SIGNOFF_DIR=$(CURDIR)/$(NOISE_DIR) \
	    SIGNOFF_CORNER=tt_1v80_27c SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=27 \
	    python3 model/noise.py $(NOISE_LOOP) --measure \
	    --plot doc/plots/phase_noise_tt.png --run "make noise" | tee $(NOISE_DIR)/figures.txt
