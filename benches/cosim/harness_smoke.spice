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
+       f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0] harness
.model harness d_cosim(simulation="./loop_harness.so" delay=100p)

* ----------------------------------------------------------------------------
* Read-back
* ----------------------------------------------------------------------------

Aout [busy locked c5 c4 c3 c2 c1 c0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+     code4 code3 code2 code1 code0]
+    [busy_a locked_a c5_a c4_a c3_a c2_a c1_a c0_a
+     f10_a f9_a f8_a f7_a f6_a f5_a f4_a f3_a f2_a f1_a f0_a
+     code4_a code3_a code2_a code1_a code0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)

Bcoarse coarse_v 0 V = 32*v(c5_a) + 16*v(c4_a) + 8*v(c3_a) + 4*v(c2_a) + 2*v(c1_a) + v(c0_a)
Bfine   fine_v   0 V = 1024*v(f10_a) + 512*v(f9_a) + 256*v(f8_a) + 128*v(f7_a)
+                     + 64*v(f6_a) + 32*v(f5_a) + 16*v(f4_a) + 8*v(f3_a)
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
if locked_rise > 0
  let locked_ns = locked_rise*1e9
  echo "locked_rise_ns = $&locked_ns"
end
.endc
.end
