* ----------------------------------------------------------------------------
* dca.spice  duty adjuster stand-in, input load only
* ----------------------------------------------------------------------------

* The duty path plays no part in the cold start, so the stand-in only loads
* the ring and holds its output low. Passing the clock on through bridges
* made the run five times longer.
.subckt dca vdd vss nbias in code_5 code_4 code_3 code_2 code_1 code_0 out

Cin    in   vss  5f
Rout   out  vss  10k

.ends
