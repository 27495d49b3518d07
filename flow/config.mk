# ----------------------------------------------------------------------------
# config.mk  stock ORFS configuration of clkgen_ctrl on sky130hd
# ----------------------------------------------------------------------------

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT    ?= /opt/pdk
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = clkgen_ctrl
export DESIGN_NICKNAME    = clkgen_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCE)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full and half adder cells left the PI filter 2 ns short at the
# cold slow corner, so ABC builds the adders from gates instead.
export ADDER_MAP_FILE    :=

# corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100
export OR_SEED            = 1
