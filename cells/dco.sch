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
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} 0 60 0 0 {name=p4 lab=coarse_4}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=coarse_3}
C {devices/ipin.sym} 0 100 0 0 {name=p6 lab=coarse_2}
C {devices/ipin.sym} 0 120 0 0 {name=p7 lab=coarse_1}
C {devices/ipin.sym} 0 140 0 0 {name=p8 lab=coarse_0}
C {devices/ipin.sym} 0 160 0 0 {name=p9 lab=fine_10}
C {devices/ipin.sym} 0 180 0 0 {name=p10 lab=fine_9}
C {devices/ipin.sym} 0 200 0 0 {name=p11 lab=fine_8}
C {devices/ipin.sym} 0 220 0 0 {name=p12 lab=fine_7}
C {devices/ipin.sym} 0 240 0 0 {name=p13 lab=fine_6}
C {devices/ipin.sym} 0 260 0 0 {name=p14 lab=fine_5}
C {devices/ipin.sym} 0 280 0 0 {name=p15 lab=fine_4}
C {devices/ipin.sym} 0 300 0 0 {name=p16 lab=fine_3}
C {devices/ipin.sym} 0 320 0 0 {name=p17 lab=fine_2}
C {devices/ipin.sym} 0 340 0 0 {name=p18 lab=fine_1}
C {devices/ipin.sym} 0 360 0 0 {name=p19 lab=fine_0}
C {devices/opin.sym} 0 380 0 0 {name=p20 lab=out}
T {dco.sch  three-stage starved ring with coarse and fine banks} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MBASE L=1 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l1 lab=pctrl}
C {devices/lab_pin.sym} 220 130 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l4 lab=nbias}
T {base current, 5 units} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPD L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 130 0 1 {name=l6 lab=pctrl}
C {devices/lab_pin.sym} 480 100 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 440 100 0 0 {name=l8 lab=pctrl}
T {1/8 of a starver} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MPM L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 740 130 0 1 {name=l10 lab=nctrl}
C {devices/lab_pin.sym} 740 100 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 100 0 0 {name=l12 lab=pctrl}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=MND L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l13 lab=nctrl}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1000 100 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 960 100 0 0 {name=l16 lab=nctrl}
T {1/8 of a starver} 920 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MFR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 1 {name=l17 lab=pfr}
C {devices/lab_pin.sym} 1260 130 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1260 100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l20 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MFRD L=2 W=2 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l22 lab=pfr}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l24 lab=pfr}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=MFA L=2 W=2 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1780 130 0 1 {name=l26 lab=nfa}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l28 lab=pfr}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=MFAD L=2.0 W=1.0 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l29 lab=nfa}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l32 lab=nfa}
T {9 units, 2.2 uA each} 1960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 100 0 0 {name=MFB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 2300 130 0 1 {name=l34 lab=nfb}
C {devices/lab_pin.sym} 2300 100 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l36 lab=pfr}
T {one ninth of the reference} 2220 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2540 100 0 0 {name=MFBD L=8.0 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 70 0 1 {name=l37 lab=nfb}
C {devices/lab_pin.sym} 2560 130 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2560 100 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l40 lab=nfb}
T {64 units, one fine LSB each} 2480 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MF10 L=2.0 W=1.0 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 1 {name=l41 lab=fs10}
C {devices/lab_pin.sym} 220 390 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 220 360 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 180 360 0 0 {name=l44 lab=nfa}
C {sky130_fd_pr/nfet_01v8.sym} 460 360 0 0 {name=MFS10 L=0.5 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 1 {name=l45 lab=pctrl}
C {devices/lab_pin.sym} 480 390 0 1 {name=l46 lab=fs10}
C {devices/lab_pin.sym} 480 360 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 360 0 0 {name=l48 lab=fine_10}
C {sky130_fd_pr/nfet_01v8.sym} 720 360 0 0 {name=MF9 L=2.0 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 1 {name=l49 lab=fs9}
C {devices/lab_pin.sym} 740 390 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 740 360 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 700 360 0 0 {name=l52 lab=nfa}
C {sky130_fd_pr/nfet_01v8.sym} 980 360 0 0 {name=MFS9 L=0.5 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l53 lab=pctrl}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l54 lab=fs9}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 960 360 0 0 {name=l56 lab=fine_9}
C {sky130_fd_pr/nfet_01v8.sym} 1240 360 0 0 {name=MF8 L=2.0 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l57 lab=fs8}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1260 360 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l60 lab=nfa}
C {sky130_fd_pr/nfet_01v8.sym} 1500 360 0 0 {name=MFS8 L=0.5 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l61 lab=pctrl}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l62 lab=fs8}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l64 lab=fine_8}
C {sky130_fd_pr/nfet_01v8.sym} 1760 360 0 0 {name=MF7 L=2.0 W=1.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 330 0 1 {name=l65 lab=fs7}
C {devices/lab_pin.sym} 1780 390 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1780 360 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1740 360 0 0 {name=l68 lab=nfa}
C {sky130_fd_pr/nfet_01v8.sym} 2020 360 0 0 {name=MFS7 L=0.5 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 330 0 1 {name=l69 lab=pctrl}
C {devices/lab_pin.sym} 2040 390 0 1 {name=l70 lab=fs7}
C {devices/lab_pin.sym} 2040 360 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2000 360 0 0 {name=l72 lab=fine_7}
C {sky130_fd_pr/nfet_01v8.sym} 2280 360 0 0 {name=MF6 L=2.0 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l73 lab=fs6}
C {devices/lab_pin.sym} 2300 390 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2300 360 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2260 360 0 0 {name=l76 lab=nfa}
C {sky130_fd_pr/nfet_01v8.sym} 2540 360 0 0 {name=MFS6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 330 0 1 {name=l77 lab=pctrl}
C {devices/lab_pin.sym} 2560 390 0 1 {name=l78 lab=fs6}
C {devices/lab_pin.sym} 2560 360 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2520 360 0 0 {name=l80 lab=fine_6}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MF5 L=8.0 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 1 {name=l81 lab=fs5}
C {devices/lab_pin.sym} 220 650 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 220 620 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 180 620 0 0 {name=l84 lab=nfb}
C {sky130_fd_pr/nfet_01v8.sym} 460 620 0 0 {name=MFS5 L=0.5 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 590 0 1 {name=l85 lab=pctrl}
C {devices/lab_pin.sym} 480 650 0 1 {name=l86 lab=fs5}
C {devices/lab_pin.sym} 480 620 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 440 620 0 0 {name=l88 lab=fine_5}
C {sky130_fd_pr/nfet_01v8.sym} 720 620 0 0 {name=MF4 L=8.0 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 590 0 1 {name=l89 lab=fs4}
C {devices/lab_pin.sym} 740 650 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 740 620 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 700 620 0 0 {name=l92 lab=nfb}
C {sky130_fd_pr/nfet_01v8.sym} 980 620 0 0 {name=MFS4 L=0.5 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l93 lab=pctrl}
C {devices/lab_pin.sym} 1000 650 0 1 {name=l94 lab=fs4}
C {devices/lab_pin.sym} 1000 620 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 960 620 0 0 {name=l96 lab=fine_4}
C {sky130_fd_pr/nfet_01v8.sym} 1240 620 0 0 {name=MF3 L=8.0 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l97 lab=fs3}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1260 620 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l100 lab=nfb}
C {sky130_fd_pr/nfet_01v8.sym} 1500 620 0 0 {name=MFS3 L=0.5 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 590 0 1 {name=l101 lab=pctrl}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l102 lab=fs3}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1480 620 0 0 {name=l104 lab=fine_3}
C {sky130_fd_pr/nfet_01v8.sym} 1760 620 0 0 {name=MF2 L=8.0 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 590 0 1 {name=l105 lab=fs2}
C {devices/lab_pin.sym} 1780 650 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1780 620 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l108 lab=nfb}
C {sky130_fd_pr/nfet_01v8.sym} 2020 620 0 0 {name=MFS2 L=0.5 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 590 0 1 {name=l109 lab=pctrl}
C {devices/lab_pin.sym} 2040 650 0 1 {name=l110 lab=fs2}
C {devices/lab_pin.sym} 2040 620 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2000 620 0 0 {name=l112 lab=fine_2}
C {sky130_fd_pr/nfet_01v8.sym} 2280 620 0 0 {name=MF1 L=8.0 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 590 0 1 {name=l113 lab=fs1}
C {devices/lab_pin.sym} 2300 650 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2300 620 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 2260 620 0 0 {name=l116 lab=nfb}
C {sky130_fd_pr/nfet_01v8.sym} 2540 620 0 0 {name=MFS1 L=0.5 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 590 0 1 {name=l117 lab=pctrl}
C {devices/lab_pin.sym} 2560 650 0 1 {name=l118 lab=fs1}
C {devices/lab_pin.sym} 2560 620 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2520 620 0 0 {name=l120 lab=fine_1}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MF0 L=8.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 850 0 1 {name=l121 lab=fs0}
C {devices/lab_pin.sym} 220 910 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 220 880 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 180 880 0 0 {name=l124 lab=nfb}
C {sky130_fd_pr/nfet_01v8.sym} 460 880 0 0 {name=MFS0 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 850 0 1 {name=l125 lab=pctrl}
C {devices/lab_pin.sym} 480 910 0 1 {name=l126 lab=fs0}
C {devices/lab_pin.sym} 480 880 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 440 880 0 0 {name=l128 lab=fine_0}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MSP1 L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 850 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 740 910 0 1 {name=l130 lab=ap1}
C {devices/lab_pin.sym} 740 880 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 700 880 0 0 {name=l132 lab=pctrl}
C {sky130_fd_pr/pfet_01v8.sym} 980 880 0 0 {name=MP1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 850 0 1 {name=l133 lab=ap1}
C {devices/lab_pin.sym} 1000 910 0 1 {name=l134 lab=n1}
C {devices/lab_pin.sym} 1000 880 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 960 880 0 0 {name=l136 lab=n3}
T {min L for top-band speed} 920 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 880 0 0 {name=MN1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l137 lab=n1}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l138 lab=an1}
C {devices/lab_pin.sym} 1260 880 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l140 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 1500 880 0 0 {name=MSN1 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 850 0 1 {name=l141 lab=an1}
C {devices/lab_pin.sym} 1520 910 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1520 880 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l144 lab=nctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 880 0 0 {name=CF1 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 850 0 1 {name=l145 lab=n1}
C {devices/lab_pin.sym} 1760 910 0 1 {name=l146 lab=vss}
T {fixed load, sets coarse spacing} 1700 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 880 0 0 {name=CC1_4 model=cap_mim_m3_1 W=1.55 L=1.55 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l147 lab=n1}
C {devices/lab_pin.sym} 2020 910 0 1 {name=l148 lab=cb1_4}
C {sky130_fd_pr/nfet_01v8.sym} 2280 880 0 0 {name=MC1_4 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 850 0 1 {name=l149 lab=cb1_4}
C {devices/lab_pin.sym} 2300 910 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2300 880 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2260 880 0 0 {name=l152 lab=coarse_4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 880 0 0 {name=CC1_3 model=cap_mim_m3_1 W=1.55 L=1.55 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 850 0 1 {name=l153 lab=n1}
C {devices/lab_pin.sym} 2540 910 0 1 {name=l154 lab=cb1_3}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MC1_3 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1110 0 1 {name=l155 lab=cb1_3}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 220 1140 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 180 1140 0 0 {name=l158 lab=coarse_3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1140 0 0 {name=CC1_2 model=cap_mim_m3_1 W=1.55 L=1.55 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 460 1110 0 1 {name=l159 lab=n1}
C {devices/lab_pin.sym} 460 1170 0 1 {name=l160 lab=cb1_2}
C {sky130_fd_pr/nfet_01v8.sym} 720 1140 0 0 {name=MC1_2 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1110 0 1 {name=l161 lab=cb1_2}
C {devices/lab_pin.sym} 740 1170 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 740 1140 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 700 1140 0 0 {name=l164 lab=coarse_2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1140 0 0 {name=CC1_1 model=cap_mim_m3_1 W=1.55 L=1.55 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 980 1110 0 1 {name=l165 lab=n1}
C {devices/lab_pin.sym} 980 1170 0 1 {name=l166 lab=cb1_1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1140 0 0 {name=MC1_1 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1110 0 1 {name=l167 lab=cb1_1}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l168 lab=vss}
C {devices/lab_pin.sym} 1260 1140 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1220 1140 0 0 {name=l170 lab=coarse_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1140 0 0 {name=CC1_0 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1110 0 1 {name=l171 lab=n1}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l172 lab=cb1_0}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1140 0 0 {name=MC1_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1110 0 1 {name=l173 lab=cb1_0}
C {devices/lab_pin.sym} 1780 1170 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 1780 1140 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1740 1140 0 0 {name=l176 lab=coarse_0}
C {devices/capa.sym} 2020 1140 0 0 {name=cwire_n1 m=1 value=5f}
C {devices/lab_pin.sym} 2020 1110 0 1 {name=l177 lab=n1}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l178 lab=vss}
T {estimated wire load} 1960 1185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 1140 0 0 {name=MSP2 L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1110 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 2300 1170 0 1 {name=l180 lab=ap2}
C {devices/lab_pin.sym} 2300 1140 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2260 1140 0 0 {name=l182 lab=pctrl}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1140 0 0 {name=MP2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1110 0 1 {name=l183 lab=ap2}
C {devices/lab_pin.sym} 2560 1170 0 1 {name=l184 lab=n2}
C {devices/lab_pin.sym} 2560 1140 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2520 1140 0 0 {name=l186 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MN2 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l187 lab=n2}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l188 lab=an2}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l190 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MSN2 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 1 {name=l191 lab=an2}
C {devices/lab_pin.sym} 480 1430 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 480 1400 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l194 lab=nctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1400 0 0 {name=CF2 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l195 lab=n2}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1400 0 0 {name=CC2_4 model=cap_mim_m3_1 W=1.55 L=1.55 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 980 1370 0 1 {name=l197 lab=n2}
C {devices/lab_pin.sym} 980 1430 0 1 {name=l198 lab=cb2_4}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=MC2_4 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l199 lab=cb2_4}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l200 lab=vss}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l202 lab=coarse_4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CC2_3 model=cap_mim_m3_1 W=1.55 L=1.55 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 1 {name=l203 lab=n2}
C {devices/lab_pin.sym} 1500 1430 0 1 {name=l204 lab=cb2_3}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1400 0 0 {name=MC2_3 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1370 0 1 {name=l205 lab=cb2_3}
C {devices/lab_pin.sym} 1780 1430 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 1780 1400 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l208 lab=coarse_3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1400 0 0 {name=CC2_2 model=cap_mim_m3_1 W=1.55 L=1.55 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l209 lab=n2}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l210 lab=cb2_2}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1400 0 0 {name=MC2_2 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1370 0 1 {name=l211 lab=cb2_2}
C {devices/lab_pin.sym} 2300 1430 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 2300 1400 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2260 1400 0 0 {name=l214 lab=coarse_2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1400 0 0 {name=CC2_1 model=cap_mim_m3_1 W=1.55 L=1.55 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1370 0 1 {name=l215 lab=n2}
C {devices/lab_pin.sym} 2540 1430 0 1 {name=l216 lab=cb2_1}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=MC2_1 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l217 lab=cb2_1}
C {devices/lab_pin.sym} 220 1690 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 220 1660 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 180 1660 0 0 {name=l220 lab=coarse_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1660 0 0 {name=CC2_0 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1630 0 1 {name=l221 lab=n2}
C {devices/lab_pin.sym} 460 1690 0 1 {name=l222 lab=cb2_0}
C {sky130_fd_pr/nfet_01v8.sym} 720 1660 0 0 {name=MC2_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l223 lab=cb2_0}
C {devices/lab_pin.sym} 740 1690 0 1 {name=l224 lab=vss}
C {devices/lab_pin.sym} 740 1660 0 1 {name=l225 lab=vss}
C {devices/lab_pin.sym} 700 1660 0 0 {name=l226 lab=coarse_0}
C {devices/capa.sym} 980 1660 0 0 {name=cwire_n2 m=1 value=5f}
C {devices/lab_pin.sym} 980 1630 0 1 {name=l227 lab=n2}
C {devices/lab_pin.sym} 980 1690 0 1 {name=l228 lab=vss}
T {estimated wire load} 920 1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1660 0 0 {name=MSP3 L=0.5 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 1260 1690 0 1 {name=l230 lab=ap3}
C {devices/lab_pin.sym} 1260 1660 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1220 1660 0 0 {name=l232 lab=pctrl}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1660 0 0 {name=MP3 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l233 lab=ap3}
C {devices/lab_pin.sym} 1520 1690 0 1 {name=l234 lab=n3}
C {devices/lab_pin.sym} 1520 1660 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1480 1660 0 0 {name=l236 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1660 0 0 {name=MN3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1630 0 1 {name=l237 lab=n3}
C {devices/lab_pin.sym} 1780 1690 0 1 {name=l238 lab=an3}
C {devices/lab_pin.sym} 1780 1660 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1740 1660 0 0 {name=l240 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1660 0 0 {name=MSN3 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1630 0 1 {name=l241 lab=an3}
C {devices/lab_pin.sym} 2040 1690 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 2040 1660 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2000 1660 0 0 {name=l244 lab=nctrl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 1660 0 0 {name=CF3 model=cap_mim_m3_1 W=6.3 L=6.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1630 0 1 {name=l245 lab=n3}
C {devices/lab_pin.sym} 2280 1690 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2540 1660 0 0 {name=CC3_4 model=cap_mim_m3_1 W=1.55 L=1.55 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2540 1630 0 1 {name=l247 lab=n3}
C {devices/lab_pin.sym} 2540 1690 0 1 {name=l248 lab=cb3_4}
C {sky130_fd_pr/nfet_01v8.sym} 200 1920 0 0 {name=MC3_4 L=0.15 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1890 0 1 {name=l249 lab=cb3_4}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 220 1920 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l252 lab=coarse_4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1920 0 0 {name=CC3_3 model=cap_mim_m3_1 W=1.55 L=1.55 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1890 0 1 {name=l253 lab=n3}
C {devices/lab_pin.sym} 460 1950 0 1 {name=l254 lab=cb3_3}
C {sky130_fd_pr/nfet_01v8.sym} 720 1920 0 0 {name=MC3_3 L=0.15 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l255 lab=cb3_3}
C {devices/lab_pin.sym} 740 1950 0 1 {name=l256 lab=vss}
C {devices/lab_pin.sym} 740 1920 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 700 1920 0 0 {name=l258 lab=coarse_3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 1920 0 0 {name=CC3_2 model=cap_mim_m3_1 W=1.55 L=1.55 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 980 1890 0 1 {name=l259 lab=n3}
C {devices/lab_pin.sym} 980 1950 0 1 {name=l260 lab=cb3_2}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1920 0 0 {name=MC3_2 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1890 0 1 {name=l261 lab=cb3_2}
C {devices/lab_pin.sym} 1260 1950 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1260 1920 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1220 1920 0 0 {name=l264 lab=coarse_2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1920 0 0 {name=CC3_1 model=cap_mim_m3_1 W=1.55 L=1.55 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1890 0 1 {name=l265 lab=n3}
C {devices/lab_pin.sym} 1500 1950 0 1 {name=l266 lab=cb3_1}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1920 0 0 {name=MC3_1 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1890 0 1 {name=l267 lab=cb3_1}
C {devices/lab_pin.sym} 1780 1950 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 1780 1920 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 1740 1920 0 0 {name=l270 lab=coarse_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1920 0 0 {name=CC3_0 model=cap_mim_m3_1 W=1.55 L=1.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1890 0 1 {name=l271 lab=n3}
C {devices/lab_pin.sym} 2020 1950 0 1 {name=l272 lab=cb3_0}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1920 0 0 {name=MC3_0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1890 0 1 {name=l273 lab=cb3_0}
C {devices/lab_pin.sym} 2300 1950 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2300 1920 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2260 1920 0 0 {name=l276 lab=coarse_0}
C {devices/capa.sym} 2540 1920 0 0 {name=cwire_n3 m=1 value=5f}
C {devices/lab_pin.sym} 2540 1890 0 1 {name=l277 lab=n3}
C {devices/lab_pin.sym} 2540 1950 0 1 {name=l278 lab=vss}
T {estimated wire load} 2480 1965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2180 0 0 {name=MOP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2150 0 1 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 220 2210 0 1 {name=l280 lab=ob}
C {devices/lab_pin.sym} 220 2180 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l282 lab=n3}
C {sky130_fd_pr/nfet_01v8.sym} 460 2180 0 0 {name=MON1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2150 0 1 {name=l283 lab=ob}
C {devices/lab_pin.sym} 480 2210 0 1 {name=l284 lab=vss}
C {devices/lab_pin.sym} 480 2180 0 1 {name=l285 lab=vss}
C {devices/lab_pin.sym} 440 2180 0 0 {name=l286 lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 720 2180 0 0 {name=MOP2 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2150 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 740 2210 0 1 {name=l288 lab=out}
C {devices/lab_pin.sym} 740 2180 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 700 2180 0 0 {name=l290 lab=ob}
C {sky130_fd_pr/nfet_01v8.sym} 980 2180 0 0 {name=MON2 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2150 0 1 {name=l291 lab=out}
C {devices/lab_pin.sym} 1000 2210 0 1 {name=l292 lab=vss}
C {devices/lab_pin.sym} 1000 2180 0 1 {name=l293 lab=vss}
C {devices/lab_pin.sym} 960 2180 0 0 {name=l294 lab=ob}
C {devices/capa.sym} 1240 2180 0 0 {name=cwire_ob m=1 value=2f}
C {devices/lab_pin.sym} 1240 2150 0 1 {name=l295 lab=ob}
C {devices/lab_pin.sym} 1240 2210 0 1 {name=l296 lab=vss}
T {estimated wire load} 1180 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 2180 0 0 {name=cwire_out m=1 value=10f}
C {devices/lab_pin.sym} 1500 2150 0 1 {name=l297 lab=out}
C {devices/lab_pin.sym} 1500 2210 0 1 {name=l298 lab=vss}
T {estimated wire load} 1440 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 2180 0 0 {name=cwire_pctrl m=1 value=10f}
C {devices/lab_pin.sym} 1760 2150 0 1 {name=l299 lab=pctrl}
C {devices/lab_pin.sym} 1760 2210 0 1 {name=l300 lab=vss}
T {estimated wire load} 1700 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 2180 0 0 {name=cwire_nctrl m=1 value=10f}
C {devices/lab_pin.sym} 2020 2150 0 1 {name=l301 lab=nctrl}
C {devices/lab_pin.sym} 2020 2210 0 1 {name=l302 lab=vss}
T {estimated wire load} 1960 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 2180 0 0 {name=cwire_pfr m=1 value=5f}
C {devices/lab_pin.sym} 2280 2150 0 1 {name=l303 lab=pfr}
C {devices/lab_pin.sym} 2280 2210 0 1 {name=l304 lab=vss}
T {estimated wire load} 2220 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 2540 2180 0 0 {name=cwire_nfa m=1 value=5f}
C {devices/lab_pin.sym} 2540 2150 0 1 {name=l305 lab=nfa}
C {devices/lab_pin.sym} 2540 2210 0 1 {name=l306 lab=vss}
T {estimated wire load} 2480 2225 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 2440 0 0 {name=cwire_nfb m=1 value=5f}
C {devices/lab_pin.sym} 200 2410 0 1 {name=l307 lab=nfb}
C {devices/lab_pin.sym} 200 2470 0 1 {name=l308 lab=vss}
T {estimated wire load} 140 2485 0 0 0.2 0.2 {}
