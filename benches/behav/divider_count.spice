* ----------------------------------------------------------------------------
* divider_count.spice  behavioural divide-by-N state machine, digital ports
* ----------------------------------------------------------------------------

* The state counts 1 to N. The terminal count reloads 1 and starts an
* output high phase of 8 clk periods, so the first div edge follows the
* N-th clk edge after rst falls. The ports are digital, so that a
* behavioural ring can clock it without a bridge.
.subckt divider_count clk_d rst_d nd_4 nd_3 nd_2 nd_1 nd_0 div_d latency=50e-12

* terminal count
Aeq_4   [s_4 nd_4]  eq_4  equal
Aeq_3   [s_3 nd_3]  eq_3  equal
Aeq_2   [s_2 nd_2]  eq_2  equal
Aeq_1   [s_1 nd_1]  eq_1  equal
Aeq_0   [s_0 nd_0]  eq_0  equal
Aterm   [eq_4 eq_3 eq_2 eq_1 eq_0]  term  gate_and
Aterm_n term  term_n  gate_inv

* increment
Anext_0_raw  s_0  next_0_raw  gate_inv
Anext_1_raw  [s_1 s_0]  next_1_raw  gate_xor
Acarry_2     [s_1 s_0]  carry_2  gate_and
Anext_2_raw  [s_2 carry_2]  next_2_raw  gate_xor
Acarry_3     [s_2 carry_2]  carry_3  gate_and
Anext_3_raw  [s_3 carry_3]  next_3_raw  gate_xor
Acarry_4     [s_3 carry_3]  carry_4  gate_and
Anext_4_raw  [s_4 carry_4]  next_4_raw  gate_xor

* reload 1 at terminal count
Anext_0  [next_0_raw term]    next_0  gate_or
Anext_1  [next_1_raw term_n]  next_1  gate_and
Anext_2  [next_2_raw term_n]  next_2  gate_and
Anext_3  [next_3_raw term_n]  next_3  gate_and
Anext_4  [next_4_raw term_n]  next_4  gate_and

* state
Astate_0  next_0  clk_d  rst_d  null   s_0  sn_0  state_flop
Astate_1  next_1  clk_d  null   rst_d  s_1  sn_1  state_flop
Astate_2  next_2  clk_d  null   rst_d  s_2  sn_2  state_flop
Astate_3  next_3  clk_d  null   rst_d  s_3  sn_3  state_flop
Astate_4  next_4  clk_d  null   rst_d  s_4  sn_4  state_flop

* output high for states 1 to 8 once running
Arunning_next  [running term]  running_next  gate_or
Arunning  running_next  clk_d  null  rst_d  running  running_n  state_flop
Alow_all   [s_2 s_1 s_0]  low_all  gate_and
Aearly     [running sn_4 sn_3]  early_raw  gate_and
Alow_n     low_all  low_all_n  gate_inv
Aearly_ok  [early_raw low_all_n]  early  gate_and
Adiv_next  [early term]  div_next  gate_or
Adiv       div_next  clk_d  null  rst_d  div_d  div_n  output_flop

.model equal      d_xnor     (rise_delay=1e-12 fall_delay=1e-12)
.model gate_and   d_and      (rise_delay=1e-12 fall_delay=1e-12)
.model gate_or    d_or       (rise_delay=1e-12 fall_delay=1e-12)
.model gate_xor   d_xor      (rise_delay=1e-12 fall_delay=1e-12)
.model gate_inv   d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model state_flop d_dff      (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=50e-12 fall_delay=50e-12)
.model output_flop d_dff     (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={latency} fall_delay={latency})

.ends
