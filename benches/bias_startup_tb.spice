Bias start-up testbench
* ----------------------------------------------------------------------------
* bias_startup_tb.spice  ring frequency after the supply ramp
* ----------------------------------------------------------------------------

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply = 1.8
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/dco.spice

.option method=trap

* supply ramp
.param tramp = 100n
.csparam supply = supply
.csparam tramp  = tramp

* supplies
Vdd    vdd    0  pwl(0 0 {tramp} {supply})
Vring  vddco  0  pwl(0 0 {tramp} {supply})

* band 16 and fine 1024 through kit buffers
Vhigh  high   0  pwl(0 0 {tramp} {supply})
Vlow   low    0  0
Xc5  low    0 0 vdd vdd  coarse_5  sky130_fd_sc_hd__buf_1
Xc4  high   0 0 vdd vdd  coarse_4  sky130_fd_sc_hd__buf_1
Xc3  low    0 0 vdd vdd  coarse_3  sky130_fd_sc_hd__buf_1
Xc2  low    0 0 vdd vdd  coarse_2  sky130_fd_sc_hd__buf_1
Xc1  low    0 0 vdd vdd  coarse_1  sky130_fd_sc_hd__buf_1
Xc0  low    0 0 vdd vdd  coarse_0  sky130_fd_sc_hd__buf_1
Xf10 high   0 0 vdd vdd  fine_10   sky130_fd_sc_hd__buf_1
Xf9  low    0 0 vdd vdd  fine_9    sky130_fd_sc_hd__buf_1
Xf8  low    0 0 vdd vdd  fine_8    sky130_fd_sc_hd__buf_1
Xf7  low    0 0 vdd vdd  fine_7    sky130_fd_sc_hd__buf_1
Xf6  low    0 0 vdd vdd  fine_6    sky130_fd_sc_hd__buf_1
Xf5  low    0 0 vdd vdd  fine_5    sky130_fd_sc_hd__buf_1
Xf4  low    0 0 vdd vdd  fine_4    sky130_fd_sc_hd__buf_1
Xf3  low    0 0 vdd vdd  fine_3    sky130_fd_sc_hd__buf_1
Xf2  low    0 0 vdd vdd  fine_2    sky130_fd_sc_hd__buf_1
Xf1  low    0 0 vdd vdd  fine_1    sky130_fd_sc_hd__buf_1
Xf0  low    0 0 vdd vdd  fine_0    sky130_fd_sc_hd__buf_1
Xpd  low    0 0 vdd vdd  pd        sky130_fd_sc_hd__buf_1

* bias and oscillator
Xbias vdd 0 pd nbias bias
Xdco  vddco 0 nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+     fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0  out  dco

* divider and duty adjuster inputs
Xload1 out 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_2
Xload2 out 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_2

.control
set num_threads=1
let vmid = supply / 2

* ---------------------------------------------------------------- transient
* The maximum step is 1/50 of a band 16 cycle.
tran 24p 2.1u 0 24p

* ---------------------------------------------------------------- windows
* Each window holds 16 whole cycles, about 20 ns, from its start time after
* the end of the ramp. The last window gives the settled frequency.
compose starts values 0 100n 200n 400n 600n 800n 1000n 1280n 1950n
let nwin = length(starts)
let freq = vector(nwin)
let failed = 0
let index = 0
while index < nwin
  let from = tramp + starts[index]
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(out)=$&vmid rise=1 td=$&from
  meas tran t_last when v(out)=$&vmid rise=17 td=$&from
  if t_first < 0 or t_last <= t_first
    let failed = failed + 1
  else
    let freq[index] = 16e-6 / (t_last - t_first)
  end
  let index = index + 1
end

if failed > 0
  echo "bias_startup_tb: $&failed windows failed, no figures printed"
  quit 1
end

* ---------------------------------------------------------------- figures
* Errors are taken against the window 1950 ns after the ramp.
let settled_mhz     = freq[8]
let error_0ns_pct   = 100 * (freq[0] / freq[8] - 1)
let error_100ns_pct = 100 * (freq[1] / freq[8] - 1)
let error_200ns_pct = 100 * (freq[2] / freq[8] - 1)
let error_400ns_pct = 100 * (freq[3] / freq[8] - 1)
let error_600ns_pct = 100 * (freq[4] / freq[8] - 1)
let error_800ns_pct = 100 * (freq[5] / freq[8] - 1)
let error_1us_pct   = 100 * (freq[6] / freq[8] - 1)
let error_1280ns_pct = 100 * (freq[7] / freq[8] - 1)

echo "settled_mhz = $&settled_mhz"
echo "error_0ns_pct = $&error_0ns_pct"
echo "error_100ns_pct = $&error_100ns_pct"
echo "error_200ns_pct = $&error_200ns_pct"
echo "error_400ns_pct = $&error_400ns_pct"
echo "error_600ns_pct = $&error_600ns_pct"
echo "error_800ns_pct = $&error_800ns_pct"
echo "error_1us_pct = $&error_1us_pct"
echo "error_1280ns_pct = $&error_1280ns_pct"
quit 0
.endc
.end
