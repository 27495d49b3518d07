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
outbuf.sch  tapered clock buffer for 200 fF
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
T {---- four tapered inverters ----} 340 -90 0 0 0.4 0.4 {}
T {minimum L for 80 ps edges} 1990 45 0 0 0.2 0.2 {}
T {---- estimated wire loads ----} 340 210 0 0 0.4 0.4 {}
T {estimated wire load} 430 345 0 0 0.2 0.2 {}
T {estimated wire load} 690 345 0 0 0.2 0.2 {}
T {estimated wire load} 950 345 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=in}
C {devices/opin.sym} 0 60 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MP2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l9 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MN2 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MP3 L=0.15 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l17 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MN3 L=0.15 W=4.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1960 0 0 0 {name=MP4 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l26 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 1980 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2220 0 0 0 {name=MN4 L=0.15 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -30 0 1 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2200 0 0 0 {name=l30 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 300 0 0 {name=cwire_b1 m=1 value=1f}
C {devices/lab_pin.sym} 400 270 3 0 {name=l33 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 400 330 1 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 300 0 0 {name=cwire_b2 m=1 value=2f}
C {devices/lab_pin.sym} 660 270 3 0 {name=l35 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 660 330 1 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 300 0 0 {name=cwire_b3 m=1 value=3f}
C {devices/lab_pin.sym} 920 270 3 0 {name=l37 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 920 330 1 0 {name=l38 sig_type=std_logic lab=vss}
