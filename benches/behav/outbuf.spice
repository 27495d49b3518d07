* ----------------------------------------------------------------------------
* outbuf.spice  output buffer stand-in, input load only
* ----------------------------------------------------------------------------

.subckt outbuf vdd vss in out

Cin    in   vss  20f
Rout   out  vss  10k

.ends
