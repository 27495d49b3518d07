# ----------------------------------------------------------------------------
# logic.mk  logic bench, reset test and co-simulation library
# ----------------------------------------------------------------------------

RTL_SOURCES := rtl/tdc_decode.sv rtl/phase_detect.sv rtl/pi_filter.sv   \
               rtl/fine_decode.sv rtl/lock_detect.sv rtl/band_search.sv \
               rtl/registers.sv rtl/sequencer.sv rtl/duty_loop.sv       \
               rtl/reference_watch.sv                                  \
               rtl/clkgen_ctrl.sv
LOGIC_TB    := tb/plant.sv tb/logic_tb.sv
RESET_TB    := tb/reset_tb.sv
HARNESS     := benches/cosim/loop_harness.sv

.PHONY: logic reset cosim cosim_smoke

# ----------------------------------------------------------------------------
# Verilator bench around the plant model
# ----------------------------------------------------------------------------

build/logic/Vlogic_tb: $(RTL_SOURCES) $(LOGIC_TB)
	@mkdir -p build/logic
	verilator --binary --timing -sv --timescale 1ns/1fs -Wno-ZERODLY --top-module logic_tb \
	    --Mdir build/logic -o Vlogic_tb $(RTL_SOURCES) $(LOGIC_TB) >build/logic/verilator.log

logic: build/logic/Vlogic_tb
	set -o pipefail; build/logic/Vlogic_tb | tee build/logic/logic.log

# ----------------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------------

build/reset/reset_tb.vvp: $(RTL_SOURCES) $(RESET_TB)
	@mkdir -p build/reset
	iverilog -g2012 -o $@ -s reset_tb $(RTL_SOURCES) $(RESET_TB)

reset: build/reset/reset_tb.vvp
	set -o pipefail; vvp -n $< | tee build/reset/reset.log

# ----------------------------------------------------------------------------
# Co-simulation library for d_cosim
# ----------------------------------------------------------------------------

# vlnggen names the library after the first argument ending in .v, so the
# harness is copied under that name into each library's own folder and
# parsed as SystemVerilog.
define cosim_library
	@mkdir -p $(@D)
	cp $(HARNESS) $(@D)/loop_harness.v
	cd $(@D) && ngspice vlnggen -- -sv --top-module loop_harness -GSETTLE_CYCLES=$(1) \
	    loop_harness.v $(addprefix ../../,$(RTL_SOURCES)) >vlnggen.log 2>&1
	@test -s $@
endef

all: build/cosim_op/loop_harness.so

build/cosim/loop_harness.so: $(RTL_SOURCES) $(HARNESS)
	$(call cosim_library,6144)

# Decks that start from an operating point have settled bias lines at
# t = 0, so this library waits only 16 cycles after reset.
build/cosim_op/loop_harness.so: $(RTL_SOURCES) $(HARNESS)
	$(call cosim_library,16)

cosim: build/cosim/loop_harness.so build/cosim_op/loop_harness.so

# Warm start on band 40 from fine code 900 at N = 16
cosim_smoke: build/cosim_op/loop_harness.so
	@mkdir -p build/cosim_op/smoke
	cp build/cosim_op/loop_harness.so build/cosim_op/smoke/
	printf '1\n10\n28\n384\n0\n' >build/cosim_op/smoke/cosim_start.hex
	set -o pipefail; cd build/cosim_op/smoke && ngspice -b ../../../benches/cosim/harness_smoke.spice | tee smoke.log
