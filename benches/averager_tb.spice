averager testbench
* ----------------------------------------------------------------------------
* averager_tb.spice  averager ripple, settling and reference
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/outbuf.spice
.include ../build/netlist/averager.spice
.include ../build/netlist/comparator.spice

.param supply = 1.8
.temp 27
.option method=trap reltol=1e-5 abstol=1e-13 vntol=1e-8

* supplies
Vdd      vdd      0  {supply}

* 800 MHz clock, gated on at 20 ns so that the averager sees a full step
Vclk     clk_src  0      pulse(0 {supply} 0 80p 80p 545p 1.25n)
Rclk     clk_src  clk_r  50
Ven      en_src   0      pwl(0 0 19.95n 0 20.05n {supply})
Ren      en_src   en_r   50
Xgate    clk_r    en_r   0  0  vdd  vdd  clk_g   sky130_fd_sc_hd__and2_1
Xdrv     clk_g    0  0  vdd  vdd  buf_in  sky130_fd_sc_hd__inv_4

* output buffer and its clock load ahead of the device under test
Xbuf     vdd      0  buf_in  clk_out  outbuf
Cload    clk_out  0  200f

* device under test, loaded by the comparator with its strobe and zero held
* low and its trim at mid code
Xavg     vdd      0  clk_out  avg  half  averager
Xstb     0        0  0  vdd  vdd  strobe  sky130_fd_sc_hd__buf_1
Xmid     vdd      0  0  vdd  vdd  trim_mid  sky130_fd_sc_hd__buf_1
Xcmp     vdd      0  strobe  strobe  trim_mid  strobe  strobe  strobe  strobe  avg  half  decision  comparator
Xlogic   decision 0  0  vdd  vdd  decision_b  sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let supply = @vdd[dc]
let t_enable = 20n
let failed = 0

tran 25p 320n 0 25p

* ---------------------------------------------------------------- final value and ripple
* Ripple is taken peak to peak over the last ten clock cycles.
let avg_final = -1
let ripple = -1
let half_final = -1
meas tran avg_final avg v(avg) from=295n to=307.5n
meas tran ripple pp v(avg) from=307.5n to=320n
meas tran half_final avg v(half) from=295n to=320n
if avg_final < 0 or ripple < 0 or half_final < 0
  let failed = failed + 1
end

* ---------------------------------------------------------------- settling
* The filter is overdamped, so the first crossing of the 1% band around the
* final value is the settling point.
let avg_start = -1
let t_settle = -1
meas tran avg_start find v(avg) at=$&t_enable
let level = avg_final + 0.01 * (avg_start - avg_final)
meas tran t_settle when v(avg)=$&level cross=1
if avg_start < 0 or t_settle < 0
  let failed = failed + 1
end

* ---------------------------------------------------------------- figures
if failed > 0
  echo "averager_tb: $&failed measurements failed, no figures printed"
  quit 1
end

let avg_v         = avg_final
let ripple_mv     = 1e3 * ripple
let settle_ns     = 1e9 * (t_settle - t_enable)
let half_v        = half_final
let half_error_mv = 1e3 * (half_final - supply / 2)
echo "avg_v = $&avg_v"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "half_v = $&half_v"
echo "half_error_mv = $&half_error_mv"
.endc
.end
