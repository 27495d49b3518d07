* ----------------------------------------------------------------------------
* dco.spice  behavioural ring from the coarse and fine levels
* ----------------------------------------------------------------------------

* f = f_top / (1 + spacing * coarse) * (1 + alpha * (fine - 1024))
.subckt dco vdd vss nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+ fine_5 fine_4 fine_3 fine_2 fine_1 fine_0
+ unit_30 unit_29 unit_28 unit_27 unit_26 unit_25 unit_24 unit_23 unit_22 unit_21 unit_20
+ unit_19 unit_18 unit_17 unit_16 unit_15 unit_14 unit_13 unit_12 unit_11 unit_10 unit_9
+ unit_8 unit_7 unit_6 unit_5 unit_4 unit_3 unit_2 unit_1 unit_0 out
+ f_top=1.05e9 spacing=0.039 alpha=2e-4

* codes from the buffered levels, units of 64 above the binary bits
Bcoarse coarse 0 V = 32*(v(coarse_5, vss) > {vdd/2}) + 16*(v(coarse_4, vss) > {vdd/2})
+ + 8*(v(coarse_3, vss) > {vdd/2}) + 4*(v(coarse_2, vss) > {vdd/2}) + 2*(v(coarse_1, vss) > {vdd/2})
+ + (v(coarse_0, vss) > {vdd/2})
Bfine fine 0 V = 32*(v(fine_5, vss) > {vdd/2}) + 16*(v(fine_4, vss) > {vdd/2}) + 8*(v(fine_3, vss) > {vdd/2})
+ + 4*(v(fine_2, vss) > {vdd/2}) + 2*(v(fine_1, vss) > {vdd/2}) + (v(fine_0, vss) > {vdd/2})
+ + 64*(
+   (v(unit_30, vss) > {vdd/2}) + (v(unit_29, vss) > {vdd/2}) + (v(unit_28, vss) > {vdd/2}) + (v(unit_27, vss) > {vdd/2})
+ + (v(unit_26, vss) > {vdd/2}) + (v(unit_25, vss) > {vdd/2}) + (v(unit_24, vss) > {vdd/2}) + (v(unit_23, vss) > {vdd/2})
+ + (v(unit_22, vss) > {vdd/2}) + (v(unit_21, vss) > {vdd/2}) + (v(unit_20, vss) > {vdd/2}) + (v(unit_19, vss) > {vdd/2})
+ + (v(unit_18, vss) > {vdd/2}) + (v(unit_17, vss) > {vdd/2}) + (v(unit_16, vss) > {vdd/2}) + (v(unit_15, vss) > {vdd/2})
+ + (v(unit_14, vss) > {vdd/2}) + (v(unit_13, vss) > {vdd/2}) + (v(unit_12, vss) > {vdd/2}) + (v(unit_11, vss) > {vdd/2})
+ + (v(unit_10, vss) > {vdd/2}) + (v(unit_9, vss) > {vdd/2}) + (v(unit_8, vss) > {vdd/2}) + (v(unit_7, vss) > {vdd/2})
+ + (v(unit_6, vss) > {vdd/2}) + (v(unit_5, vss) > {vdd/2}) + (v(unit_4, vss) > {vdd/2}) + (v(unit_3, vss) > {vdd/2})
+ + (v(unit_2, vss) > {vdd/2}) + (v(unit_1, vss) > {vdd/2}) + (v(unit_0, vss) > {vdd/2}))

* control in GHz
Bcontrol control 0 V = {f_top/1e9} / (1 + {spacing}*v(coarse)) * (1 + {alpha}*(v(fine) - 1024))

Aosc    control  ring  oscillator
Aout    [ring]  [out]  to_analog

.model oscillator d_osc (cntl_array=[0 4] freq_array=[0 4e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50e-12 t_fall=50e-12)

.ends
