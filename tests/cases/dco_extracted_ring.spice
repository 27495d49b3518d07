* stage 1 of an extracted ring, written for the noise budget's device search
.subckt dco vdd vss nbias out
X0 ap1 pctrl vdd vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=10.58 as=0.725 ps=10.58 w=5 l=0.5 mult=32 m=32
X1 an1 nctrl vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5 mult=8 m=8
X2 n1 n3 an1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 mult=2 m=2
X3 n1 n3 an1 vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 mult=1 m=1
C0 n1 vss 1.2e-15
.ends
