DCO fine crossing testbench against a twin ring
* ----------------------------------------------------------------------------
* dco_carry_step_tb.spice  phase kick of a fine crossing against a twin
* ----------------------------------------------------------------------------

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.80
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dco.spice
.include ../build/netlist/divider.spice
.include ../build/netlist/dca.spice
.include ../build/netlist/outbuf.spice

.option method=trap

* Band 14, where 800 MHz sits at tt. The ring toggles across one fine
* crossing and the twin between 1024 and 1025, where only bit 0 moves, on
* the same instants. Every line of a code change switches at once, as the
* logic's flip-flops loaded on one edge would. Both rings are loaded as in
* the loop: divider held in reset, duty adjuster at mid code, output
* buffer and pad.

* supplies
Vdd    vdd    0  {supply}
Vdco   vddco  0  {supply}
Vhigh  high   0  {supply}
Vlow   low    0  0

* crossing code lines
* Every crossing runs in its own folder, which holds its stimulus file.
.include stimulus.spice

* ring codes through kit buffers
Xrc5    low              0 0 vdd vdd  ring_coarse_5  sky130_fd_sc_hd__buf_1
Xrc4    low              0 0 vdd vdd  ring_coarse_4  sky130_fd_sc_hd__buf_1
Xrc3    high             0 0 vdd vdd  ring_coarse_3  sky130_fd_sc_hd__buf_1
Xrc2    high             0 0 vdd vdd  ring_coarse_2  sky130_fd_sc_hd__buf_1
Xrc1    high             0 0 vdd vdd  ring_coarse_1  sky130_fd_sc_hd__buf_1
Xrc0    low              0 0 vdd vdd  ring_coarse_0  sky130_fd_sc_hd__buf_1

Xrf5    ring_fine_5_in   0 0 vdd vdd  ring_fine_5    sky130_fd_sc_hd__buf_1
Xrf4    ring_fine_4_in   0 0 vdd vdd  ring_fine_4    sky130_fd_sc_hd__buf_1
Xrf3    ring_fine_3_in   0 0 vdd vdd  ring_fine_3    sky130_fd_sc_hd__buf_1
Xrf2    ring_fine_2_in   0 0 vdd vdd  ring_fine_2    sky130_fd_sc_hd__buf_1
Xrf1    ring_fine_1_in   0 0 vdd vdd  ring_fine_1    sky130_fd_sc_hd__buf_1
Xrf0    ring_fine_0_in   0 0 vdd vdd  ring_fine_0    sky130_fd_sc_hd__buf_1
Xru30   ring_unit_30_in  0 0 vdd vdd  ring_unit_30   sky130_fd_sc_hd__buf_1
Xru29   ring_unit_29_in  0 0 vdd vdd  ring_unit_29   sky130_fd_sc_hd__buf_1
Xru28   ring_unit_28_in  0 0 vdd vdd  ring_unit_28   sky130_fd_sc_hd__buf_1
Xru27   ring_unit_27_in  0 0 vdd vdd  ring_unit_27   sky130_fd_sc_hd__buf_1
Xru26   ring_unit_26_in  0 0 vdd vdd  ring_unit_26   sky130_fd_sc_hd__buf_1
Xru25   ring_unit_25_in  0 0 vdd vdd  ring_unit_25   sky130_fd_sc_hd__buf_1
Xru24   ring_unit_24_in  0 0 vdd vdd  ring_unit_24   sky130_fd_sc_hd__buf_1
Xru23   ring_unit_23_in  0 0 vdd vdd  ring_unit_23   sky130_fd_sc_hd__buf_1
Xru22   ring_unit_22_in  0 0 vdd vdd  ring_unit_22   sky130_fd_sc_hd__buf_1
Xru21   ring_unit_21_in  0 0 vdd vdd  ring_unit_21   sky130_fd_sc_hd__buf_1
Xru20   ring_unit_20_in  0 0 vdd vdd  ring_unit_20   sky130_fd_sc_hd__buf_1
Xru19   ring_unit_19_in  0 0 vdd vdd  ring_unit_19   sky130_fd_sc_hd__buf_1
Xru18   ring_unit_18_in  0 0 vdd vdd  ring_unit_18   sky130_fd_sc_hd__buf_1
Xru17   ring_unit_17_in  0 0 vdd vdd  ring_unit_17   sky130_fd_sc_hd__buf_1
Xru16   ring_unit_16_in  0 0 vdd vdd  ring_unit_16   sky130_fd_sc_hd__buf_1
Xru15   ring_unit_15_in  0 0 vdd vdd  ring_unit_15   sky130_fd_sc_hd__buf_1
Xru14   ring_unit_14_in  0 0 vdd vdd  ring_unit_14   sky130_fd_sc_hd__buf_1
Xru13   ring_unit_13_in  0 0 vdd vdd  ring_unit_13   sky130_fd_sc_hd__buf_1
Xru12   ring_unit_12_in  0 0 vdd vdd  ring_unit_12   sky130_fd_sc_hd__buf_1
Xru11   ring_unit_11_in  0 0 vdd vdd  ring_unit_11   sky130_fd_sc_hd__buf_1
Xru10   ring_unit_10_in  0 0 vdd vdd  ring_unit_10   sky130_fd_sc_hd__buf_1
Xru9    ring_unit_9_in   0 0 vdd vdd  ring_unit_9    sky130_fd_sc_hd__buf_1
Xru8    ring_unit_8_in   0 0 vdd vdd  ring_unit_8    sky130_fd_sc_hd__buf_1
Xru7    ring_unit_7_in   0 0 vdd vdd  ring_unit_7    sky130_fd_sc_hd__buf_1
Xru6    ring_unit_6_in   0 0 vdd vdd  ring_unit_6    sky130_fd_sc_hd__buf_1
Xru5    ring_unit_5_in   0 0 vdd vdd  ring_unit_5    sky130_fd_sc_hd__buf_1
Xru4    ring_unit_4_in   0 0 vdd vdd  ring_unit_4    sky130_fd_sc_hd__buf_1
Xru3    ring_unit_3_in   0 0 vdd vdd  ring_unit_3    sky130_fd_sc_hd__buf_1
Xru2    ring_unit_2_in   0 0 vdd vdd  ring_unit_2    sky130_fd_sc_hd__buf_1
Xru1    ring_unit_1_in   0 0 vdd vdd  ring_unit_1    sky130_fd_sc_hd__buf_1
Xru0    ring_unit_0_in   0 0 vdd vdd  ring_unit_0    sky130_fd_sc_hd__buf_1

Xrpd    low              0 0 vdd vdd  ring_pd        sky130_fd_sc_hd__buf_1

* ring, its bias and its loads
Xring_bias  vdd 0 ring_pd ring_nbias bias
Xring       vddco 0 ring_nbias ring_coarse_5 ring_coarse_4 ring_coarse_3 ring_coarse_2 ring_coarse_1 ring_coarse_0
+           ring_fine_5 ring_fine_4 ring_fine_3 ring_fine_2 ring_fine_1 ring_fine_0
+           ring_unit_30 ring_unit_29 ring_unit_28 ring_unit_27 ring_unit_26 ring_unit_25 ring_unit_24 ring_unit_23 ring_unit_22 ring_unit_21 ring_unit_20 ring_unit_19 ring_unit_18 ring_unit_17 ring_unit_16 ring_unit_15
+           ring_unit_14 ring_unit_13 ring_unit_12 ring_unit_11 ring_unit_10 ring_unit_9 ring_unit_8 ring_unit_7 ring_unit_6 ring_unit_5 ring_unit_4 ring_unit_3 ring_unit_2 ring_unit_1 ring_unit_0  ring_out  dco
Xring_div   vdd 0 ring_out high high low low low low ring_div  divider
Xring_dca   vdd 0 ring_nbias ring_out high low low low low low  ring_dca_out  dca
Xring_ob    vdd 0 ring_dca_out ring_clk_out  outbuf
Cring_pad   ring_clk_out 0 200f

* twin codes through kit buffers
Xtc5    low              0 0 vdd vdd  twin_coarse_5  sky130_fd_sc_hd__buf_1
Xtc4    low              0 0 vdd vdd  twin_coarse_4  sky130_fd_sc_hd__buf_1
Xtc3    high             0 0 vdd vdd  twin_coarse_3  sky130_fd_sc_hd__buf_1
Xtc2    high             0 0 vdd vdd  twin_coarse_2  sky130_fd_sc_hd__buf_1
Xtc1    high             0 0 vdd vdd  twin_coarse_1  sky130_fd_sc_hd__buf_1
Xtc0    low              0 0 vdd vdd  twin_coarse_0  sky130_fd_sc_hd__buf_1

Xtf5    twin_fine_5_in   0 0 vdd vdd  twin_fine_5    sky130_fd_sc_hd__buf_1
Xtf4    twin_fine_4_in   0 0 vdd vdd  twin_fine_4    sky130_fd_sc_hd__buf_1
Xtf3    twin_fine_3_in   0 0 vdd vdd  twin_fine_3    sky130_fd_sc_hd__buf_1
Xtf2    twin_fine_2_in   0 0 vdd vdd  twin_fine_2    sky130_fd_sc_hd__buf_1
Xtf1    twin_fine_1_in   0 0 vdd vdd  twin_fine_1    sky130_fd_sc_hd__buf_1
Xtf0    twin_fine_0_in   0 0 vdd vdd  twin_fine_0    sky130_fd_sc_hd__buf_1
Xtu30   twin_unit_30_in  0 0 vdd vdd  twin_unit_30   sky130_fd_sc_hd__buf_1
Xtu29   twin_unit_29_in  0 0 vdd vdd  twin_unit_29   sky130_fd_sc_hd__buf_1
Xtu28   twin_unit_28_in  0 0 vdd vdd  twin_unit_28   sky130_fd_sc_hd__buf_1
Xtu27   twin_unit_27_in  0 0 vdd vdd  twin_unit_27   sky130_fd_sc_hd__buf_1
Xtu26   twin_unit_26_in  0 0 vdd vdd  twin_unit_26   sky130_fd_sc_hd__buf_1
Xtu25   twin_unit_25_in  0 0 vdd vdd  twin_unit_25   sky130_fd_sc_hd__buf_1
Xtu24   twin_unit_24_in  0 0 vdd vdd  twin_unit_24   sky130_fd_sc_hd__buf_1
Xtu23   twin_unit_23_in  0 0 vdd vdd  twin_unit_23   sky130_fd_sc_hd__buf_1
Xtu22   twin_unit_22_in  0 0 vdd vdd  twin_unit_22   sky130_fd_sc_hd__buf_1
Xtu21   twin_unit_21_in  0 0 vdd vdd  twin_unit_21   sky130_fd_sc_hd__buf_1
Xtu20   twin_unit_20_in  0 0 vdd vdd  twin_unit_20   sky130_fd_sc_hd__buf_1
Xtu19   twin_unit_19_in  0 0 vdd vdd  twin_unit_19   sky130_fd_sc_hd__buf_1
Xtu18   twin_unit_18_in  0 0 vdd vdd  twin_unit_18   sky130_fd_sc_hd__buf_1
Xtu17   twin_unit_17_in  0 0 vdd vdd  twin_unit_17   sky130_fd_sc_hd__buf_1
Xtu16   twin_unit_16_in  0 0 vdd vdd  twin_unit_16   sky130_fd_sc_hd__buf_1
Xtu15   twin_unit_15_in  0 0 vdd vdd  twin_unit_15   sky130_fd_sc_hd__buf_1
Xtu14   twin_unit_14_in  0 0 vdd vdd  twin_unit_14   sky130_fd_sc_hd__buf_1
Xtu13   twin_unit_13_in  0 0 vdd vdd  twin_unit_13   sky130_fd_sc_hd__buf_1
Xtu12   twin_unit_12_in  0 0 vdd vdd  twin_unit_12   sky130_fd_sc_hd__buf_1
Xtu11   twin_unit_11_in  0 0 vdd vdd  twin_unit_11   sky130_fd_sc_hd__buf_1
Xtu10   twin_unit_10_in  0 0 vdd vdd  twin_unit_10   sky130_fd_sc_hd__buf_1
Xtu9    twin_unit_9_in   0 0 vdd vdd  twin_unit_9    sky130_fd_sc_hd__buf_1
Xtu8    twin_unit_8_in   0 0 vdd vdd  twin_unit_8    sky130_fd_sc_hd__buf_1
Xtu7    twin_unit_7_in   0 0 vdd vdd  twin_unit_7    sky130_fd_sc_hd__buf_1
Xtu6    twin_unit_6_in   0 0 vdd vdd  twin_unit_6    sky130_fd_sc_hd__buf_1
Xtu5    twin_unit_5_in   0 0 vdd vdd  twin_unit_5    sky130_fd_sc_hd__buf_1
Xtu4    twin_unit_4_in   0 0 vdd vdd  twin_unit_4    sky130_fd_sc_hd__buf_1
Xtu3    twin_unit_3_in   0 0 vdd vdd  twin_unit_3    sky130_fd_sc_hd__buf_1
Xtu2    twin_unit_2_in   0 0 vdd vdd  twin_unit_2    sky130_fd_sc_hd__buf_1
Xtu1    twin_unit_1_in   0 0 vdd vdd  twin_unit_1    sky130_fd_sc_hd__buf_1
Xtu0    twin_unit_0_in   0 0 vdd vdd  twin_unit_0    sky130_fd_sc_hd__buf_1

Xtpd    low              0 0 vdd vdd  twin_pd        sky130_fd_sc_hd__buf_1

* twin, its bias and its loads
Xtwin_bias  vdd 0 twin_pd twin_nbias bias
Xtwin       vddco 0 twin_nbias twin_coarse_5 twin_coarse_4 twin_coarse_3 twin_coarse_2 twin_coarse_1 twin_coarse_0
+           twin_fine_5 twin_fine_4 twin_fine_3 twin_fine_2 twin_fine_1 twin_fine_0
+           twin_unit_30 twin_unit_29 twin_unit_28 twin_unit_27 twin_unit_26 twin_unit_25 twin_unit_24 twin_unit_23 twin_unit_22 twin_unit_21 twin_unit_20 twin_unit_19 twin_unit_18 twin_unit_17 twin_unit_16 twin_unit_15
+           twin_unit_14 twin_unit_13 twin_unit_12 twin_unit_11 twin_unit_10 twin_unit_9 twin_unit_8 twin_unit_7 twin_unit_6 twin_unit_5 twin_unit_4 twin_unit_3 twin_unit_2 twin_unit_1 twin_unit_0  twin_out  dco
Xtwin_div   vdd 0 twin_out high high low low low low twin_div  divider
Xtwin_dca   vdd 0 twin_nbias twin_out high low low low low low  twin_dca_out  dca
Xtwin_ob    vdd 0 twin_dca_out twin_clk_out  outbuf
Ctwin_pad   twin_clk_out 0 200f

.ic v(xring.n1)=0 v(xtwin.n1)=0

.control
set num_threads=1
save ring_out twin_out
* The maximum step is 1/62 of an 800 MHz cycle.
tran 20p 160n 0 20p
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ring_out) v(twin_out)
quit 0
.endc
.end
