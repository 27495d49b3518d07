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
dca.sch  duty-cycle adjuster, two coded starved inverters
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
T {---- code complement ----} 340 -90 0 0 0.4 0.4 {}
T {---- bias reference ----} 340 410 0 0 0.4 0.4 {}
T {two 20 uA units} 430 545 0 0 0.2 0.2 {}
T {---- DAC A, binary legs into vpa ----} 340 710 0 0 0.4 0.4 {}
T {long unit leg, near 1.3 uA} 430 845 0 0 0.2 0.2 {}
T {unit repeated, bins go by total W} 1730 845 0 0 0.2 0.2 {}
T {standing units keep the diode out of cut-off at code 0} 430 1045 0 0 0.2 0.2 {}
T {---- DAC B, binary legs into vpb ----} 340 1410 0 0 0.4 0.4 {}
T {long unit leg, near 1.3 uA} 430 1545 0 0 0.2 0.2 {}
T {unit repeated, bins go by total W} 1730 1545 0 0 0.2 0.2 {}
T {standing units keep the diode out of cut-off at code 0} 430 1745 0 0 0.2 0.2 {}
T {---- code diodes and copies ----} 340 2110 0 0 0.4 0.4 {}
T {wider than the 2 um code fingers, trims the range} 430 2245 0 0 0.2 0.2 {}
T {---- starved inverter 1 (in to mid) ----} 340 2410 0 0 0.4 0.4 {}
T {wide, its drop starves the pmos} 430 2545 0 0 0.2 0.2 {}
T {fixed part, sets the edge rate} 690 2545 0 0 0.2 0.2 {}
T {code part, one finger, sets the 6% range} 950 2545 0 0 0.2 0.2 {}
T {fixed part, sets the edge rate} 1470 2545 0 0 0.2 0.2 {}
T {code part, one finger, sets the 6% range} 1730 2545 0 0 0.2 0.2 {}
T {A higher code strengthens the mid pull-down and the out pull-up and weakens the other two edges,
so the high time of out grows with the code.} 2000 2640 0 0 0.3 0.3 {}
T {---- starved inverter 2 (mid to out) ----} 340 2710 0 0 0.4 0.4 {}
T {wide, its drop starves the pmos} 430 2845 0 0 0.2 0.2 {}
T {fixed part, sets the edge rate} 690 2845 0 0 0.2 0.2 {}
T {code part, one finger, sets the 6% range} 950 2845 0 0 0.2 0.2 {}
T {fixed part, sets the edge rate} 1470 2845 0 0 0.2 0.2 {}
T {code part, one finger, sets the 6% range} 1730 2845 0 0 0.2 0.2 {}
T {---- bias decoupling ----} 340 3010 0 0 0.4 0.4 {}
T {---- estimated wire loads ----} 340 3310 0 0 0.4 0.4 {}
T {estimated wire load} 430 3445 0 0 0.2 0.2 {}
T {estimated wire load} 690 3445 0 0 0.2 0.2 {}
T {estimated wire load} 950 3445 0 0 0.2 0.2 {}
T {estimated wire load} 1210 3445 0 0 0.2 0.2 {}
T {estimated wire load} 1470 3445 0 0 0.2 0.2 {}
T {estimated wire load} 1730 3445 0 0 0.2 0.2 {}
T {estimated wire load} 1990 3445 0 0 0.2 0.2 {}
T {estimated wire load} 2250 3445 0 0 0.2 0.2 {}
T {estimated wire load} 430 3645 0 0 0.2 0.2 {}
T {estimated wire load} 690 3645 0 0 0.2 0.2 {}
T {estimated wire load} 950 3645 0 0 0.2 0.2 {}
T {estimated wire load} 1210 3645 0 0 0.2 0.2 {}
T {estimated wire load} 1470 3645 0 0 0.2 0.2 {}
T {estimated wire load} 1730 3645 0 0 0.2 0.2 {}
T {estimated wire load} 1990 3645 0 0 0.2 0.2 {}
T {estimated wire load} 2250 3645 0 0 0.2 0.2 {}
T {estimated wire load} 430 3845 0 0 0.2 0.2 {}
T {estimated wire load} 690 3845 0 0 0.2 0.2 {}
T {estimated wire load} 950 3845 0 0 0.2 0.2 {}
T {estimated wire load} 1210 3845 0 0 0.2 0.2 {}
T {estimated wire load} 1470 3845 0 0 0.2 0.2 {}
T {estimated wire load} 1730 3845 0 0 0.2 0.2 {}
T {estimated wire load} 1990 3845 0 0 0.2 0.2 {}
T {estimated wire load} 2250 3845 0 0 0.2 0.2 {}
T {estimated wire load} 430 4045 0 0 0.2 0.2 {}
T {estimated wire load} 690 4045 0 0 0.2 0.2 {}
T {estimated wire load} 950 4045 0 0 0.2 0.2 {}
T {estimated wire load} 1210 4045 0 0 0.2 0.2 {}
T {estimated wire load} 1470 4045 0 0 0.2 0.2 {}
T {estimated wire load} 1730 4045 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=in}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=code_5}
C {devices/ipin.sym} 0 100 0 0 {name=p6 lab=code_4}
C {devices/ipin.sym} 0 120 0 0 {name=p7 lab=code_3}
C {devices/ipin.sym} 0 140 0 0 {name=p8 lab=code_2}
C {devices/ipin.sym} 0 160 0 0 {name=p9 lab=code_1}
C {devices/ipin.sym} 0 180 0 0 {name=p10 lab=code_0}
C {devices/opin.sym} 0 200 0 0 {name=p11 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=codeb_0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=code_0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 1 {name=l5 sig_type=std_logic lab=codeb_1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=code_1}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l9 sig_type=std_logic lab=codeb_2}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=code_2}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 0 0 0 {name=MPI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l13 sig_type=std_logic lab=codeb_3}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=code_3}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPI4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l17 sig_type=std_logic lab=codeb_4}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=code_4}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPI5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l21 sig_type=std_logic lab=codeb_5}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=code_5}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=codeb_0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=code_0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 170 0 1 {name=l29 sig_type=std_logic lab=codeb_1}
C {devices/lab_pin.sym} 640 200 0 0 {name=l30 sig_type=std_logic lab=code_1}
C {devices/lab_pin.sym} 680 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 200 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 1 {name=l33 sig_type=std_logic lab=codeb_2}
C {devices/lab_pin.sym} 900 200 0 0 {name=l34 sig_type=std_logic lab=code_2}
C {devices/lab_pin.sym} 940 230 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 200 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l37 sig_type=std_logic lab=codeb_3}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l38 sig_type=std_logic lab=code_3}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l41 sig_type=std_logic lab=codeb_4}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l42 sig_type=std_logic lab=code_4}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l45 sig_type=std_logic lab=codeb_5}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l46 sig_type=std_logic lab=code_5}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MNR1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l49 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 380 500 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 530 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 500 0 0 {name=MPR1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 530 0 1 {name=l53 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 640 500 0 0 {name=l54 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 680 470 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 500 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=MPR2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 530 0 1 {name=l57 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 900 500 0 0 {name=l58 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 940 470 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 500 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 500 0 0 {name=MNR2 L=0.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l61 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l62 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNAL0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l65 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 380 800 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 830 0 1 {name=l67 sig_type=std_logic lab=sa_0}
C {devices/lab_pin.sym} 420 800 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=MNAL1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 770 0 1 {name=l69 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 640 800 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 830 0 1 {name=l71 sig_type=std_logic lab=sa_1}
C {devices/lab_pin.sym} 680 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 800 0 0 {name=MNAL2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 770 0 1 {name=l73 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 900 800 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 940 830 0 1 {name=l75 sig_type=std_logic lab=sa_2}
C {devices/lab_pin.sym} 940 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 800 0 0 {name=MNAL3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l77 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l79 sig_type=std_logic lab=sa_3}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=MNAL4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 770 0 1 {name=l81 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l82 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1460 830 0 1 {name=l83 sig_type=std_logic lab=sa_4}
C {devices/lab_pin.sym} 1460 800 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 800 0 0 {name=MNAL5 L=4 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l85 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l87 sig_type=std_logic lab=sa_5}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNAL6 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l89 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l90 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1000 0 0 {name=MNAS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 970 0 1 {name=l93 sig_type=std_logic lab=sa_0}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l94 sig_type=std_logic lab=code_0}
C {devices/lab_pin.sym} 680 1030 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1000 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1000 0 0 {name=MNAS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 970 0 1 {name=l97 sig_type=std_logic lab=sa_1}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l98 sig_type=std_logic lab=code_1}
C {devices/lab_pin.sym} 940 1030 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1000 0 0 {name=MNAS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l101 sig_type=std_logic lab=sa_2}
C {devices/lab_pin.sym} 1160 1000 0 0 {name=l102 sig_type=std_logic lab=code_2}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=MNAS3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 970 0 1 {name=l105 sig_type=std_logic lab=sa_3}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l106 sig_type=std_logic lab=code_3}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MNAS4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 0 1 {name=l109 sig_type=std_logic lab=sa_4}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l110 sig_type=std_logic lab=code_4}
C {devices/lab_pin.sym} 1720 1030 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1000 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNAS5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l113 sig_type=std_logic lab=sa_5}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l114 sig_type=std_logic lab=code_5}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MNBL0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l117 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l118 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l119 sig_type=std_logic lab=sb_0}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1500 0 0 {name=MNBL1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1470 0 1 {name=l121 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 640 1500 0 0 {name=l122 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 1530 0 1 {name=l123 sig_type=std_logic lab=sb_1}
C {devices/lab_pin.sym} 680 1500 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1500 0 0 {name=MNBL2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1470 0 1 {name=l125 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 900 1500 0 0 {name=l126 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 940 1530 0 1 {name=l127 sig_type=std_logic lab=sb_2}
C {devices/lab_pin.sym} 940 1500 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1500 0 0 {name=MNBL3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l129 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l130 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l131 sig_type=std_logic lab=sb_3}
C {devices/lab_pin.sym} 1200 1500 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1500 0 0 {name=MNBL4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1470 0 1 {name=l133 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l134 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l135 sig_type=std_logic lab=sb_4}
C {devices/lab_pin.sym} 1460 1500 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1500 0 0 {name=MNBL5 L=4 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l137 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1680 1500 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l139 sig_type=std_logic lab=sb_5}
C {devices/lab_pin.sym} 1720 1500 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MNBL6 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l141 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l142 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 1700 0 0 {name=MNBS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1670 0 1 {name=l145 sig_type=std_logic lab=sb_0}
C {devices/lab_pin.sym} 640 1700 0 0 {name=l146 sig_type=std_logic lab=codeb_0}
C {devices/lab_pin.sym} 680 1730 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1700 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 1700 0 0 {name=MNBS1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1670 0 1 {name=l149 sig_type=std_logic lab=sb_1}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l150 sig_type=std_logic lab=codeb_1}
C {devices/lab_pin.sym} 940 1730 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1700 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1700 0 0 {name=MNBS2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l153 sig_type=std_logic lab=sb_2}
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l154 sig_type=std_logic lab=codeb_2}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1700 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1700 0 0 {name=MNBS3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1670 0 1 {name=l157 sig_type=std_logic lab=sb_3}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l158 sig_type=std_logic lab=codeb_3}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1700 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=MNBS4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l161 sig_type=std_logic lab=sb_4}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l162 sig_type=std_logic lab=codeb_4}
C {devices/lab_pin.sym} 1720 1730 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1700 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MNBS5 L=0.15 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 1 {name=l165 sig_type=std_logic lab=sb_5}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l166 sig_type=std_logic lab=codeb_5}
C {devices/lab_pin.sym} 420 1930 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1900 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=MPA1 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l169 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l170 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 2200 0 0 {name=MPA2 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2230 0 1 {name=l173 sig_type=std_logic lab=vna}
C {devices/lab_pin.sym} 640 2200 0 0 {name=l174 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 680 2170 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 2200 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 2200 0 0 {name=MNA1 L=0.5 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2170 0 1 {name=l177 sig_type=std_logic lab=vna}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l178 sig_type=std_logic lab=vna}
C {devices/lab_pin.sym} 940 2230 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 2200 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2200 0 0 {name=MPB1 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2230 0 1 {name=l181 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l182 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1200 2170 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 2200 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2200 0 0 {name=MPB2 L=0.5 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2230 0 1 {name=l185 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1420 2200 0 0 {name=l186 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 1460 2170 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 2200 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2200 0 0 {name=MNB1 L=0.5 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2170 0 1 {name=l189 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=l190 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1720 2230 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 2200 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2500 0 0 {name=MP1S L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l193 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l194 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2500 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 2500 0 0 {name=MP1F L=0.5 W=38 nf=19 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2530 0 1 {name=l197 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 640 2500 0 0 {name=l198 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 680 2470 0 1 {name=l199 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 680 2500 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 2500 0 0 {name=MP1C L=0.5 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2530 0 1 {name=l201 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 900 2500 0 0 {name=l202 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 940 2470 0 1 {name=l203 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 940 2500 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2500 0 0 {name=MN1S L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2470 0 1 {name=l205 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 1160 2500 0 0 {name=l206 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1200 2530 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 2500 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2500 0 0 {name=MN1F L=0.5 W=21.6 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2470 0 1 {name=l209 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1420 2500 0 0 {name=l210 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 1460 2530 0 1 {name=l211 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 1460 2500 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2500 0 0 {name=MN1C L=0.5 W=1.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2470 0 1 {name=l213 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1680 2500 0 0 {name=l214 sig_type=std_logic lab=vna}
C {devices/lab_pin.sym} 1720 2530 0 1 {name=l215 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 1720 2500 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2800 0 0 {name=MP2S L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l217 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l218 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 2800 0 0 {name=MP2F L=0.5 W=34 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 2830 0 1 {name=l221 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 640 2800 0 0 {name=l222 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 680 2770 0 1 {name=l223 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 680 2800 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 2800 0 0 {name=MP2C L=0.5 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 2830 0 1 {name=l225 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 2800 0 0 {name=l226 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 940 2770 0 1 {name=l227 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 940 2800 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 2800 0 0 {name=MN2S L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l229 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1160 2800 0 0 {name=l230 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 2800 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2800 0 0 {name=MN2F L=0.5 W=21.6 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 2770 0 1 {name=l233 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1420 2800 0 0 {name=l234 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 1460 2830 0 1 {name=l235 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1460 2800 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2800 0 0 {name=MN2C L=0.5 W=1.44 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2770 0 1 {name=l237 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1680 2800 0 0 {name=l238 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1720 2830 0 1 {name=l239 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1720 2800 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3100 0 0 {name=Cvpref model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 3070 3 0 {name=l241 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 400 3130 1 0 {name=l242 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 3100 0 0 {name=Cvpa model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 3070 3 0 {name=l243 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 660 3130 1 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 3100 0 0 {name=Cvpb model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 3070 3 0 {name=l245 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 920 3130 1 0 {name=l246 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 3100 0 0 {name=Cvnref model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3070 3 0 {name=l247 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 1180 3130 1 0 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 3100 0 0 {name=Cvna model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 3070 3 0 {name=l249 sig_type=std_logic lab=vna}
C {devices/lab_pin.sym} 1440 3130 1 0 {name=l250 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 3100 0 0 {name=Cvnb model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3070 3 0 {name=l251 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1700 3130 1 0 {name=l252 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 3400 0 0 {name=cwire_mid m=1 value=3f}
C {devices/lab_pin.sym} 400 3370 3 0 {name=l253 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 3430 1 0 {name=l254 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 3400 0 0 {name=cwire_out m=1 value=3f}
C {devices/lab_pin.sym} 660 3370 3 0 {name=l255 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 660 3430 1 0 {name=l256 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 3400 0 0 {name=cwire_xp1 m=1 value=1f}
C {devices/lab_pin.sym} 920 3370 3 0 {name=l257 sig_type=std_logic lab=xp1}
C {devices/lab_pin.sym} 920 3430 1 0 {name=l258 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 3400 0 0 {name=cwire_xn1 m=1 value=1f}
C {devices/lab_pin.sym} 1180 3370 3 0 {name=l259 sig_type=std_logic lab=xn1}
C {devices/lab_pin.sym} 1180 3430 1 0 {name=l260 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 3400 0 0 {name=cwire_xp2 m=1 value=1f}
C {devices/lab_pin.sym} 1440 3370 3 0 {name=l261 sig_type=std_logic lab=xp2}
C {devices/lab_pin.sym} 1440 3430 1 0 {name=l262 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 3400 0 0 {name=cwire_xn2 m=1 value=1f}
C {devices/lab_pin.sym} 1700 3370 3 0 {name=l263 sig_type=std_logic lab=xn2}
C {devices/lab_pin.sym} 1700 3430 1 0 {name=l264 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 3400 0 0 {name=cwire_vpref m=1 value=5f}
C {devices/lab_pin.sym} 1960 3370 3 0 {name=l265 sig_type=std_logic lab=vpref}
C {devices/lab_pin.sym} 1960 3430 1 0 {name=l266 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 3400 0 0 {name=cwire_vnref m=1 value=5f}
C {devices/lab_pin.sym} 2220 3370 3 0 {name=l267 sig_type=std_logic lab=vnref}
C {devices/lab_pin.sym} 2220 3430 1 0 {name=l268 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 3600 0 0 {name=cwire_vpa m=1 value=5f}
C {devices/lab_pin.sym} 400 3570 3 0 {name=l269 sig_type=std_logic lab=vpa}
C {devices/lab_pin.sym} 400 3630 1 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 3600 0 0 {name=cwire_vpb m=1 value=5f}
C {devices/lab_pin.sym} 660 3570 3 0 {name=l271 sig_type=std_logic lab=vpb}
C {devices/lab_pin.sym} 660 3630 1 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 3600 0 0 {name=cwire_vna m=1 value=5f}
C {devices/lab_pin.sym} 920 3570 3 0 {name=l273 sig_type=std_logic lab=vna}
C {devices/lab_pin.sym} 920 3630 1 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 3600 0 0 {name=cwire_vnb m=1 value=5f}
C {devices/lab_pin.sym} 1180 3570 3 0 {name=l275 sig_type=std_logic lab=vnb}
C {devices/lab_pin.sym} 1180 3630 1 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 3600 0 0 {name=cwire_sa_0 m=1 value=0.5f}
C {devices/lab_pin.sym} 1440 3570 3 0 {name=l277 sig_type=std_logic lab=sa_0}
C {devices/lab_pin.sym} 1440 3630 1 0 {name=l278 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 3600 0 0 {name=cwire_sa_1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 3570 3 0 {name=l279 sig_type=std_logic lab=sa_1}
C {devices/lab_pin.sym} 1700 3630 1 0 {name=l280 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 3600 0 0 {name=cwire_sa_2 m=1 value=0.5f}
C {devices/lab_pin.sym} 1960 3570 3 0 {name=l281 sig_type=std_logic lab=sa_2}
C {devices/lab_pin.sym} 1960 3630 1 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 3600 0 0 {name=cwire_sa_3 m=1 value=0.5f}
C {devices/lab_pin.sym} 2220 3570 3 0 {name=l283 sig_type=std_logic lab=sa_3}
C {devices/lab_pin.sym} 2220 3630 1 0 {name=l284 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 3800 0 0 {name=cwire_sa_4 m=1 value=0.5f}
C {devices/lab_pin.sym} 400 3770 3 0 {name=l285 sig_type=std_logic lab=sa_4}
C {devices/lab_pin.sym} 400 3830 1 0 {name=l286 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 3800 0 0 {name=cwire_sa_5 m=1 value=0.5f}
C {devices/lab_pin.sym} 660 3770 3 0 {name=l287 sig_type=std_logic lab=sa_5}
C {devices/lab_pin.sym} 660 3830 1 0 {name=l288 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 3800 0 0 {name=cwire_sb_0 m=1 value=0.5f}
C {devices/lab_pin.sym} 920 3770 3 0 {name=l289 sig_type=std_logic lab=sb_0}
C {devices/lab_pin.sym} 920 3830 1 0 {name=l290 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 3800 0 0 {name=cwire_sb_1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1180 3770 3 0 {name=l291 sig_type=std_logic lab=sb_1}
C {devices/lab_pin.sym} 1180 3830 1 0 {name=l292 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 3800 0 0 {name=cwire_sb_2 m=1 value=0.5f}
C {devices/lab_pin.sym} 1440 3770 3 0 {name=l293 sig_type=std_logic lab=sb_2}
C {devices/lab_pin.sym} 1440 3830 1 0 {name=l294 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 3800 0 0 {name=cwire_sb_3 m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 3770 3 0 {name=l295 sig_type=std_logic lab=sb_3}
C {devices/lab_pin.sym} 1700 3830 1 0 {name=l296 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 3800 0 0 {name=cwire_sb_4 m=1 value=0.5f}
C {devices/lab_pin.sym} 1960 3770 3 0 {name=l297 sig_type=std_logic lab=sb_4}
C {devices/lab_pin.sym} 1960 3830 1 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 3800 0 0 {name=cwire_sb_5 m=1 value=0.5f}
C {devices/lab_pin.sym} 2220 3770 3 0 {name=l299 sig_type=std_logic lab=sb_5}
C {devices/lab_pin.sym} 2220 3830 1 0 {name=l300 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 4000 0 0 {name=cwire_codeb_0 m=1 value=1f}
C {devices/lab_pin.sym} 400 3970 3 0 {name=l301 sig_type=std_logic lab=codeb_0}
C {devices/lab_pin.sym} 400 4030 1 0 {name=l302 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 4000 0 0 {name=cwire_codeb_1 m=1 value=1f}
C {devices/lab_pin.sym} 660 3970 3 0 {name=l303 sig_type=std_logic lab=codeb_1}
C {devices/lab_pin.sym} 660 4030 1 0 {name=l304 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 4000 0 0 {name=cwire_codeb_2 m=1 value=1f}
C {devices/lab_pin.sym} 920 3970 3 0 {name=l305 sig_type=std_logic lab=codeb_2}
C {devices/lab_pin.sym} 920 4030 1 0 {name=l306 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 4000 0 0 {name=cwire_codeb_3 m=1 value=1f}
C {devices/lab_pin.sym} 1180 3970 3 0 {name=l307 sig_type=std_logic lab=codeb_3}
C {devices/lab_pin.sym} 1180 4030 1 0 {name=l308 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 4000 0 0 {name=cwire_codeb_4 m=1 value=1f}
C {devices/lab_pin.sym} 1440 3970 3 0 {name=l309 sig_type=std_logic lab=codeb_4}
C {devices/lab_pin.sym} 1440 4030 1 0 {name=l310 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 4000 0 0 {name=cwire_codeb_5 m=1 value=1f}
C {devices/lab_pin.sym} 1700 3970 3 0 {name=l311 sig_type=std_logic lab=codeb_5}
C {devices/lab_pin.sym} 1700 4030 1 0 {name=l312 sig_type=std_logic lab=vss}
