Clock generator loop, behavioural cold start at tt
* ----------------------------------------------------------------------------
* loop_behav.spice  cold start on behavioural blocks, logic co-simulated
* ----------------------------------------------------------------------------

* Run from build/loop_behav after `make cosim`. The harness reads
* cosim_start.hex (0, 10, 0, 400, 0 for a cold start at N = 16) from the working
* folder when the deck is loaded, so the file must exist before ngspice starts.
* The behavioural blocks have no bias line to settle, so the deck takes the
* library with the 16-cycle wait, where the product's wait would add 102 us.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8

.include behav/bias.spice
.include behav/dco.spice
.include behav/tdc.spice
.include behav/divider_count.spice
.include behav/divider.spice
.include behav/dca.spice
.include behav/outbuf.spice
.include ../build/netlist/averager.spice
.include ../build/netlist/comparator.spice
.include ../netlist/clkgen.spice

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

Vdd     vdd    0  {vdd}
Vddd    vddd   0  {vdd}
Vss     vss    0  0

* The reference is 1.3 ps off the 5 ns grid. A behavioural ring edge that
* falls on a reference breakpoint stops the run with a time step too small.
Vref    ref_source  0  PULSE(0 {vdd} 5.0013n 100p 100p 9.9n 20n)
Rref    ref_source  ref_in  50

Vrst    rst_level   0  PWL(0 0 40n 0 40.1n {vdd})

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

Xclkgen vdd vddd vss ref_in clk_logic div_logic
+ q_logic_15 q_logic_14 q_logic_13 q_logic_12 q_logic_11 q_logic_10 q_logic_9 q_logic_8
+ q_logic_7 q_logic_6 q_logic_5 q_logic_4 q_logic_3 q_logic_2 q_logic_1 q_logic_0
+ coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+ fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20
+ unit_19 unit_18 unit_17 unit_16 unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9
+ unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+ tie_high tie_low tie_low tie_low tie_low
+ div_rst tie_low tie_low
+ tie_high tie_low tie_low tie_low tie_low tie_low
+ tie_low compare_logic
+ clk_out  clkgen

* N = 16 and DCA mid code
Xtie    vss vss vddd vddd  tie_high tie_low  sky130_fd_sc_hd__conb_1

Cload   clk_out  0  200f

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

Ain [decision_level rst_level
+ q_logic_15 q_logic_14 q_logic_13 q_logic_12 q_logic_11 q_logic_10 q_logic_9 q_logic_8
+ q_logic_7 q_logic_6 q_logic_5 q_logic_4 q_logic_3 q_logic_2 q_logic_1 q_logic_0
+ div_logic clk_logic]
+ [din_19 din_18 din_17 din_16 din_15 din_14 din_13 din_12 din_11 din_10
+ din_9 din_8 din_7 din_6 din_5 din_4 din_3 din_2 din_1 din_0] to_digital
Vdecision decision_level 0 0

* the vector's most significant bit is the first pin
Alogic [din_19 din_18 din_17 din_16 din_15 din_14 din_13 din_12 din_11 din_10
+ din_9 din_8 din_7 din_6 din_5 din_4 din_3 din_2 din_1 din_0]
+ [code_d_4 code_d_3 code_d_2 code_d_1 code_d_0 busy_d cal_fail_d loss_d locked_d div_rst_d
+ coarse_d_5 coarse_d_4 coarse_d_3 coarse_d_2 coarse_d_1 coarse_d_0
+ unit_d_30 unit_d_29 unit_d_28 unit_d_27 unit_d_26 unit_d_25 unit_d_24 unit_d_23 unit_d_22 unit_d_21 unit_d_20
+ unit_d_19 unit_d_18 unit_d_17 unit_d_16 unit_d_15 unit_d_14 unit_d_13 unit_d_12 unit_d_11 unit_d_10 unit_d_9
+ unit_d_8 unit_d_7 unit_d_6 unit_d_5 unit_d_4 unit_d_3 unit_d_2 unit_d_1 unit_d_0
+ fine_d_5 fine_d_4 fine_d_3 fine_d_2 fine_d_1 fine_d_0]
+ logic

Aout [coarse_d_5 coarse_d_4 coarse_d_3 coarse_d_2 coarse_d_1 coarse_d_0
+ fine_d_5 fine_d_4 fine_d_3 fine_d_2 fine_d_1 fine_d_0
+ unit_d_30 unit_d_29 unit_d_28 unit_d_27 unit_d_26 unit_d_25 unit_d_24 unit_d_23 unit_d_22 unit_d_21 unit_d_20
+ unit_d_19 unit_d_18 unit_d_17 unit_d_16 unit_d_15 unit_d_14 unit_d_13 unit_d_12 unit_d_11 unit_d_10 unit_d_9
+ unit_d_8 unit_d_7 unit_d_6 unit_d_5 unit_d_4 unit_d_3 unit_d_2 unit_d_1 unit_d_0
+ div_rst_d]
+ [coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+ fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20
+ unit_19 unit_18 unit_17 unit_16 unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9
+ unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+ div_rst] to_analog

* status and code for the traces only
Atrace [code_d_4 code_d_3 code_d_2 code_d_1 code_d_0 locked_d loss_d cal_fail_d busy_d]
+ [code_4 code_3 code_2 code_1 code_0 locked loss cal_fail busy] to_trace

.model logic       d_cosim    (simulation="../cosim_op/loop_harness.so" delay=100e-12)
.model to_digital  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog   dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100e-12 t_fall=100e-12)
.model to_trace    dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1e-10 t_fall=1e-10)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Only the codes and the lock flag are saved, because every node of the run
* would take more than 20 GB.
.save v(vdd) v(locked) v(coarse_5) v(coarse_4) v(coarse_3) v(coarse_2) v(coarse_1) v(coarse_0)
+ v(fine_5) v(fine_4) v(fine_3) v(fine_2) v(fine_1) v(fine_0) v(unit_30) v(unit_29) v(unit_28)
+ v(unit_27) v(unit_26) v(unit_25) v(unit_24) v(unit_23) v(unit_22) v(unit_21) v(unit_20)
+ v(unit_19) v(unit_18) v(unit_17) v(unit_16) v(unit_15) v(unit_14) v(unit_13) v(unit_12)
+ v(unit_11) v(unit_10) v(unit_9) v(unit_8) v(unit_7) v(unit_6) v(unit_5) v(unit_4) v(unit_3)
+ v(unit_2) v(unit_1) v(unit_0)

.option method=trap
.control
set num_threads=1
tran 25p 70u 0 200p
eprvcd code_d_4 code_d_3 code_d_2 code_d_1 code_d_0 locked_d loss_d cal_fail_d busy_d coarse_d_5 coarse_d_4 coarse_d_3 coarse_d_2 coarse_d_1 coarse_d_0 fine_d_5 fine_d_4 fine_d_3 fine_d_2 fine_d_1 fine_d_0 unit_d_30 unit_d_29 unit_d_28 unit_d_27 unit_d_26 unit_d_25 unit_d_24 unit_d_23 unit_d_22 unit_d_21 unit_d_20 unit_d_19 unit_d_18 unit_d_17 unit_d_16 unit_d_15 unit_d_14 unit_d_13 unit_d_12 unit_d_11 unit_d_10 unit_d_9 unit_d_8 unit_d_7 unit_d_6 unit_d_5 unit_d_4 unit_d_3 unit_d_2 unit_d_1 unit_d_0 > loop_behav.vcd

let band = (32*v(coarse_5) + 16*v(coarse_4) + 8*v(coarse_3) + 4*v(coarse_2) + 2*v(coarse_1) + v(coarse_0))/v(vdd)
let fine_code = (32*v(fine_5) + 16*v(fine_4) + 8*v(fine_3) + 4*v(fine_2) + 2*v(fine_1) + v(fine_0) + 64*(v(unit_30) + v(unit_29) + v(unit_28) + v(unit_27) + v(unit_26) + v(unit_25) + v(unit_24) + v(unit_23) + v(unit_22) + v(unit_21) + v(unit_20) + v(unit_19) + v(unit_18) + v(unit_17) + v(unit_16) + v(unit_15) + v(unit_14) + v(unit_13) + v(unit_12) + v(unit_11) + v(unit_10) + v(unit_9) + v(unit_8) + v(unit_7) + v(unit_6) + v(unit_5) + v(unit_4) + v(unit_3) + v(unit_2) + v(unit_1) + v(unit_0)))/v(vdd)

let lock_time = -1
meas tran lock_time when v(locked)=0.5 rise=1
if lock_time > 0
  let lock_cycles = floor((lock_time - 5n)/20n)
  let lock_us = lock_time*1e6
  echo "lock_time_us = $&lock_us"
  echo "lock_cycles = $&lock_cycles"
end
let band_final = -1
let fine_final = -1
meas tran band_final find band at=69.9u
meas tran fine_final find fine_code at=69.9u
if band_final >= 0
  echo "band = $&band_final"
end
if fine_final >= 0
  echo "fine = $&fine_final"
end
.endc
.end
