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
tdc.sch  16-tap inverter-chain TDC sampled on div
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
T {---- start stage ----} 340 -90 0 0 0.4 0.4 {}
T {same size as the chain so that tap 1
sees a chain-like input edge} 430 45 0 0 0.2 0.2 {}
T {estimated wire load} 950 45 0 0 0.2 0.2 {}
T {---- delay chain ----} 340 210 0 0 0.4 0.4 {}
T {minimum L because the chain delay sets tau,
sized for tau near 33 ps at tt and 26 ps at ff.
nf=1 because the ff model gives folded pfets
of 1.6 um fingers a fifth of their current} 2520 240 0 0 0.3 0.3 {}
T {end stage loads tap_16 like every other tap} 430 1145 0 0 0.2 0.2 {}
T {estimated wire load} 950 1145 0 0 0.2 0.2 {}
T {estimated wire load} 1210 1145 0 0 0.2 0.2 {}
T {estimated wire load} 1470 1145 0 0 0.2 0.2 {}
T {estimated wire load} 1730 1145 0 0 0.2 0.2 {}
T {estimated wire load} 1990 1145 0 0 0.2 0.2 {}
T {estimated wire load} 2250 1145 0 0 0.2 0.2 {}
T {estimated wire load} 430 1345 0 0 0.2 0.2 {}
T {estimated wire load} 690 1345 0 0 0.2 0.2 {}
T {estimated wire load} 950 1345 0 0 0.2 0.2 {}
T {estimated wire load} 1210 1345 0 0 0.2 0.2 {}
T {estimated wire load} 1470 1345 0 0 0.2 0.2 {}
T {estimated wire load} 1730 1345 0 0 0.2 0.2 {}
T {estimated wire load} 1990 1345 0 0 0.2 0.2 {}
T {estimated wire load} 2250 1345 0 0 0.2 0.2 {}
T {estimated wire load} 430 1545 0 0 0.2 0.2 {}
T {estimated wire load} 690 1545 0 0 0.2 0.2 {}
T {estimated wire load} 950 1545 0 0 0.2 0.2 {}
T {---- sampling clock ----} 340 1710 0 0 0.4 0.4 {}
T {estimated wire load
spans 16 flip-flops} 690 1845 0 0 0.2 0.2 {}
T {---- sampling flip-flops ----} 340 2010 0 0 0.4 0.4 {}
T {even taps fall as the edge passes,
so their samples are inverted after the flip-flop} 2520 2040 0 0 0.3 0.3 {}
T {estimated wire load} 1210 2145 0 0 0.2 0.2 {}
T {estimated wire load} 2250 2145 0 0 0.2 0.2 {}
T {estimated wire load} 1210 2345 0 0 0.2 0.2 {}
T {estimated wire load} 2250 2345 0 0 0.2 0.2 {}
T {estimated wire load} 1210 2545 0 0 0.2 0.2 {}
T {estimated wire load} 2250 2545 0 0 0.2 0.2 {}
T {estimated wire load} 1210 2745 0 0 0.2 0.2 {}
T {estimated wire load} 2250 2745 0 0 0.2 0.2 {}
T {---- dummy loads ----} 340 2910 0 0 0.4 0.4 {}
T {clock held low so that the master latch
loads D as in the sampling flip-flops} 2520 2940 0 0 0.3 0.3 {}
T {estimated wire load} 690 3045 0 0 0.2 0.2 {}
T {estimated wire load} 1210 3045 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=div}
C {devices/opin.sym} 0 80 0 0 {name=p5 lab=q_15}
C {devices/opin.sym} 0 100 0 0 {name=p6 lab=q_14}
C {devices/opin.sym} 0 120 0 0 {name=p7 lab=q_13}
C {devices/opin.sym} 0 140 0 0 {name=p8 lab=q_12}
C {devices/opin.sym} 0 160 0 0 {name=p9 lab=q_11}
C {devices/opin.sym} 0 180 0 0 {name=p10 lab=q_10}
C {devices/opin.sym} 0 200 0 0 {name=p11 lab=q_9}
C {devices/opin.sym} 0 220 0 0 {name=p12 lab=q_8}
C {devices/opin.sym} 0 240 0 0 {name=p13 lab=q_7}
C {devices/opin.sym} 0 260 0 0 {name=p14 lab=q_6}
C {devices/opin.sym} 0 280 0 0 {name=p15 lab=q_5}
C {devices/opin.sym} 0 300 0 0 {name=p16 lab=q_4}
C {devices/opin.sym} 0 320 0 0 {name=p17 lab=q_3}
C {devices/opin.sym} 0 340 0 0 {name=p18 lab=q_2}
C {devices/opin.sym} 0 360 0 0 {name=p19 lab=q_1}
C {devices/opin.sym} 0 380 0 0 {name=p20 lab=q_0}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPS L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MNS L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 0 0 0 {name=cwire_start m=1 value=1f}
C {devices/lab_pin.sym} 920 -30 3 0 {name=l9 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 920 30 1 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MP1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l11 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l12 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 270 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=MN1 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 270 0 1 {name=l15 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 640 300 0 0 {name=l16 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 680 330 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 300 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 300 0 0 {name=MP2 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l19 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 900 300 0 0 {name=l20 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 940 270 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 300 0 0 {name=MN2 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l23 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l24 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 300 0 0 {name=MP3 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l27 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l28 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MN3 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l31 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l32 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 300 0 0 {name=MP4 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 330 0 1 {name=l35 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1940 300 0 0 {name=l36 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1980 270 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 300 0 0 {name=MN4 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 270 0 1 {name=l39 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 2200 300 0 0 {name=l40 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 2240 330 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 300 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP5 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=l43 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 380 500 0 0 {name=l44 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 420 470 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 500 0 0 {name=MN5 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 470 0 1 {name=l47 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 640 500 0 0 {name=l48 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 680 530 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 500 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 500 0 0 {name=MP6 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 530 0 1 {name=l51 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 900 500 0 0 {name=l52 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 940 470 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 500 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 500 0 0 {name=MN6 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 1 {name=l55 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1160 500 0 0 {name=l56 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1200 530 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 500 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 500 0 0 {name=MP7 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 530 0 1 {name=l59 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l60 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1460 470 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=MN7 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l63 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l64 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 500 0 0 {name=MP8 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 530 0 1 {name=l67 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 1940 500 0 0 {name=l68 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 1980 470 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 500 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 500 0 0 {name=MN8 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 470 0 1 {name=l71 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2200 500 0 0 {name=l72 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2240 530 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 500 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MP9 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l75 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 380 700 0 0 {name=l76 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 420 670 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 700 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 700 0 0 {name=MN9 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 670 0 1 {name=l79 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 640 700 0 0 {name=l80 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 680 730 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 700 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 700 0 0 {name=MP10 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 730 0 1 {name=l83 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 900 700 0 0 {name=l84 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 940 670 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 700 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 700 0 0 {name=MN10 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l87 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 1160 700 0 0 {name=l88 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 700 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 700 0 0 {name=MP11 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 730 0 1 {name=l91 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l92 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 1460 670 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 700 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=MN11 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l95 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 1680 700 0 0 {name=l96 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 1720 730 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 700 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 700 0 0 {name=MP12 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 730 0 1 {name=l99 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 1940 700 0 0 {name=l100 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 1980 670 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 700 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 700 0 0 {name=MN12 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 670 0 1 {name=l103 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 2200 700 0 0 {name=l104 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 2240 730 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 700 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP13 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l107 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 380 900 0 0 {name=l108 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 420 870 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 900 0 0 {name=MN13 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 870 0 1 {name=l111 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 640 900 0 0 {name=l112 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 680 930 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 900 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 900 0 0 {name=MP14 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 930 0 1 {name=l115 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 900 900 0 0 {name=l116 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 940 870 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 900 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 900 0 0 {name=MN14 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l119 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l120 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 900 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 900 0 0 {name=MP15 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 930 0 1 {name=l123 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l124 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 1460 870 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=MN15 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l127 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 1680 900 0 0 {name=l128 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 1720 930 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 900 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 900 0 0 {name=MP16 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 930 0 1 {name=l131 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 1940 900 0 0 {name=l132 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 1980 870 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 900 0 0 {name=MN16 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 870 0 1 {name=l135 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 2200 900 0 0 {name=l136 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 2240 930 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 900 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MP17 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l139 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l140 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=MN17 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1070 0 1 {name=l143 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 640 1100 0 0 {name=l144 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 680 1130 0 1 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l146 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 1100 0 0 {name=cwire_tap_1 m=1 value=1f}
C {devices/lab_pin.sym} 920 1070 3 0 {name=l147 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 920 1130 1 0 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 1100 0 0 {name=cwire_tap_2 m=1 value=1f}
C {devices/lab_pin.sym} 1180 1070 3 0 {name=l149 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 1180 1130 1 0 {name=l150 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1100 0 0 {name=cwire_tap_3 m=1 value=1f}
C {devices/lab_pin.sym} 1440 1070 3 0 {name=l151 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1440 1130 1 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 1100 0 0 {name=cwire_tap_4 m=1 value=1f}
C {devices/lab_pin.sym} 1700 1070 3 0 {name=l153 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1700 1130 1 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 1100 0 0 {name=cwire_tap_5 m=1 value=1f}
C {devices/lab_pin.sym} 1960 1070 3 0 {name=l155 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1960 1130 1 0 {name=l156 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 1100 0 0 {name=cwire_tap_6 m=1 value=1f}
C {devices/lab_pin.sym} 2220 1070 3 0 {name=l157 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 2220 1130 1 0 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1300 0 0 {name=cwire_tap_7 m=1 value=1f}
C {devices/lab_pin.sym} 400 1270 3 0 {name=l159 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 400 1330 1 0 {name=l160 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 1300 0 0 {name=cwire_tap_8 m=1 value=1f}
C {devices/lab_pin.sym} 660 1270 3 0 {name=l161 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 660 1330 1 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 1300 0 0 {name=cwire_tap_9 m=1 value=1f}
C {devices/lab_pin.sym} 920 1270 3 0 {name=l163 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 920 1330 1 0 {name=l164 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 1300 0 0 {name=cwire_tap_10 m=1 value=1f}
C {devices/lab_pin.sym} 1180 1270 3 0 {name=l165 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 1180 1330 1 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1300 0 0 {name=cwire_tap_11 m=1 value=1f}
C {devices/lab_pin.sym} 1440 1270 3 0 {name=l167 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 1440 1330 1 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 1300 0 0 {name=cwire_tap_12 m=1 value=1f}
C {devices/lab_pin.sym} 1700 1270 3 0 {name=l169 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 1700 1330 1 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 1300 0 0 {name=cwire_tap_13 m=1 value=1f}
C {devices/lab_pin.sym} 1960 1270 3 0 {name=l171 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 1960 1330 1 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 1300 0 0 {name=cwire_tap_14 m=1 value=1f}
C {devices/lab_pin.sym} 2220 1270 3 0 {name=l173 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 2220 1330 1 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1500 0 0 {name=cwire_tap_15 m=1 value=1f}
C {devices/lab_pin.sym} 400 1470 3 0 {name=l175 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 400 1530 1 0 {name=l176 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 1500 0 0 {name=cwire_tap_16 m=1 value=1f}
C {devices/lab_pin.sym} 660 1470 3 0 {name=l177 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 660 1530 1 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 1500 0 0 {name=cwire_tap_17 m=1 value=1f}
C {devices/lab_pin.sym} 920 1470 3 0 {name=l179 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 920 1530 1 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_stdcells/clkbuf_4.sym} 400 1800 0 0 {name=XCLK VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l181 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l182 sig_type=std_logic lab=clk}
C {devices/capa.sym} 660 1800 0 0 {name=cwire_clk m=1 value=15f}
C {devices/lab_pin.sym} 660 1770 3 0 {name=l183 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 660 1830 1 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 400 2100 0 0 {name=XFF0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 2090 0 0 {name=l185 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 310 2110 0 0 {name=l186 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 490 2090 0 1 {name=l187 sig_type=std_logic lab=q_0}
C {sky130_stdcells/dfxtp_1.sym} 660 2100 0 0 {name=XFF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 570 2090 0 0 {name=l188 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 570 2110 0 0 {name=l189 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 750 2090 0 1 {name=l190 sig_type=std_logic lab=sample_1}
C {sky130_stdcells/inv_1.sym} 920 2100 0 0 {name=XINV1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l191 sig_type=std_logic lab=sample_1}
C {devices/lab_pin.sym} 960 2100 0 1 {name=l192 sig_type=std_logic lab=q_1}
C {devices/capa.sym} 1180 2100 0 0 {name=cwire_sample_1 m=1 value=0.5f}
C {devices/lab_pin.sym} 1180 2070 3 0 {name=l193 sig_type=std_logic lab=sample_1}
C {devices/lab_pin.sym} 1180 2130 1 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 1440 2100 0 0 {name=XFF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1350 2090 0 0 {name=l195 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1350 2110 0 0 {name=l196 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1530 2090 0 1 {name=l197 sig_type=std_logic lab=q_2}
C {sky130_stdcells/dfxtp_1.sym} 1700 2100 0 0 {name=XFF3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1610 2090 0 0 {name=l198 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1610 2110 0 0 {name=l199 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1790 2090 0 1 {name=l200 sig_type=std_logic lab=sample_3}
C {sky130_stdcells/inv_1.sym} 1960 2100 0 0 {name=XINV3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 2100 0 0 {name=l201 sig_type=std_logic lab=sample_3}
C {devices/lab_pin.sym} 2000 2100 0 1 {name=l202 sig_type=std_logic lab=q_3}
C {devices/capa.sym} 2220 2100 0 0 {name=cwire_sample_3 m=1 value=0.5f}
C {devices/lab_pin.sym} 2220 2070 3 0 {name=l203 sig_type=std_logic lab=sample_3}
C {devices/lab_pin.sym} 2220 2130 1 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 400 2300 0 0 {name=XFF4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 2290 0 0 {name=l205 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 310 2310 0 0 {name=l206 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 490 2290 0 1 {name=l207 sig_type=std_logic lab=q_4}
C {sky130_stdcells/dfxtp_1.sym} 660 2300 0 0 {name=XFF5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 570 2290 0 0 {name=l208 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 570 2310 0 0 {name=l209 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 750 2290 0 1 {name=l210 sig_type=std_logic lab=sample_5}
C {sky130_stdcells/inv_1.sym} 920 2300 0 0 {name=XINV5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l211 sig_type=std_logic lab=sample_5}
C {devices/lab_pin.sym} 960 2300 0 1 {name=l212 sig_type=std_logic lab=q_5}
C {devices/capa.sym} 1180 2300 0 0 {name=cwire_sample_5 m=1 value=0.5f}
C {devices/lab_pin.sym} 1180 2270 3 0 {name=l213 sig_type=std_logic lab=sample_5}
C {devices/lab_pin.sym} 1180 2330 1 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 1440 2300 0 0 {name=XFF6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1350 2290 0 0 {name=l215 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1350 2310 0 0 {name=l216 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 1530 2290 0 1 {name=l217 sig_type=std_logic lab=q_6}
C {sky130_stdcells/dfxtp_1.sym} 1700 2300 0 0 {name=XFF7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1610 2290 0 0 {name=l218 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1610 2310 0 0 {name=l219 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 1790 2290 0 1 {name=l220 sig_type=std_logic lab=sample_7}
C {sky130_stdcells/inv_1.sym} 1960 2300 0 0 {name=XINV7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 2300 0 0 {name=l221 sig_type=std_logic lab=sample_7}
C {devices/lab_pin.sym} 2000 2300 0 1 {name=l222 sig_type=std_logic lab=q_7}
C {devices/capa.sym} 2220 2300 0 0 {name=cwire_sample_7 m=1 value=0.5f}
C {devices/lab_pin.sym} 2220 2270 3 0 {name=l223 sig_type=std_logic lab=sample_7}
C {devices/lab_pin.sym} 2220 2330 1 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 400 2500 0 0 {name=XFF8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 2490 0 0 {name=l225 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 310 2510 0 0 {name=l226 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 490 2490 0 1 {name=l227 sig_type=std_logic lab=q_8}
C {sky130_stdcells/dfxtp_1.sym} 660 2500 0 0 {name=XFF9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 570 2490 0 0 {name=l228 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 570 2510 0 0 {name=l229 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 750 2490 0 1 {name=l230 sig_type=std_logic lab=sample_9}
C {sky130_stdcells/inv_1.sym} 920 2500 0 0 {name=XINV9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l231 sig_type=std_logic lab=sample_9}
C {devices/lab_pin.sym} 960 2500 0 1 {name=l232 sig_type=std_logic lab=q_9}
C {devices/capa.sym} 1180 2500 0 0 {name=cwire_sample_9 m=1 value=0.5f}
C {devices/lab_pin.sym} 1180 2470 3 0 {name=l233 sig_type=std_logic lab=sample_9}
C {devices/lab_pin.sym} 1180 2530 1 0 {name=l234 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 1440 2500 0 0 {name=XFF10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1350 2490 0 0 {name=l235 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1350 2510 0 0 {name=l236 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 1530 2490 0 1 {name=l237 sig_type=std_logic lab=q_10}
C {sky130_stdcells/dfxtp_1.sym} 1700 2500 0 0 {name=XFF11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1610 2490 0 0 {name=l238 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1610 2510 0 0 {name=l239 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 1790 2490 0 1 {name=l240 sig_type=std_logic lab=sample_11}
C {sky130_stdcells/inv_1.sym} 1960 2500 0 0 {name=XINV11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 2500 0 0 {name=l241 sig_type=std_logic lab=sample_11}
C {devices/lab_pin.sym} 2000 2500 0 1 {name=l242 sig_type=std_logic lab=q_11}
C {devices/capa.sym} 2220 2500 0 0 {name=cwire_sample_11 m=1 value=0.5f}
C {devices/lab_pin.sym} 2220 2470 3 0 {name=l243 sig_type=std_logic lab=sample_11}
C {devices/lab_pin.sym} 2220 2530 1 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 400 2700 0 0 {name=XFF12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 2690 0 0 {name=l245 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 310 2710 0 0 {name=l246 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 490 2690 0 1 {name=l247 sig_type=std_logic lab=q_12}
C {sky130_stdcells/dfxtp_1.sym} 660 2700 0 0 {name=XFF13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 570 2690 0 0 {name=l248 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 570 2710 0 0 {name=l249 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 750 2690 0 1 {name=l250 sig_type=std_logic lab=sample_13}
C {sky130_stdcells/inv_1.sym} 920 2700 0 0 {name=XINV13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 880 2700 0 0 {name=l251 sig_type=std_logic lab=sample_13}
C {devices/lab_pin.sym} 960 2700 0 1 {name=l252 sig_type=std_logic lab=q_13}
C {devices/capa.sym} 1180 2700 0 0 {name=cwire_sample_13 m=1 value=0.5f}
C {devices/lab_pin.sym} 1180 2670 3 0 {name=l253 sig_type=std_logic lab=sample_13}
C {devices/lab_pin.sym} 1180 2730 1 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 1440 2700 0 0 {name=XFF14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1350 2690 0 0 {name=l255 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1350 2710 0 0 {name=l256 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 1530 2690 0 1 {name=l257 sig_type=std_logic lab=q_14}
C {sky130_stdcells/dfxtp_1.sym} 1700 2700 0 0 {name=XFF15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1610 2690 0 0 {name=l258 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1610 2710 0 0 {name=l259 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 1790 2690 0 1 {name=l260 sig_type=std_logic lab=sample_15}
C {sky130_stdcells/inv_1.sym} 1960 2700 0 0 {name=XINV15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 2700 0 0 {name=l261 sig_type=std_logic lab=sample_15}
C {devices/lab_pin.sym} 2000 2700 0 1 {name=l262 sig_type=std_logic lab=q_15}
C {devices/capa.sym} 2220 2700 0 0 {name=cwire_sample_15 m=1 value=0.5f}
C {devices/lab_pin.sym} 2220 2670 3 0 {name=l263 sig_type=std_logic lab=sample_15}
C {devices/lab_pin.sym} 2220 2730 1 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 400 3000 0 0 {name=XDUMMY_START VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 2990 0 0 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 310 3010 0 0 {name=l266 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 490 2990 0 1 {name=l267 sig_type=std_logic lab=dummy_start_q}
C {devices/capa.sym} 660 3000 0 0 {name=cwire_dummy_start_q m=1 value=0.2f}
C {devices/lab_pin.sym} 660 2970 3 0 {name=l268 sig_type=std_logic lab=dummy_start_q}
C {devices/lab_pin.sym} 660 3030 1 0 {name=l269 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 920 3000 0 0 {name=XDUMMY_END VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 830 2990 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 3010 0 0 {name=l271 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 1010 2990 0 1 {name=l272 sig_type=std_logic lab=dummy_end_q}
C {devices/capa.sym} 1180 3000 0 0 {name=cwire_dummy_end_q m=1 value=0.2f}
C {devices/lab_pin.sym} 1180 2970 3 0 {name=l273 sig_type=std_logic lab=dummy_end_q}
C {devices/lab_pin.sym} 1180 3030 1 0 {name=l274 sig_type=std_logic lab=vss}
