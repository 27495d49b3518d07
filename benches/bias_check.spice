bias check at tt
* ----------------------------------------------------------------------------
* bias_check.spice  bias start-up, power-down and unit current
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/bias.spice
.param vdd=1.8

* supply ramps up in 1 us, pd pulses high from 3 to 4 us
Vdd   vdd    0  pwl(0 0 1u {vdd})
Vpd   pd_src 0  pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0)
Rpd   pd_src pd_dc  50
Xpd   pd_dc  0  0  vdd  vdd  pd  sky130_fd_sc_hd__buf_1

Xbias vdd 0 pd nbias bias

* one consumer unit, W = 2 um and L = 1 um, into a 0.9 V drain
Vmeas drain 0 0.9
Xunit drain nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1

.control
set num_threads=1
tran 2n 6u
meas tran unit_on  avg i(vmeas) from=2.5u to=2.9u
meas tran unit_pd  avg i(vmeas) from=3.8u to=3.95u
meas tran unit_re  avg i(vmeas) from=5.5u to=5.9u
if unit_on > -1e-30
  echo "error: no start-up"
else
  let unit_ua = -unit_on * 1e6
  echo "unit_ua = $&unit_ua"
end
let pd_na = abs(unit_pd) * 1e9
echo "pd_unit_na = $&pd_na"
let restart_ua = -unit_re * 1e6
echo "restart_ua = $&restart_ua"

option temp=-40
tran 2n 3u
meas tran unit_cold avg i(vmeas) from=2.5u to=2.9u
let unit_cold_ua = -unit_cold * 1e6
echo "unit_cold_ua = $&unit_cold_ua"
option temp=125
tran 2n 3u
meas tran unit_hot avg i(vmeas) from=2.5u to=2.9u
let unit_hot_ua = -unit_hot * 1e6
echo "unit_hot_ua = $&unit_hot_ua"
.endc
.end
