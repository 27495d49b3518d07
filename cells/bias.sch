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
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 0 60 0 0 {name=p4 lab=nbias}
T {bias.sch  Vgs/R current reference, 20 uA unit} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MP1 L=2.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 130 0 1 {name=l2 lab=vgs}
C {devices/lab_pin.sym} 220 100 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l4 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M1 L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l5 lab=vgs}
C {devices/lab_pin.sym} 480 130 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 480 100 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=vgs}
T {high density, Vgs rises with T} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MP2 L=2.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 740 130 0 1 {name=l10 lab=vr}
C {devices/lab_pin.sym} 740 100 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 100 0 0 {name=l12 lab=pg}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 100 0 0 {name=R1 L=43.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 70 0 1 {name=l13 lab=vr}
C {devices/lab_pin.sym} 980 130 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 960 100 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MA1 L=1 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l16 lab=om}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l19 lab=vr}
T {wide pair keeps tail headroom} 1180 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MA2 L=1 W=16.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l20 lab=pg}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l23 lab=vgs}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=ML1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l25 lab=om}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l27 lab=om}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=ML2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l29 lab=pg}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l31 lab=om}
C {sky130_fd_pr/nfet_01v8.sym} 2280 100 0 0 {name=MT L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 1 {name=l32 lab=tail}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2300 100 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l35 lab=nbias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 100 0 0 {name=CC model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2540 70 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 2540 130 0 1 {name=l37 lab=pg}
T {dominant pole on pg} 2480 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MP3 L=2.0 W=16.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 220 390 0 1 {name=l39 lab=nbias}
C {devices/lab_pin.sym} 220 360 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 180 360 0 0 {name=l41 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MO L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 1 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 480 390 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 480 360 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 440 360 0 0 {name=l45 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 720 360 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 740 390 0 1 {name=l47 lab=st}
C {devices/lab_pin.sym} 740 360 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 700 360 0 0 {name=l49 lab=pd}
T {weak pull-up, about 1 uA} 660 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 360 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l50 lab=st}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 960 360 0 0 {name=l53 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 1240 360 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l54 lab=pg}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l57 lab=st}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l59 lab=pdb}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l61 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l62 lab=pdb}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1780 360 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1740 360 0 0 {name=l65 lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 360 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 330 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2040 390 0 1 {name=l67 lab=pg}
C {devices/lab_pin.sym} 2040 360 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2000 360 0 0 {name=l69 lab=pdb}
C {sky130_fd_pr/nfet_01v8.sym} 2280 360 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l70 lab=nbias}
C {devices/lab_pin.sym} 2300 390 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l73 lab=pd}
C {sky130_fd_pr/nfet_01v8.sym} 2540 360 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 330 0 1 {name=l74 lab=st}
C {devices/lab_pin.sym} 2560 390 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2560 360 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2520 360 0 0 {name=l77 lab=pd}
C {devices/capa.sym} 200 620 0 0 {name=cwire_pg m=1 value=5f}
C {devices/lab_pin.sym} 200 590 0 1 {name=l78 lab=pg}
C {devices/lab_pin.sym} 200 650 0 1 {name=l79 lab=vss}
T {estimated wire load} 140 665 0 0 0.2 0.2 {}
C {devices/capa.sym} 460 620 0 0 {name=cwire_vgs m=1 value=5f}
C {devices/lab_pin.sym} 460 590 0 1 {name=l80 lab=vgs}
C {devices/lab_pin.sym} 460 650 0 1 {name=l81 lab=vss}
T {estimated wire load} 400 665 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 620 0 0 {name=cwire_vr m=1 value=5f}
C {devices/lab_pin.sym} 720 590 0 1 {name=l82 lab=vr}
C {devices/lab_pin.sym} 720 650 0 1 {name=l83 lab=vss}
T {estimated wire load} 660 665 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 620 0 0 {name=cwire_nbias m=1 value=5f}
C {devices/lab_pin.sym} 980 590 0 1 {name=l84 lab=nbias}
C {devices/lab_pin.sym} 980 650 0 1 {name=l85 lab=vss}
T {estimated wire load} 920 665 0 0 0.2 0.2 {}
