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
------------------------------------------------------------} -600 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -500 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -160 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -500 -140 0 0 {name=p4 lab=div}
C {devices/opin.sym} -500 -120 0 0 {name=p5 lab=q_15}
C {devices/opin.sym} -500 -100 0 0 {name=p6 lab=q_14}
C {devices/opin.sym} -500 -80 0 0 {name=p7 lab=q_13}
C {devices/opin.sym} -500 -60 0 0 {name=p8 lab=q_12}
C {devices/opin.sym} -500 -40 0 0 {name=p9 lab=q_11}
C {devices/opin.sym} -500 -20 0 0 {name=p10 lab=q_10}
C {devices/opin.sym} -500 0 0 0 {name=p11 lab=q_9}
C {devices/opin.sym} -500 20 0 0 {name=p12 lab=q_8}
C {devices/opin.sym} -500 40 0 0 {name=p13 lab=q_7}
C {devices/opin.sym} -500 60 0 0 {name=p14 lab=q_6}
C {devices/opin.sym} -500 80 0 0 {name=p15 lab=q_5}
C {devices/opin.sym} -500 100 0 0 {name=p16 lab=q_4}
C {devices/opin.sym} -500 120 0 0 {name=p17 lab=q_3}
C {devices/opin.sym} -500 140 0 0 {name=p18 lab=q_2}
C {devices/opin.sym} -500 160 0 0 {name=p19 lab=q_1}
C {devices/opin.sym} -500 180 0 0 {name=p20 lab=q_0}
T {start stage} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPS L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNS L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {same size as the chain so that tap 1
sees a chain-like input edge} -60 260 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 100 0 0 {name=cwire_start m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 120 70 0 0 {name=l9 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 120 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {estimated wire load} 140 90 0 0 0.2 0.2 {}
T {delay chain} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN1 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/capa.sym} 420 100 0 0 {name=cwire_tap_1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 70 0 0 {name=l19 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l20 sig_type=std_logic lab=vss}
T {estimated wire load} 440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l23 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 720 100 0 0 {name=cwire_tap_2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 720 70 0 0 {name=l29 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 720 130 0 0 {name=l30 sig_type=std_logic lab=vss}
T {estimated wire load} 740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 920 0 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN3 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l35 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 880 200 0 0 {name=l36 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 920 230 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1020 100 0 0 {name=cwire_tap_3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l39 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l42 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l43 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN4 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1320 100 0 0 {name=cwire_tap_4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l49 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 1340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP5 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l52 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l53 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN5 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l55 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l56 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1620 100 0 0 {name=cwire_tap_5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l59 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load} 1640 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP6 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l63 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN6 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l65 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1920 100 0 0 {name=cwire_tap_6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l69 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l70 sig_type=std_logic lab=vss}
T {estimated wire load} 1940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP7 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l72 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l73 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MN7 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l75 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l76 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2220 100 0 0 {name=cwire_tap_7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l79 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 2240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP8 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l83 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN8 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l85 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l86 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2520 100 0 0 {name=cwire_tap_8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2520 70 0 0 {name=l89 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2520 130 0 0 {name=l90 sig_type=std_logic lab=vss}
T {estimated wire load} 2540 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MP9 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l92 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l93 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MN9 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l95 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l96 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2820 100 0 0 {name=cwire_tap_9 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l99 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l100 sig_type=std_logic lab=vss}
T {estimated wire load} 2840 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP10 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l102 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l103 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MN10 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l105 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l106 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3120 100 0 0 {name=cwire_tap_10 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3120 70 0 0 {name=l109 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 3120 130 0 0 {name=l110 sig_type=std_logic lab=vss}
T {estimated wire load} 3140 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MP11 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l112 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l113 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MN11 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 170 0 1 {name=l115 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l116 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 3320 230 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3420 100 0 0 {name=cwire_tap_11 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l119 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 3440 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP12 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l122 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l123 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MN12 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l125 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l126 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3720 100 0 0 {name=cwire_tap_12 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3720 70 0 0 {name=l129 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 3720 130 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimated wire load} 3740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=MP13 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l132 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l133 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 200 0 0 {name=MN13 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l135 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l136 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4020 100 0 0 {name=cwire_tap_13 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4020 70 0 0 {name=l139 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l140 sig_type=std_logic lab=vss}
T {estimated wire load} 4040 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MP14 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l142 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l143 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 200 0 0 {name=MN14 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 170 0 1 {name=l145 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l146 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 4220 230 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 200 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4320 100 0 0 {name=cwire_tap_14 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4320 70 0 0 {name=l149 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 4320 130 0 0 {name=l150 sig_type=std_logic lab=vss}
T {estimated wire load} 4340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=MP15 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l152 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l153 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 200 0 0 {name=MN15 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 170 0 1 {name=l155 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l156 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 4520 230 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4520 200 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4620 100 0 0 {name=cwire_tap_15 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4620 70 0 0 {name=l159 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 4620 130 0 0 {name=l160 sig_type=std_logic lab=vss}
T {estimated wire load} 4640 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MP16 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l162 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l163 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MN16 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l165 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l166 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/capa.sym} 4920 100 0 0 {name=cwire_tap_16 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4920 70 0 0 {name=l169 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 4920 130 0 0 {name=l170 sig_type=std_logic lab=vss}
T {estimated wire load} 4940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 0 0 0 {name=MP17 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l172 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l173 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 200 0 0 {name=MN17 L=0.15 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 170 0 1 {name=l175 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 5080 200 0 0 {name=l176 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 5120 230 0 1 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5120 200 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/capa.sym} 5220 100 0 0 {name=cwire_tap_17 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5220 70 0 0 {name=l179 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 5220 130 0 0 {name=l180 sig_type=std_logic lab=vss}
T {estimated wire load} 5240 90 0 0 0.2 0.2 {}
T {minimum L because the chain delay sets tau,
sized for tau near 33 ps at tt and 26 ps at ff.
nf=1 because the ff model gives folded pfets
of 1.6 um fingers a fifth of their current} 260 260 0 0 0.2 0.2 {}
T {end stage loads tap_16 like every other tap} 5060 290 0 0 0.2 0.2 {}
T {sampling clock} -460 420 0 0 0.3 0.3 {}
C {sky130_stdcells/clkbuf_4.sym} -300 500 0 0 {name=XCLK VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -340 500 0 0 {name=l181 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} -260 500 0 1 {name=l182 sig_type=std_logic lab=clk}
C {devices/capa.sym} -150 560 0 0 {name=cwire_clk m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -150 530 0 0 {name=l183 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -150 590 0 0 {name=l184 sig_type=std_logic lab=vss}
T {estimated wire load} -130 550 0 0 0.2 0.2 {}
T {spans 16 flip-flops} -130 600 0 0 0.2 0.2 {}
T {sampling flip-flops} 0 420 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 360 500 0 0 {name=XFF0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 270 490 0 0 {name=l185 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 270 510 0 0 {name=l186 sig_type=std_logic lab=tap_1}
C {devices/lab_pin.sym} 450 490 0 1 {name=l187 sig_type=std_logic lab=q_0}
C {sky130_stdcells/dfxtp_1.sym} 660 500 0 0 {name=XFF1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 570 490 0 0 {name=l188 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 570 510 0 0 {name=l189 sig_type=std_logic lab=tap_2}
C {devices/lab_pin.sym} 750 490 0 1 {name=l190 sig_type=std_logic lab=sample_1}
C {sky130_stdcells/inv_1.sym} 700 650 0 0 {name=XINV1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 660 650 0 0 {name=l191 sig_type=std_logic lab=sample_1}
C {devices/lab_pin.sym} 740 650 0 1 {name=l192 sig_type=std_logic lab=q_1}
C {devices/capa.sym} 820 740 0 0 {name=cwire_sample_1 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 710 0 0 {name=l193 sig_type=std_logic lab=sample_1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l194 sig_type=std_logic lab=vss}
T {estimated wire load} 840 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 960 500 0 0 {name=XFF2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 870 490 0 0 {name=l195 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 870 510 0 0 {name=l196 sig_type=std_logic lab=tap_3}
C {devices/lab_pin.sym} 1050 490 0 1 {name=l197 sig_type=std_logic lab=q_2}
C {sky130_stdcells/dfxtp_1.sym} 1260 500 0 0 {name=XFF3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1170 490 0 0 {name=l198 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1170 510 0 0 {name=l199 sig_type=std_logic lab=tap_4}
C {devices/lab_pin.sym} 1350 490 0 1 {name=l200 sig_type=std_logic lab=sample_3}
C {sky130_stdcells/inv_1.sym} 1300 650 0 0 {name=XINV3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1260 650 0 0 {name=l201 sig_type=std_logic lab=sample_3}
C {devices/lab_pin.sym} 1340 650 0 1 {name=l202 sig_type=std_logic lab=q_3}
C {devices/capa.sym} 1420 740 0 0 {name=cwire_sample_3 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1420 710 0 0 {name=l203 sig_type=std_logic lab=sample_3}
C {devices/lab_pin.sym} 1420 770 0 0 {name=l204 sig_type=std_logic lab=vss}
T {estimated wire load} 1440 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1560 500 0 0 {name=XFF4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1470 490 0 0 {name=l205 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1470 510 0 0 {name=l206 sig_type=std_logic lab=tap_5}
C {devices/lab_pin.sym} 1650 490 0 1 {name=l207 sig_type=std_logic lab=q_4}
C {sky130_stdcells/dfxtp_1.sym} 1860 500 0 0 {name=XFF5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1770 490 0 0 {name=l208 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1770 510 0 0 {name=l209 sig_type=std_logic lab=tap_6}
C {devices/lab_pin.sym} 1950 490 0 1 {name=l210 sig_type=std_logic lab=sample_5}
C {sky130_stdcells/inv_1.sym} 1900 650 0 0 {name=XINV5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1860 650 0 0 {name=l211 sig_type=std_logic lab=sample_5}
C {devices/lab_pin.sym} 1940 650 0 1 {name=l212 sig_type=std_logic lab=q_5}
C {devices/capa.sym} 2020 740 0 0 {name=cwire_sample_5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2020 710 0 0 {name=l213 sig_type=std_logic lab=sample_5}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l214 sig_type=std_logic lab=vss}
T {estimated wire load} 2040 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2160 500 0 0 {name=XFF6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2070 490 0 0 {name=l215 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2070 510 0 0 {name=l216 sig_type=std_logic lab=tap_7}
C {devices/lab_pin.sym} 2250 490 0 1 {name=l217 sig_type=std_logic lab=q_6}
C {sky130_stdcells/dfxtp_1.sym} 2460 500 0 0 {name=XFF7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2370 490 0 0 {name=l218 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2370 510 0 0 {name=l219 sig_type=std_logic lab=tap_8}
C {devices/lab_pin.sym} 2550 490 0 1 {name=l220 sig_type=std_logic lab=sample_7}
C {sky130_stdcells/inv_1.sym} 2500 650 0 0 {name=XINV7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2460 650 0 0 {name=l221 sig_type=std_logic lab=sample_7}
C {devices/lab_pin.sym} 2540 650 0 1 {name=l222 sig_type=std_logic lab=q_7}
C {devices/capa.sym} 2620 740 0 0 {name=cwire_sample_7 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2620 710 0 0 {name=l223 sig_type=std_logic lab=sample_7}
C {devices/lab_pin.sym} 2620 770 0 0 {name=l224 sig_type=std_logic lab=vss}
T {estimated wire load} 2640 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2760 500 0 0 {name=XFF8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2670 490 0 0 {name=l225 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2670 510 0 0 {name=l226 sig_type=std_logic lab=tap_9}
C {devices/lab_pin.sym} 2850 490 0 1 {name=l227 sig_type=std_logic lab=q_8}
C {sky130_stdcells/dfxtp_1.sym} 3060 500 0 0 {name=XFF9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2970 490 0 0 {name=l228 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2970 510 0 0 {name=l229 sig_type=std_logic lab=tap_10}
C {devices/lab_pin.sym} 3150 490 0 1 {name=l230 sig_type=std_logic lab=sample_9}
C {sky130_stdcells/inv_1.sym} 3100 650 0 0 {name=XINV9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3060 650 0 0 {name=l231 sig_type=std_logic lab=sample_9}
C {devices/lab_pin.sym} 3140 650 0 1 {name=l232 sig_type=std_logic lab=q_9}
C {devices/capa.sym} 3220 740 0 0 {name=cwire_sample_9 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3220 710 0 0 {name=l233 sig_type=std_logic lab=sample_9}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l234 sig_type=std_logic lab=vss}
T {estimated wire load} 3240 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3360 500 0 0 {name=XFF10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3270 490 0 0 {name=l235 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3270 510 0 0 {name=l236 sig_type=std_logic lab=tap_11}
C {devices/lab_pin.sym} 3450 490 0 1 {name=l237 sig_type=std_logic lab=q_10}
C {sky130_stdcells/dfxtp_1.sym} 3660 500 0 0 {name=XFF11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3570 490 0 0 {name=l238 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3570 510 0 0 {name=l239 sig_type=std_logic lab=tap_12}
C {devices/lab_pin.sym} 3750 490 0 1 {name=l240 sig_type=std_logic lab=sample_11}
C {sky130_stdcells/inv_1.sym} 3700 650 0 0 {name=XINV11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3660 650 0 0 {name=l241 sig_type=std_logic lab=sample_11}
C {devices/lab_pin.sym} 3740 650 0 1 {name=l242 sig_type=std_logic lab=q_11}
C {devices/capa.sym} 3820 740 0 0 {name=cwire_sample_11 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3820 710 0 0 {name=l243 sig_type=std_logic lab=sample_11}
C {devices/lab_pin.sym} 3820 770 0 0 {name=l244 sig_type=std_logic lab=vss}
T {estimated wire load} 3840 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3960 500 0 0 {name=XFF12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3870 490 0 0 {name=l245 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3870 510 0 0 {name=l246 sig_type=std_logic lab=tap_13}
C {devices/lab_pin.sym} 4050 490 0 1 {name=l247 sig_type=std_logic lab=q_12}
C {sky130_stdcells/dfxtp_1.sym} 4260 500 0 0 {name=XFF13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4170 490 0 0 {name=l248 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4170 510 0 0 {name=l249 sig_type=std_logic lab=tap_14}
C {devices/lab_pin.sym} 4350 490 0 1 {name=l250 sig_type=std_logic lab=sample_13}
C {sky130_stdcells/inv_1.sym} 4300 650 0 0 {name=XINV13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4260 650 0 0 {name=l251 sig_type=std_logic lab=sample_13}
C {devices/lab_pin.sym} 4340 650 0 1 {name=l252 sig_type=std_logic lab=q_13}
C {devices/capa.sym} 4420 740 0 0 {name=cwire_sample_13 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4420 710 0 0 {name=l253 sig_type=std_logic lab=sample_13}
C {devices/lab_pin.sym} 4420 770 0 0 {name=l254 sig_type=std_logic lab=vss}
T {estimated wire load} 4440 730 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 4560 500 0 0 {name=XFF14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4470 490 0 0 {name=l255 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4470 510 0 0 {name=l256 sig_type=std_logic lab=tap_15}
C {devices/lab_pin.sym} 4650 490 0 1 {name=l257 sig_type=std_logic lab=q_14}
C {sky130_stdcells/dfxtp_1.sym} 4860 500 0 0 {name=XFF15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4770 490 0 0 {name=l258 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4770 510 0 0 {name=l259 sig_type=std_logic lab=tap_16}
C {devices/lab_pin.sym} 4950 490 0 1 {name=l260 sig_type=std_logic lab=sample_15}
C {sky130_stdcells/inv_1.sym} 4900 650 0 0 {name=XINV15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 4860 650 0 0 {name=l261 sig_type=std_logic lab=sample_15}
C {devices/lab_pin.sym} 4940 650 0 1 {name=l262 sig_type=std_logic lab=q_15}
C {devices/capa.sym} 5020 740 0 0 {name=cwire_sample_15 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5020 710 0 0 {name=l263 sig_type=std_logic lab=sample_15}
C {devices/lab_pin.sym} 5020 770 0 0 {name=l264 sig_type=std_logic lab=vss}
T {estimated wire load} 5040 730 0 0 0.2 0.2 {}
T {even taps fall as the edge passes,
so their samples are inverted after the flip-flop} 600 800 0 0 0.2 0.2 {}
T {dummy loads} 0 950 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 60 1050 0 0 {name=XDUMMY_START VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -30 1040 0 0 {name=l265 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -30 1060 0 0 {name=l266 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 150 1040 0 1 {name=l267 sig_type=std_logic lab=dummy_start_q}
C {devices/capa.sym} 220 1110 0 0 {name=cwire_dummy_start_q m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 220 1080 0 0 {name=l268 sig_type=std_logic lab=dummy_start_q}
C {devices/lab_pin.sym} 220 1140 0 0 {name=l269 sig_type=std_logic lab=vss}
T {estimated wire load} 240 1100 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 5160 1050 0 0 {name=XDUMMY_END VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 5070 1040 0 0 {name=l270 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5070 1060 0 0 {name=l271 sig_type=std_logic lab=tap_17}
C {devices/lab_pin.sym} 5250 1040 0 1 {name=l272 sig_type=std_logic lab=dummy_end_q}
C {devices/capa.sym} 5320 1110 0 0 {name=cwire_dummy_end_q m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 5320 1080 0 0 {name=l273 sig_type=std_logic lab=dummy_end_q}
C {devices/lab_pin.sym} 5320 1140 0 0 {name=l274 sig_type=std_logic lab=vss}
T {estimated wire load} 5340 1100 0 0 0.2 0.2 {}
T {clock held low so that the master latch
loads D as in the sampling flip-flops} 120 1160 0 0 0.2 0.2 {}
