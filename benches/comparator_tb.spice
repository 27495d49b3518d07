comparator testbench
* ----------------------------------------------------------------------------
* comparator_tb.spice  decision time, swap and offset
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/comparator.spice

.param supply = 1.8
.temp 27
.option method=trap

* supplies
Vdd      vdd      0  {supply}

* strobe from the logic, 50 MHz / 8 with one 20 ns logic cycle high
Vclk     clk_src  0      pulse(0 {supply} 10n 100p 100p 19.9n 160n)
Rclk     clk_src  clk_r  50
Xclk     clk_r    0  0  vdd  vdd  clk  sky130_fd_sc_hd__buf_2

* swap from the logic, set for the last two strobes
Vswap    swap_src 0      pwl(0 0 419.9n 0 420n {supply})
Rswap    swap_src swap_r 50
Xswap    swap_r   0  0  vdd  vdd  swap  sky130_fd_sc_hd__buf_1

* inputs through the averager source impedance, inp 10 mV above or below VDD/2
* Levels change 90 ns after each strobe, so they settle before the next one.
Vinp     inp_src  0      pwl(0 {supply/2-0.01} 99.9n {supply/2-0.01} 100n {supply/2+0.01}
+                            259.9n {supply/2+0.01} 260n {supply/2-0.01}
+                            579.9n {supply/2-0.01} 580n {supply/2+0.01})
Vinn     inn_src  0      {supply/2}
Rinp     inp_src  inp    125k
Rinn     inn_src  inn    125k
Cinp     inp      0      120f
Cinn     inn      0      120f

* device under test and its logic load
Xdut     vdd  0  clk  swap  inp  inn  out  comparator
Xload    out  0  0  vdd  vdd  out_b  sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let supply = @vdd[dc]
let vmid = supply / 2
let failed = 0
let errors = 0
let decision_max = 0
let decision_ns = 0
let power_uw = 0

* ---------------------------------------------------------------- decisions
* Strobes at 10, 170, 330, 490 and 650 ns. The first sets the latch low, and
* the next four expect 1, 0, 1, 0 because swap inverts the last two.
tran 50p 820n 0 50p

let expected = vector(4)
compose expected values 1 0 1 0
let strobe = 0
while strobe < 4
  let t_clk = -1
  let t_out = -1
  let strobe_count = strobe + 2
  meas tran t_clk when v(clk)=$&vmid rise=$&strobe_count
  if expected[strobe] = 1
    meas tran t_out when v(out)=$&vmid rise=1 td=$&t_clk
  else
    meas tran t_out when v(out)=$&vmid fall=1 td=$&t_clk
  end
  if t_clk < 0 or t_out < 0
    let failed = failed + 1
  else
    if t_out - t_clk > decision_max
      let decision_max = t_out - t_clk
    end
  end

  * held level just before the next strobe
  let v_held = -1
  let t_hold = t_clk + 150n
  meas tran v_held find v(out) at=$&t_hold
  if v_held < 0
    let failed = failed + 1
  end
  if abs(v_held - supply * expected[strobe]) > 0.1 * supply
    let errors = errors + 1
  end
  let strobe = strobe + 1
end

let idd = 1
meas tran idd avg i(vdd) from=170n to=810n
if idd > 0
  let failed = failed + 1
end
let power_uw = -1e6 * supply * idd
let decision_ns = 1e9 * decision_max

* ---------------------------------------------------------------- offset
* A 50 MHz strobe while inp ramps 1 mV a strobe from -30 mV to +30 mV. The
* first high decision gives the offset to within one step, and a high first
* decision means the offset is out of range. The sources drop to 1 kohm here
* because kickback at this strobe rate would not settle through 125 kohm.
alter rinp = 1k
alter rinn = 1k
let ramp_low = vmid - 0.03
let ramp_high = vmid + 0.03
alter vclk pulse = [ 0 $&supply 5n 100p 100p 9.9n 20n ]
alter vswap pwl = [ 0 0 1u 0 ]
alter vinp pwl = [ 0 $&ramp_low 5n $&ramp_low 1.205u $&ramp_high ]
tran 50p 1.22u 0 50p

let t_flip = -1
let t_first = -1
meas tran t_first when v(clk)=$&vmid rise=1
meas tran t_flip when v(out)=$&vmid rise=1 td=$&t_first
if t_first < 0 or t_flip < 0
  let failed = failed + 1
  let t_strobe = 0
else
  let t_strobe = t_first + 20n * floor((t_flip - t_first) / 20n)
  if t_strobe < t_first + 10n
    let failed = failed + 1
  end
end
let v_inp = -1
let v_inn = -1
meas tran v_inp find v(inp) at=$&t_strobe
meas tran v_inn find v(inn) at=$&t_strobe
if v_inp < 0 or v_inn < 0
  let failed = failed + 1
end
let v_offset = v_inp - v_inn

* ---------------------------------------------------------------- figures
if failed > 0
  echo "comparator_tb: $&failed measurements failed, no figures printed"
  quit 1
end

let offset_mv   = 1e3 * v_offset
echo "decision_ns = $&decision_ns"
echo "errors = $&errors"
echo "offset_mv = $&offset_mv"
echo "power_uw = $&power_uw"
.endc
.end
