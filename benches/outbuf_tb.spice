output buffer testbench
* ----------------------------------------------------------------------------
* outbuf_tb.spice  output buffer edges and power at 200 fF
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/dca.spice
.include ../build/netlist/outbuf.spice
.include ../build/netlist/averager.spice

.param supply = 1.8
.temp 27
.option method=trap

* supplies
Vdd      vdd      0  {supply}
Vdd_buf  vdd_buf  0  {supply}

* bias stand-in, 20 uA into the bias cell diode
Ibias    vdd      nbias  20u
XMD      nbias    nbias  0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  nf=1

* clock from the DCO output pair
Vclk     clk_src  0      pulse(0 {supply} 0 80p 80p 545p 1.25n)
Rclk     clk_src  clk_r  50
Xinv1    clk_r    0  0  vdd  vdd  clk_b   sky130_fd_sc_hd__inv_1
Xinv2    clk_b    0  0  vdd  vdd  dca_in  sky130_fd_sc_hd__inv_4

* DCA at code 32, code through kit buffers
Vhigh    high  0  {supply}
Xb5      high  0  0  vdd  vdd  code_5  sky130_fd_sc_hd__buf_1
Xb4      0     0  0  vdd  vdd  code_4  sky130_fd_sc_hd__buf_1
Xb3      0     0  0  vdd  vdd  code_3  sky130_fd_sc_hd__buf_1
Xb2      0     0  0  vdd  vdd  code_2  sky130_fd_sc_hd__buf_1
Xb1      0     0  0  vdd  vdd  code_1  sky130_fd_sc_hd__buf_1
Xb0      0     0  0  vdd  vdd  code_0  sky130_fd_sc_hd__buf_1
Xdca     vdd      0  nbias  dca_in  code_5 code_4 code_3 code_2 code_1 code_0  buf_in  dca

* device under test and its load
Xbuf     vdd_buf  0  buf_in  clk_out  outbuf
Cload    clk_out  0  200f
Xavg     vdd      0  clk_out  avg  half  averager

.control
set num_threads=1
let supply = @vdd[dc]
let v20 = 0.2 * supply
let v50 = 0.5 * supply
let v80 = 0.8 * supply
let failed = 0

tran 5p 13n 0 5p

* ---------------------------------------------------------------- edges
* Averaged over cycles 5 to 8.
let rise_sum = 0
let fall_sum = 0
let cycle = 5
while cycle < 9
  let t_a = -1
  let t_b = -1
  let t_c = -1
  let t_d = -1
  meas tran t_a when v(clk_out)=$&v20 rise=$&cycle
  meas tran t_b when v(clk_out)=$&v80 rise=$&cycle
  meas tran t_c when v(clk_out)=$&v80 fall=$&cycle
  meas tran t_d when v(clk_out)=$&v20 fall=$&cycle
  if t_a < 0 or t_b < 0 or t_c < 0 or t_d < 0
    let failed = failed + 1
  end
  let rise_sum = rise_sum + t_b - t_a
  let fall_sum = fall_sum + t_d - t_c
  let cycle = cycle + 1
end

* ---------------------------------------------------------------- duty and delay
let duty_sum = 0
let index = 0
foreach name buf_in clk_out
  let t_first = -1
  let t_last = -1
  let high = 0
  meas tran t_first when v($name)=$&v50 rise=5
  meas tran t_last when v($name)=$&v50 rise=9
  let cycle = 5
  while cycle < 9
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v($name)=$&v50 rise=$&cycle
    meas tran t_fall when v($name)=$&v50 fall=1 td=$&t_rise
    if t_rise < 0 or t_fall < 0
      let failed = failed + 1
    end
    let high = high + t_fall - t_rise
    let cycle = cycle + 1
  end
  if t_first < 0 or t_last <= t_first
    let failed = failed + 1
  else
    if index = 0
      let duty_in_pct = 100 * high / (t_last - t_first)
    else
      let duty_out_pct = 100 * high / (t_last - t_first)
    end
  end
  let index = index + 1
end

let t_in = -1
let t_out = -1
meas tran t_in when v(buf_in)=$&v50 rise=6
meas tran t_out when v(clk_out)=$&v50 rise=1 td=$&t_in
if t_in < 0 or t_out < 0
  let failed = failed + 1
end

let idd = 1
meas tran idd avg i(vdd_buf) from=$&t_first to=$&t_last
if idd > 0
  let failed = failed + 1
end

* ---------------------------------------------------------------- figures
if failed > 0
  echo "outbuf_tb: $&failed measurements failed, no figures printed"
  quit 1
end

let rise_2080_ps = 1e12 * rise_sum / 4
let fall_2080_ps = 1e12 * fall_sum / 4
let delay_ps     = 1e12 * (t_out - t_in)
let power_mw     = -1e3 * supply * idd
echo "rise_2080_ps = $&rise_2080_ps"
echo "fall_2080_ps = $&fall_2080_ps"
echo "delay_ps = $&delay_ps"
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "power_mw = $&power_mw"
.endc
.end
