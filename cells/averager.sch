v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------
averager.sch  two-pole RC averager and mid-supply reference
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
T {---- two-pole filter ----} 340 -90 0 0 0.4 0.4 {}
T {about 25 kohm} 430 45 0 0 0.2 0.2 {}
T {about 600 fF} 690 45 0 0 0.2 0.2 {}
T {5x R1 to keep the poles apart} 950 45 0 0 0.2 0.2 {}
T {about 120 fF} 1210 45 0 0 0.2 0.2 {}
T {---- mid-supply reference ----} 340 210 0 0 0.4 0.4 {}
T {matches the avg source impedance} 430 345 0 0 0.2 0.2 {}
T {split to both rails to hold VDD/2} 950 345 0 0 0.2 0.2 {}
T {---- estimated wire loads ----} 340 510 0 0 0.4 0.4 {}
T {estimated wire load} 430 645 0 0 0.2 0.2 {}
T {estimated wire load} 690 645 0 0 0.2 0.2 {}
T {estimated wire load} 950 645 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 60 0 0 {name=p4 lab=avg}
C {devices/opin.sym} 0 80 0 0 {name=p5 lab=half}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=0.35 L=24.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 3 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 400 30 1 0 {name=l2 sig_type=std_logic lab=filt}
C {devices/lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=C1 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 3 0 {name=l4 sig_type=std_logic lab=filt}
C {devices/lab_pin.sym} 660 30 1 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 920 0 0 0 {name=R2 W=0.35 L=123 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -30 3 0 {name=l6 sig_type=std_logic lab=filt}
C {devices/lab_pin.sym} 920 30 1 0 {name=l7 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 900 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=C2 model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 3 0 {name=l9 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 1180 30 1 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R3 W=0.35 L=246 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 3 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 330 1 0 {name=l12 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 380 300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 300 0 0 {name=R4 W=0.35 L=246 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 270 3 0 {name=l14 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 660 330 1 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 300 0 0 {name=C3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 3 0 {name=l17 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 920 330 1 0 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 300 0 0 {name=C4 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 3 0 {name=l19 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 1180 330 1 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 600 0 0 {name=cwire_filt m=1 value=2f}
C {devices/lab_pin.sym} 400 570 3 0 {name=l21 sig_type=std_logic lab=filt}
C {devices/lab_pin.sym} 400 630 1 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 600 0 0 {name=cwire_avg m=1 value=3f}
C {devices/lab_pin.sym} 660 570 3 0 {name=l23 sig_type=std_logic lab=avg}
C {devices/lab_pin.sym} 660 630 1 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 600 0 0 {name=cwire_half m=1 value=3f}
C {devices/lab_pin.sym} 920 570 3 0 {name=l25 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 920 630 1 0 {name=l26 sig_type=std_logic lab=vss}
