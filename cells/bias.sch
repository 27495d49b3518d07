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
bias.sch  Vgs/R current reference, 20 uA unit
------------------------------------------------------------} 0 -300 0 0 0.4 0.4 {}
T {---- reference core ----} 340 -90 0 0 0.4 0.4 {}
T {size sets the TC against the ring} 690 45 0 0 0.2 0.2 {}
T {---- error amplifier ----} 340 210 0 0 0.4 0.4 {}
T {wide pair keeps tail headroom} 430 345 0 0 0.2 0.2 {}
T {dominant pole well below the vr pole near 30 MHz} 1730 345 0 0 0.2 0.2 {}
T {---- output unit ----} 340 510 0 0 0.4 0.4 {}
T {holds nbias against DCA kickback} 950 645 0 0 0.2 0.2 {}
T {4 units at 87 uA quarter the flicker at the same nbias} 430 645 0 0 0.2 0.2 {}
T {---- start-up ----} 340 810 0 0 0.4 0.4 {}
T {weak pull-up, about 1 uA} 430 945 0 0 0.2 0.2 {}
T {---- power-down ----} 340 1110 0 0 0.4 0.4 {}
T {---- estimated wire loads ----} 340 1410 0 0 0.4 0.4 {}
T {estimated wire load} 430 1545 0 0 0.2 0.2 {}
T {estimated wire load} 690 1545 0 0 0.2 0.2 {}
T {estimated wire load} 950 1545 0 0 0.2 0.2 {}
T {estimated wire load} 1210 1545 0 0 0.2 0.2 {}
T {estimated wire load} 1470 1545 0 0 0.2 0.2 {}
T {estimated wire load} 1730 1545 0 0 0.2 0.2 {}
T {estimated wire load} 1990 1545 0 0 0.2 0.2 {}
T {estimated wire load} 2250 1545 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 0 60 0 0 {name=p4 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=2.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=vgs}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M1 L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l5 sig_type=std_logic lab=vgs}
C {devices/lab_pin.sym} 640 0 0 0 {name=l6 sig_type=std_logic lab=vgs}
C {devices/lab_pin.sym} 680 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=MP2 L=2.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 30 0 1 {name=l9 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 0 0 0 {name=R1 L=40.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -30 3 0 {name=l13 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1180 30 1 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MA1 L=1 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l16 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 380 300 0 0 {name=l17 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 420 330 0 1 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 300 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 300 0 0 {name=MA2 L=1 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 270 0 1 {name=l20 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 640 300 0 0 {name=l21 sig_type=std_logic lab=vgs}
C {devices/lab_pin.sym} 680 330 0 1 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 680 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 300 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 330 0 1 {name=l24 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 900 300 0 0 {name=l25 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 940 270 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 300 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l29 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 300 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=MT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 270 0 1 {name=l32 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1460 330 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 300 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CC model=cap_mim_m3_1 W=30.0 L=30.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 270 3 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 330 1 0 {name=l37 sig_type=std_logic lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP3 L=2.0 W=64.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 1 {name=l38 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 380 600 0 0 {name=l39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 420 570 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 600 0 0 {name=MO L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 570 0 1 {name=l42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 640 600 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 630 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 600 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 600 0 0 {name=CN model=cap_mim_m3_1 W=20.0 L=20.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 3 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 630 1 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 1 {name=l48 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 380 900 0 0 {name=l49 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 870 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 900 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 870 0 1 {name=l52 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 640 900 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 680 930 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 900 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 900 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 870 0 1 {name=l56 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 900 0 0 {name=l57 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 940 930 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 900 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l60 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l61 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 1200 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 1170 0 1 {name=l64 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 640 1200 0 0 {name=l65 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 1200 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 1200 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1230 0 1 {name=l68 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l69 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 940 1170 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1200 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l72 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l73 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 1200 0 1 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 1 {name=l76 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l77 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1460 1230 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1460 1200 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 1500 0 0 {name=cwire_pg m=1 value=5f}
C {devices/lab_pin.sym} 400 1470 3 0 {name=l80 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 400 1530 1 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/capa.sym} 660 1500 0 0 {name=cwire_vgs m=1 value=5f}
C {devices/lab_pin.sym} 660 1470 3 0 {name=l82 sig_type=std_logic lab=vgs}
C {devices/lab_pin.sym} 660 1530 1 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/capa.sym} 920 1500 0 0 {name=cwire_vr m=1 value=5f}
C {devices/lab_pin.sym} 920 1470 3 0 {name=l84 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 920 1530 1 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1180 1500 0 0 {name=cwire_nbias m=1 value=5f}
C {devices/lab_pin.sym} 1180 1470 3 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1180 1530 1 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1440 1500 0 0 {name=cwire_om m=1 value=2f}
C {devices/lab_pin.sym} 1440 1470 3 0 {name=l88 sig_type=std_logic lab=om}
C {devices/lab_pin.sym} 1440 1530 1 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1700 1500 0 0 {name=cwire_tail m=1 value=2f}
C {devices/lab_pin.sym} 1700 1470 3 0 {name=l90 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 1530 1 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1960 1500 0 0 {name=cwire_st m=1 value=2f}
C {devices/lab_pin.sym} 1960 1470 3 0 {name=l92 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1960 1530 1 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 1500 0 0 {name=cwire_pdb m=1 value=2f}
C {devices/lab_pin.sym} 2220 1470 3 0 {name=l94 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2220 1530 1 0 {name=l95 sig_type=std_logic lab=vss}
