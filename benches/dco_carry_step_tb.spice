DCO fine carry testbench
* ----------------------------------------------------------------------------
* dco_carry_step_tb.spice  ring phase across the fine carry at bit 6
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

* band 14, fine 1087 to 1088 at tup and back at tdown
* 1087 to 1088 turns bits 5 to 0 (63 nfb units) off and bit 6 (one nfa unit)
* on, the carry with the most bits at the segment boundary. The dco bench
* places 800 MHz at tt and 27 C on band 14 near fine code 1064.
.param tup   = 100n
.param tdown = 180n
.param edge  = 100p
.csparam supply = supply

* supplies
Vdd    vdd    0  {supply}
Vring  vddco  0  {supply}

* codes through kit buffers
Vhigh  high  0  {supply}
Vlow   low   0  0
Vup    up    0  pwl(0 0 {tup} 0 {tup+edge} {supply} {tdown} {supply} {tdown+edge} 0)
Vdown  down  0  pwl(0 {supply} {tup} {supply} {tup+edge} 0 {tdown} 0 {tdown+edge} {supply})

Xc5   low   0 0 vdd vdd  coarse_5  sky130_fd_sc_hd__buf_1
Xc4   low   0 0 vdd vdd  coarse_4  sky130_fd_sc_hd__buf_1
Xc3   high  0 0 vdd vdd  coarse_3  sky130_fd_sc_hd__buf_1
Xc2   high  0 0 vdd vdd  coarse_2  sky130_fd_sc_hd__buf_1
Xc1   high  0 0 vdd vdd  coarse_1  sky130_fd_sc_hd__buf_1
Xc0   low   0 0 vdd vdd  coarse_0  sky130_fd_sc_hd__buf_1

Xf10  high  0 0 vdd vdd  fine_10   sky130_fd_sc_hd__buf_1
Xf9   low   0 0 vdd vdd  fine_9    sky130_fd_sc_hd__buf_1
Xf8   low   0 0 vdd vdd  fine_8    sky130_fd_sc_hd__buf_1
Xf7   low   0 0 vdd vdd  fine_7    sky130_fd_sc_hd__buf_1
Xf6   up    0 0 vdd vdd  fine_6    sky130_fd_sc_hd__buf_1
Xf5   down  0 0 vdd vdd  fine_5    sky130_fd_sc_hd__buf_1
Xf4   down  0 0 vdd vdd  fine_4    sky130_fd_sc_hd__buf_1
Xf3   down  0 0 vdd vdd  fine_3    sky130_fd_sc_hd__buf_1
Xf2   down  0 0 vdd vdd  fine_2    sky130_fd_sc_hd__buf_1
Xf1   down  0 0 vdd vdd  fine_1    sky130_fd_sc_hd__buf_1
Xf0   down  0 0 vdd vdd  fine_0    sky130_fd_sc_hd__buf_1

Xpd   low   0 0 vdd vdd  pd        sky130_fd_sc_hd__buf_1

* bias, oscillator and its loads
Xbias vdd 0 pd nbias bias
Xdco  vddco 0 nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+     fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0  out  dco

* divider held in reset as a load
Xdiv  vdd 0 out high high low low low low div  divider

* duty adjuster at mid code and output buffer
Xdca  vdd 0 nbias out high low low low low low  dca_out  dca
Xob   vdd 0 dca_out clk_out  outbuf
Cpad  clk_out 0 200f

.ic v(xdco.n1)=0

.control
set num_threads=1
* The maximum step is 1/60 of an 800 MHz cycle.
tran 20p 260n 0 20p
set wr_singlescale
wrdata ../build/steps/dco_carry_step.txt v(out) v(xdco.pctrl)
quit 0
.endc
.end
