.. ---------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

================
Design failures
================

Each note gives what failed, its cause and the fix. Figures name the run that
showed them.

1 Logic
=======

1.1 Loop parked at the reference's falling edge
-----------------------------------------------

In the logic bench's plant, 3 of 72 warm starts never locked in 100,000
cycles, and a -4% capture never locked in 300,000. For 16 taps after the
reference falls, the TDC reads late while the slip count reads early, and the
two held the loop there. The phase detector now keeps the sign of the last
slip until an early edge reads code 0 or a late edge leaves code 16. All 72
starts then locked.

1.2 Slow capture of a 4% frequency error
----------------------------------------

With the 6-bit slip count a 4% initial error needs about 15,700 reference
cycles (314 us) in the logic bench, because the integrator overshoots by about
the starting error while it clears a 16-cycle slip. A scratch sweep of 72
starts with the count saturating at one slip captured within 2,200 cycles. The
6-bit count is kept for now because it is the fix of DR4, and the bench case
allows 40,000 cycles. This is open in the pending list.

1.3 Start file in the co-simulated logic
----------------------------------------

The d_cosim shim of ngspice frees the Verilator context after set-up, so a
``$fopen`` in the harness crashed with a double free and ``$fatal`` hung. The
harness now reads its start file with ``$readmemh``, checks sentinel words,
and exits through inline C++ when the file is missing.

1.4 Library name from vlnggen
-----------------------------

``ngspice vlnggen`` names its output only after a ``.v`` file, so a ``.sv``
source gave a library called ``.so``. The make rule copies the harness to a
``.v`` name and passes ``-sv``.

1.5 Setup at the cold slow corner
---------------------------------

The first flow run met setup at ``ss_100C_1v60`` (+0.62 ns) but missed it by
1.83 ns at ``ss_n40C_1v60``, which is the slower library at 1.6 V. The flow now
repairs and signs off at ``ss_n40C_1v60``. The PI filter then missed by
1.97 ns, because the kit's full and half adders formed ripple chains. With the
adder map turned off, ABC builds the adders from gates and the worst setup
slack after routing is +1.33 ns.

1.6 Trim search polarity
------------------------

The duty loop's trim search kept a bit on a decision of 1. On the comparator
a higher trim code gives more 1s, so in the first duty bench runs the trim
ended at 31 and the DCA ran to 63. The search now keeps a bit on a decision
of 0, as the DCA search does, and the logic bench's plant takes the
comparator's trim sign.

1.7 Calibration failure on an interior band
-------------------------------------------

The band search flagged calibration failure whenever the chosen band's
count missed the target by more than 6 of 256, at any band. At
ss_1v71_125c and 700 MHz from 125 C the interior bands 3 and 4 both miss by
7 counts across a 5.7% step, so the search failed in about half of the count
phases, where the fine code reaches the target with headroom 2.43. The search
now fails only when it ends on band 0 or 31 with the target beyond it, by
more than that band's step to its neighbour in the same search.

1.8 Six coarse bits
-------------------

The 5-bit coarse bank was short of range at both ends (note 2.8 and the
design review, TL1), so the bank now has 64 bands and the logic drives
``coarse[5:0]``. The search starts at band 32 and decides six bits before
it compares the two neighbours, which is eight trials of 261 cycles, about
42 us after the settle wait instead of 36 us. Band and preset reset to 32,
and BAND reads the preset in bits 13 to 8 and the band in bits 5 to 0. The
end bands are now 0 and 63, and the count of band 62, the step that judges a
search ending on band 63, is still held from the trial at bit 1.

The logic bench's plant had a constant 3% step, which no capacitive bank
gives. Its bands now add equal capacitance to a ring node, with band 63 at
3.45 times the node capacitance of band 0, so the step is 3.9% at band 0 and
1.1% at band 63. At N = 12 the step at band 63 is about 3 counts, so a
target 1.2% beyond the slowest band already fails calibration, where the
5-bit plant allowed 3%. The end-band cases were set again for these steps,
with misses of 12 counts that fail and of 6 (band 0) and 1.5 counts
(band 63) that lock, and the interior case keeps its 5.7% step by a ratio of
4.81. The logic bench run of commit 90740f8 gave failures = 0 over 28
cases on the plant model. The model bench at tt_1v80_27c on the first
six-bit bank (schematic with estimated wire loads, run of commit 09ff79f)
locked from a cold start in 84.0 us at N = 12 and 84.5 us at N = 16.

1.9 Divider never reset before the band search
----------------------------------------------

The logic raised ``div_rst`` only for the two cycles before acquisition, so
the band search counted a divider that had never been reset. Its
twisted-ring counter keeps a state off its count cycle for ever, and 240 of
its 256 states lie off the cycle at N = 16 and 208 at N = 12. From every qb
node low a transistor run gave 21 divider edges in 48 clock cycles against 3,
so every trial band read fast and the search failed. A retried cold start
failed the same way, and a warm start in such a state stayed in acquisition
with busy set and no flag, because loss of lock is armed only in lock. Every
bench hid it, because each released the divider through its own hold input,
and the logic bench's plant had no counter state.

The logic now holds the divider in reset from its own reset, through the
idle state and the settle wait, and releases it on the reference edge that
starts the search, four guard cycles before the first count. A warm start
holds it for one cycle as well, because a new N on a running counter can
leave the cycle (2 of the 12 states of N = 12 do under N = 16). An
acquisition or relock that has not locked within 8192 cycles raises
calibration failure with the timeout flag, STATUS bit 4. The plant now steps
the counter's own state, so the logic bench starts it from every state off
the cycle at N = 16 and 12, and the divider runs of the model and loop
benches start with every qb node low by an initial condition.

The loop bench's warm starts begin at a chosen phase error, which needs the
divider running and aligned before the warm start, while the logic now
holds it until acquisition begins. The top netlist therefore passes the
divider reset through a kit multiplexer instead of an OR gate. Its select
is tied low in the product. The bench raises it to hold and release the
divider itself, and lowers it 2.25 cycles after the warm start, once the
logic has released ``div_rst``, which the bench checks in the logic's trace.
The model's warm starts now hold its phase until acquisition begins, so its
first divider edges sit a few picoseconds elsewhere in the TDC's bins than
before. The loop bench's agreement moved from 3.5, 7.0 and 16.1% to 16.4,
15.8 and 15.5% at tt, ss and ff (``signoff sim``, commit 5e19a02), within
the 20% limit.

1.10 Undamped capture at the slow corner
----------------------------------------

With the divider held until the search, the model bench's cold start at
ss_1v71_125c and N = 16 ended on band 4 as before but did not lock, and the
new bound ended it in calibration failure 164 us after the search
(``signoff sim``, commit 1bdd912). The old run had locked 19 us after the
search from a start that differed by a few picoseconds of phase. While the
slip count is not zero the error is forced to 8 with its sign, so the fine
code ramps at Ki times 8 a cycle with only the fixed proportional step for
damping, and the integrator overshoots by about the starting error while the
count unwinds. A logic bench sweep at the slow corner's loop gain (alpha
1.3e-4, tau 42 ps) found that the capture time grew with the square of the
starting error, 3400 cycles at 2.4% and 7600 at 3.6%, and that no start of
3.9% or more locked within 8192 cycles. The PI filter now adds 32 codes to
its integrator for each step of the slip count, which puts the count's
phase into the fine code and nets to zero once the count has unwound. The
same sweep, up to 5.2% either way, then locked within 1606 cycles at the
slow corner's gain, 1257 at tt and 987 at ff (cases ``capture_sweep_ss``,
``_tt`` and ``_ff``), and the 4% cases lock in about 860 cycles instead of
3940.

1.11 Harness outputs above bit 31
---------------------------------

With the fine decoder in the logic the harness's output vector grew from 27
to 53 bits. Built as one 53-bit port, the library gave garbled codes in the
smoke deck: coarse 62 and fine 1028 before the warm start instead of 40 and
900, TDC code 15 instead of 10, and busy and locked high at 0.125 ns (a
scratch build of the harness of commit 850c581 with a 16-cycle wait). The
d_cosim shim that vlnggen compiles tests each output bit with a shift of an
int, so bits 32 and up of a port read back as lower bits. The harness now
sends the vector as two ports of 21 and 32 bits, which a deck sees as the
same 53 bits in the same order, and the smoke deck reads coarse 40, fine 900
and code 10 again.

1.12 Warm start on a settling ring
----------------------------------

The logic bench's case ``warm_in_settling`` warm-starts 45 us after
power-up at the loop gain of tt, on a ring whose deficit decays with the
fine gate line's 14.3 us and drifts 0.37 codes a cycle at 45 us and 0.13
at 60 us. With the 5120-cycle wait the loop closes at 102.5 us, locks at
104.3 us and holds lock for 2000 cycles without a loss. The same bench
built with a 16-cycle wait (commit 512887f, bench parameter
``SETTLE_CYCLES``) passed this case as well. The capture of the 4.3%
deficit at 45 us lasted until 66.1 us, when the drift had fallen to 0.085
codes a cycle, and the tracking gear (Ki 1/64) followed that with about 5
taps of error, short of the 7 that loss of lock needs. In scratch copies
of the plant, deficits sized for 0.154 and 0.18 codes a cycle at 60 us
locked at 68.9 and 71.1 us and held as well, while a drift held at 0.13
codes a cycle from 45 us locked at 46.5 us and then lost lock, as the
design review's finding FC3 describes. On this
plant the loss therefore needs a drift that stays near 0.13 codes a cycle
after lock, which the acquisition gear's 2-tap lock window does not grant
while the drift decays. The case shows that the product locks cleanly on a
settling ring, but it does not fail without the wait.

2 Bias and DCO
==============

2.1 Bias loop oscillation
-------------------------

In the first transistor loop runs the DCO wandered between 783 and 798 MHz in
20 ns windows at a fixed fine code, so the loop saw a frequency error far
beyond what its acquisition gear can follow, and the divider slipped a whole
cycle. A DCO run with bias, divider and DCA loads (tt, fine bit 0 toggled
every 80 ns) showed ``pg`` of the Vgs/R amplifier ringing by 100 mV at about
65 MHz. The 200 fF compensation capacitor on ``pg`` did not put the dominant
pole well below the pole at ``vr`` (the 44 kOhm reference resistor against
the input pair's gate capacitance, near 30 MHz). The compensation capacitor
is now a 30 um by 30 um MIM, and a 20 um by 20 um MIM holds ``nbias`` against
the kickback of the DCA's mirror gates. The same run then showed a steady
ring, with each fine LSB step visible (about 0.15 MHz).

2.2 Dead fine bank
------------------

The first DCO showed a zero or negative fine slope, because an nfet mirror fed
an nfet diode and nothing sourced current into the segment node. A PMOS
reference diode with PMOS copies now feeds both segment diodes.

2.3 Control node too low
------------------------

``pctrl`` fell to 0.34 V, because its PMOS diode (W = 10 um) was weak at
170 uA. The diode was doubled to W = 20 um and the starving devices to
W = 160 um.

2.4 Fine carries out of order
-----------------------------

With sub-threshold LSB units the ratio of the two fine segments was 2 to 5%
off and moved with temperature, so the carries into bits 6 to 10 stepped back
by 1.1 to 2.3 LSB and the largest step reached 291 kHz at tt. Units of
W = 1 um, L = 2 um and W = 0.42 um, L = 8 um keep the carry error within one
LSB at every corner.

2.5 Source-follower Vgs/R stuck
-------------------------------

A PMOS source follower over the nfet's Vgs needs 1.2 V plus 0.88 V, more than
the supply, so the first bias settled at a wrong point with a device in
triode. The amplifier-regulated Vgs/R replaced it, with its output PMOS
widened to W = 16 um so that the amplifier does not rail.

2.6 Bottom band out of reach at ff
----------------------------------

The ff corner of the sign-off header (low resistance and low capacitance) put
the lowest band at 642 MHz, so 600 MHz was out of reach and the headroom
figure was negative. The coarse unit MIM grew from 1.55 to 1.9 um.

2.7 Band interpolation error
----------------------------

The bench first summed band periods linearly and overstated the frequency of
the bands between its measured basis bands by up to 0.93%. A bend correction
fitted to the measured band 31 brings the interpolation within 0.13% of
direct runs at tt.

2.8 Slowest band too fast at ff
-------------------------------

At ff_1v89_m40c band 31 runs at 629 MHz at mid-scale from -40 C and 27 C,
12 counts of 256 above 600 MHz at N = 12, while its step to band 30 is 1.6%
(4 counts), the coarse bank's LSB. The band search therefore ends in
calibration failure at 600 MHz, from 125 C as well (6 counts against a step
of 5), although fine code 0 reaches 491.5 MHz. The DCO bench rates the case
as headroom 0 and the model's cold start at N = 12 fails, so the headroom
and ramp rows miss at ff. The plan wants band 31 at or below 522 MHz at ff.
The coarse bank needs more capacitance on its slow side, or a heavier LSB,
with margin for extraction, and the rows are listed.

2.9 Bias noise on the ring's control lines
------------------------------------------

The first noise budget at tt (``make noise``) gave 45.5 ps rms, of which
44.96 ps came from noise on ``pctrl`` and ``nctrl``, with a free-running
L(1 MHz) of -81.5 dBc/Hz against the plan's -100 dBc/Hz. At 1 MHz 69% of it
came from the bias cell, most of that the flicker of its output nfet, and
30% from small mirror devices in the DCO. ``nbias`` now passes a 179 kOhm
res_high_po and 19 pF MIM low-pass where it enters the DCO, and the gate line
of the fine units has the same filter, both on static gate nodes so that the
fine code still acts at ``pctrl`` at once. The base, fine-reference and
``nctrl`` mirrors are 4 um long, and the bias output unit is four times
wider at the same current density. The budget then gave 13.64 ps with the
tracking Kp at 5/4 (L(1 MHz) -92.7 dBc/Hz), and every DCO row was still met
at the three corners. The fine LSB fraction at 800 MHz rose from 1.38e-4 to
1.54e-4, so the tracking Kp is now 1 to hold the bandwidth under 1.3 MHz.
With Ki at 1/128 the model bench then gave 15.3 ps at tt, because the lower
bandwidth let more of the ring's flicker into the loop. The tracking Ki is
now 1/64, for which the budget's loop transfer on the same ring noise gives
13.8 ps.
The filters settle with 3.4 us, so the sequencer waits 2048 reference
cycles before the band search.

2.10 Coarse span short at both ends
-----------------------------------

With a 5-bit bank the design review (findings TL1 and TC2) found band 0 at
878.5 MHz at full fine code at ss_1v71_125c, lowest of -40, 27 and 125 C, and
band 31 at 617 to 630 MHz at mid-scale at ff_1v89_m40c, so the search at
N = 12 ended in calibration failure and the headroom row missed at ff (note
2.8). The fixed node capacitance was near 19 coarse units, and a 5-bit bank
wide enough for both ends would have stepped near 9% at the top band. The
bank now has a sixth bit (``coarse_5``, 32 units) and 63 units of 1.57 um
(5.9 fF nominal) on each ring node, the fixed capacitor shrank from 6.3 um to
5.25 um square (83 to 58 fF), and the switches carry 0.5 um of width a unit.
Note that the sign-off corners pair ss with high and ff with low passives, so
a unit MIM is 1.56 times larger at ss than at ff, and the top step is largest
at ss. The table below gives the span figures of the ``dco`` bench at each
corner (``signoff sim ... dco``, commit 771b403, schematic with estimated wire
loads). The top step is band 0 against band 1 at mid-scale, worst of the
three temperatures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
     - Aim
   * - top_band_full_mhz
     - 1358
     - 994.8
     - 1844
     - at least 965 at ss
   * - slow_band_mid_mhz
     - 340.9
     - 235.7
     - 507.7
     - at most 522 at ff
   * - Top step (%)
     - 3.18
     - 3.82
     - 2.56
     - at most 4
   * - headroom_ratio
     - 2.737
     - 1.845
     - 8.117
     - at least 1.2
   * - cpu_s
     - 119.0
     - 121.9
     - 127.8
     - 360

Every other DCO row was met at the three corners in the same runs. The fine
bank and the currents did not change, so the fine LSB fraction stays where it
was. Taken at the lock code of every band that the search can choose, over
the three temperatures, it spans 1.44e-4 to 1.98e-4 at tt, 1.11e-4 to
1.91e-4 at ss and 1.60e-4 to 2.20e-4 at ff, where the 5-bit bank gave
1.03e-4 to 1.96e-4 at ss. The lowest, below the plan's 1.3e-4, is band 8 at
700 MHz and -40 C after a search at 125 C.

The hold pfet of the 32-unit group is 0.84 um wide, twice the others. After a
change from band 32 to band 16 at tt (``dco_band_step_tb``, commit 771b403)
the ring ran within 0.003% of its final 744.4 MHz from 20 ns on.

2.11 Switch junctions load band 0
---------------------------------

An off group's plate follows its ring node through the hold pfet, so the
switch's drain junction loads the node in band 0 and adds nothing to band 63.
Short ring runs through the ``dco`` bench's rig with 1.58 um units and 1 um of
switch width a unit slowed band 0 at full code at ss_1v71_125c and -40 C
from 1003 to 906 MHz, while band 63 at ff moved by less than 1%. Low-Vt
switches of 0.5 um a unit made band 0 1.5% faster but took the top step at
ss to 4.06%. The switches keep 0.5 um
a unit in 2 um fingers. At the fast bands the switch
resistance leaves the small groups weaker per unit, so the carries step more
than the top band does. At tt and 27 C the period added per unit is 25.3 ps
for bit 0 and 34.2 ps for bit 5, and the largest step is band 7 to band 8 at
125 C (5.15% at tt, 5.42% at ss, 4.85% at ff), against a fine range of at
least 29% of the band. The headroom figure includes these steps.

2.12 Fatal model bin of a switch
--------------------------------

A 4 um switch in four 1 um fingers stopped ngspice at ss and -40 C with
``Pclm not positive``, as in note 4.1. The switches use 2 um fingers (W 4 um
in two, 8 um in four, 16 um in eight), and each size was checked with a
one-device operating point.

2.13 Band composition with six bits
-----------------------------------

The bend of note 2.7 overstated bands made of small bits. In the ``dco``
bench at tt (``signoff sim``, commit cf8fc5c) bands 15, 31 and 47 were
composed 0.7, 0.9 and 0.5% faster than direct runs at 27 C and mid-scale
(777.7, 541.7 and 413.9 MHz). The added periods now combine as a power of the
summed bit loads, with the power set by the all-ones band (1.02 at tt), and
the same bands then come within 0.17% of the direct runs.

2.14 Wire loads from a floorplan sketch
---------------------------------------

The ring's wire loads come from a sketch of the cell, since the cell is not
drawn yet. The three stages are stacked rows about 26 um tall. Each row holds
its starving devices and inverter, and beside them its node's bank: an 8 by 8
array of unit MIMs at a 2.41 um pitch (63 units and one dummy) with the fixed
capacitor in a column beside it, and the switches and hold pfets in a strip
under the array. The MIMs of a node share one met3 bottom plate, which is the
ring node itself. The plate's parasitic then loads every band alike, while a
plate on the switched side would load band 0 alone through each off group.
The top plates of a group are joined by met4 over the array, which adds to
the unit rather than to ground, and leave the array for their switch. The
per-length figures are the nominal ones of the kit's magic tech file
(``sky130A.tech``), for minimum width over field with both fringes, plus one
neighbour at minimum spacing for the ring's long runs. The table below gives
them.

.. list-table::
   :header-rows: 1

   * - Layer
     - Over field (fF/um)
     - With one neighbour (fF/um)
   * - met1, 0.14 um
     - 0.085
     - 0.129
   * - met2, 0.14 um
     - 0.078
     - 0.128
   * - met3, 0.30 um
     - 0.086
     - 0.160
   * - met4, 0.30 um
     - 0.076
     -
   * - met3 plate
     - 12.37 aF/um2 and 40.99 aF/um of edge
     -

The table below gives the loads placed in the schematic on each stage's nodes.

.. list-table::
   :header-rows: 1

   * - Load
     - Route
     - fF
   * - ``cwire_n1``, ``cwire_n2``
     - met1 8 um, met2 26 um, met3 12 um, plate 489 um2 with 89 um of edge
     - 16.0
   * - ``cwire_n3``
     - met1 16 um, met2 52 um (back to the first row and the output pair),
       met3 12 um, the same plate
     - 20.4
   * - ``cwire_ap*``
     - met1 40 um along the starving pfet
     - 5.2
   * - ``cwire_an*``
     - met1 13 um along the starving nfet
     - 1.7
   * - ``cwire_cb*_5`` to ``cwire_cb*_0``
     - met4 4 um and met1 10, 6, 4, 3.5, 3.5 and 3.5 um, over field
     - 1.15 to 0.60
   * - ``cwire_out``
     - met1 5 um and met2 20 um to the cell's edge, over field
     - 2.0

The extraction will add the devices' own wiring and couplings that the sketch
leaves out, so the top band keeps its margin over 965 MHz at ss.

2.15 Fine carries under mismatch
--------------------------------

Bits 10 to 6 were binary groups of 16, 8, 4, 2 and 1 units of W/L 1/2 um on
``nfa``. With the kit's mismatch models one unit has sigma(I)/I = 2.46%, or
1.57 LSB, so the carry from 1023 to 1024, which exchanges 16 units for 15
units and 63 LSB units, had a sigma near 8.8 LSB (about 1.1 MHz). The DCO
bench draws no mismatch and did not see it.

Bits 10 to 6 now drive a thermometer decoder of kit gates inside the cell
(row lines from bits 10 and 9, column lines from bits 8 to 6, one gate a
line), and each of its 31 lines steers one equal unit between ``pctrl`` and
``pdump`` through its own minimum switch pair, as in 5.9. The cell's ports
are unchanged. A segment carry then switches one unit on and the 63 LSB
units off. Its error has three parts: the unit itself (64 times its
sigma(I)/I, in LSB), the sum of the 63 LSB units, and the ratio of the two
gate-line references, whose error e gives 64e LSB at every segment carry.
The kit draws mismatch as a threshold shift of 3.36 mV um (nfet) and
5.86 mV um (pfet) over the root of the area. At a fixed current in strong
inversion a device's sigma(I)/I then falls with its length alone, and the
kit's models stop at L = 20 um, so the nfet mirror devices of the fine bank
are two devices of L = 20 um in series. The table below gives the sizes.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
   * - Segment units (``MFU``, ``MFUL``) and their diode (``MFAD``, ``MFADL``)
     - W/L 1/2 um, binary groups
     - 31 units and 7 diode units, each W/L 10/20 um twice in series
   * - Reference pfets (``MFRD``, ``MFA``, ``MFB``)
     - W/L 2/2 um
     - W/L 20/20 um
   * - LSB units (``MF5`` to ``MF0``, ``MFL5`` to ``MFL0``) and their diode (``MFBD``, ``MFBDL``)
     - W/L 0.42/8 um
     - W/L 1/20 um twice in series

The carry deck of 5.9 (``make steps``, band 8 at tt, fine 1087 to 1088 and
back, where unit 17 turns on and the 63 LSB units off) gives 6.6 ps of phase
lost going down and 0.2 ps going up, against 5.9 and -5.6 ps with the binary
bank (schematic of commit dd5f0d8 with estimated wire loads).

The fine current is nearly unchanged. At tt ``pctrl`` moves from 0.5569 V at
code 0 to 0.4559 V at code 2047, against 0.4569 V before, and ``pfr`` sits at
0.473 V, 0.18 V above the saturation voltage of ``MFR`` (0.17 V at
ss_1v71_125c). The upper device of an off unit keeps 0.11 V above its
saturation voltage at tt and 0.09 V at ss_1v71_125c (operating points on the
schematic of commit 268cd25 with estimated wire loads).

The carry bench gives the figures below at tt_1v80_27c over the five
fixed-seed samples (``signoff sim signoff/gantrim.toml carry --corner
tt_1v80_27c --samples 5``, schematic with estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Bank
     - Largest carry step (kHz)
     - Worst codes
   * - Single devices: units W/L 5/10 um, reference pfets W/L 20/20 um, LSB units W/L 1/20 um (commit 9e8a7cb)
     - 221.5 to 263.6, two samples over 250
     - 383, 31, 15, 1, 31
   * - Every mirror device stacked, reference pfets included (commit ce9c09a)
     - 215.3 to 235.4
     - 15, 31, 15, 1, 15
   * - As in the table (commit 268cd25)
     - 222.7 to 230.6
     - 15, 1, 15, 1, 31

The stacked reference pfets left ``pfr`` at 0.35 V at tt, 33 mV above the
saturation voltage of ``MFR`` at ss_1v71_125c, and the DCO bench's headroom at
that corner fell from 1.724 to 1.438, so the pfets are single again. The
table below gives the DCO bench before the change, in the last whole CI run,
and after it (``signoff sim signoff/gantrim.toml dco --corner C`` on the
schematic of commit 268cd25), both on the schematic with estimated wire
loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - fine_step_khz before
     - fine_step_khz now
     - headroom_ratio before
     - headroom_ratio now
   * - tt_1v80_27c
     - 224.4
     - 222.6
     - 2.983
     - 3.087
   * - ss_1v71_125c
     - 205.5
     - 203.7
     - 1.724
     - 1.855
   * - ff_1v89_m40c
     - 232.3
     - 230.4
     - 0
     - 0

A headroom of 0 at ff_1v89_m40c is the calibration failure of 2.8, which
belongs to the coarse bank.

The largest carry steps sit at the bottom of the band, not at the segment
carries. The band's frequency bends over with the control current, so on
band 8 at tt the LSB falls from about 190 kHz near code 0 to 115 kHz at
mid-scale and 70 kHz near code 2047 (transients at codes 0, 64, 1024, 1088,
1984 and 2047 on the schematic of commit 6eed4e3). The carry bench without
mismatch gave 215.9 kHz at code 1 on that schematic, which leaves about 16%
for mismatch there.

The DCO netlist grew from 136 to 344 instances, 39 of them kit gates. A
carry sample took 102 to 111 CPU-seconds in the run of commit 268cd25,
within the 3 minutes of the plan. The DCO bench took 318 CPU-seconds at
ss_1v71_125c, against 275 in the last whole CI run, and the loop bench's
transistor runs grow with the cell.

2.16 Operating points that did not converge
-------------------------------------------

With the segment decoder in the cell, the DCO bench's operating points at
reltol 1e-7 ended in failed gmin and source stepping at some codes (1280 and
704, for example), and the bench ran on without end. The kit gates hold
inner nodes of their stacks that only leakage defines. The operating points
of ``pctrl`` now use reltol 1e-6, which still resolves ``pctrl`` to about
0.5 uV, 1% of a fine LSB, and converge in about 0.4 CPU-seconds.

2.17 Ring runs that cannot be shortened
---------------------------------------

The ring's transients are most of the DCO bench's time and about two thirds
of the model bench's (the model bench at tt spent about 9 minutes on the
ring at three temperatures and 12 on its 20 C grid of 44 runs in the CI run
of commit 3900766), so both benches are over their plans of 6 and 10
CPU-minutes (pending rows dco_cpu and model_cpu). One run at mid code holds
3621 equations and takes about 1260 time points and 4900 iterations, of
which 9.7 of 13.4 seconds go to loading the devices' matrix entries. Four
ways to shorten a run were tried in single runs of the DCO bench's rig
at tt on the cells of commit 9a02745, with other runs beside them (schematic
with estimated wire loads), and none of them keeps the frequency:

.. list-table::
   :header-rows: 1

   * - Change
     - Time of one run
     - Frequency at band 0, 63 and 32 (MHz)
   * - none (50 steps a period, 6 edges skipped, 10 counted)
     - 14 to 23 s
     - 1280.92, 349.54, 433.37
   * - KLU
     - 15 to 16 s
     - the same
   * - device bypass (``option bypass=1``)
     - 9 to 10 s
     - 1282.04, 350.19, 433.96 (0.09 to 0.19% fast)
   * - 25 steps a period
     - 7 to 11 s
     - 1273.71, 348.73, 431.19 (0.23 to 0.56% slow)
   * - 3 edges skipped
     - 15 to 18 s
     - 1280.81, 349.57, 433.46

KLU gains nothing because the load, not the solve, dominates. A fine step is
about 0.03% of the frequency, so the bypass and the coarser step move the
bands by 3 to 20 fine steps. Skipping fewer edges looks harmless at 27 C, but
band 0 at -40 C read 1262.65 MHz with 3 edges skipped and 5 counted against
1265.94 MHz as the benches run it: a run of 150 periods shows its period
settling over the first 15, and a ripple of about 0.01% that beats with the
time step after that. The runs are therefore left as they are, and the two
rows stay open until the cell or the benches need fewer ring runs.

2.18 Fine decoder moved to the logic
------------------------------------

The thermometer decoder of note 2.15 glitched at multi-bit carries (design
review, finding FR2). From 1023 to 1024 bit 10 rose at once while a column
line fell one gate later, so units 17 to 23 pulsed on for about 100 ps and
each crossing kicked the ring's phase by about 6 ps. The decode now sits in
the logic, which registers the 31 unit lines on the same edge as the binary
bits. The cell's ports are ``fine_5`` to ``fine_0`` and ``unit_30`` to
``unit_0``, where ``unit_k`` is on while the code's upper five bits exceed k
(the former ``unit_{k+1}``), and the cell holds no kit gate. The dco and
carry benches, the noise budget's ring deck and the band and code step decks
drive every port through a kit buffer. The segment weight fault now widens
unit 15, the unit switched on at 1023 to 1024.

The table below gives the dco bench at tt_1v80_27c before and after the move
(``signoff sim signoff/gantrim.toml dco --corner tt_1v80_27c``, commit
bc706a5, schematic with estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Whole CI run of edffba5
     - Decoder in the logic
   * - band_low_mhz
     - 265.7
     - 265.7
   * - band_high_mhz
     - 1363
     - 1363
   * - band_overlap_pct
     - 84.46
     - 84.46
   * - fine_step_khz
     - 223.7
     - 223.7
   * - headroom_ratio
     - 2.844
     - 2.844
   * - cpu_s
     - 535
     - 250.7

The CI run had the other benches beside it on eight cores, and the new run
shared the machine with other runs too, so part of the difference is load.
The cell fell from 534 to 487 instances. The operating points of ``pctrl``
that failed at reltol 1e-7 with the decoder in the cell (note 2.16) converge
without it at codes 0, 704, 1024, 1087, 1280 and 2047 at -40, 27 and 125 C
and agree with reltol 1e-6 within 0.1 uV. The bench keeps 1e-6.

2.19 Dump node held at pctrl
----------------------------

The off units of the fine bank dumped their current into ``pdump``, a pfet
diode (``MPDX``, W 6.4 um) scaled to the off current at mid code. At code 0
it carried the whole fine current and sat 189 mV below ``pctrl``, and at
code 2047 it carried none and floated 863 mV above it (tt, operating
points). At code 0 the stacked segment units left saturation, so a jump to
the lock code kicked the fine gate line ``nfa`` as the units' midpoints rose
(note 5.15). The deck ``benches/dco_dump_tb.spice`` (``make steps``) jumps
from code 0 to 2047 on band 14 at tt, where 800 MHz sits, and prints the
largest excursion of ``nfa`` within 400 ns of the jump and the dump node
against ``pctrl`` at codes 0, 1024 and 2047. Before the change it gave
+1.78 mV on ``nfa``.

An amplifier now holds ``pdump`` at ``pctrl``. An lvt pfet pair (``MDA``,
``MDB``) with a mirror load drives the gate of a pfet (``MPDX``, W/L
10/0.5 um) that sources the off current into ``pdump``, and ``MKA`` on
``nbf`` draws 10 uA so that ``MPDX`` conducts at full code. A 0.3 pF Miller
capacitor with 30 kOhm in series compensates the loop. ``pctrl`` drives the
gate of ``MDB`` alone, so no current flows between the two nodes.

Holding ``pdump`` at ``pctrl`` was not enough on its own. With an ideal
source in place of the dump device the jump still moved ``nfa`` by
-0.79 mV, because ``pctrl`` itself falls by 107 mV across the fine range and
every unit's drain follows it. The upper device of a unit couples its drain
to ``nfa`` with about 27 fF. Each segment unit therefore has a cascode (lvt
W/L 20/1 um) between its stack and its switches, which passes the drain's
steps to the stack about 50 times smaller. The cascodes' gate line ``ncas``
comes from a replica of one unit and its cascode connected as a diode, and
50 pF of gate capacitance (``MCN``) holds it within 1 mV at a full-range
jump. With the cascodes on ``nfd`` instead, or with a 9 pF MIM on ``ncas``,
the jump moved ``nfa`` by 0.25 mV.

The cascoded segment units then matched their reference exactly, while the
binary units still saw ``pctrl`` against their diode's own voltage, so the
weight of a segment moved with temperature. The carry bench gave 229.2 to
276.8 kHz. With ``MFA`` 0.4% narrower, which brought the segment step at tt
back to 0.8 LSB, a segment carry stepped 1.12 LSB at -40 C and 0.48 LSB at
125 C (tt, operating points), and the dco bench's fine step rose to
245.3 kHz at tt and 260.5 kHz at ss_1v71_125c. The binary units have
cascodes as well (lvt W/L 0.5/1 um a unit, gate on ``nfb``), with ``MFA``
back at its width, after which a segment carry holds within 0.06 LSB from
-40 to 125 C. The carry bench's five samples then gave 228.6 to
258.8 kHz, the worst being the carry into bit 5 in sample 2 (1.15 LSB).
Bits 4 to 0 are now 0.5% wider (W 1.005 um), so the carry into bit 5, whose
mismatch spread is the widest of the binary carries, steps 0.8 LSB and a
segment carry 0.6 LSB. Narrowing bit 5 to W 0.995 um instead put it in
another model bin (the kit's bins for L 8 to 20 um part at W 1 um), where it
ran 1.1% heavy at ss and the dco bench's fine step reached 263.8 kHz at
ss_1v71_125c.

The table below gives the deck's figures before the change at tt and after
it at the three corners (schematic with estimated wire loads). The ss and ff
runs took the kit's corner files in place of the deck's ``.lib`` line. The
supply is the DCO's own at an operating point, with the ring stopped.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, tt
     - After, tt
     - After, ss_1v71_125c
     - After, ff_1v89_m40c
   * - nfa_kick_mv
     - +1.784
     - -0.144
     - -0.204
     - -0.099
   * - nfa_late_mv (300 to 400 ns after)
     - +1.626
     - -0.136
     - -0.196
     - -0.093
   * - dump_0_mv
     - -188.6
     - -6.24
     - -5.18
     - -6.06
   * - dump_1024_mv
     - +12.9
     - -4.34
     - -3.09
     - -4.33
   * - dump_2047_mv
     - +863.2
     - -0.80
     - +1.76
     - -1.30
   * - supply_0_ua
     - 862.8
     - 882.6
     - 782.5
     - 1214.9
   * - supply_2047_ua
     - 983.9
     - 1004.0
     - 887.8
     - 1377.4

The amplifier, its keep-alive and the replica add 20 uA, about 36 uW at tt.
A step from code 1024 to 1088 and back, one unit moved between ``pctrl`` and
``pdump``, kicked ``pdump`` by 7.5 to 8.9 mV. It came back within 1 mV of its
final value after 26, 44 and 17 ns at tt, ss and ff, with an excursion past
it of at most 0.46 mV and no ringing. After the jump from 0 to 2047
``pdump`` rose 0.69 V above ``pctrl``, since no unit is left on it, and sat
at its operating point 300 ns later at every corner. A jump the other way,
from 2047 to 0 at tt, pulls ``pdump`` down to 0.35 V for about 15 ns while
``MPDX`` slews, and ``nfa`` dips by 1.17 mV for that time and ends 0.14 mV
high. No normal code change takes that direction, and it is left as it is.

The fine gate line ``nfa`` carries about 100 pF, CNA's 18.2 pF and 81.6 pF
of gate: each of the 31 units holds 1.18 pF on ``MFU`` and 1.45 pF on
``MFUL`` at tt. Its two 80 um res_high_po resistors measure 161 kOhm at tt,
and with the reference diode's own resistance the filter's pole sits at
10.5 kHz, a 15.2 us time constant. The schematic had stated 19 pF, the
capacitance of ``nbf``, for this line.

The table below gives the dco and carry benches on the final schematic
(``signoff sim signoff/gantrim.toml dco --corner C`` and ``carry --corner
tt_1v80_27c``, schematic with estimated wire loads) beside the whole CI run
of edffba5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, edffba5
     - tt, now
     - ss_1v71_125c, edffba5
     - ss_1v71_125c, now
   * - band_low_mhz
     - 265.7
     - 265.7
     - 188.4
     - 188.4
   * - band_high_mhz
     - 1363
     - 1365
     - 998.3
     - 999.9
   * - band_overlap_pct
     - 84.46
     - 84.48
     - 82.79
     - 82.89
   * - fine_step_khz
     - 223.7
     - 226.7
     - 205.8
     - 209.4
   * - headroom_ratio
     - 2.844
     - 2.869
     - 1.960
     - 2.022
   * - cpu_s
     - 535
     - 385.7
     - 576
     - 396.7
   * - carry fine_step_khz, samples 1 to 5
     - 236.3, 237.1, 243.1, 226.9, 221.8
     - 230.1, 234.7, 233.5, 231.7, 216.6
     -
     -

The carry bench took 138.6 to 158.7 CPU-seconds a sample, and its worst
carries are now binary ones at codes 1 to 7. The cell holds 585 instances
against 487 without the amplifier and cascodes. The removed diode sat early
in the netlist, so every later device draws a different mismatch at the
same seed, and the carry samples above are new draws rather than the old
ones.

2.20 Extraction estimate from a floor plan
------------------------------------------

The drawn cell is planned as below, which extends the sketch of note 2.14 to
the whole cell. The ring sits in one corner, so its nodes' wires stay within
it, and the fine bank, the filters and the dump amplifier lie beside it with
only the static lines ``pctrl`` and ``nctrl`` reaching the rows. Places are
in um from the cell's lower left corner.

.. list-table::
   :header-rows: 1

   * - Block
     - Place
   * - Stage 1 row (starving devices and inverter at x 0 to 36, bank of
       ``n1`` at x 42 to 68)
     - y 0 to 26
   * - Stage 2 row, the same for ``n2``
     - y 26 to 52
   * - Stage 3 row, the same for ``n3``
     - y 52 to 78
   * - Ring channel, the three nodes' met2 runs between devices and banks
     - x 36 to 40, y 0 to 78
   * - Bank of a node: 8 by 8 unit MIMs at 2.41 um on one met3 plate (63
       units and a dummy whose top plate is tied to the node), fixed
       capacitor in a column beside it, switches and hold pfets in a strip
       under the array
     - array y 6.7 to 26 of its row, strip y 0 to 6.7
   * - Output pair on top of the channel
     - x 36 to 44, y 78 to 84
   * - Filters: CNB and CNA as 2 by 5 arrays of 30 um MIMs, the four
       res_high_po resistors folded beside them
     - x 80 to 230, y 0 to 80
   * - Fine bank: 31 segment units with cascodes and switches in two rows,
       63 binary units with cascodes, reference pfets and diodes, dump
       amplifier, ``ncas`` replica and ``MCN``
     - x 0 to 230, y 90 to 330

The 63 units of a node reach it through the shared plate, so the farthest
unit, 27 um from the plate's tap across the array's diagonal, adds no wire of
its own. The table below gives each ring node's routes with the per-length
figures of note 2.14. The first four rows are the loads that the schematic
already carries.

.. list-table::
   :header-rows: 1

   * - Route
     - ``n1``, ``n2`` (fF)
     - ``n3`` (fF)
   * - Inverter drains to the channel, met1 8 um (``n3`` 16 um)
     - 1.03
     - 2.06
   * - Channel run to the next stage, met2 26 um (``n3`` 52 um back to
       stage 1), one neighbour
     - 3.33
     - 6.66
   * - Channel into the plate, met3 12 um, one neighbour
     - 1.92
     - 1.92
   * - Plate, 489 um2 with 89 um of edge
     - 9.70
     - 9.70
   * - Strap over the inverter's drain fingers, met1 6 um, neighbours
     - 0.77
     - 0.77
   * - Strap to the six hold pfets along the switch strip, met1 19 um,
       neighbours
     - 2.45
     - 2.45
   * - Gate strap over the next stage's four pfet and two nfet fingers,
       10 um at the met1 rate
     - 1.29
     - 1.29
   * - Rise to the output pair, met2 6 um and met1 4 um
     -
     - 1.29
   * - Total
     - 20.5
     - 26.1
   * - Coupling to the other node over 26 um (0.050 fF/um), doubled when
       the two swing apart
     - +1.3
     - +2.6

The schematic carries 16.0, 16.0 and 20.4 fF on the three nodes, so
extraction should add 4.5 to 5.8 fF on ``n1`` and ``n2`` and 5.7 to 8.3 fF
on ``n3``, well inside the 18 fF a node that the plan allows. The table
below gives band 0 at ss_1v71_125c and -40 C with these differences added to
the ring nodes (the dco bench's rig, ten counted periods a run, final
schematic with its estimated wire loads). k is band 0 at fine code 1024
against the schematic.

.. list-table::
   :header-rows: 1

   * - Added to ``n1``, ``n2``, ``n3`` (fF)
     - Band 0 at 1024 (MHz)
     - Band 0 at 2047 (MHz)
     - Band 1 at 1024 (MHz)
     - k
   * - none
     - 890.4
     - 1000.7
     - 857.2
     - 1
   * - 4.5, 4.5, 5.7 (floor plan)
     - 860.9
     - 968.1
     - 829.9
     - 0.967
   * - 5.8, 5.8, 8.3 (with the coupling doubled)
     - 851.1
     - 957.2
     - 820.7
     - 0.956
   * - 18, 18, 18 (the plan's allowance)
     - 791.0
     - 890.8
     - 764.5
     - 0.888

Against the design review's margin (finding FR1, k at least 0.868 for the
N = 16 search at ss and -40 C) the estimate leaves about 0.09, and 0.04
beyond the 0.05 that the ring's resizing must keep. The estimate covers the
ring nodes' wiring alone. The starving nodes (``ap``, ``an``) keep their
loads, and the devices' own extracted parasitics are not in it, so the ring
drawn with one node's bank still has to measure k before the rest is drawn.
The estimate is written beside the ring in the schematic, and the wire loads
there are unchanged.

2.21 Phase kick at the fine crossings
-------------------------------------

The carry deck of ``make steps`` runs two DCOs side by side on band 14 at
tt_1v80_27c, each with its own bias cell, a kit buffer on every code line and
the loop's loads. The first ring steps across one crossing every 20 ns, three
times up and three times down, while its twin steps between 1024 and 1025,
where bit 0 moves alone, on the same instants. Each ring's edges are fitted by
a line in every window from 12 ns after a step to the next, and the kick is
the ring's gap between the lines at the step less the twin's. A positive kick
means that the ring's edges come later. The table below gives the mean kick
over the three steps in ps for the cell with the decoder inside (commit
c38e2f1), the cell with the decoder in the logic (commit c4b9b71, note 2.18)
and the final cell with the dump amplifier and the cascodes (the merge of
commit 571e883 into the deck's branch, note 2.19). All three are the schematic
with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decoder in the cell, up / down
     - Decoder in the logic, up / down
     - Final cell, up / down
   * - 511 to 512
     - -22.1 / -42.5
     - -20.2 / -32.1
     - -8.6 / +4.7
   * - 1023 to 1024
     - -2.7 / +8.0
     - -4.9 / +8.5
     - -6.4 / +4.4
   * - 1087 to 1088
     - -0.6 / +8.3
     - -3.2 / +12.3
     - -6.5 / +4.3
   * - 1535 to 1536
     - +5.1 / +26.9
     - +1.9 / +28.9
     - -4.4 / +3.4

Moving the decoder alone did not reduce the kicks. At 512 and 1536 they
reached 20 to 43 ps with one sign in both directions, which pointed at the
dump node rather than at a glitch: a unit that turns on joins its source
node, held near ``pdump`` while it was off, to ``pctrl``, and ``pdump`` sat
93 mV below ``pctrl`` at 512 and 140 mV above it at 1536 (tt, operating
points). With ``pdump`` held at ``pctrl`` and the units cascoded, every
crossing kicks 3.4 to 8.6 ps, early on the way up and late on the way down,
which is the charge that the switches themselves inject. The largest single
kick on the final cell was -8.8 ps, against 43.5 ps before. The kicks still
move by 1 to 3 ps when the fit starts 8 or 14 ns after a step instead of
12 ns. The four crossings took 1269, 972 and 816 CPU-seconds on the three
cells, two runs at a time.

2.22 Fine gate line at the first count
--------------------------------------

``make bias_startup`` ramps the supply in 100 ns, releases the logic's reset
at the end of the ramp and runs the bias and the DCO on transistors through
the settling wait at the codes that the logic holds (band 32, fine code
1024). Each bias line is taken over a window at the search's first count and
compared with the same window of a second run started from the operating
point at the same corner and codes, with the ring running.

On the DCO of commit bc706a5 (decoder in the logic, before the dump
amplifier and the cascodes of note 2.19) and the 5120-cycle wait, the fine
gate line ``nfa`` was the slowest line, as finding FR5 said, at -0.88 mV from
its final value at tt and -1.06 mV at ss, over the 1 mV aim, and the ring
0.072% slow at both. The wait is now 6144 cycles (122.9 us, 8.2 time
constants of the fine gate line). The table below gives the run on the
present cell, commit 219bc24 with the 6144-cycle wait, started in a detached
worktree with the three corners side by side and other runs beside them
(schematic with estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Line, from final (mV)
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - ``nfa``, the fine gate line
     - -0.27
     - -0.34
     - -0.29
   * - ``nfd``, ``nfr1``, its reference and filter midpoint
     - -0.01, -0.14
     - -0.02, -0.18
     - -0.01, -0.15
   * - ``pdump``, ``dg``, ``dt``, the dump amplifier
     - +0.09, +0.20, +0.08
     - +0.11, +0.23, +0.09
     - +0.11, +0.22, +0.09
   * - ``pctrl``, ``nctrl``
     - +0.09, -0.13
     - +0.10, -0.16
     - +0.10, -0.13
   * - ``ncas``, ``da``
     - -0.001, -0.001
     - -0.001, -0.001
     - -0.001, -0.001
   * - ``nbias``, ``pg``, ``nbr1``, ``nbf``, ``nfb``, ``pfr``
     - under 0.001
     - under 0.001
     - under 0.001
   * - Largest of all (mV)
     - 0.27
     - 0.34
     - 0.29
   * - Ring frequency from final (%)
     - -0.036
     - -0.020
     - -0.051
   * - CPU (s)
     - 8545
     - 7395
     - 17103

Every line is within 0.34 mV of its final value at the first count at
the three corners, against the 1 mV aim. The fine gate line is still the
slowest, and the dump amplifier's gate ``dg`` is next.

2.23 Model bench over its CPU plan
---------------------------------

The model bench took about 1,300 CPU-seconds a corner against its plan of 9
minutes. Two runs of ``signoff sim`` at tt_1v80_27c on commit f660a57, one
as it stood and one with the changes below, each beside seven other ngspice
runs on 8 cores (schematic with estimated wire loads), split their time as
the table below gives. The stage times are wall times read from the times of
the run folders' files.

.. list-table::
   :header-rows: 1

   * - Stage
     - Before (s)
     - After (s)
   * - Ring at 27 C and the bands at -40 and 125 C (32 runs)
     - 354
     - 287
   * - Divider and TDC
     - 58
     - 52
   * - Six cold starts
     - 150
     - 42
   * - 20 C grid of the four settled bands (44 runs)
     - 424
     - 424
   * - Four 1 ms ramps
     - 170
     - 135
   * - Ten step runs
     - 46
     - 32
   * - Noise budget
     - 104
     - 94
   * - CPU of the bench (user and system)
     - 1297
     - 1058

Four changes gave this, and none of them changes a printed figure. Every
figure of the two runs is the same to the last printed digit, except the
CPU times.

* The DCO table's B-sources summed a term for each of the 64 bands, and a
  B-source evaluates every term on every iteration. That sum took about two
  thirds of a cold start. The table is now a nested choice over the bands,
  six comparisons deep.
* ngspice's code models load every pair of their ports on every iteration,
  so a bridge costs the square of its width. The 21-port input bridge and
  the 46-port output bridge are now groups of at most eight ports.
* The ring runs and the model runs save only the vectors that are read,
  instead of every node of the deck.
* The ring at three temperatures and the grid share one ngspice session, so
  the kit loads once, and the ring's fine control steps, which the model
  does not use, are no longer measured.

The other two corners took 1036 CPU-seconds at ss_1v71_125c and 967 at
ff_1v89_m40c in the same runs, and 877, 860 and 778 CPU-seconds in the whole
CI run of commit 2bb8f0a. The ring runs are now about two thirds of the
bench, and the 20 C grid alone about 40%. The grid is kept, because the
ramps need each settled band at every 20 C step, and a ring run cannot be
shortened without moving the bands (note 2.17). The bench stays over its
plan (pending row model_cpu).

2.24 Drawn banks heavier than the floor plan
--------------------------------------------

The floor plan of note 2.20 estimated 20.5 to 28.7 fF of wiring on each ring
node. The drawn cell carries far more, mostly in the coarse banks, whose
plates were left out of the estimate. The table below gives the wiring on
``n1`` in the extracted netlist of commit 858494a, after layout/merge.py,
summed by what each capacitance ends on.

.. list-table::
   :header-rows: 1

   * - Wiring on ``n1``
     - fF
   * - To the bank's switched plates ``cb1_5`` to ``cb1_0`` (top-plate
       fringe, in parallel with the MIMs)
     - 32.0
   * - To ``vss`` and ``vdd`` (ring cell, bank plate grid and the top cell's
       jog)
     - 15.6
   * - To the stage's own starving nodes and the other two ring nodes
     - 9.3
   * - Total
     - 56.9

The plates' own capacitance to the substrate, 24.3 fF a bank, sits on the
``cb`` nets. While a bit is off its holder ties the plate to the node, so at
band 0 that capacitance also loads the node. ``n2`` and ``n3`` carry 53.3
and 58.8 fF.

The fixed loads CF1 to CF3 were cut from 5.25 to 3.0 um MIMs (about 55 to
18 fF) and the estimated wire loads were taken out of the DCO's schematic,
so that the extracted ring keeps band 0 above the N = 16 search. The
``ring`` bench of ``signoff/dco.toml`` at coarse 0 and full fine code, with
the bench reference on ``nbias``, then gives the figures below (lowest over
-40, 27 and 125 C, commit 858494a).

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic (MHz)
     - Extracted (MHz)
     - Ratio
   * - tt_1v80_27c
     - 2343
     - 1472
     - 0.628
   * - ss_1v71_125c
     - 1779
     - 1138
     - 0.640
   * - ff_1v89_m40c
     - 3093
     - 1906
     - 0.616

The schematic carries no wire loads now, so its figures are the bare cell's
and the ratio is that of the whole extraction. It lies inside the 0.45 to 0.8
that extracted starved rings are known to reach. The ``dco`` bench on the
extracted ring gives band 0 at full fine code 1544 and 1152 MHz at tt and
ss (slowest temperature), against 1365 and 999.9 MHz on the schematic with
estimated wire loads and the 5.25 um loads.

2.25 Contact columns at 5 um fingers
------------------------------------

The ``mos`` helper of layout/devices.tcl ends the metal1 of a contact column
0.03 um past the column's contact area. At finger widths of 5, 5.375 and
5.7 um (MSP, MPD, MPM, MND, MPDX and MFR) Magic's contact array ends within
0.03 um of that metal1 end, and the kit's rule met1.5 fails. The ring and the
fine bias draw metal1 over the whole column for those devices in their own
scripts. The helper itself is unchanged, so a new part with such a finger
width meets the same error.

2.26 Dummy unit of the binary array
-----------------------------------

The binary bits' array has one dummy unit, so that every bit sits centred on
the array. Its gates were first on the ``nfb`` poly bar, which left a real
nfet with its gate on ``nfb`` and every other terminal on ``vss``, and LVS
found 31 devices against the schematic's 30. The bar is now broken under the
dummy and its gates are tied to ``vss``, so LVS drops it as a shorted dummy.

2.27 Segment fault on the schematic alone
-----------------------------------------

The planted fault dco_segment_weight doubles segment unit 15 in
``cells/dco.sch``. With the DCO's layout in ``signoff/gantrim.toml`` the
carry bench runs on the extracted netlist, which is then no extraction of
the patched cell, so in the whole CI run of commit dafd311 every sample gave
no value and the fault was not caught as a miss of row
dco_fine_step_mismatch. The patch now draws unit 15 at L = 10 um in both
``cells/dco.sch`` and ``layout/dco_units.tcl``, and the fault's build draws
and extracts the DCO again, so that the extracted netlist is an extraction
of the patched cell.

2.28 Control lines across the drawn banks
-----------------------------------------

In the first drawing the unit lines rose from the bottom edge of
``dco_units`` over the gates of the long sinks and across the ``nfa``
straps, and the fine lines rose from the bottom edge of ``dco_binary`` over
the array, across its ``fsc`` and ``fsm`` tracks and beside their metal3
trunks. The extracted netlist of commit a4d640a put 4.3 fF between each odd
unit line and ``nfa`` (115 fF from all lines), 1.9 to 2.7 fF between each
fine line and ``nfb``, and up to 1.1 fF between a fine line and the cascode
source ``fsc`` of a bit. Each edge of a line then puts charge on a node that
only a sink's own current drains, 9 nA for the fine LSB, so the bit that
switched on delivered almost nothing for tens of ns, and ``nfa`` and
``nfb``, behind their filters, kept their share for microseconds. A deck
written for this check and not kept ran the DCO with the bias cell at tt,
band 16, fine code 1152 stepped to 1150. On that netlist the ring fell
0.94 MHz in the 20 ns after the step and came back to its static 0.24 MHz
step over about 100 ns, with ``fsc1`` 20 mV high on average in the first
20 ns and ``nfb`` 1.6 mV high. The schematic showed neither. In the loop
this made the phase lag the code after the reference step (failure note
5.22), and at ff the transistor cycles ran past their 55-minute limit.

The unit and fine lines now enter their banks from the top edge and stop at
their switches, and the top cell carries them up over the empty area to its
own top edge. The units and the binary bits are placed against the channel,
so that their bias pins reach it by stubs of 2 to 4 um and no bias stub
runs beside a control line, which had put 7.9 fF between ``unit_16`` and
``pctrl`` and 13.1 fF between ``fine_0`` and ``pdump`` in a trial with the
banks at the bottom. The extraction of commit 2b6ffca has no capacitance
between any control line and ``nfa``, ``fsc`` or ``fsm``, 0.24 fF at most to
``nfb``, and the crossings of the ``pctrl`` and ``pdump`` lines inside the
banks (0.27 to 0.5 fF and 0.42 to 0.8 fF a line). The same step deck gives
a clean 0.22 MHz step with no dip, and the loop bench's transistor cycles
at ff took 773 CPU-s.

3 TDC
=====

3.1 Tap delay with junction areas
---------------------------------

Taps of 0.8 and 1.6 um gave tau near 32 ps on bare devices but 38.7 ps once
the junction areas were in. The taps are now 1.4 and 2.8 um, giving 32.8 ps
at tt.

3.2 Folded pfet at ff
---------------------

A pfet of W = 3.2 um with nf = 2 rose in 90 ps at ff and -40 C, because the
model bin of its 1.6 um fingers drives far less current. Every tap device now
has nf = 1.

3.3 Loose time step
-------------------

A 200 ps maximum step let the simulator step across chain edges, and tau read
42 ps instead of 38.8 ps. Every TDC transient now has a 10 ps maximum step.

3.4 Bench stopped at its stop time
----------------------------------

At ff, 1.71 V and 125 C with low passives (``make crossings``) the bench's
last transient, which gives the tap delay and the power, stops with
``timestep too small`` on the divider source at or near its stop time, after
the figures are printed (32.6 ps, 510 ps, 67.5 uW), so the run counts as
failed. In single runs the sparse solver let it finish there but failed the
same way at ss, 1.71 V and -40 C; other stop times (40.15 to 45 ns), the gear
method and a 5 ps step limit failed too. The cause is not found, the bench is
left as it was and the case is listed (pending row crossings_tdc).

4 Duty-cycle path
=================

4.1 Fatal model bins
--------------------

Some nfet sizes with nf above 1 stopped ngspice with ``Dsub negative`` or
``Pclm not positive``. The DCA uses 1.2 um fingers and a single-finger 4 um
mirror, and every size was checked with a one-device operating point.

4.2 DCA starved at the rail
---------------------------

In the first DCA the small input switch starved the pfet, so the middle node
reached only 1.29 V. A later version placed the starving devices at the rail,
and the charge of the virtual rail reached the output before the code acted.
The switches are now at the rails and the starving devices at the output.

4.3 Unequal DAC legs
--------------------

Legs sized by W and nf gave 1.8% steps at codes 16, 32 and 48, because the
model picks its bin by total width. Every leg is now a repeated unit, and
eight standing units keep the DAC diode out of zero current at code 0.

4.4 Averager too slow
---------------------

The first averager settled in 234 ns, because the coupling of its two
sections had been left out of the sizing. R2 = 5 R1 and C2 = C1/5 settle in
132 ns.

4.5 Comparator hysteresis
-------------------------

The first comparator had a 9 mV offset without mismatch, because its NAND
latch loaded the two sides with gate capacitance that depended on the last
decision. Inverters now buffer the sides ahead of a NOR latch.

4.6 Trim stronger than planned and one-sided
--------------------------------------------

The first trim gave binary-weighted unit pairs one gate difference of 22 mV
about VDD/2. Its devices on each side were three times as wide as the input
pair, and with only ``inp`` ramped, code 0 decided at +125 mV and code 31 had
not decided at -250 mV. Each bit now has a single unit pair, weighted by its own
ladder taps 2^b units either side of VDD/2, so each pair is driven
symmetrically and its width on each side is 5 um against the input pair's
4 um. The bench ramps both inputs about VDD/2.

4.7 Decision level at the start of a ramp
-----------------------------------------

With 130 fF on each ladder tap, the decision level at code 0 read 54 mV a few
strobes into a 1 mV ramp, and a 0.2 mV ramp had not decided 1 at 54.3 mV
after 18 strobes. Each tap now has 0.8 pF, and the two ramps then agreed at
code 0. Codes above 16 still failed at tt and ff_1v89_m40c, because the first
decision after the operating point leaned towards 1. At tt and code 20 it was
1 at -22.3 mV, where the following decisions were 0 up to -17.8 mV. The
nodes of the latch and the trim legs start there from DC levels that no
strobe train in operation has, so the bench now leaves out two strobes at the
start of each ramp.

4.8 DCA range at the new kit settings
-------------------------------------

With the kit's start-up file the DCA spanned 40.3 to 60.4% at tt (``dca_tb``),
with a largest step of 0.352%, against 43.8 to 59.6% in the first landing's
hand runs. The range follows the current of the code devices, so they were
cut to 0.6 of their width, as single fingers because 4.1 met the fatal bins
only with nf above 1.

4.9 Trim gain across corners
----------------------------

``make comparator_corners`` gave a largest trim step of 4.02 mV at tt,
2.65 mV at ss_1v71_125c and 4.59 mV at ff_1v89_m40c, a spread of 1.73 where
the supply explains 1.105. The switches in series with the trim pairs set
a gain that followed the corner, and moving them to the drain side changed
little. The pair gates are now taken from the ladder taps through
transmission gates, with no switch in the legs and 2 um fingers as in the
input pair, and the ss to ff ratio fell to 1.13.

4.10 Trim step against the supply
---------------------------------

The ladder's step scales with VDD, 10.5% from ss at 1.71 V to ff at 1.89 V,
while a range of +-60 mV in steps of at most 4 mV leaves a window of only
3.3% for the step. With the ladder set for 60 mV at 1.71 V the trim spans
+-60.9, +-67.0 and +-69.2 mV at ss, tt and ff, with largest steps of 4.14,
4.74 and 4.65 mV. A 6-bit trim or a ladder referred to a supply-independent
voltage is needed, and the step row of CP5 is open.

4.11 No temperature coefficient on res_xhigh_po
-----------------------------------------------

A part of the ladder in res_xhigh_po was tried to hold the trim across
temperature. ngspice gives the kit's res_xhigh_po no temperature
coefficient (287.4 kOhm at -40, 27 and 125 C), so the ladder stays in
res_high_po.

4.12 DCA gain on the input duty
-------------------------------

The DCA moves its output duty about 2.5 times as far as its input duty at
tt. ``dca_tb`` drives it with an ideal 50% clock and never showed this. With
a 47% source and the bias cell, code 32 gives 43.0% at tt, so the duty bench
ends at code 63 in most runs and at 43.2% at ss_1v71_125c. The DCA needs
edges whose delay does not depend on the input duty, and ``dca_tb`` needs a
case off 50%.

4.13 Averager bench behind the comparator ports
-----------------------------------------------

``averager_tb.spice`` still placed the comparator without its zero and trim
ports and could not run. It now holds zero low and the trim at mid code. The
averager figures in the datasheet predate that change.

4.14 DCA off centre at slow and cold
------------------------------------

At ss, 1.71 V and -40 C with high passives (``make crossings``) the DCA gives
55.3% at code 0 and 71.0% at code 63, so 50% is out of reach. Its rising and
falling strengths do not track each other at slow transistors and low
temperature, and the case is listed.

4.15 Trim not monotonic at slow and cold
----------------------------------------

At ss, 1.71 V and -40 C with high passives (``make crossings`` on the cells
of commit 9a02745) the trim levels run from +94.4 mV at code 0 to -95.8 mV at
code 31, 10.5 mV for the first step, and codes 16 and 29 step the wrong way;
21 of the bench's measurements find no output edge, so the run prints no
figure. The cause has not been traced to a device yet, no fix has been made,
and the case is listed (pending row crossings_comparator).

5 Closed loop
=============

5.1 Behavioural cold start stopped on a breakpoint
--------------------------------------------------

The behavioural cold start ended with ``timestep too small`` at 36.57 us,
where an edge of the behavioural ring fell on a breakpoint of the reference
source. The reference delay moved to 5.0013 ns. With the shortened search
window of a debug build the cold start then reached band 9 and locked after
386 reference cycles.

5.2 Preset too low in the loop
------------------------------

The first transistor-DCO loop did not lock in 101 cycles. The ring ran about
0.35% slower in the loop than on the DCO bench, because the divider and the
DCA load it where the bench has two kit inverters, so the preset was 14 LSB
low, the TDC saturated and the acquisition integrator (0.25 LSB a cycle with
the error at its limit) could not catch up before the divider slipped a whole
reference cycle. With the coarse plates held (5.3) the DCO bench's preset is
now within a few LSB of the loop's own, and the loop bench prints the ring
rate that it measures in the loop before the loop closes (ring_mhz).

5.3 Ring drift after a band change
----------------------------------

After a change of coarse band the ring ran slow for a few hundred ns, because
the bottom plates of the switched-off MIM units floated. A plate released from
ground swings about 1.6 V with its ring node, so its low peak forward-biases
the drain junction of the coarse switch, which pumps the plate up slowly. In
the loop the drop was about 8 MHz, which the loop must track while it
acquires, so lock took 93 reference cycles after the loop closed. The loop
bench takes the preset rate over the last cycles of its pre-run as a
workaround.

Each bit group of each stage now has a hold pfet from its plate to its own
ring node, with the gate on the coarse bit. While the bit is 0 the plate sits
at the mean of the ring node and swings from 0.15 to 1.72 V, inside both
junctions. A hold pfet from the plate to vdd was tried first and lifted the
plate's high peak 0.4 to 0.6 V above vdd, which forward-biases the pfet drain
on every cycle and puts 2.4 V on the switch. A long pfet loads the ring with
its channel (4 um long pfets to vdd cut band 8 from 832 to 660 MHz), so the
hold pfet is of minimum size (W = 0.42 um, L = 0.15 um) and one serves a whole
bit group. Its resistance falls to about 10 kOhm at the top of the swing,
below 1/(2 pi f C) of a unit, which costs little because it is across the MIM.
At any resistance the off unit then loads the node with no more than the
capacitance of its plate.

The table below gives the ring frequency in windows of 8 cycles after a
change from band 16 to band 8 at fine 1024, from
``benches/dco_band_step_tb.spice`` at tt with the kit's ngspice start-up
file (``make steps``, schematic with estimated wire loads). Drift is taken
against the window 300 ns after the change. The cell before the fix was
netlisted from the first landing's schematic.

.. list-table::
   :header-rows: 1

   * - Window start
     - Before (MHz)
     - Before drift (%)
     - After (MHz)
     - After drift (%)
   * - 20 ns
     - 793.13
     - -0.128
     - 787.91
     - -0.002
   * - 40 ns
     - 793.38
     - -0.097
     - 787.93
     - +0.001
   * - 100 ns
     - 793.71
     - -0.056
     - 787.94
     - +0.002
   * - 300 ns
     - 794.15
     - 0
     - 787.92
     - 0

The hold pfets slow band 8 by 0.8%. At band 0 four fifths of their cost is
their own junction and overlap capacitance, and the rest is their conduction.
With them the ``dco`` bench, run by
``signoff sim signoff/gantrim.toml dco`` (schematic with estimated wire
loads), still meets every row at the three corners. The top band fell from
1236 to 1217 MHz at tt, from 889.1 to 882.2 MHz at ss and from 1688 to
1657 MHz at ff, and the full table is in section 2.2 of the datasheet.

5.4 Loop run ended at lock
--------------------------

The first all-transistor run declared lock at 2016 ns, less than 20 cycles
before the end of the run, so no whole cycles in lock were simulated and the
evaluation failed. The run length is now 140 reference cycles, and a lock
with fewer than 20 cycles after it reads as not locked.

5.5 Loop run time
-----------------

The all-transistor loop costs 2 to 4 CPU-seconds a simulated ns at tt, the
more when other runs share the machine. At ff the first loop locked after 38
reference cycles, but at tt and ss the runs reached the bench's 80-minute
limit before 20 cycles after lock. The loop bench now uses the two-run form
of the specification. The settling run places the TDC and every boundary gate
around a behavioural ring and divider fitted to the corner's own DCO and
divider measurements. The ring and divider stay in XSPICE's digital domain,
so the run costs about a tenth as much a ns. Ten reference cycles on
transistors then start in lock and show the TDC count and the correction
across a 4 tau reference step. In the first whole CI run of this form the
loop bench took 2982, 2728 and 3281 CPU-seconds at tt, ss and ff with the
other benches running beside it. The full transistor warm start is kept as
``make loop``.

5.6 Loop gain half the plan
---------------------------

The first gears assumed 2.5e-4 of the frequency a fine code and a 30 ps tap,
while the transistors give about 1.3e-4 and 34 ps at tt, so the loop had half
its planned gain. Kp now counts in quarters, and the reset gains are
Kp = 3/2 and Ki = 1/16 to acquire and Kp = 5/4 and Ki = 1/128 to track. In
the first whole CI run the settling run at tt then locked 39 reference cycles
after the loop closed, from a 7 tau start, and the logic bench's 4% capture
fell from about 15,700 to about 4,100 cycles.

5.7 Slow settling of the fine reference
---------------------------------------

In the first transistor runs of the loop bench the ring kept drifting for
about 150 ns after the fine preset was written, so a start planned in lock
read a code far from 8. A run of the bias, DCO, divider and duty path alone
at tt traced it to the gate node of the LSB current sources (``nfb``). A change of fine code from 1024 to 1015 switched
55 LSB units on, their drains left the triode region, and the change of their
channel charge kicked ``nfb`` by 42 mV. The node then settled with a
time constant near 40 ns, because 127 long units hang on one diode that
carries about 3 uA, and the ring ran 0.36% fast 20 ns after the change. With
the fine code held and only the band changed, the ring settled within 20 ns.

Every fine bit now steers its current. A second nfet of the switch's size,
driven by a local inverter, carries the unit current to vdd while the bit is
off, so every source drain stays near 1 V and in saturation. A pfet to vdd
was tried first and still kicked ``nfb`` by 3.9 mV. The table below gives
the ring after a change from band 16 at fine 1024 to band 9 at fine 1015,
from ``benches/dco_code_step_tb.spice`` at tt with the kit's ngspice
start-up file (``make steps``, schematic with estimated wire loads). The cell
with on/off switches was netlisted from the schematic before this fix.

.. list-table::
   :header-rows: 1

   * - After the step
     - On/off switches (MHz)
     - Steering switches (MHz)
   * - 10 ns
     - 766.72
     - 761.94
   * - 20 ns
     - 765.73
     - 762.81
   * - 40 ns
     - 764.48
     - 762.88
   * - 200 ns
     - 762.98
     - 762.94
   * - kick on ``nfb``
     - 42.4 mV
     - 1.7 mV

The bank now draws its whole current at every code, about 93 uA at most, and
the ring takes 1.377 mA after the step instead of 1.335 mA. The ``dco``
bench still meets every row at the three corners, with figures within 0.01 of
those before.

5.8 Divider count at the slow corner
------------------------------------

The loop bench learns the divider's count and latency from a first release
before it aligns the start. At ss_1v71_125c the ring runs at 434 MHz on the
reset band, so when the hold returned at 50 ns the divider had counted 14
edges, and the start was planned a whole ring cycle off. The transistor
cycles then sat at code 16 for all ten cycles. The first release now lasts
from 10 to 90 ns, and any count other than N stops the bench.

5.9 Carry glitch in the transistor cycles
-----------------------------------------

At ff_1v89_m40c the fine code moved from 1057 to 1055 in the fourth
transistor cycle, a change of six bits. The ring's period grew from 1250 to
1274 ps and took about eight periods to recover, about 67 ps of phase in all.
The next code, just after the 4 tau reference step, changed by 1 instead of
4, so lock_corners failed at ff in that run. In the next whole CI run, whose
start was corrected more finely, ff passed and ss failed with a change of 6. Changes of four bits cost 25 to 31 ps at tt.

Cause: an off bit steered its current to vdd through its second switch, so
its source node ``fs`` sat at 1.07 V against 0.50 V on, and every unit had
its own pair of 0.42/0.5 switches. A bit that turned on dumped its source
node's charge and its switches' channel charge into ``pctrl``; a bit that
turned off pulled charge out. The carry bench ``dco_carry_step_tb.spice``
(band 8, fine 1087 to 1088 and back, ``make steps`` at tt, schematic with
estimated wire loads) shows it: going down, 63 nfb units turn on, ``pctrl``
rises by 34 mV for about 3 ns, and the ring loses 375 ps; going up it gains
170 ps.

Fix: minimum switch pairs (0.42/0.15), one a bit on the nfb segment and one a
unit on the nfa segment, and the off current dumped into ``pdump``, a pfet diode scaled from ``MPD`` to the
off current at mid code, so that an off bit's ``fs`` sits within about 35 mV
of ``pctrl``. A first try with one switch a bit on both segments dropped 46
uA across bit 10's switch, cost MF10 1.7% of its current and gave a fine step
of 2260 kHz at the carry into bit 10 (``dco`` bench at tt). With a switch a
unit on nfa, the carry bench gives 5.9 ps down and -5.6 ps up.

.. list-table::
   :header-rows: 1

   * - Carry 1087 to 1088 and back, tt, band 8
     - Dumped to vdd, a switch a unit
     - Dumped to ``pdump``, fewer switches
   * - Phase lost going down (ps)
     - 375
     - 5.9
   * - Phase lost going up (ps)
     - -170
     - -5.6

The earlier figures come from the same deck run on the schematic of commit
9951de1. Phase lost is the gap at the change between edge lines fitted over
20 ns before it and over 38 ns from 40 ns after it (``benches/carry_step.py``).

5.10 Transistor warm start without lock
---------------------------------------

``make loop`` at tt, from a fresh clone of commit d0167d0, started 7 codes
late and had raised no lock flag 49 loop cycles later (1.165 us), where the
settling run with the same logic locks after 39. The run was stopped there.

The carry deck of 5.9 showed the cause: near the lock code every change of the
low fine bits threw the ring's phase by tens to hundreds of ps, several TDC
codes, which the behavioural ring of the settling run does not have. With the
fine bank of 5.9, ``make loop`` from a fresh clone of commit b258fea locked
after 61 cycles and met every condition of the loop bench's lock. It still
locks later than the settling run, because the codes sat at 5 and then at 7
for some 50 cycles while the fine code moved by one LSB every few cycles.

5.11 TDC fit past the end of the line
-------------------------------------

At ss_1v71_125c the ten transistor cycles moved the code by -6 across the
4 tau reference step in two whole CI runs, where -4 within one is wanted.
The loop bench fits tau to a staircase of TDC samples 25 ps apart. At ss the
staircase reached 16 at 513 ps, but its last sample, at 888 ps and past the
end of the line, read 15 again. The fit kept that sample and gave 63.7 ps
against 43.0 ps over the staircase alone, so the step was 255 ps, about six
taps. The fit now uses only the samples between the last empty and the first
full code. Run by hand at the three corners with the bench of that commit,
the loop bench then gave a step of -4 at each of them and locked = 1.

5.12 Time step tolerance under XSPICE
-------------------------------------

XSPICE sets trtol to 1 in any deck that holds A devices, which doubled the
time points of the transistor cycles against the block benches at trtol 7.
The loop decks now set ``xtrtol=7`` and use KLU, which cut the transistor
deck from 3.4 to 1.5 CPU-seconds a simulated ns at tt. The ring ran at
800.12 MHz against 800.33 MHz at trtol 1.

5.13 Late alignment stop
------------------------

The transistor cycles stopped for alignment at 102 ns, a time set for a
harness that put the presets on the bank 55 to 75 ns late. With the presets
applied from the start the ring sits at 800.1 MHz within 16 ns, so the stop
is now at 62 ns and the alignment checks that the two halves of its window
agree within 0.2%.

5.14 Step after the fourth cycle
--------------------------------

The reference step of the transistor cycles came after the fourth loop
cycle, where the plan sets it after the second. It now comes after the
second, and the spur and the power are taken over the four reference cycles
that end on the stepped edge.

5.15 Fine units kicked at the start of the transistor cycles
------------------------------------------------------------

With the segmented fine bank the transistor cycles read the ring 1.40 to
1.77 MHz fast at the presets at the three corners, against 0.13 MHz at tt
with the binary bank, and the model's agreement rose to 27, 37 and 39% at
tt, ss and ff (``signoff sim``, cells of commit 8b802d5). The logic's outputs
are 0 at the operating point and reach the presets 100 ps later, so every
run started from fine code 0. At code 0 the dump node carries the whole
fine current and sits low, and the stacked units leave saturation. When the
presets switch them to ``pctrl`` their midpoints rise and their gate
capacitance, about 120 pF on ``nfa`` behind the 179 kOhm filter, takes the
charge. A DCO deck stepped from code 0 to 1059 on band 14 at tt ran 797.4 MHz
150 ns later, where the same code from its own operating point runs
795.5 MHz, and ``nfa`` was 2.2 mV high and had recovered only 0.2 mV after
1.4 us. The loop bench now holds the presets on the code lines through the
operating point by one kit OR gate a line, on a supply of its own, so the
transistor cycles start as a loop that has run at the presets. The ring then
read 0.10 and 0.16 MHz fast at tt and ss, and the agreement was 3.5 and 7.0%
(``signoff sim``, commit d68a3a8). In the
circuit the kick follows only a large code jump, such as a warm start from
reset, and the loop tracks its slow recovery. Keeping the dump node near
``pctrl`` at every code would remove it, and is listed as pending.

5.16 Model divider edge before the reference
--------------------------------------------

The model's divider edges were taken as the first edge after each
reference edge. After the 4 tau step at ss and ff the divider edge leads the
reference node by 20 to 100 ps, because the TDC's start path delays the
reference, so the model's edge wrapped by a whole period and the agreement
failed with no divider edge within half a period. The model now takes the
divider edge within half a period either side, with a unit test of a leading
and a lagging edge.

5.17 Stale TDC code in the model after a release
------------------------------------------------

With the divider held until the warm start, the model's step runs read TDC
code 0 where 8 was set, from the first cycle on. The taps were sampled 1 ps
after the reference edge, at the same time point as the logic clock's fall,
on which ``div_rst`` now changes. d_cosim hands its queued inputs to the
logic in time order, and when one of them changes an output it shortens the
time step and clears the rest of its queue (read in ngspice's source of the
model), so the taps queued behind the clock never reached the logic, which
read them as 0 until they next changed. The model's tap samplers now switch
300 ps after the reference edge, as the TDC's flops do after the divider
edge, and the step runs read 8 again. The transistor and settling decks
sample the taps on the divider edge, some 250 ps after the logic clock's
fall.


5.18 Warm starts inside the wait after reset
--------------------------------------------

The logic now counts its settling wait from reset and holds a warm start
until the wait ends. The loop bench and the model wrote the warm start on
the fifth logic edge after reset, so with the 16-cycle library the logic
held it for 11 more cycles, released the divider that much later and closed
the loop after the cycles that the benches read as the first loop cycles.
The model's phase step then read code 4 where the sampled loop in its test
reads 8. Both now write the warm start after 12 idle cycles, once the wait
has ended, so the loop closes on the next cycle as before, and the loop
bench's alignment stop moves with it. A model test checks that the divider
is released a cycle and a half after the warm start. The transistor cycles
run 240 ns longer, and at tt they took 692 CPU-seconds against 454 before
(``signoff sim``, presets held as in note 5.15, cells of commit bc706a5).
The agreement rose from 16.6 to 18.1% in the same pair of runs, although
the divider edges after the step moved by 1.3 ps at most. The offset taken
before the step read 96.0 kHz against 87.0 kHz, and the model step rerun
with the earlier offset gives 16.9%.

5.19 Preset gates left out
--------------------------

With the dump node held at ``pctrl`` (note 2.19) a start from code 0 no
longer kicks the fine gate line, so the loop bench was run at tt with and
without the OR gates of note 5.15 (``signoff sim``, cells of commit
571e883, schematic with estimated wire loads). The table below gives the
figures of the two runs. Without the gates the ring reads 800.00 MHz at the
presets and the codes stay at 8 up to the step, so the gates are left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - OR gates on the code lines
     - Bridges straight to the lines
   * - Ring at the presets (MHz)
     - 800.13
     - 800.00
   * - Codes before the step
     - 8, 7
     - 8, 8
   * - Code change and correction at the step
     - -4, -6
     - -4, -7
   * - Reference spur (dBc)
     - -68.2
     - -61.9
   * - Power (mW)
     - 5.076
     - 5.075
   * - Agreement with the model (%)
     - 14.2
     - 11.8
   * - CPU of the transistor cycles (s)
     - 550
     - 488

5.20 Behavioural cold start past the wait
-----------------------------------------

``make loop_behav`` ran for 40 us, which has been shorter than the logic's
wait since the wait became 2048 cycles, so the deck had not reached a band
search since then. It now takes the library with the 16-cycle wait, since
its behavioural blocks have no bias line to settle, and runs 70 us. The
first such run saved every node and was killed for lack of memory at 64 us
with 23 GB resident, after 8090 CPU-seconds. The deck now saves only the
codes and the lock flag.

5.21 Start phase pinned to a bin edge
-------------------------------------

With the scored model run started at the transistor run's own phase, the
whole CI run of commit fb71d6b gave an agreement of 20.6% at ss_1v71_125c,
over the 20% limit, from a start phase of 0.01 of a bin, while model runs
at 1/6, 1/2 and 5/6 of the bin gave 8.4 to 10.1%. The reads before the step
were, as delay from the reference edge to the divider edge and code read:

.. list-table::
   :header-rows: 1

   * - Read
     - tt_1v80_27c
     - ss_1v71_125c
   * - First alignment check (left out)
     - 126.5 ps, 6
     - 162.5 ps, 6
   * - Second alignment check
     - 193.1 ps, 7
     - 242.5 ps, 7
   * - Third alignment check
     - 226.2 ps, 9
     - 278.1 ps, 9
   * - First loop cycle
     - 193.9 ps, 8
     - 234.3 ps, 8
   * - Second loop cycle, before the step
     - 193.2 ps, 8
     - 230.4 ps, 8

At ss a read of 7 at 242.5 ps and reads of 8 at 234.3 and 230.4 ps fit no
staircase, so the TDC's bins moved by at least 12 ps between the alignment
checks and the loop cycles, when the fine code began to move. The estimate
took the offset nearest the alignment reads inside the bounds that the loop
cycles allow, which is always a bin edge when the two disagree. At tt the
reads disagree by only 0.27 ps, and the loop cycles do start on the edge.

Two fixes were tried with the loop bench at all three corners.

* The alignment halved its last shift once a read passed the lock code,
  to end inside the bin. At tt the read after the half step was 9 at
  208.8 ps, next to the 7 at 193.1 ps, so the loop's bin 8 is under 16 ps
  wide there against a tau of 33.7 ps (design review TL4). The reads then
  fit no staircase of the model's equal bins, and the bench failed at tt
  and ss. The alignment was left as it was.
* The start phase now drops the alignment reads when they lie outside
  their bins by more than 2.4 ps at the offset that fits every read best,
  and takes the middle of the range that the loop cycles allow. The 2.4 ps
  is the sum of the largest differences between linear and cubic
  interpolation of the ref and div crossings of the tt run (1.06 and
  1.30 ps), so a smaller conflict is read as interpolation error. At tt the
  start stays on the edge, and at ss it moves to the middle of the loop
  cycles' range.

The whole CI run of commit 2bb8f0a then gave 17.31, 8.44 and 4.89% at tt,
ss and ff, from 0.013, 0.453 and 0.599 of a bin. The lock bin of the loop's
TDC stays much narrower than tau at tt, and the model's bins are equal, so
the agreement at tt is still set by a start on a bin edge (pending row
review_tl4).

5.22 Model agreement lost on the extracted ring
-----------------------------------------------

With the DCO's extracted layout in the loop, the loop bench's transistor
cycles still lock at tt and ss, but the agreement with the model after the
4 tau reference step rose to 60.19% at tt and 32.16% at ss, against the
20% of row model_agreement, which the schematic with estimated wire loads
met (``signoff sim signoff/gantrim.toml loop`` at each corner, commit
a4d640a). A run at tt with ``--schematic`` on the same commit, where the
DCO is its bare schematic, gave 13.78%. The table below gives the
divider-edge correction after the step in each run (the edge error of each
reference cycle less that of the first, in ps).

.. list-table::
   :header-rows: 1

   * - Run
     - Fine code after the step
     - Corrections, cycles 1 to 8 (ps)
   * - tt, bare schematic
     - 962 to 956, 955, 957
     - 0, 1.0, 7.2, 26.6, 46.8, 70.9, 84.8, 105.3
   * - tt, extracted
     - 1150 to 1144, 1143, 1142
     - 0, 0.0, -4.6, -2.3, 5.6, 21.8, 30.7, 39.1
   * - ss, extracted
     - 938 to 932, 931, 930
     - 0, -4.1, -10.6, -1.1, 6.7, 20.9, 31.9, 44.7

On the extracted ring the phase first moves the wrong way for two cycles,
and then at about half the rate that the same code change gives on the
schematic, so the model, whose DCO follows its code at once, no longer
tracks it. A first deck that stepped the DCO from fine code 1150 to 1142
and looked at ``pctrl`` alone found it settled within about 10 ns, and the
ring period 130 ns later at its static value. The ring's frequency in each
10 ns of the loop run showed the cause: after every code change it first
overshot downwards, by 0.97 MHz for the change from 1152 to 1150, and then
crept back over 50 to 100 ns, and the ring at the presets ran 0.96 MHz fast
of the dco bench's figure. The control lines of the drawn fine bank put
charge on the bank's own sink nodes and filtered gate lines at every edge
(failure note 2.28).

In the whole CI run of commit dafd311 the loop bench at ff_1v89_m40c did not
finish. Its transistor cycles on the extracted ring ran for over 46
CPU-minutes without writing a result, where the same stage took about 10
CPU-minutes on the schematic with estimated wire loads, and the bench was
stopped by its 55-minute limit, so rows lock_corners, reference_spur, power
and model_agreement had no figure at ff.

With the control lines redrawn the loop bench gave 11.0% at tt, 30.2% at ss
and 7.6% at ff with the model's bins tau apart as before, and its
transistor cycles at ff took 773 CPU-s (``signoff sim`` on the drawing of
commit 2b6ffca with the binary bits 2.25 um lower, a placement that failed
DRC). The miss at ss has the cause of failure note 5.23.

5.23 Alternating TDC bins in the agreement step
-----------------------------------------------

At ss the model still differed from the transistors by 30.2% after the
reference step on the redrawn DCO. The ring's static gain matched the
model's table within 3% (0.65 MHz for the change from 940 to 934), but the
model's first read after the step was code 3 where the transistors read
4, and from there the two loops took different codes. The TDC's bins are
not tau wide. The loop bench's TDC run, with the 16 tap nodes saved, shows
taps 41 to 43 ps apart at ss, but codes 6 and 12 never read and codes 5, 7,
13 and 15 read over 50 ps or more of its 25 ps staircase. The flip-flops that
sample a falling tap switch about 28 ps later than those that sample a
rising one (20 ps at ff), so the bins alternate near 70 and 13 ps at ss,
59 and 6 ps at tt and 44 and 9 ps at ff, and the lock code's bin is a narrow one (design
review TL4, not mended here). The model took its thresholds tau apart, and
the alignment moved the reference by whole multiples of tau, so the
transistor run sat 0.01 bins above a threshold that the step then moved to
within 1.6 ps of the next.

The loop bench now takes the 16 thresholds from the tap times of its own
TDC run and two flip-flop offsets, one for each sense of tap, bounded by its
staircase (``fit_thresholds``), and gives them to the model run and to the
start-phase fit. The alignment starts two cycles earlier and makes five
code checks, each aimed from the reads so far where the next read narrows
the offset between the bench's thresholds and the loop's TDC most, the
last into the middle of the lock code's bin (``best_aim``). The start phase
is given in widths of the lock bin from the delay, so that a start in the
wide bin below the narrow lock bin is placed right. The reads at the
stepped edge and the one after it, which come before the loop's answer
reaches the ring, bound the start phase with the loop cycles before the
step. With the thresholds alone the loop bench gave 9.9, 33.6 and 11.3% at
tt, ss and ff (commit f392e4f, the start at ss still on the threshold), with
the aimed checks 14.4% at ss and 20.2% at tt (commit 9113ba5 and its
successor), and with the reads after the step 7.8, 14.4 and 12.0% (``signoff
sim``, commit d422e69).

The loop's own TDC does not keep the bench's bins exactly. At tt it read
code 6 from 127 to 140 ps and code 7 from 141 to 177 ps, where the bench's
bin 6 is 6 ps wide, so the aimed checks ended in code 7, not 8, and the
start-phase fit leaves its reads up to 15.5 ps outside their bins, against
the bench's limit of half a tau (16.8 ps). The bins of the TDC itself are
the mend (design review TL4).

The model bench shares the TDC run, and in the whole CI run of commit
f349c85 it fitted the thresholds too, although it spaces its own by tau.
Under the planted fault tdc_long_taps the taps were too slow to move
within half a reference period, the fit stopped the bench, and the fault
gave no bandwidth figure instead of a low one, so it was not caught. The
model bench now takes tau and the code centres alone.

