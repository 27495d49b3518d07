* ----------------------------------------------------------------------------
* divider.spice  behavioural divide-by-N counter with synchronous release
* ----------------------------------------------------------------------------

* Bridges around divider_count, which holds the state machine.
.subckt divider vdd vss clk rst n_4 n_3 n_2 n_1 n_0 div

Ain     [clk rst n_4 n_3 n_2 n_1 n_0]  [clk_d rst_d nd_4 nd_3 nd_2 nd_1 nd_0]  to_digital
Xcount  clk_d rst_d nd_4 nd_3 nd_2 nd_1 nd_0 div_d  divider_count
Aout    [div_d]  [div]  to_analog

.model to_digital adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50e-12 t_fall=50e-12)

.ends
