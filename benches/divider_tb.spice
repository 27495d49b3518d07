divider testbench
* ----------------------------------------------------------------------------
* divider_tb.spice  ratio, latency and power of the divider
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* corner
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.80
.temp 27

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlist/divider.spice

.option method=trap

* ----------------------------------------------------------------------------
* stimulus settings, changed by alterparam in the control block
* ----------------------------------------------------------------------------
.param period = 1.25n
.param bit4   = 1
.param bit3   = 0
.param bit2   = 0
.param bit1   = 0
.param bit0   = 0
.param trel   = 3.37n

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The divider has its own source so that its current is measured alone.
Vdd   vdd   0  {vdd}
Vdut  vddd  0  {vdd}

* ----------------------------------------------------------------------------
* clock, kit-inverter shaped
* ----------------------------------------------------------------------------
Vclk   clk_src  0     pulse(0 {vdd} 0.5n 80p 80p {period/2-80p} {period})
Rclk   clk_src  clk_r 50
Xclk1  clk_r  0 0 vdd vdd clk_b  sky130_fd_sc_hd__inv_2
Xclk2  clk_b  0 0 vdd vdd clk    sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* reset and ratio bits through kit buffers
* ----------------------------------------------------------------------------
* rst falls at trel, which sits between clock edges on purpose.
Vrst   rst_src  0  pwl(0 {vdd} {trel} {vdd} {trel+80p} 0)
Rrst   rst_src  rst_r  50
Xrst   rst_r  0 0 vdd vdd rst  sky130_fd_sc_hd__buf_2

Vn4  n4_src  0  {bit4*vdd}
Vn3  n3_src  0  {bit3*vdd}
Vn2  n2_src  0  {bit2*vdd}
Vn1  n1_src  0  {bit1*vdd}
Vn0  n0_src  0  {bit0*vdd}
Xn4  n4_src  0 0 vdd vdd n_4  sky130_fd_sc_hd__buf_2
Xn3  n3_src  0 0 vdd vdd n_3  sky130_fd_sc_hd__buf_2
Xn2  n2_src  0 0 vdd vdd n_2  sky130_fd_sc_hd__buf_2
Xn1  n1_src  0 0 vdd vdd n_1  sky130_fd_sc_hd__buf_2
Xn0  n0_src  0 0 vdd vdd n_0  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* device under test and its load
* ----------------------------------------------------------------------------
Xdut  vddd 0 clk rst n_4 n_3 n_2 n_1 n_0 div  divider

* The buffer output carries the clock pins of the TDC flip-flops and the logic.
Xload  div  0 0 vdd vdd div_buf  sky130_fd_sc_hd__buf_2
Cload  div_buf  0  40f

* ----------------------------------------------------------------------------
* sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1

foreach fmhz 800 1150
  let tclk = 1e-6 / $fmhz
  let treln = 3.37n + 0.43 * tclk
  alterparam period = $&tclk
  alterparam trel = $&treln

  foreach ratio 12 13 14 15 16
    let b4 = floor($ratio / 16)
    let b3 = floor($ratio / 8) - 2 * floor($ratio / 16)
    let b2 = floor($ratio / 4) - 2 * floor($ratio / 8)
    let b1 = floor($ratio / 2) - 2 * floor($ratio / 4)
    let b0 = $ratio - 2 * floor($ratio / 2)
    alterparam bit4 = $&b4
    alterparam bit3 = $&b3
    alterparam bit2 = $&b2
    alterparam bit1 = $&b1
    alterparam bit0 = $&b0
    reset

    let tstop = treln + (5 * $ratio + 2) * tclk
    let tstep = tclk / 50
    tran $&tstep $&tstop

    * Sentinels first, so that a failed meas is never printed.
    let t_rst  = -1
    let t_nth  = -1
    let t_div1 = -1
    let t_div2 = -1
    let t_div4 = -1
    let t_clk2 = -1
    let t_clk4 = -1
    let t_fall = -1
    let vmid   = mean(v(vddd)) / 2
    meas tran t_rst  when v(rst)=$&vmid fall=1
    meas tran t_nth  when v(clk)=$&vmid rise=$ratio td=$&t_rst
    meas tran t_div1 when v(div)=$&vmid rise=1 td=$&t_rst
    meas tran t_div2 when v(div)=$&vmid rise=2 td=$&t_rst
    meas tran t_div4 when v(div)=$&vmid rise=4 td=$&t_rst
    meas tran t_fall when v(div)=$&vmid fall=1 td=$&t_div2
    meas tran t_clk2 when v(clk)=$&vmid rise=2
    meas tran t_clk4 when v(clk)=$&vmid rise=12

    set tag = n{$ratio}_{$fmhz}mhz
    if (t_div4 > t_div2) & (t_div2 > 0) & (t_clk4 > t_clk2) & (t_clk2 > 0)
      let measured = (t_div4 - t_div2) / 2 / ((t_clk4 - t_clk2) / 10)
      echo "ratio_$tag = $&measured"
      if t_fall > t_div2
        let duty_pct = (t_fall - t_div2) / ((t_div4 - t_div2) / 2) * 100
        echo "duty_pct_$tag = $&duty_pct"
      end
    end
    if (t_div1 > 0) & (t_nth > 0)
      let latency_ps = (t_div1 - t_nth) * 1e12
      echo "latency_ps_$tag = $&latency_ps"
    end

    * power over two whole output periods in steady state
    if ($fmhz = 800) & ($ratio = 16) & (t_div4 > t_div2) & (t_div2 > 0)
      let i_avg = 1
      meas tran i_avg avg i(Vdut) from=$&t_div2 to=$&t_div4
      if i_avg < 0
        let power_uw = -i_avg * mean(v(vddd)) * 1e6
        echo "power_uw = $&power_uw"
      end
    end

    destroy all
  end
end
.endc

.end
