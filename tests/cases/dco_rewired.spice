* ----------------------------------------------------------------------------
* dco_rewired.spice  ring cell with the stage 1 pull-up starver on nctrl
* ----------------------------------------------------------------------------

.subckt dco vdd vss nbias out
XMSP1 ap1 nctrl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=32
+ mult=1 m=1
XMSN1 an1 nctrl vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=8 mult=1 m=1
XMP1  n1  n3    ap1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 mult=1 m=1
XMN1  n1  n3    an1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 mult=1 m=1
.ends
