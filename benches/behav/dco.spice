* ----------------------------------------------------------------------------
* dco.spice  behavioural ring from the coarse and fine levels
* ----------------------------------------------------------------------------

* f = f_top / (1 + spacing * coarse) * (1 + alpha * (fine - 1024))
.subckt dco vdd vss nbias coarse_5 coarse_4 coarse_3 coarse_2 coarse_1 coarse_0
+ fine_10 fine_9 fine_8 fine_7 fine_6 fine_5 fine_4 fine_3 fine_2 fine_1 fine_0 out
+ f_top=1.05e9 spacing=0.039 alpha=2e-4

* codes from the buffered levels
Bcoarse coarse 0 V = 32*(v(coarse_5, vss) > {vdd/2}) + 16*(v(coarse_4, vss) > {vdd/2})
+ + 8*(v(coarse_3, vss) > {vdd/2}) + 4*(v(coarse_2, vss) > {vdd/2}) + 2*(v(coarse_1, vss) > {vdd/2})
+ + (v(coarse_0, vss) > {vdd/2})
Bfine fine 0 V = 1024*(v(fine_10, vss) > {vdd/2}) + 512*(v(fine_9, vss) > {vdd/2})
+ + 256*(v(fine_8, vss) > {vdd/2}) + 128*(v(fine_7, vss) > {vdd/2}) + 64*(v(fine_6, vss) > {vdd/2})
+ + 32*(v(fine_5, vss) > {vdd/2}) + 16*(v(fine_4, vss) > {vdd/2}) + 8*(v(fine_3, vss) > {vdd/2})
+ + 4*(v(fine_2, vss) > {vdd/2}) + 2*(v(fine_1, vss) > {vdd/2}) + (v(fine_0, vss) > {vdd/2})

* control in GHz
Bcontrol control 0 V = {f_top/1e9} / (1 + {spacing}*v(coarse)) * (1 + {alpha}*(v(fine) - 1024))

Aosc    control  ring  oscillator
Aout    [ring]  [out]  to_analog

.model oscillator d_osc (cntl_array=[0 4] freq_array=[0 4e9] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50e-12 t_fall=50e-12)

.ends
