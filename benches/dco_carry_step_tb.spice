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
* the same instants. Both are loaded as in the loop: divider held in reset,
* duty adjuster at mid code, output buffer and pad.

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

Xrf10   ring_fine_10_in  0 0 vdd vdd  ring_fine_10   sky130_fd_sc_hd__buf_1
Xrf9    ring_fine_9_in   0 0 vdd vdd  ring_fine_9    sky130_fd_sc_hd__buf_1
Xrf8    ring_fine_8_in   0 0 vdd vdd  ring_fine_8    sky130_fd_sc_hd__buf_1
Xrf7    ring_fine_7_in   0 0 vdd vdd  ring_fine_7    sky130_fd_sc_hd__buf_1
Xrf6    ring_fine_6_in   0 0 vdd vdd  ring_fine_6    sky130_fd_sc_hd__buf_1
Xrf5    ring_fine_5_in   0 0 vdd vdd  ring_fine_5    sky130_fd_sc_hd__buf_1
Xrf4    ring_fine_4_in   0 0 vdd vdd  ring_fine_4    sky130_fd_sc_hd__buf_1
Xrf3    ring_fine_3_in   0 0 vdd vdd  ring_fine_3    sky130_fd_sc_hd__buf_1
Xrf2    ring_fine_2_in   0 0 vdd vdd  ring_fine_2    sky130_fd_sc_hd__buf_1
Xrf1    ring_fine_1_in   0 0 vdd vdd  ring_fine_1    sky130_fd_sc_hd__buf_1
Xrf0    ring_fine_0_in   0 0 vdd vdd  ring_fine_0    sky130_fd_sc_hd__buf_1

Xrpd    low              0 0 vdd vdd  ring_pd        sky130_fd_sc_hd__buf_1

* ring, its bias and its loads
Xring_bias  vdd 0 ring_pd ring_nbias bias
Xring       vddco 0 ring_nbias ring_coarse_5 ring_coarse_4 ring_coarse_3 ring_coarse_2 ring_coarse_1 ring_coarse_0
+           ring_fine_10 ring_fine_9 ring_fine_8 ring_fine_7 ring_fine_6 ring_fine_5 ring_fine_4 ring_fine_3 ring_fine_2 ring_fine_1 ring_fine_0  ring_out  dco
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

Xtf10   twin_fine_10_in  0 0 vdd vdd  twin_fine_10   sky130_fd_sc_hd__buf_1
Xtf9    twin_fine_9_in   0 0 vdd vdd  twin_fine_9    sky130_fd_sc_hd__buf_1
Xtf8    twin_fine_8_in   0 0 vdd vdd  twin_fine_8    sky130_fd_sc_hd__buf_1
Xtf7    twin_fine_7_in   0 0 vdd vdd  twin_fine_7    sky130_fd_sc_hd__buf_1
Xtf6    twin_fine_6_in   0 0 vdd vdd  twin_fine_6    sky130_fd_sc_hd__buf_1
Xtf5    twin_fine_5_in   0 0 vdd vdd  twin_fine_5    sky130_fd_sc_hd__buf_1
Xtf4    twin_fine_4_in   0 0 vdd vdd  twin_fine_4    sky130_fd_sc_hd__buf_1
Xtf3    twin_fine_3_in   0 0 vdd vdd  twin_fine_3    sky130_fd_sc_hd__buf_1
Xtf2    twin_fine_2_in   0 0 vdd vdd  twin_fine_2    sky130_fd_sc_hd__buf_1
Xtf1    twin_fine_1_in   0 0 vdd vdd  twin_fine_1    sky130_fd_sc_hd__buf_1
Xtf0    twin_fine_0_in   0 0 vdd vdd  twin_fine_0    sky130_fd_sc_hd__buf_1

Xtpd    low              0 0 vdd vdd  twin_pd        sky130_fd_sc_hd__buf_1

* twin, its bias and its loads
Xtwin_bias  vdd 0 twin_pd twin_nbias bias
Xtwin       vddco 0 twin_nbias twin_coarse_5 twin_coarse_4 twin_coarse_3 twin_coarse_2 twin_coarse_1 twin_coarse_0
+           twin_fine_10 twin_fine_9 twin_fine_8 twin_fine_7 twin_fine_6 twin_fine_5 twin_fine_4 twin_fine_3 twin_fine_2 twin_fine_1 twin_fine_0  twin_out  dco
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
