Bias start-up testbench
* ----------------------------------------------------------------------------
* bias_startup_tb.spice  bias lines at the band search's first count
* ----------------------------------------------------------------------------

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dco.spice

.option method=trap

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The logic's reset is released at the end of the supply ramp, and the
* first count starts after the wait of 6144 reference cycles.
.param tramp   = 100n
.param tref    = 20n
.param tcount  = {tramp + 6144 * tref}
.param before  = 50n
.param after   = 450n
.param tfinal  = 3u
.param tmax    = 100p
.csparam supply = supply
.csparam tramp  = tramp
.csparam tcount = tcount
.csparam before = before
.csparam after  = after
.csparam tfinal = tfinal
.csparam tmax   = tmax

* ----------------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------------

Vdd    vdd    0  pwl(0 0 {tramp} {supply})
Vring  vddco  0  pwl(0 0 {tramp} {supply})
Vhigh  high   0  pwl(0 0 {tramp} {supply})
Vlow   low    0  0

* Reset values of the logic, held through the wait: band 32 and fine code
* 1024, which is unit_15 to unit_0 on and every binary bit off.
Xc5    high  0 0 vdd vdd  coarse_5  sky130_fd_sc_hd__buf_1
Xc4    low   0 0 vdd vdd  coarse_4  sky130_fd_sc_hd__buf_1
Xc3    low   0 0 vdd vdd  coarse_3  sky130_fd_sc_hd__buf_1
Xc2    low   0 0 vdd vdd  coarse_2  sky130_fd_sc_hd__buf_1
Xc1    low   0 0 vdd vdd  coarse_1  sky130_fd_sc_hd__buf_1
Xc0    low   0 0 vdd vdd  coarse_0  sky130_fd_sc_hd__buf_1

Xf5    low   0 0 vdd vdd  fine_5    sky130_fd_sc_hd__buf_1
Xf4    low   0 0 vdd vdd  fine_4    sky130_fd_sc_hd__buf_1
Xf3    low   0 0 vdd vdd  fine_3    sky130_fd_sc_hd__buf_1
Xf2    low   0 0 vdd vdd  fine_2    sky130_fd_sc_hd__buf_1
Xf1    low   0 0 vdd vdd  fine_1    sky130_fd_sc_hd__buf_1
Xf0    low   0 0 vdd vdd  fine_0    sky130_fd_sc_hd__buf_1
Xu30   low   0 0 vdd vdd  unit_30   sky130_fd_sc_hd__buf_1
Xu29   low   0 0 vdd vdd  unit_29   sky130_fd_sc_hd__buf_1
Xu28   low   0 0 vdd vdd  unit_28   sky130_fd_sc_hd__buf_1
Xu27   low   0 0 vdd vdd  unit_27   sky130_fd_sc_hd__buf_1
Xu26   low   0 0 vdd vdd  unit_26   sky130_fd_sc_hd__buf_1
Xu25   low   0 0 vdd vdd  unit_25   sky130_fd_sc_hd__buf_1
Xu24   low   0 0 vdd vdd  unit_24   sky130_fd_sc_hd__buf_1
Xu23   low   0 0 vdd vdd  unit_23   sky130_fd_sc_hd__buf_1
Xu22   low   0 0 vdd vdd  unit_22   sky130_fd_sc_hd__buf_1
Xu21   low   0 0 vdd vdd  unit_21   sky130_fd_sc_hd__buf_1
Xu20   low   0 0 vdd vdd  unit_20   sky130_fd_sc_hd__buf_1
Xu19   low   0 0 vdd vdd  unit_19   sky130_fd_sc_hd__buf_1
Xu18   low   0 0 vdd vdd  unit_18   sky130_fd_sc_hd__buf_1
Xu17   low   0 0 vdd vdd  unit_17   sky130_fd_sc_hd__buf_1
Xu16   low   0 0 vdd vdd  unit_16   sky130_fd_sc_hd__buf_1
Xu15   high  0 0 vdd vdd  unit_15   sky130_fd_sc_hd__buf_1
Xu14   high  0 0 vdd vdd  unit_14   sky130_fd_sc_hd__buf_1
Xu13   high  0 0 vdd vdd  unit_13   sky130_fd_sc_hd__buf_1
Xu12   high  0 0 vdd vdd  unit_12   sky130_fd_sc_hd__buf_1
Xu11   high  0 0 vdd vdd  unit_11   sky130_fd_sc_hd__buf_1
Xu10   high  0 0 vdd vdd  unit_10   sky130_fd_sc_hd__buf_1
Xu9    high  0 0 vdd vdd  unit_9    sky130_fd_sc_hd__buf_1
Xu8    high  0 0 vdd vdd  unit_8    sky130_fd_sc_hd__buf_1
Xu7    high  0 0 vdd vdd  unit_7    sky130_fd_sc_hd__buf_1
Xu6    high  0 0 vdd vdd  unit_6    sky130_fd_sc_hd__buf_1
Xu5    high  0 0 vdd vdd  unit_5    sky130_fd_sc_hd__buf_1
Xu4    high  0 0 vdd vdd  unit_4    sky130_fd_sc_hd__buf_1
Xu3    high  0 0 vdd vdd  unit_3    sky130_fd_sc_hd__buf_1
Xu2    high  0 0 vdd vdd  unit_2    sky130_fd_sc_hd__buf_1
Xu1    high  0 0 vdd vdd  unit_1    sky130_fd_sc_hd__buf_1
Xu0    high  0 0 vdd vdd  unit_0    sky130_fd_sc_hd__buf_1

Xpd    low   0 0 vdd vdd  pd        sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Bias and oscillator
* ----------------------------------------------------------------------------

Xbias  vdd 0 pd nbias  bias
Xdco   vddco 0 nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+      fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+      unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23
+      unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16 unit_15
+      unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7
+      unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+      out  dco

* divider and duty adjuster inputs
Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2
Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2

* The final run starts the ring from its operating point, so stage 1's
* input is held low there and released at t = 0. The ramped run starts
* from zero volts, which this line leaves as it is.
.ic v(xdco.n1) = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "count_start_s = $&tcount" > timing.txt
echo "supply_v = $&supply" >> timing.txt

* ring output and every bias line of the two cells
set watched = ( v(out) v(nbias) v(xbias.pg) v(xdco.nbr1) v(xdco.nbf) v(xdco.nfd) v(xdco.nfr1)
+               v(xdco.nfa) v(xdco.pfr) v(xdco.nfb) v(xdco.ncas) v(xdco.pdump) v(xdco.dt)
+               v(xdco.da) v(xdco.dg) v(xdco.pctrl) v(xdco.nctrl) )
save $watched

* ---------------------------------------------------------------- final
* Every supply at its final value from the operating point on, with the
* same codes and the same step as the ramped run.
alter @vdd[pwl]   = [ 0 $&supply 1 $&supply ]
alter @vring[pwl] = [ 0 $&supply 1 $&supply ]
alter @vhigh[pwl] = [ 0 $&supply 1 $&supply ]
tran 1n $&tfinal 0 $&tmax
wrdata final.txt $watched
destroy all

* ---------------------------------------------------------------- start-up
* Only the window around the first count is kept.
alter @vdd[pwl]   = [ 0 0 $&tramp $&supply ]
alter @vring[pwl] = [ 0 0 $&tramp $&supply ]
alter @vhigh[pwl] = [ 0 0 $&tramp $&supply ]
let from  = tcount - before
let until = tcount + after
tran 1n $&until $&from $&tmax
wrdata count.txt $watched
rusage everything
quit 0
.endc
.end
