DCO dump node testbench
* ----------------------------------------------------------------------------
* dco_dump_tb.spice  dump node and fine gate line at a full-range jump
* ----------------------------------------------------------------------------

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.80
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dco.spice

.option method=trap

* band 14, fine 0 to 2047 at tjump
* The dco bench places 800 MHz at tt and 27 C on band 14 near fine 1064.
* The operating points take their codes from the dc values (0, 1024 and
* 2047), the transient from the pwl, which starts at code 0.
.param tjump = 40n
.param edge  = 100p
.csparam supply = supply
.csparam tjump  = tjump

* supplies
Vdd    vdd    0  {supply}
Vring  vddco  0  {supply}

* codes through kit buffers
Vhigh  high   0  {supply}
Vlow   low    0  0
Vlower lower  0  dc 0  pwl(0 0 {tjump} 0 {tjump+edge} {supply})
Vupper upper  0  dc 0  pwl(0 0 {tjump} 0 {tjump+edge} {supply})

Xc5    low    0 0 vdd vdd  coarse_5  sky130_fd_sc_hd__buf_1
Xc4    low    0 0 vdd vdd  coarse_4  sky130_fd_sc_hd__buf_1
Xc3    high   0 0 vdd vdd  coarse_3  sky130_fd_sc_hd__buf_1
Xc2    high   0 0 vdd vdd  coarse_2  sky130_fd_sc_hd__buf_1
Xc1    high   0 0 vdd vdd  coarse_1  sky130_fd_sc_hd__buf_1
Xc0    low    0 0 vdd vdd  coarse_0  sky130_fd_sc_hd__buf_1

Xf5    upper  0 0 vdd vdd  fine_5    sky130_fd_sc_hd__buf_1
Xf4    upper  0 0 vdd vdd  fine_4    sky130_fd_sc_hd__buf_1
Xf3    upper  0 0 vdd vdd  fine_3    sky130_fd_sc_hd__buf_1
Xf2    upper  0 0 vdd vdd  fine_2    sky130_fd_sc_hd__buf_1
Xf1    upper  0 0 vdd vdd  fine_1    sky130_fd_sc_hd__buf_1
Xf0    upper  0 0 vdd vdd  fine_0    sky130_fd_sc_hd__buf_1
Xu30   upper  0 0 vdd vdd  unit_30   sky130_fd_sc_hd__buf_1
Xu29   upper  0 0 vdd vdd  unit_29   sky130_fd_sc_hd__buf_1
Xu28   upper  0 0 vdd vdd  unit_28   sky130_fd_sc_hd__buf_1
Xu27   upper  0 0 vdd vdd  unit_27   sky130_fd_sc_hd__buf_1
Xu26   upper  0 0 vdd vdd  unit_26   sky130_fd_sc_hd__buf_1
Xu25   upper  0 0 vdd vdd  unit_25   sky130_fd_sc_hd__buf_1
Xu24   upper  0 0 vdd vdd  unit_24   sky130_fd_sc_hd__buf_1
Xu23   upper  0 0 vdd vdd  unit_23   sky130_fd_sc_hd__buf_1
Xu22   upper  0 0 vdd vdd  unit_22   sky130_fd_sc_hd__buf_1
Xu21   upper  0 0 vdd vdd  unit_21   sky130_fd_sc_hd__buf_1
Xu20   upper  0 0 vdd vdd  unit_20   sky130_fd_sc_hd__buf_1
Xu19   upper  0 0 vdd vdd  unit_19   sky130_fd_sc_hd__buf_1
Xu18   upper  0 0 vdd vdd  unit_18   sky130_fd_sc_hd__buf_1
Xu17   upper  0 0 vdd vdd  unit_17   sky130_fd_sc_hd__buf_1
Xu16   upper  0 0 vdd vdd  unit_16   sky130_fd_sc_hd__buf_1
Xu15   lower  0 0 vdd vdd  unit_15   sky130_fd_sc_hd__buf_1
Xu14   lower  0 0 vdd vdd  unit_14   sky130_fd_sc_hd__buf_1
Xu13   lower  0 0 vdd vdd  unit_13   sky130_fd_sc_hd__buf_1
Xu12   lower  0 0 vdd vdd  unit_12   sky130_fd_sc_hd__buf_1
Xu11   lower  0 0 vdd vdd  unit_11   sky130_fd_sc_hd__buf_1
Xu10   lower  0 0 vdd vdd  unit_10   sky130_fd_sc_hd__buf_1
Xu9    lower  0 0 vdd vdd  unit_9    sky130_fd_sc_hd__buf_1
Xu8    lower  0 0 vdd vdd  unit_8    sky130_fd_sc_hd__buf_1
Xu7    lower  0 0 vdd vdd  unit_7    sky130_fd_sc_hd__buf_1
Xu6    lower  0 0 vdd vdd  unit_6    sky130_fd_sc_hd__buf_1
Xu5    lower  0 0 vdd vdd  unit_5    sky130_fd_sc_hd__buf_1
Xu4    lower  0 0 vdd vdd  unit_4    sky130_fd_sc_hd__buf_1
Xu3    lower  0 0 vdd vdd  unit_3    sky130_fd_sc_hd__buf_1
Xu2    lower  0 0 vdd vdd  unit_2    sky130_fd_sc_hd__buf_1
Xu1    lower  0 0 vdd vdd  unit_1    sky130_fd_sc_hd__buf_1
Xu0    lower  0 0 vdd vdd  unit_0    sky130_fd_sc_hd__buf_1

Xpd    low    0 0 vdd vdd  pd        sky130_fd_sc_hd__buf_1

* bias, oscillator and its loads
Xbias vdd 0 pd nbias bias
Xdco  vddco 0 nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+     fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+     unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16
+     unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0  out  dco
Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2
Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2

.ic v(xdco.n1)=0

.control
set num_threads=1
let failed = 0

* ---------------------------------------------------------------- operating points
* The ring is stopped at an operating point, so the supply is the bias
* currents and the fine bank alone.
* Figures are kept as variables, since each analysis starts a new plot.
op
let mv = 1000 * (v(xdco.pdump) - v(xdco.pctrl))
let ua = -1e6 * i(vring)
set dump_0_mv = $&mv
set supply_0_ua = $&ua
alter vlower dc = $&supply
op
let mv = 1000 * (v(xdco.pdump) - v(xdco.pctrl))
set dump_1024_mv = $&mv
alter vupper dc = $&supply
op
let mv = 1000 * (v(xdco.pdump) - v(xdco.pctrl))
let ua = -1e6 * i(vring)
set dump_2047_mv = $&mv
set supply_2047_ua = $&ua
alter vlower dc = 0
alter vupper dc = 0

* ---------------------------------------------------------------- transient
* The maximum step is 1/50 of an 800 MHz cycle.
tran 25p 440n 0 25p

let before = tjump - 20n
let late   = tjump + 300n
let stop   = tjump + 400n
let nfa_before = -1
let nfa_high = -1
let nfa_low = -1
let nfa_late = -1
let dump_late = -10
let dump_peak = -1
meas tran nfa_before avg v(xdco.nfa) from=$&before to=$&tjump
meas tran nfa_high max v(xdco.nfa) from=$&tjump to=$&stop
meas tran nfa_low min v(xdco.nfa) from=$&tjump to=$&stop
meas tran nfa_late avg v(xdco.nfa) from=$&late to=$&stop
let dump_error = v(xdco.pdump) - v(xdco.pctrl)
meas tran dump_late avg dump_error from=$&late to=$&stop
meas tran dump_peak max dump_error from=$&tjump to=$&stop
if nfa_before <= 0 or nfa_high <= 0 or nfa_low <= 0 or nfa_late <= 0 or dump_late < -5 or dump_peak <= 0
  let failed = failed + 1
end

if failed > 0
  echo "dco_dump_tb: $&failed measures failed, no figures printed"
  quit 1
end

* ---------------------------------------------------------------- figures
* The kick is the largest excursion of nfa from its value before the jump,
* within 400 ns, with its sign. The late figures average 300 to 400 ns
* after the jump.
let rise_mv = 1000 * (nfa_high - nfa_before)
let fall_mv = 1000 * (nfa_before - nfa_low)
let nfa_kick_mv = rise_mv
if fall_mv > rise_mv
  let nfa_kick_mv = -fall_mv
end
let nfa_late_mv = 1000 * (nfa_late - nfa_before)
let dump_late_mv = 1000 * dump_late
let dump_peak_mv = 1000 * dump_peak

echo "nfa_kick_mv = $&nfa_kick_mv"
echo "nfa_late_mv = $&nfa_late_mv"
echo "dump_0_mv = $dump_0_mv"
echo "dump_1024_mv = $dump_1024_mv"
echo "dump_2047_mv = $dump_2047_mv"
echo "dump_late_mv = $&dump_late_mv"
echo "dump_peak_mv = $&dump_peak_mv"
echo "supply_0_ua = $supply_0_ua"
echo "supply_2047_ua = $supply_2047_ua"
quit 0
.endc
.end
