* ----------------------------------------------------------------------------
* loop_model.spice  phase-domain loop at the reference rate
* ----------------------------------------------------------------------------

* Parameters, the source shift and the DCO table come from the run file that
* benches/model.py writes. Logic levels in this deck are 0 and 1 V.

* ----------------------------------------------------------------------------
* Reference and reset
* ----------------------------------------------------------------------------

* A sine rises through 0.5 V at t_start + k t_ref and places no breakpoint,
* which keeps the run near four time points a cycle.
Vref    ref_a    0  SIN(0.5 0.5 {1/t_ref} 0 0 {-360*t_start/t_ref})
Vrst    rst_a    0  PWL(0 0 {t_start + 2*t_ref} 0 {t_start + 2*t_ref + 100p} 1)
Vcomp   comp_a   0  0

* reference phase in cycles
Bphase  phase    0  V = (time - t_start) / t_ref

* ----------------------------------------------------------------------------
* Temperature
* ----------------------------------------------------------------------------

* The ramp starts at the first lock. Progress runs on past 1 so that the run
* can stop a set time after the ramp ends.
Vone    one_a    0  1
Bramp   0  progress  I = v(armed) / ramp_time
Cramp   progress  0  1
Btemp   temp     0  V = temp_start + (temp_end - temp_start) * min(v(progress), 1)
.ic v(progress)=0

* ----------------------------------------------------------------------------
* DCO
* ----------------------------------------------------------------------------

* codes from the logic
Bband   band     0  V = 32*v(coarse_a_5) + 16*v(coarse_a_4) + 8*v(coarse_a_3) + 4*v(coarse_a_2)
+                     + 2*v(coarse_a_1) + v(coarse_a_0)

* fine code that the binary bits and the unit lines add up to
Bfine   fine     0  V = 32*v(fine_a_5) + 16*v(fine_a_4) + 8*v(fine_a_3) + 4*v(fine_a_2)
+                     + 2*v(fine_a_1) + v(fine_a_0) + 64*(
+                       v(unit_a_30) + v(unit_a_29) + v(unit_a_28) + v(unit_a_27) + v(unit_a_26) + v(unit_a_25)
+                     + v(unit_a_24) + v(unit_a_23) + v(unit_a_22) + v(unit_a_21) + v(unit_a_20) + v(unit_a_19)
+                     + v(unit_a_18) + v(unit_a_17) + v(unit_a_16) + v(unit_a_15) + v(unit_a_14) + v(unit_a_13)
+                     + v(unit_a_12) + v(unit_a_11) + v(unit_a_10) + v(unit_a_9) + v(unit_a_8) + v(unit_a_7)
+                     + v(unit_a_6) + v(unit_a_5) + v(unit_a_4) + v(unit_a_3) + v(unit_a_2) + v(unit_a_1)
+                     + v(unit_a_0))

* theta = idt(f(band, fine, temp)/N - f_ref), reset while the divider is held.
* It is also held through the logic's reset, while the codes from the
* co-simulation are not yet valid.
Breset  reset    0  V = max(v(hold), 1 - v(rst_a))
Ndco    fine c0 c1 c2 reset theta  dco_model
.model  dco_model  dco_phase (f_ref={1/t_ref} divide={divide} theta_start={theta_start})

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* The divider's edge lags the reference by delta cycles at theta = 0. It is
* held low for half a cycle after a release, because the count restarts and
* its first edge comes one whole period later. Phase windows are written as
* the sign of a cosine, because floor() on a solved node stops the run with
* a time step too small wherever theta crosses a whole cycle.
Bdiv    div_a    0  V = (v(hold_late) < 0.5) * (cos(2*pi*(v(phase) + v(theta) - delta - 0.25)) > 0)

* ----------------------------------------------------------------------------
* TDC
* ----------------------------------------------------------------------------

* Tap k reads 1 while the delay from the reference edge to the next divider
* edge, (delta - theta - shift) of a cycle, lies between its threshold and
* half a cycle later, when the reference fall has passed it too.
Bu      u        0  V = delta - v(theta) - v(shift)
Bq_0    q_a_0    0  V = cos(2*pi*(v(u) - th_0/(1e9*t_ref) - 0.25)) > 0
Bq_1    q_a_1    0  V = cos(2*pi*(v(u) - th_1/(1e9*t_ref) - 0.25)) > 0
Bq_2    q_a_2    0  V = cos(2*pi*(v(u) - th_2/(1e9*t_ref) - 0.25)) > 0
Bq_3    q_a_3    0  V = cos(2*pi*(v(u) - th_3/(1e9*t_ref) - 0.25)) > 0
Bq_4    q_a_4    0  V = cos(2*pi*(v(u) - th_4/(1e9*t_ref) - 0.25)) > 0
Bq_5    q_a_5    0  V = cos(2*pi*(v(u) - th_5/(1e9*t_ref) - 0.25)) > 0
Bq_6    q_a_6    0  V = cos(2*pi*(v(u) - th_6/(1e9*t_ref) - 0.25)) > 0
Bq_7    q_a_7    0  V = cos(2*pi*(v(u) - th_7/(1e9*t_ref) - 0.25)) > 0
Bq_8    q_a_8    0  V = cos(2*pi*(v(u) - th_8/(1e9*t_ref) - 0.25)) > 0
Bq_9    q_a_9    0  V = cos(2*pi*(v(u) - th_9/(1e9*t_ref) - 0.25)) > 0
Bq_10   q_a_10   0  V = cos(2*pi*(v(u) - th_10/(1e9*t_ref) - 0.25)) > 0
Bq_11   q_a_11   0  V = cos(2*pi*(v(u) - th_11/(1e9*t_ref) - 0.25)) > 0
Bq_12   q_a_12   0  V = cos(2*pi*(v(u) - th_12/(1e9*t_ref) - 0.25)) > 0
Bq_13   q_a_13   0  V = cos(2*pi*(v(u) - th_13/(1e9*t_ref) - 0.25)) > 0
Bq_14   q_a_14   0  V = cos(2*pi*(v(u) - th_14/(1e9*t_ref) - 0.25)) > 0
Bq_15   q_a_15   0  V = cos(2*pi*(v(u) - th_15/(1e9*t_ref) - 0.25)) > 0

* ----------------------------------------------------------------------------
* Bridges and samplers
* ----------------------------------------------------------------------------

* A code model loads every pair of its ports on every iteration, so one
* wide bridge costs the square of its width. The bridges are therefore
* split into groups of at most eight ports.
Ain     [one_a ref_a div_a rst_a comp_a]  [one ref div rst_n comp]  to_digital
Atap_h  [q_a_15 q_a_14 q_a_13 q_a_12]     [t_15 t_14 t_13 t_12]     to_digital
Atap_u  [q_a_11 q_a_10 q_a_9 q_a_8]       [t_11 t_10 t_9 t_8]       to_digital
Atap_m  [q_a_7 q_a_6 q_a_5 q_a_4]         [t_7 t_6 t_5 t_4]         to_digital
Atap_l  [q_a_3 q_a_2 q_a_1 q_a_0]         [t_3 t_2 t_1 t_0]         to_digital

* logic clock is the inverted reference
Aclk    ref  clk  invert

* The taps reach the logic 300 ps after the reference edge, as they would
* after the divider edge. d_cosim drops an input queued behind one that
* changes an output in the same time step, and the logic clock's fall on
* the reference edge changes div_rst.
Aff_15  t_15  ref  null  null  q_15  qn_15  tap_sampler
Aff_14  t_14  ref  null  null  q_14  qn_14  tap_sampler
Aff_13  t_13  ref  null  null  q_13  qn_13  tap_sampler
Aff_12  t_12  ref  null  null  q_12  qn_12  tap_sampler
Aff_11  t_11  ref  null  null  q_11  qn_11  tap_sampler
Aff_10  t_10  ref  null  null  q_10  qn_10  tap_sampler
Aff_9   t_9   ref  null  null  q_9   qn_9   tap_sampler
Aff_8   t_8   ref  null  null  q_8   qn_8   tap_sampler
Aff_7   t_7   ref  null  null  q_7   qn_7   tap_sampler
Aff_6   t_6   ref  null  null  q_6   qn_6   tap_sampler
Aff_5   t_5   ref  null  null  q_5   qn_5   tap_sampler
Aff_4   t_4   ref  null  null  q_4   qn_4   tap_sampler
Aff_3   t_3   ref  null  null  q_3   qn_3   tap_sampler
Aff_2   t_2   ref  null  null  q_2   qn_2   tap_sampler
Aff_1   t_1   ref  null  null  q_1   qn_1   tap_sampler
Aff_0   t_0   ref  null  null  q_0   qn_0   tap_sampler

* the divider hold, half a cycle late, masks the edge at the release
Ahold   div_rst  clk  null  null  hold_late_d  hold_late_n  sampler

* first lock arms the ramp
Aarm    one  locked  null  null  armed_d  armed_n  sampler

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* d_cosim takes each vector most significant bit first
Alogic  [comp rst_n q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 div clk]
+       [code_4 code_3 code_2 code_1 code_0 busy cal_fail loss locked div_rst
+        coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+        unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20
+        unit_19 unit_18 unit_17 unit_16 unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9
+        unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0
+        fine_5 fine_4 fine_3 fine_2 fine_1 fine_0]
+       harness

Acoarse [coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0]
+       [coarse_a_5 coarse_a_4 coarse_a_3 coarse_a_2 coarse_a_1 coarse_a_0]  to_analog
Afine   [fine_5 fine_4 fine_3 fine_2 fine_1 fine_0]
+       [fine_a_5 fine_a_4 fine_a_3 fine_a_2 fine_a_1 fine_a_0]  to_analog
Aunit_h [unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23]
+       [unit_a_30 unit_a_29 unit_a_28 unit_a_27 unit_a_26 unit_a_25 unit_a_24 unit_a_23]  to_analog
Aunit_u [unit_22 unit_21 unit_20 unit_19 unit_18 unit_17 unit_16 unit_15]
+       [unit_a_22 unit_a_21 unit_a_20 unit_a_19 unit_a_18 unit_a_17 unit_a_16 unit_a_15]  to_analog
Aunit_m [unit_14 unit_13 unit_12 unit_11 unit_10 unit_9 unit_8 unit_7]
+       [unit_a_14 unit_a_13 unit_a_12 unit_a_11 unit_a_10 unit_a_9 unit_a_8 unit_a_7]  to_analog
Aunit_l [unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0]
+       [unit_a_6 unit_a_5 unit_a_4 unit_a_3 unit_a_2 unit_a_1 unit_a_0]  to_analog
Aflags  [div_rst hold_late_d armed_d]  [hold hold_late armed]  to_analog

.model  harness     d_cosim    (simulation="./loop_harness.so" delay=100p)
.model  to_digital  adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model  to_analog   dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model  invert      d_inverter (rise_delay=1p fall_delay=1p)
.model  tap_sampler d_dff      (clk_delay=300p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model  sampler     d_dff      (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
