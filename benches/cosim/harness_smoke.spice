* loop logic harness in d_cosim, warm start from ideal digital stimulus
* ----------------------------------------------------------------------------
* harness_smoke.spice  d_cosim harness smoke run
* ----------------------------------------------------------------------------

* Runs where loop_harness.so and cosim_start.hex sit, with a warm start on
* band 40 from fine code 900 (start words 1 10 28 384 0).

.param vhi=1.8

* ----------------------------------------------------------------------------
* Clocks, reset and TDC taps
* ----------------------------------------------------------------------------

* reference 50 MHz, logic clock inverted, divider 240 ps after the reference
Vref   ref_a   0  PULSE(0     {vhi} 0     100p 100p 9.9n 20n)
Vclk   clk_a   0  PULSE({vhi} 0     0     100p 100p 9.9n 20n)
Vdiv   div_a   0  PULSE(0     {vhi} 240p  100p 100p 9.9n 20n)
Vrst   rstn_a  0  PWL(0 0 45n 0 45.1n {vhi})
Vhigh  high_a  0  {vhi}
Vlow   low_a   0  0

* ten taps set, so the TDC code is 10 and the error +2
Abridge [clk_a div_a rstn_a low_a
+        low_a  low_a  low_a  low_a  low_a  low_a
+        high_a high_a high_a high_a high_a high_a high_a high_a high_a high_a]
+       [clk div rst_n comp
+        q15 q14 q13 q12 q11 q10
+        q9  q8  q7  q6  q5  q4  q3  q2  q1  q0] to_digital
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=10p fall_delay=10p)

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* d_cosim takes each vector MSB first, so din[19] comes first.
Alogic [comp rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 div clk]
+      [code4 code3 code2 code1 code0 busy cal_fail loss locked div_rst
+       c5 c4 c3 c2 c1 c0
+       u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14
+       u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+       f5 f4 f3 f2 f1 f0] harness
.model harness d_cosim(simulation="./loop_harness.so" delay=100p)

* ----------------------------------------------------------------------------
* Read-back
* ----------------------------------------------------------------------------

Aout [busy locked div_rst c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0
+     u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13
+     u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+     code4 code3 code2 code1 code0]
+    [busy_a locked_a div_rst_a c5_a c4_a c3_a c2_a c1_a c0_a f5_a f4_a f3_a f2_a f1_a f0_a
+     u30_a u29_a u28_a u27_a u26_a u25_a u24_a u23_a u22_a u21_a u20_a u19_a
+     u18_a u17_a u16_a u15_a u14_a u13_a u12_a u11_a u10_a u9_a u8_a u7_a
+     u6_a u5_a u4_a u3_a u2_a u1_a u0_a
+     code4_a code3_a code2_a code1_a code0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

Bcoarse coarse_v 0 V = 32*v(c5_a) + 16*v(c4_a) + 8*v(c3_a) + 4*v(c2_a) + 2*v(c1_a) + v(c0_a)
Bunits  units_v  0 V = v(u30_a) + v(u29_a) + v(u28_a) + v(u27_a) + v(u26_a) + v(u25_a)
+                     + v(u24_a) + v(u23_a) + v(u22_a) + v(u21_a) + v(u20_a) + v(u19_a)
+                     + v(u18_a) + v(u17_a) + v(u16_a) + v(u15_a) + v(u14_a) + v(u13_a)
+                     + v(u12_a) + v(u11_a) + v(u10_a) + v(u9_a) + v(u8_a) + v(u7_a)
+                     + v(u6_a) + v(u5_a) + v(u4_a) + v(u3_a) + v(u2_a) + v(u1_a)
+                     + v(u0_a)
Bfine   fine_v   0 V = 64*v(units_v) + 32*v(f5_a) + 16*v(f4_a) + 8*v(f3_a)
+                     + 4*v(f2_a) + 2*v(f1_a) + v(f0_a)
Bcode   code_v   0 V = 16*v(code4_a) + 8*v(code3_a) + 4*v(code2_a) + 2*v(code1_a) + v(code0_a)

.control
set num_threads=1
tran 100p 2u

* codes before the start and after the warm-start writes
meas tran coarse_reset find v(coarse_v) at=40n
meas tran fine_reset   find v(fine_v)   at=40n
meas tran coarse_warm  find v(coarse_v) at=200n
meas tran fine_warm    find v(fine_v)   at=160n
meas tran fine_end     find v(fine_v)   at=1.99u
meas tran code_end     find v(code_v)   at=1.99u
meas tran busy_rise    when v(busy_a)=0.5   rise=1
meas tran locked_rise  when v(locked_a)=0.5 rise=1
meas tran div_release  when v(div_rst_a)=0.5 fall=1

if coarse_reset > -1
  echo "coarse_reset = $&coarse_reset"
end
if fine_reset > -1
  echo "fine_reset = $&fine_reset"
end
if coarse_warm > -1
  echo "coarse_warm = $&coarse_warm"
end
if fine_warm > -1
  echo "fine_warm = $&fine_warm"
end
if fine_end > -1
  echo "fine_end = $&fine_end"
end
if code_end > -1
  echo "code_end = $&code_end"
end
if busy_rise > 0
  let busy_ns = busy_rise*1e9
  echo "busy_rise_ns = $&busy_ns"
end
if div_release > 0
  let release_ns = div_release*1e9
  echo "div_release_ns = $&release_ns"
end
if locked_rise > 0
  let locked_ns = locked_rise*1e9
  echo "locked_rise_ns = $&locked_ns"
end
.endc
.end
