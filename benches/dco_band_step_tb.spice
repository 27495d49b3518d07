DCO band step testbench
* ----------------------------------------------------------------------------
* dco_band_step_tb.spice  ring settling after a coarse band change
* ----------------------------------------------------------------------------

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.80
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dco.spice

.option method=trap

* band 32 to band 16 at fine 1024
.param tchange = 100n
.param edge    = 100p
.csparam supply  = supply
.csparam tchange = tchange

* supplies
Vdd    vdd    0  {supply}
Vring  vddco  0  {supply}

* coarse bits through kit buffers
Vc5   c5    0  pwl(0 {supply} {tchange} {supply} {tchange+edge} 0)
Vc4   c4    0  pwl(0 0 {tchange} 0 {tchange+edge} {supply})
Vc3   c3    0  0
Vc2   c2    0  0
Vc1   c1    0  0
Xc5   c5    0 0 vdd vdd  coarse_5  sky130_fd_sc_hd__buf_1
Xc4   c4    0 0 vdd vdd  coarse_4  sky130_fd_sc_hd__buf_1
Xc3   c3    0 0 vdd vdd  coarse_3  sky130_fd_sc_hd__buf_1
Xc2   c2    0 0 vdd vdd  coarse_2  sky130_fd_sc_hd__buf_1
Xc1   c1    0 0 vdd vdd  coarse_1  sky130_fd_sc_hd__buf_1
Xc0   low   0 0 vdd vdd  coarse_0  sky130_fd_sc_hd__buf_1

* fine code and power-down through kit buffers
Vhigh high  0  {supply}
Vlow  low   0  0
Vpd   pd_dc 0  0
Xf5   low   0 0 vdd vdd  fine_5    sky130_fd_sc_hd__buf_1
Xf4   low   0 0 vdd vdd  fine_4    sky130_fd_sc_hd__buf_1
Xf3   low   0 0 vdd vdd  fine_3    sky130_fd_sc_hd__buf_1
Xf2   low   0 0 vdd vdd  fine_2    sky130_fd_sc_hd__buf_1
Xf1   low   0 0 vdd vdd  fine_1    sky130_fd_sc_hd__buf_1
Xf0   low   0 0 vdd vdd  fine_0    sky130_fd_sc_hd__buf_1
Xu30  low   0 0 vdd vdd  unit_30   sky130_fd_sc_hd__buf_1
Xu29  low   0 0 vdd vdd  unit_29   sky130_fd_sc_hd__buf_1
Xu28  low   0 0 vdd vdd  unit_28   sky130_fd_sc_hd__buf_1
Xu27  low   0 0 vdd vdd  unit_27   sky130_fd_sc_hd__buf_1
Xu26  low   0 0 vdd vdd  unit_26   sky130_fd_sc_hd__buf_1
Xu25  low   0 0 vdd vdd  unit_25   sky130_fd_sc_hd__buf_1
Xu24  low   0 0 vdd vdd  unit_24   sky130_fd_sc_hd__buf_1
Xu23  low   0 0 vdd vdd  unit_23   sky130_fd_sc_hd__buf_1
Xu22  low   0 0 vdd vdd  unit_22   sky130_fd_sc_hd__buf_1
Xu21  low   0 0 vdd vdd  unit_21   sky130_fd_sc_hd__buf_1
Xu20  low   0 0 vdd vdd  unit_20   sky130_fd_sc_hd__buf_1
Xu19  low   0 0 vdd vdd  unit_19   sky130_fd_sc_hd__buf_1
Xu18  low   0 0 vdd vdd  unit_18   sky130_fd_sc_hd__buf_1
Xu17  low   0 0 vdd vdd  unit_17   sky130_fd_sc_hd__buf_1
Xu16  low   0 0 vdd vdd  unit_16   sky130_fd_sc_hd__buf_1
Xu15  high  0 0 vdd vdd  unit_15   sky130_fd_sc_hd__buf_1
Xu14  high  0 0 vdd vdd  unit_14   sky130_fd_sc_hd__buf_1
Xu13  high  0 0 vdd vdd  unit_13   sky130_fd_sc_hd__buf_1
Xu12  high  0 0 vdd vdd  unit_12   sky130_fd_sc_hd__buf_1
Xu11  high  0 0 vdd vdd  unit_11   sky130_fd_sc_hd__buf_1
Xu10  high  0 0 vdd vdd  unit_10   sky130_fd_sc_hd__buf_1
Xu9   high  0 0 vdd vdd  unit_9    sky130_fd_sc_hd__buf_1
Xu8   high  0 0 vdd vdd  unit_8    sky130_fd_sc_hd__buf_1
Xu7   high  0 0 vdd vdd  unit_7    sky130_fd_sc_hd__buf_1
Xu6   high  0 0 vdd vdd  unit_6    sky130_fd_sc_hd__buf_1
Xu5   high  0 0 vdd vdd  unit_5    sky130_fd_sc_hd__buf_1
Xu4   high  0 0 vdd vdd  unit_4    sky130_fd_sc_hd__buf_1
Xu3   high  0 0 vdd vdd  unit_3    sky130_fd_sc_hd__buf_1
Xu2   high  0 0 vdd vdd  unit_2    sky130_fd_sc_hd__buf_1
Xu1   high  0 0 vdd vdd  unit_1    sky130_fd_sc_hd__buf_1
Xu0   high  0 0 vdd vdd  unit_0    sky130_fd_sc_hd__buf_1
Xpd   pd_dc 0 0 vdd vdd  pd        sky130_fd_sc_hd__buf_1

* bias and oscillator
Xbias vdd 0 pd nbias bias
Xdco  vddco 0 nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+     fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+     unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16
+     unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0  out  dco

* divider and duty adjuster inputs
Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2
Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2

.ic v(xdco.n1)=0

.control
set num_threads=1
let vmid = supply / 2

* ---------------------------------------------------------------- transient
* The maximum step is 1/50 of a band 16 cycle.
tran 24p 420n 0 24p

* ---------------------------------------------------------------- windows
* Each window holds 8 whole cycles, about 10 ns, from its start time after
* the change. The window before the change shows band 32 as it left it.
compose starts values -20n 20n 40n 100n 300n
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

if failed > 0
  echo "dco_band_step_tb: $&failed windows failed, no figures printed"
  quit 1
end

* ---------------------------------------------------------------- figures
* Drifts are taken against the window 300 ns after the change.
let band32_mhz      = freq[0]
let freq_20ns_mhz   = freq[1]
let freq_40ns_mhz   = freq[2]
let freq_100ns_mhz  = freq[3]
let freq_300ns_mhz  = freq[4]
let drift_20ns_pct  = 100 * (freq[1] / freq[4] - 1)
let drift_40ns_pct  = 100 * (freq[2] / freq[4] - 1)
let drift_100ns_pct = 100 * (freq[3] / freq[4] - 1)

echo "band32_mhz = $&band32_mhz"
echo "freq_20ns_mhz = $&freq_20ns_mhz"
echo "freq_40ns_mhz = $&freq_40ns_mhz"
echo "freq_100ns_mhz = $&freq_100ns_mhz"
echo "freq_300ns_mhz = $&freq_300ns_mhz"
echo "drift_20ns_pct = $&drift_20ns_pct"
echo "drift_40ns_pct = $&drift_40ns_pct"
echo "drift_100ns_pct = $&drift_100ns_pct"
quit 0
.endc
.end
