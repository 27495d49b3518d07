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
comparator.sch  StrongARM comparator with input swap
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
T {---- swap control ----} 340 -90 0 0 0.4 0.4 {}
T {---- input swap switches ----} 340 210 0 0 0.4 0.4 {}
T {---- StrongARM latch ----} 340 510 0 0 0.4 0.4 {}
T {larger than minimum for offset} 690 645 0 0 0.2 0.2 {}
T {larger than minimum for offset} 950 645 0 0 0.2 0.2 {}
T {---- latch output inverters ----} 340 1010 0 0 0.4 0.4 {}
T {---- set-reset latch ----} 340 1310 0 0 0.4 0.4 {}
T {---- output inverters ----} 340 1610 0 0 0.4 0.4 {}
T {dummy load, balances q and qb} 1470 1745 0 0 0.2 0.2 {}
T {---- estimated wire loads ----} 340 1910 0 0 0.4 0.4 {}
T {estimated wire load} 430 2045 0 0 0.2 0.2 {}
T {estimated wire load} 690 2045 0 0 0.2 0.2 {}
T {estimated wire load} 950 2045 0 0 0.2 0.2 {}
T {estimated wire load} 1210 2045 0 0 0.2 0.2 {}
T {estimated wire load} 1470 2045 0 0 0.2 0.2 {}
T {estimated wire load} 1730 2045 0 0 0.2 0.2 {}
T {estimated wire load} 1990 2045 0 0 0.2 0.2 {}
T {estimated wire load} 2250 2045 0 0 0.2 0.2 {}
T {estimated wire load} 430 2245 0 0 0.2 0.2 {}
T {estimated wire load} 690 2245 0 0 0.2 0.2 {}
T {estimated wire load} 950 2245 0 0 0.2 0.2 {}
T {estimated wire load} 1210 2245 0 0 0.2 0.2 {}
T {estimated wire load} 1470 2245 0 0 0.2 0.2 {}
T {estimated wire load} 1730 2245 0 0 0.2 0.2 {}
T {estimated wire load} 1990 2245 0 0 0.2 0.2 {}
T {estimated wire load} 2250 2245 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=swap}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 0 100 0 0 {name=p6 lab=inn}
C {devices/opin.sym} 0 120 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPW L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MNW L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l9 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l10 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 420 330 0 1 {name=l11 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MPT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 330 0 1 {name=l13 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 640 300 0 0 {name=l14 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 680 270 0 1 {name=l15 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 680 300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 300 0 0 {name=MNT2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 270 0 1 {name=l17 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 900 300 0 0 {name=l18 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 940 330 0 1 {name=l19 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 940 300 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 300 0 0 {name=MPT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l21 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l22 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MNT3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l25 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l26 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l27 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=MPT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l29 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l30 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l31 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 300 0 0 {name=MNT4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 270 0 1 {name=l33 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l34 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 1980 330 0 1 {name=l35 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 300 0 0 {name=MPT4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 330 0 1 {name=l37 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2200 300 0 0 {name=l38 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 2240 270 0 1 {name=l39 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN0 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 630 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MN1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 1 {name=l45 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 640 600 0 0 {name=l46 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 680 630 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 600 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MN2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 570 0 1 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 900 600 0 0 {name=l50 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 940 630 0 1 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 600 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 600 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l53 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l54 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l55 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 570 0 1 {name=l57 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l58 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1460 630 0 1 {name=l59 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1460 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=MP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 630 0 1 {name=l61 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l62 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1720 570 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1960 600 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 630 0 1 {name=l65 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l66 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1980 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPR1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 1 {name=l69 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 380 800 0 0 {name=l70 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 770 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 800 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 830 0 1 {name=l73 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 640 800 0 0 {name=l74 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 680 770 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 800 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 800 0 0 {name=MPR3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 830 0 1 {name=l77 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 900 800 0 0 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 940 770 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 800 0 0 {name=MPR4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l81 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l85 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l86 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l89 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l90 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1100 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1130 0 1 {name=l93 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 900 1100 0 0 {name=l94 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 940 1070 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1100 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1100 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l97 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l98 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1100 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MPS1 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l101 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l102 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 1400 0 0 {name=MPS2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1430 0 1 {name=l105 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 640 1400 0 0 {name=l106 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 1370 0 1 {name=l107 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 680 1400 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 920 1400 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1370 0 1 {name=l109 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l110 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 940 1430 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1400 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1400 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 1 {name=l113 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l114 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1200 1430 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1400 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1400 0 0 {name=MPS3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1430 0 1 {name=l117 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1420 1400 0 0 {name=l118 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1460 1370 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1400 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1400 0 0 {name=MPS4 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l121 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l122 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l123 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1400 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1370 0 1 {name=l125 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l126 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1980 1430 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 1400 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2220 1400 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1370 0 1 {name=l129 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2200 1400 0 0 {name=l130 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2240 1430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 1400 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l133 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l134 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 1700 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1670 0 1 {name=l137 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 640 1700 0 0 {name=l138 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 680 1730 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1700 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1700 0 0 {name=MPO2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1730 0 1 {name=l141 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 900 1700 0 0 {name=l142 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 940 1670 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1700 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1700 0 0 {name=MNO2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1670 0 1 {name=l145 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l146 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1200 1730 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1700 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1700 0 0 {name=MPO3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1730 0 1 {name=l149 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=l150 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1460 1670 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 1700 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1700 0 0 {name=MNO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l153 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l154 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1720 1730 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1700 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=cwire_swapb m=1 value=1f}
C {devices/lab_pin.sym} 400 1970 3 0 {name=l157 sig_type=std_logic lab=swapb}
C {devices/lab_pin.sym} 400 2030 1 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 2000 0 0 {name=cwire_gp m=1 value=1f}
C {devices/lab_pin.sym} 660 1970 3 0 {name=l159 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 660 2030 1 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 2000 0 0 {name=cwire_gn m=1 value=1f}
C {devices/lab_pin.sym} 920 1970 3 0 {name=l161 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 920 2030 1 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 2000 0 0 {name=cwire_tail m=1 value=1f}
C {devices/lab_pin.sym} 1180 1970 3 0 {name=l163 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 2030 1 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 2000 0 0 {name=cwire_ln m=1 value=1f}
C {devices/lab_pin.sym} 1440 1970 3 0 {name=l165 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1440 2030 1 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 2000 0 0 {name=cwire_lp m=1 value=1f}
C {devices/lab_pin.sym} 1700 1970 3 0 {name=l167 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1700 2030 1 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 2000 0 0 {name=cwire_q m=1 value=1f}
C {devices/lab_pin.sym} 1960 1970 3 0 {name=l169 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1960 2030 1 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 2000 0 0 {name=cwire_qb m=1 value=1f}
C {devices/lab_pin.sym} 2220 1970 3 0 {name=l171 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2220 2030 1 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 2200 0 0 {name=cwire_d1 m=1 value=0.5f}
C {devices/lab_pin.sym} 400 2170 3 0 {name=l173 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 400 2230 1 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 2200 0 0 {name=cwire_d2 m=1 value=0.5f}
C {devices/lab_pin.sym} 660 2170 3 0 {name=l175 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 660 2230 1 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 2200 0 0 {name=cwire_sn m=1 value=0.5f}
C {devices/lab_pin.sym} 920 2170 3 0 {name=l177 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 920 2230 1 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 2200 0 0 {name=cwire_rn m=1 value=0.5f}
C {devices/lab_pin.sym} 1180 2170 3 0 {name=l179 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1180 2230 1 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 2200 0 0 {name=cwire_outb m=1 value=0.5f}
C {devices/lab_pin.sym} 1440 2170 3 0 {name=l181 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 1440 2230 1 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 2200 0 0 {name=cwire_qbl m=1 value=0.5f}
C {devices/lab_pin.sym} 1700 2170 3 0 {name=l183 sig_type=std_logic lab=qbl}
C {devices/lab_pin.sym} 1700 2230 1 0 {name=l184 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 2200 0 0 {name=cwire_ps1 m=1 value=0.2f}
C {devices/lab_pin.sym} 1960 2170 3 0 {name=l185 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} 1960 2230 1 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 2200 0 0 {name=cwire_ps2 m=1 value=0.2f}
C {devices/lab_pin.sym} 2220 2170 3 0 {name=l187 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} 2220 2230 1 0 {name=l188 sig_type=std_logic lab=vss}
