* ----------------------------------------------------------------------------
* tdc.spice  behavioural 16-tap delay line and sampling flops
* ----------------------------------------------------------------------------

.subckt tdc vdd vss ref div q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8
+ q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0 tau=30e-12

Ain  [ref div]  [tap_0 sample]  to_digital

* delay line
Atap_1   tap_0   tap_1   tap
Atap_2   tap_1   tap_2   tap
Atap_3   tap_2   tap_3   tap
Atap_4   tap_3   tap_4   tap
Atap_5   tap_4   tap_5   tap
Atap_6   tap_5   tap_6   tap
Atap_7   tap_6   tap_7   tap
Atap_8   tap_7   tap_8   tap
Atap_9   tap_8   tap_9   tap
Atap_10  tap_9   tap_10  tap
Atap_11  tap_10  tap_11  tap
Atap_12  tap_11  tap_12  tap
Atap_13  tap_12  tap_13  tap
Atap_14  tap_13  tap_14  tap
Atap_15  tap_14  tap_15  tap
Atap_16  tap_15  tap_16  tap

* samplers, q_k reads tap k+1
Aff_15  tap_16  sample  null  null  qd_15  qn_15  sampler
Aff_14  tap_15  sample  null  null  qd_14  qn_14  sampler
Aff_13  tap_14  sample  null  null  qd_13  qn_13  sampler
Aff_12  tap_13  sample  null  null  qd_12  qn_12  sampler
Aff_11  tap_12  sample  null  null  qd_11  qn_11  sampler
Aff_10  tap_11  sample  null  null  qd_10  qn_10  sampler
Aff_9   tap_10  sample  null  null  qd_9   qn_9   sampler
Aff_8   tap_9   sample  null  null  qd_8   qn_8   sampler
Aff_7   tap_8   sample  null  null  qd_7   qn_7   sampler
Aff_6   tap_7   sample  null  null  qd_6   qn_6   sampler
Aff_5   tap_6   sample  null  null  qd_5   qn_5   sampler
Aff_4   tap_5   sample  null  null  qd_4   qn_4   sampler
Aff_3   tap_4   sample  null  null  qd_3   qn_3   sampler
Aff_2   tap_3   sample  null  null  qd_2   qn_2   sampler
Aff_1   tap_2   sample  null  null  qd_1   qn_1   sampler
Aff_0   tap_1   sample  null  null  qd_0   qn_0   sampler

Aout [qd_15 qd_14 qd_13 qd_12 qd_11 qd_10 qd_9 qd_8 qd_7 qd_6 qd_5 qd_4 qd_3 qd_2 qd_1 qd_0]
+ [q_15 q_14 q_13 q_12 q_11 q_10 q_9 q_8 q_7 q_6 q_5 q_4 q_3 q_2 q_1 q_0] to_analog

.model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model tap d_buffer (rise_delay={tau} fall_delay={tau})
.model sampler d_dff (clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=20e-12 fall_delay=20e-12)
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50e-12 t_fall=50e-12)

.ends
