DCA testbench
* ----------------------------------------------------------------------------
* dca_tb.spice  DCA duty range and code step at 800 MHz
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
Vdd_dca  vdd_dca  0  {supply}

* bias stand-in, 20 uA into the bias cell diode
Ibias    vdd      nbias  20u
XMD      nbias    nbias  0  0  sky130_fd_pr__nfet_01v8  w=2  l=1  nf=1

* clock from the DCO output pair
Vclk     clk_src  0      pulse(0 {supply} 0 80p 80p 545p 1.25n)
Rclk     clk_src  clk_r  50
Xinv1    clk_r    0  0  vdd  vdd  clk_b   sky130_fd_sc_hd__inv_1
Xinv2    clk_b    0  0  vdd  vdd  dca_in  sky130_fd_sc_hd__inv_4

* code through kit buffers
Vc5  c5  0  0
Vc4  c4  0  0
Vc3  c3  0  0
Vc2  c2  0  0
Vc1  c1  0  0
Vc0  c0  0  0
Xb5  c5  0  0  vdd  vdd  code_5  sky130_fd_sc_hd__buf_1
Xb4  c4  0  0  vdd  vdd  code_4  sky130_fd_sc_hd__buf_1
Xb3  c3  0  0  vdd  vdd  code_3  sky130_fd_sc_hd__buf_1
Xb2  c2  0  0  vdd  vdd  code_2  sky130_fd_sc_hd__buf_1
Xb1  c1  0  0  vdd  vdd  code_1  sky130_fd_sc_hd__buf_1
Xb0  c0  0  0  vdd  vdd  code_0  sky130_fd_sc_hd__buf_1

* device under test and its load
Xdca     vdd_dca  0  nbias  dca_in  code_5 code_4 code_3 code_2 code_1 code_0  dca_out  dca
Xbuf     vdd      0  dca_out  clk_out  outbuf
Cload    clk_out  0  200f
Xavg     vdd      0  clk_out  avg  half  averager

.control
set num_threads=1
let supply = @vdd[dc]
let vmid = supply / 2
compose codes values 0 1 15 16 31 32 33 47 48 62 63
let ncode = length(codes)
let duty = vector(3 * ncode)
let power = vector(ncode)
let failed = 0

* ---------------------------------------------------------------- code sweep
* The codes sit on both sides of every major carry and at both ends, where a
* binary DAC of starved inverters takes its largest step. Each code gets its
* own operating point, so the bias nodes start settled.
let index = 0
while index < ncode
  let bits = codes[index]
  let b = 0
  while b < 6
    let level = supply * (bits - 2 * floor(bits / 2))
    alter vc$&b dc = $&level
    let bits = floor(bits / 2)
    let b = b + 1
  end

  tran 5p 13n 0 5p

  let node = 0
  foreach name dca_in dca_out clk_out
    let t_first = -1
    let t_last = -1
    meas tran t_first when v($name)=$&vmid rise=5
    meas tran t_last when v($name)=$&vmid rise=9
    if t_first < 0 or t_last < 0
      let failed = failed + 1
    end
    let high = 0
    let cycle = 5
    while cycle < 9
      let t_rise = -1
      let t_fall = -1
      meas tran t_rise when v($name)=$&vmid rise=$&cycle
      meas tran t_fall when v($name)=$&vmid fall=1 td=$&t_rise
      if t_rise < 0 or t_fall < 0
        let failed = failed + 1
      end
      let high = high + t_fall - t_rise
      let cycle = cycle + 1
    end
    if t_last > t_first
      let duty[node * ncode + index] = 100 * high / (t_last - t_first)
    end
    let node = node + 1
  end

  let idd = 1
  meas tran idd avg i(vdd_dca) from=$&t_first to=$&t_last
  if idd > 0
    let failed = failed + 1
  end
  let power[index] = -1e3 * supply * idd
  let index = index + 1
end

* ---------------------------------------------------------------- figures
if failed > 0
  echo "dca_tb: $&failed measurements failed, no figures printed"
  quit 1
end

let step_max = 0
let step_min = 100
let index = 1
while index < ncode
  if codes[index] = codes[index - 1] + 1
    let step = duty[ncode + index] - duty[ncode + index - 1]
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let index = index + 1
end

let duty_in_pct       = duty[5]
let duty_dca_c0_pct   = duty[ncode]
let duty_dca_c16_pct  = duty[ncode + 3]
let duty_dca_c32_pct  = duty[ncode + 5]
let duty_dca_c48_pct  = duty[ncode + 8]
let duty_dca_c63_pct  = duty[ncode + 10]
let duty_out_c0_pct   = duty[2 * ncode]
let duty_out_c32_pct  = duty[2 * ncode + 5]
let duty_out_c63_pct  = duty[2 * ncode + 10]
let range_pct         = duty_dca_c63_pct - duty_dca_c0_pct
let step_mean_pct     = range_pct / 63
let step_max_pct      = step_max
let step_min_pct      = step_min
let power_mw          = power[5]

echo "duty_in_pct = $&duty_in_pct"
echo "duty_dca_c0_pct = $&duty_dca_c0_pct"
echo "duty_dca_c16_pct = $&duty_dca_c16_pct"
echo "duty_dca_c32_pct = $&duty_dca_c32_pct"
echo "duty_dca_c48_pct = $&duty_dca_c48_pct"
echo "duty_dca_c63_pct = $&duty_dca_c63_pct"
echo "duty_out_c0_pct = $&duty_out_c0_pct"
echo "duty_out_c32_pct = $&duty_out_c32_pct"
echo "duty_out_c63_pct = $&duty_out_c63_pct"
echo "range_pct = $&range_pct"
echo "step_mean_pct = $&step_mean_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "power_mw = $&power_mw"
.endc
.end
