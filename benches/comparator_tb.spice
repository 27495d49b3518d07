comparator testbench
* ----------------------------------------------------------------------------
* comparator_tb.spice  decision time, zero input and offset trim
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

* zero from the logic, set for the last two strobes
Vzero    zero_src 0      pwl(0 0 419.9n 0 420n {supply})
Rzero    zero_src zero_r 50
Xzero    zero_r   0  0  vdd  vdd  zero  sky130_fd_sc_hd__buf_1

* trim from the logic, code 16, then 0, then 31
Vt4      t4       0      pwl(0 {supply} 419.9n {supply} 420n 0 579.9n 0 580n {supply})
Vt3      t3       0      pwl(0 0 579.9n 0 580n {supply})
Vt2      t2       0      pwl(0 0 579.9n 0 580n {supply})
Vt1      t1       0      pwl(0 0 579.9n 0 580n {supply})
Vt0      t0       0      pwl(0 0 579.9n 0 580n {supply})
Xt4      t4       0  0  vdd  vdd  trim_4  sky130_fd_sc_hd__buf_1
Xt3      t3       0  0  vdd  vdd  trim_3  sky130_fd_sc_hd__buf_1
Xt2      t2       0  0  vdd  vdd  trim_2  sky130_fd_sc_hd__buf_1
Xt1      t1       0  0  vdd  vdd  trim_1  sky130_fd_sc_hd__buf_1
Xt0      t0       0  0  vdd  vdd  trim_0  sky130_fd_sc_hd__buf_1

* inputs through the averager source impedance
* Levels change 90 ns after each strobe, so they settle before the next one.
* With zero set, inp goes 100 mV the wrong way to show that it is ignored.
Vinp     inp_src  0      pwl(0 {supply/2-0.01} 99.9n {supply/2-0.01} 100n {supply/2+0.01}
+                            259.9n {supply/2+0.01} 260n {supply/2-0.01}
+                            419.9n {supply/2-0.01} 420n {supply/2+0.1}
+                            579.9n {supply/2+0.1} 580n {supply/2-0.1})
Vinn     inn_src  0      {supply/2}
Rinp     inp_src  inp    125k
Rinn     inn_src  inn    125k
Cinp     inp      0      120f
Cinn     inn      0      120f

* device under test and its logic load
Xdut     vdd  0  clk  zero  trim_4 trim_3 trim_2 trim_1 trim_0  inp  inn  out  comparator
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
let level = vector(32)
let level_coarse = vector(2)

* Codes on both sides of every carry into bit 2 and above, where a binary
* trim takes its largest steps, and at both ends.
compose codes values 0 1 2 3 4 7 8 11 12 15 16 19 20 23 24 27 28 29 30 31
let ncode = length(codes)
let passes = 2 + 2 * ncode
let index = 0

* Vectors made after a tran vanish with its plot at the next one, so every
* vector that outlives a tran is made here, ahead of the first.
let pass = 0
let code = 0
let ramp_low = 0
let ramp_step = 0
let ramp_high = 0
let strobes = 0
let bits = 0
let b = 0
let bit_level = 0
let t_start = 0
let t_end = 0
let t_stop = 0
let t_first = 0
let t_flip = 0
let t_strobe = 0
let inp_low = 0
let inp_high = 0
let inn_low = 0
let inn_high = 0
let v_inp = 0
let v_inn = 0
let level_mv = 0
let idd = 0

* ---------------------------------------------------------------- decisions
* Strobes at 10, 170, 330, 490 and 650 ns. The first sets the latch low. The
* next two, at code 16, expect 1 and 0 and give the decision time. The last
* two have zero set, so code 0 must decide 0 and code 31 must decide 1.
tran 50p 820n 0 50p

let expected = vector(4)
compose expected values 1 0 0 1
let strobe = 0
while strobe < 4
  let t_clk = -1
  let t_out = -1
  let strobe_count = strobe + 2
  meas tran t_clk when v(clk)=$&vmid rise=$&strobe_count
  if strobe < 2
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
  end

  * held level just before the next strobe
  let v_held = -1
  let t_hold = t_clk + 150n
  meas tran v_held find v(out) at=$&t_hold
  if t_clk < 0 or v_held < 0
    let failed = failed + 1
  end
  if abs(v_held - supply * expected[strobe]) > 0.1 * supply
    let errors = errors + 1
  end
  let strobe = strobe + 1
end
let decision_ns = 1e9 * decision_max
let idd = 1
meas tran idd avg i(vdd) from=170n to=810n
if idd > 0
  let failed = failed + 1
end
let power_uw = -1e6 * supply * idd

* ---------------------------------------------------------------- trim sweep
* A 100 MHz strobe while the input difference ramps about VDD/2. The first
* high decision gives the decision level to within one ramp step, and a high
* first decision or no high decision fails the run. Codes 0 and 31 are found
* on a 2 mV ramp. Each listed code is then found on a 1 mV ramp around the line
* between them, and last on a 0.2 mV ramp. The sources drop to 1 kohm
* because kickback at this rate would not settle through 125 kohm.
alter rinp = 1k
alter rinn = 1k
alter vclk pulse = [ 0 $&supply 5n 100p 100p 4.9n 10n ]
alter vzero pwl = [ 0 0 1u 0 ]

let pass = 0
while pass < passes
  if pass < 2
    let code = 31 * pass
    let ramp_low = -0.1
    let ramp_step = 2m
    let strobes = 100
  else
    let index = floor((pass - 2) / 2)
    let code = codes[index]
    if pass - 2 - 2 * index = 0
      let ramp_low = level_coarse[0] + (level_coarse[1] - level_coarse[0]) * code / 31 - 6m
      let ramp_step = 1m
      let strobes = 12
    else
      let ramp_low = level[code] - 1.6m
      let ramp_step = 0.2m
      let strobes = 14
    end
  end

  let bits = code
  let b = 0
  while b < 5
    let bit_level = supply * (bits - 2 * floor(bits / 2))
    alter vt$&b pwl = [ 0 $&bit_level 1u $&bit_level ]
    let bits = floor(bits / 2)
    let b = b + 1
  end

  * one ramp step a strobe, each step 5 ns before its strobe
  * The first decision after the operating point leans towards 1 by several
  * mV, because the sources of the switched-off legs start at their DC
  * levels. Two strobes at the ramp's start are therefore not counted.
  let t_start = 25n
  let t_end = t_start + 10n * strobes
  let ramp_high = ramp_low + ramp_step * strobes
  let inp_low = vmid + ramp_low / 2
  let inp_high = vmid + ramp_high / 2
  let inn_low = vmid - ramp_low / 2
  let inn_high = vmid - ramp_high / 2
  alter vinp pwl = [ 0 $&inp_low $&t_start $&inp_low $&t_end $&inp_high ]
  alter vinn pwl = [ 0 $&inn_low $&t_start $&inn_low $&t_end $&inn_high ]
  let t_stop = t_end + 10n
  tran 50p $&t_stop 0 50p

  let t_first = -1
  let t_flip = -1
  meas tran t_first when v(clk)=$&vmid rise=3
  meas tran t_flip when v(out)=$&vmid rise=1 td=$&t_first
  if t_first < 0 or t_flip < 0
    let failed = failed + 1
    let t_strobe = 0
  else
    let t_strobe = t_first + 10n * floor((t_flip - t_first) / 10n)
    if t_strobe < t_first + 5n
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
  if pass < 2
    let level_coarse[pass] = v_inp - v_inn
  else
    let level[code] = v_inp - v_inn
    if pass - 2 - 2 * index = 1
      let level_mv = 1e3 * level[code]
      echo "level_mv_code_$&code = $&level_mv"
    end
  end
  let pass = pass + 1
end

* ---------------------------------------------------------------- figures
* The range is measured from the trim's own centre, halfway between codes 15
* and 16, where the two halves of the trim pairs balance.
let step_max = 0
let step_min = 1
let index = 1
while index < ncode
  if codes[index] = codes[index - 1] + 1
    let lower = codes[index - 1]
    let upper = codes[index]
    let step = level[lower] - level[upper]
    if step > step_max
      let step_max = step
    end
    if step < step_min
      let step_min = step
    end
  end
  let index = index + 1
end

if failed > 0
  echo "comparator_tb: $&failed measurements failed, no figures printed"
  quit 1
end

let trim_step_mv       = 1e3 * step_max
let trim_step_min_mv   = 1e3 * step_min
let centre             = (level[15] + level[16]) / 2
let trim_range_low_mv  = 1e3 * (level[31] - centre)
let trim_range_high_mv = 1e3 * (level[0] - centre)
let offset_mv          = 1e3 * centre
echo "decision_ns = $&decision_ns"
echo "errors = $&errors"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_range_low_mv = $&trim_range_low_mv"
echo "trim_range_high_mv = $&trim_range_high_mv"
echo "offset_mv = $&offset_mv"
echo "power_uw = $&power_uw"
.endc
.end
