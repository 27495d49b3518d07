DCO code step testbench
* ----------------------------------------------------------------------------
* dco_code_step_tb.spice  ring and fine reference after a code step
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

* band 32 fine 1024 to band 18 fine 1015
* The step turns 55 nfb units on and one nfa unit (unit_15) off at once.
.param tchange = 55n
.param edge    = 100p
.csparam supply  = supply
.csparam tchange = tchange

* supplies
Vdd    vdd    0  {supply}
Vring  vddco  0  {supply}

* codes through kit buffers
Vhigh  high  0  {supply}
Vlow   low   0  0
Vfall  fall  0  pwl(0 {supply} {tchange} {supply} {tchange+edge} 0)
Vrise  rise  0  pwl(0 0 {tchange} 0 {tchange+edge} {supply})

Xc5    fall  0 0 vdd vdd  coarse_5  sky130_fd_sc_hd__buf_1
Xc4    rise  0 0 vdd vdd  coarse_4  sky130_fd_sc_hd__buf_1
Xc3    low   0 0 vdd vdd  coarse_3  sky130_fd_sc_hd__buf_1
Xc2    low   0 0 vdd vdd  coarse_2  sky130_fd_sc_hd__buf_1
Xc1    rise  0 0 vdd vdd  coarse_1  sky130_fd_sc_hd__buf_1
Xc0    low   0 0 vdd vdd  coarse_0  sky130_fd_sc_hd__buf_1

Xf5    rise  0 0 vdd vdd  fine_5    sky130_fd_sc_hd__buf_1
Xf4    rise  0 0 vdd vdd  fine_4    sky130_fd_sc_hd__buf_1
Xf3    low   0 0 vdd vdd  fine_3    sky130_fd_sc_hd__buf_1
Xf2    rise  0 0 vdd vdd  fine_2    sky130_fd_sc_hd__buf_1
Xf1    rise  0 0 vdd vdd  fine_1    sky130_fd_sc_hd__buf_1
Xf0    rise  0 0 vdd vdd  fine_0    sky130_fd_sc_hd__buf_1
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
Xu15   fall  0 0 vdd vdd  unit_15   sky130_fd_sc_hd__buf_1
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

* bias, oscillator and its loads
Xbias vdd 0 pd nbias bias
Xdco  vddco 0 nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+     fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+     unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16
+     unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0  out  dco

* divider held in reset as a load
Xdiv  vdd 0 out high high low low low low div  divider

* duty adjuster at mid code and output buffer
Xdca  vdd 0 nbias out high low low low low low  dca_out  dca
Xob   vdd 0 dca_out clk_out  outbuf
Cpad  clk_out 0 200f

.ic v(xdco.n1)=0

.control
set num_threads=1
let vmid = supply / 2

* ---------------------------------------------------------------- transient
* The maximum step is 1/50 of an 800 MHz cycle.
tran 25p 270n 0 25p

* ---------------------------------------------------------------- windows
* Each window holds 8 whole cycles, about 10 ns, from its start time after
* the change. The window before the change starts 20 ns ahead of it, since
* 8 cycles of the old code take about 13 ns.
compose starts values -20n 10n 20n 40n 100n 200n
let nwin = length(starts)
let freq = vector(nwin)
let failed = 0
let index = 0
while index < nwin
  let from = tchange + starts[index]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(out)=$&vmid rise=1 td=$&from
  meas tran t_last when v(out)=$&vmid rise=9 td=$&from
  if t_first < 0 or t_last <= t_first
    let failed = failed + 1
  else
    let freq[index] = 8e-6 / (t_last - t_first)
  end
  let index = index + 1
end

* ---------------------------------------------------------------- fine reference
let settled = tchange + 190n
let before = tchange - 10n
let stop = tchange + 200n
let nfb_before = -1
let nfb_high = -1
let nfb_low = -1
meas tran nfb_before avg v(xdco.nfb) from=$&before to=$&tchange
meas tran nfb_high max v(xdco.nfb) from=$&tchange to=$&stop
meas tran nfb_low min v(xdco.nfb) from=$&tchange to=$&stop
let ring_amps = 0
meas tran ring_amps avg i(vring) from=$&settled to=$&stop
if nfb_before <= 0 or nfb_high <= 0 or nfb_low <= 0 or ring_amps >= 0
  let failed = failed + 1
end

if failed > 0
  echo "dco_code_step_tb: $&failed measures failed, no figures printed"
  quit 1
end

* ---------------------------------------------------------------- figures
* Errors are taken against the window 200 ns after the change.
let old_code_mhz    = freq[0]
let freq_10ns_mhz   = freq[1]
let freq_20ns_mhz   = freq[2]
let freq_40ns_mhz   = freq[3]
let freq_100ns_mhz  = freq[4]
let freq_200ns_mhz  = freq[5]
let error_10ns_pct  = 100 * (freq[1] / freq[5] - 1)
let error_20ns_pct  = 100 * (freq[2] / freq[5] - 1)
let error_40ns_pct  = 100 * (freq[3] / freq[5] - 1)
let error_100ns_pct = 100 * (freq[4] / freq[5] - 1)
let nfb_before_mv   = 1000 * nfb_before
let nfb_rise_mv     = 1000 * (nfb_high - nfb_before)
let nfb_fall_mv     = 1000 * (nfb_before - nfb_low)
let ring_supply_ma  = -1000 * ring_amps

echo "old_code_mhz = $&old_code_mhz"
echo "freq_10ns_mhz = $&freq_10ns_mhz"
echo "freq_20ns_mhz = $&freq_20ns_mhz"
echo "freq_40ns_mhz = $&freq_40ns_mhz"
echo "freq_100ns_mhz = $&freq_100ns_mhz"
echo "freq_200ns_mhz = $&freq_200ns_mhz"
echo "error_10ns_pct = $&error_10ns_pct"
echo "error_20ns_pct = $&error_20ns_pct"
echo "error_40ns_pct = $&error_40ns_pct"
echo "error_100ns_pct = $&error_100ns_pct"
echo "nfb_before_mv = $&nfb_before_mv"
echo "nfb_rise_mv = $&nfb_rise_mv"
echo "nfb_fall_mv = $&nfb_fall_mv"
echo "ring_supply_ma = $&ring_supply_ma"
quit 0
.endc
.end
