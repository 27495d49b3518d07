.. ---------------------------------------------------------------------------
.. datasheet.rst  block characteristics of the clock generator
.. ---------------------------------------------------------------------------

=========================
gantrim clock generator
=========================

1 Description
=============

gantrim makes the controller clock of a DDR memory controller on SKY130 at
1.8 V. It is an integer-N all-digital PLL with a 50 MHz reference, division
from 12 to 16, and an output of 600 to 800 MHz in 50 MHz steps. A 16-tap TDC
measures the time from the reference edge to the divider edge, and a
proportional-integral filter in the logic drives the fine bank of a
three-stage current-starved ring. A band search at start-up chooses the
coarse band once, with the fine code at mid-scale, and the fine bank alone
follows temperature while the loop is locked.

Every figure in this datasheet comes from the schematic with junction areas
and estimated wire loads, unless it says otherwise. No block is drawn yet.
The DCO figures come from signoff runs, which use the kit's ngspice start-up
file (HSPICE compatibility mode). The bias, TDC and duty-path figures were
taken by hand runs of the first landing, which may not have used it, and
have not been retaken.

2 Loop blocks
=============

2.1 Bias
--------

The bias is a Vgs/R reference. An amplifier forces the voltage across a
res_high_po resistor to the gate-source voltage of a diode-connected nfet,
and the output diode gives ``nbias`` for a 20 uA unit. Its current falls with
temperature, which cancels most of the ring's speed-up when hot. The table
below gives the unit current from ``benches/bias_check.spice`` at tt in plain
ngspice.

.. list-table::
   :header-rows: 1

   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Unit current (uA)
     - 22.7
     - 21.9
     - 20.2

2.2 DCO
-------

The ring has three starved inverters with a 5-bit binary MIM bank on each node
(a higher coarse code is a lower frequency) and an 11-bit fine current bank
added to a base of five units (a higher fine code is a higher frequency). The
fine bank is segmented at bit 6, so bits 10 to 6 switch units of 64 LSB. While
a fine bit is 0, its current is steered into ``pdump``, a pfet diode held
near the voltage of ``pctrl``, so every source stays in saturation and a bit
that switches moves little charge into ``pctrl``. Each nfb bit has one minimum
switch pair and each nfa unit one. Across the carry at bit 6 (fine 1087 to 1088 and back on band 8
at tt) the ring loses 5.9 ps going down and -5.6 ps going up (``make steps``,
schematic with estimated wire loads). While a coarse bit is 0, a minimum pfet across each MIM group
holds its bottom plate at the mean of the ring node, so the ring settles
within 20 ns of a band change. The table below gives the figures of the ``dco`` bench at each corner over
-40, 27 and 125 C, from the whole CI run of commit 8972c79 (schematic with
estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
     - Limit
   * - Lowest band (MHz)
     - 341.7
     - 248.4
     - 491.7
     - at most 600
   * - Highest band (MHz)
     - 1217
     - 882.5
     - 1657
     - at least 800
   * - Band overlap (%)
     - 82.3
     - 79.8
     - 83.7
     - at least 25
   * - Largest fine step (kHz)
     - 189.8
     - 158.8
     - 207.2
     - at most 250
   * - Fine headroom over drift
     - 5.64
     - 2.43
     - 6.44
     - at least 1.2

At tt and 27 C the loop bench finds 800 MHz on coarse band 8 at fine code
1134. At mid-scale, band 8 runs at 776.6, 787.5 and 791.4 MHz at -40, 27 and
125 C, a drift of 1.9% at fixed codes, while the fine range of band 8 spans
30% of its mid-scale frequency at 27 C. The tuning curves at tt are in
``doc/plots/dco_tuning_tt.png``, from a run of the same bench at tt with
``--plot`` outside signoff, with the kit's start-up file.

2.3 TDC
-------

A start inverter and 16 inverter taps are sampled by kit flip-flops on the
divider edge. Taps of the falling polarity are inverted after their
flip-flops, outside the timed path. The table below gives the figures of
``benches/tdc_tb.spice`` at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - Tap delay tau (ps)
     - 32.8
     - 41.9
     - 26.3
   * - 16 tau (ps)
     - 524
     - 670
     - 421
   * - Threshold of code 8 after ref (ps)
     - 197
     - 249
     - 153
   * - Power at 50 MHz (uW)
     - 65
     - 59
     - 72

The thresholds alternate in spacing (about 45 and 20 ps at tt), because the
flip-flops sample a falling input about 14 ps later than a rising one. The
loop bench and the model take every threshold from this bench.

2.4 Divider
-----------

The divider is a twisted-ring counter of eight TSPC flip-flops whose length
is chosen by one AOI222 gate, with a synchronous reset. The table below gives
the figures of ``benches/divider_tb.spice``. It counts every N from 12 to 16
at 800 MHz and 1.15 GHz at each corner, and at ss_1v71_125c it still counts
right at 1.9 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - clk to div latency (ps)
     - 292
     - 366
     - 242
   * - Power at 800 MHz, N = 16 (uW)
     - 233
     - 217
     - 256

3 Output blocks
===============

The DCA is two current-starved inverters whose rising and falling strengths
are set by a 6-bit code. The output buffer is four tapered stages for 200 fF.
The averager is a two-pole res_high_po and MIM filter with a res_high_po
VDD/2 reference, and the comparator is a StrongARM latch with an input swap
and a NOR latch. The table below gives their figures at tt from their own
benches.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
   * - DCA
     - duty at codes 0, 32 and 63 at 800 MHz
     - 43.8, 51.6 and 59.6%
   * - DCA
     - largest step
     - 0.278% (0.340% at ss_1v71_125c)
   * - Output buffer
     - 20-80% rise and fall at 200 fF
     - 60.5 and 53.4 ps
   * - Averager
     - ripple and settling to 1%
     - 0.35 mV and 132 ns
   * - Comparator
     - decision at 10 mV
     - 0.79 ns
   * - Comparator
     - offset under mismatch, 13 samples
     - sigma 15.0 mV

The comparator's offset is three times its plan, and the DCA's largest step
at ss_1v71_125c is over its 0.3% plan. Both are open with the duty loop.

4 Logic
=======

The logic runs on the inverted reference. The table below lists its
registers on the synchronous bus.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CONTROL
     - enable, start calibration, warm start
   * - 1
     - DIVIDE
     - N from 12 to 16; other values are refused and the old value is kept
   * - 2
     - GAIN
     - Kp and Ki of both gears, lock count (reset 0x8D5E)
   * - 3
     - STATUS
     - locked, loss of lock (sticky, cleared on write), calibration failed, busy
   * - 4
     - BAND
     - chosen coarse code, preset for a warm start
   * - 5
     - FINE
     - fine code (read), integrator preset for a warm start (write)

Each Kp field counts quarters from 0 to 7/4, and each Ki field k gives
2^-(k+1). The reset gains are Kp = 3/2 and Ki = 1/16 while acquiring and
Kp = 5/4 and Ki = 1/128 while tracking, and lock is declared after 32 cycles.

The logic bench (``make logic``) closes the loop around a plant model and
passes its nine cases. The stock OpenROAD flow (``make flow``) routes it with
no violation, and the worst slacks are +1.332 ns for setup and +0.208 ns for
hold at ``ss_n40C_1v60`` and ``ff_n40C_1v95`` with a 5% derate.
