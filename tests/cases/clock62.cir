clock62 800 MHz clock at 62 percent duty and its complement
* ----------------------------------------------------------------------------
* clock62.cir  wrdata case for the measurement tests
* ----------------------------------------------------------------------------

* 50 ps edges, so the 0.9 V crossings fall at 125 ps and 900 ps
Va  a  0  PULSE(0    1.8  100p  50p  50p  725p  1.25n)
Vb  b  0  PULSE(1.8  0    100p  50p  50p  725p  1.25n)

.control
set num_threads=1
tran 25p 12.6n
wrdata clock62.txt v(a) v(b)
.endc
.end
