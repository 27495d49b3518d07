* ----------------------------------------------------------------------------
* bias.spice  behavioural 20 uA bias for the first loop
* ----------------------------------------------------------------------------

.subckt bias vdd vss pd nbias

Bunit  vdd    nbias  I = v(pd, vss) > {vdd/2} ? 0 : 20u
XMd    nbias  nbias  vss  vss  sky130_fd_pr__nfet_01v8  w=2  l=1

.ends
