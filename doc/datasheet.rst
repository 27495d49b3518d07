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

The DCO is drawn in Magic (section 2.2.1), and no other block is drawn. The
figures of the ``dco`` and ``carry`` benches (section 2.2), of the ``ring``
bench (section 2.2.1) and of the loop bench's transistor cycles (section 5)
come from the DCO's extracted layout, with the other blocks on their
schematics with junction areas and estimated wire loads. The figures of the
bias, TDC, divider, output blocks and duty bench (sections 2.1, 2.3, 2.4, 3
and 8) come from those schematics, as do the tuning curves, the full
transistor warm start of section 5 and the phase-noise plot, which were run
before the DCO was drawn. The loop dynamics (section 6) and the jitter
(section 7) come from the phase-domain model on the model bench's block
measurements of the schematic, in a run before the DCO was drawn, and the
jitter is an estimate. The loop bench's agreement (section 5) compares its
transistor cycles with the phase-domain model. The logic's figures
(section 4) come from its bench around a plant model and from its routed
flow.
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

The ring has three starved inverters with a 6-bit binary MIM bank of 63 units
on each node (a higher coarse code is a lower frequency) and an 11-bit fine
current bank added to a base of five units (a higher fine code is a higher
frequency). Each coarse unit is a 1.57 um MIM of about 5 fF, and the fixed
load of a node is a 3.0 um MIM of about 18 fF, to which the drawn bank and
wiring add about 55 fF (failure note 2.24). While a coarse bit is 0, a pfet
across its MIM group holds the switched plate at the ring node, so the ring
settles within 20 ns of a band change. The DCO is drawn in Magic (section
2.2.1), and its figures below come from the extracted layout.

Bits 5 to 0 of the fine bank are binary groups of one-LSB units. Bits 10 to 6
are decoded in the logic into 31 thermometer lines, each registered on the
same edge as the binary bits, and each line switches one equal unit of 64 LSB,
so a segment carry exchanges one unit for the 63 LSB units and a code change
switches only the lines that change. The cell holds no kit gate (failure note
2.18). The mirror devices of the fine bank are two nfets of
L = 20 um in series, and their references are single pfets of W/L 20/20 um,
so that every carry holds within one LSB under mismatch (failure note 2.15).
While a unit or a bit is off, its current is steered into ``pdump``, which an
amplifier of lvt pfets holds at ``pctrl`` at every code through a pfet that
sources the off current, with a 10 uA keep-alive. Every unit, segment and
binary, has a cascode between its mirror stack and its switches, so the
drains of the stacks do not follow ``pctrl`` across the fine range. A jump
of the fine code from 0 to 2047 moves the fine gate line by -0.14 mV at tt,
-0.20 mV at ss and -0.10 mV at ff, against +1.78 mV before (failure note
2.19). The amplifier and the cascode line add about 36 uW at tt. ``nbias``
and the gate line of the fine units each pass a low-pass of two res_high_po
resistors (161 kOhm at tt) where they enter the ring's mirrors, which are
4 um long, to keep the bias's flicker off the control lines (failure note
2.9). The ``nbias`` line carries about 19 pF and the fine gate line about
100 pF (18 pF of MIM and 82 pF of unit gates), a time constant of about
15 us.

The table below gives the figures of the ``dco`` bench at each corner over
-40, 27 and 125 C, from the whole CI run of commit f349c85 (extracted layout
of the DCO, schematic of the bias cell). The search is decided on the logic's
integer window counts, and where two bands miss by one count or less of each
other both are rated (design review FL4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
     - Limit
   * - Lowest band (MHz)
     - 270.6
     - 191.1
     - 394.4
     - at most 600
   * - Highest band (MHz)
     - 1544
     - 1152
     - 2034
     - at least 800
   * - Band 0 at fine code 2047, slowest temperature (MHz)
     - 1544
     - 1152
     - 2034
     - at least 965 at ss (plan)
   * - Band 63 at fine code 1024, fastest temperature (MHz)
     - 348.8
     - 241.9
     - 519.2
     - at most 522 at ff (plan)
   * - Band overlap (%)
     - 81.2
     - 80.3
     - 80.8
     - at least 25
   * - Largest fine step (kHz)
     - 227.6
     - 220.4
     - 232.9
     - at most 250
   * - Fine headroom over drift
     - 2.69
     - 1.76
     - 8.59
     - at least 1.2
   * - CPU time (s)
     - 370
     - 407
     - 393
     - 

The ``carry`` bench measures the frequency step at every carry of the band
that 800 MHz uses at tt, with the kit's mismatch drawn by five fixed seeds.
It finds the band by the logic's search rule and takes the steps from
operating points of ``pctrl`` at each code, scaled by the band's own
transient runs. The table below gives its figures from the whole CI run of
commit f349c85 (extracted layout of the DCO, the kit's mismatch on its
devices). The band is 16 in every
sample.

The largest step is printed with its fine code and the LSB at the lock code.

.. list-table::
   :header-rows: 1

   * - Sample
     - 1
     - 2
     - 3
     - 4
     - 5
   * - Lock code
     - 1140
     - 1135
     - 1148
     - 1051
     - 1185
   * - LSB at the lock code (kHz)
     - 126.6
     - 126.6
     - 124.7
     - 130.6
     - 125.5
   * - Largest carry step (kHz)
     - 229.2
     - 227.6
     - 218.1
     - 236.2
     - 222.1
   * - at fine code
     - 7
     - 1
     - 3
     - 15
     - 3

The largest nominal steps sit near fine code 0, where the LSB of a band
is largest, not at the segment carries. The tuning curves at tt are in
``doc/plots/dco_tuning_tt.png``, from a run of the ``dco`` bench at tt with
``--plot`` outside signoff, with the kit's start-up file, on the six-bit
coarse bank of commit 771b403 before the fine bank was segmented and before
the DCO was drawn (schematic with estimated wire loads). Its band 0
at full code ran 1358 MHz there, against 1544 MHz on the extracted layout
of the present cell, so the plot shows the curves' shape and not today's
frequencies.

2.2.1 Layout
~~~~~~~~~~~~

The DCO is drawn by Magic scripts in ``layout/``, one for each part and one
for the top cell, which place the kit's devices and draw their wires at
explicit coordinates. ``make layout`` builds the layout, extracts it with
``signoff extract`` and joins parallel fingers into multiplied devices
(``layout/merge.py``), keeping every capacitance, so that the benches
simulate fewer devices. Each part was checked for DRC and LVS on its own
against a partial schematic cut from the DCO's (``layout/partial.py``)
before the top cell joined them. The table below gives the parts.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Size (um)
   * - ``dco_ring``
     - three starved stages with their fixed loads, the control mirror and
       the output pair
     - 54.6 by 44.9
   * - ``dco_coarse``
     - one coarse bank (63 unit MIMs, six switches and six holders), placed
       once on each ring node
     - 24.64 by 34.65
   * - ``dco_units``
     - the 31 segment units with their cascodes and switches
     - 365.0 by 68.95
   * - ``dco_binary``
     - binary bits 5 to 0 as 63 units and a dummy, with cascodes, switches
       and inverters
     - 336.36 by 66.7
   * - ``dco_bias``
     - the fine bank's references, the filters and the dump amplifier
     - 201.0 by 289.37
   * - ``dco``
     - the top cell
     - 954.36 by 426.32

The ring sits at the top left with the three banks stacked to its right, so
that each node's jog to its bank is under 40 um. The fine bias, the units and
the binary bits form a row below, and the six static lines (``pctrl``,
``pdump``, ``nbf``, ``nfb``, ``nfa``, ``ncas``) run in a channel between the
rows. The units and the binary bits are placed against the channel, and their
37 control lines enter them from the top and rise on metal3 over the free
area to the cell's top edge, where the ports are. A control line therefore
crosses no long device, cascode source or filtered bias line of the banks,
whose charge from a switching edge would take tens of ns to drain (failure
note 2.28). The supplies come from two metal5 rings through metal4 verticals
between the parts. The fine bias is about four times as tall as the other
parts of its row, and the areas below the banks and right of the ring are
left empty, so the cell is not compact.

``signoff run signoff/dco.toml`` judges the drawn block alone: DRC in the
kit's KLayout deck and in Magic's full rules, LVS with netgen, and the
``ring`` bench on the extracted netlist. The bench feeds ``nbias`` from a
copy of the bias cell's output diode carrying four 20 uA units, so that no
undrawn cell is in it. The bias cell gives 17.8 to 22.8 uA a unit over the
sign-off corners and temperatures (``benches/bias_check.spice`` run by
``benches/run_corner.sh``), so the bench's figures lie within about 10% of
the ring on its own bias. The whole CI run of commit f349c85 ended SIGNOFF
PASS with the figures below, the same as on the first drawing (commit
858494a), where the schematic runs are ``signoff sim`` with ``--schematic``
on commit 858494a.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
     - Limit
   * - Band 0 at full fine code, extracted, lowest over temperature (MHz)
     - 1472
     - 1138
     - 1906
     - at least 800
   * - The same on the schematic (MHz)
     - 2343
     - 1779
     - 3093
     -
   * - Extracted against schematic
     - 0.628
     - 0.640
     - 0.616
     -

The extracted netlist holds 9.35 pF of wiring capacitance. Most of it is on
the filtered bias lines ``nbf``, ``nfa`` and ``nfb`` (0.9, 1.5 and 1.8 pF),
which includes the fringe of the filter MIMs' top plates over their own
bottom plates that Magic's tech file counts beside the MIM device, about 4%
of each filter MIM. Each ring node carries 53 to 59 fF (failure note 2.24).
The planted fault ``layout_coarse_via`` leaves off, in the bank's script, the
via that joins the upper half of bit 5's array to its switch, and LVS
catches it. ``doc/plots/dco_layout.png`` is the top cell drawn by
``layout/plot.py`` (KLayout) from the layout that ``make layout`` built on
commit 2b6ffca.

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

The thresholds alternate in spacing, because the flip-flops sample a falling
tap later than a rising one. The loop bench's TDC run, with the tap nodes
saved and two flip-flop offsets fitted to its staircase, gives bins near 59
and 6 ps at tt, 70 and 13 ps at ss and 44 and 9 ps at ff, the lock code's
bin being a narrow one (failure note 5.23, design review TL4). The loop
bench's agreement run takes these 16 thresholds. The model bench still
spaces its thresholds by tau (design review TL3).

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

Of its 256 states, 240 lie off the count cycle at N = 16 and 208 at
N = 12, and the counter keeps such a state until it is reset, so the logic
holds it in reset from its own reset until the band search (section 4.1).
The model and loop benches start the divider with every qb node low by an
initial condition, hold rst from t = 0 and release it between clock edges.
The divider must then count exactly N clock edges to its first div edge and
between the next two, at N = 16 and 12, and every qb node must read low at
the first time point. A free run from the same state with no reset must
give at least twice as many div edges in 48 clock cycles as the count cycle
does, or the bench fails. The table below gives these figures from the
model bench in the whole CI run of commit 03300d3 (schematic). The loop
bench's runs of the same commit gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - Clock edges to the first div edge, N = 16
     - 16
     - 16
     - 16
   * - Clock edges to the first div edge, N = 12
     - 12
     - 12
     - 12
   * - div edges in 48 cycles of the free run, N = 16
     - 21
     - 21
     - 21

3 Output blocks
===============

The DCA is two current-starved inverters whose rising and falling strengths
are set by a 6-bit code. The output buffer is four tapered stages for 200 fF.
The averager is a two-pole res_high_po and MIM filter with a res_high_po
VDD/2 reference, and the comparator is a StrongARM latch with a zero input, a
5-bit offset trim and a NOR latch. The table below gives their figures at tt
from their own benches.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
   * - DCA
     - duty at codes 0, 32 and 63 at 800 MHz
     - 44.2, 50.8 and 57.1%
   * - DCA
     - largest step
     - 0.229% (0.287% at ss_1v71_125c)
   * - Output buffer
     - 20-80% rise and fall at 200 fF
     - 60.5 and 53.4 ps
   * - Averager
     - ripple and settling to 1%
     - 0.35 mV and 132 ns
   * - Comparator
     - decision at 10 mV
     - 0.657 ns
   * - Comparator
     - largest trim step and range
     - 4.74 mV, -67.1 to +66.9 mV
   * - Comparator
     - offset under mismatch, 13 samples, before the trim
     - sigma 15.0 mV

The output buffer, averager and mismatch figures are from the first landing
and were not retaken with the trim.

3.1 Comparator
--------------

The comparator is strobed by the logic every 8 reference cycles, and its
decision is 1 when ``inp`` is above ``inn``. The table below lists its ports.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - strobe, the latch decides on the rising edge
   * - zero
     - in
     - switches the ``inp`` gate to ``inn``, so the decision shows only the offset
   * - trim_4 .. trim_0
     - in
     - offset trim, a higher code lowers the decision level
   * - inp, inn
     - in
     - averaged output and VDD/2 reference
   * - out
     - out
     - decision, held until the next strobe

While zero is asserted, a transmission gate connects the ``inp`` side of the
input pair to ``inn``, and a matching gate that never conducts loads the
``inn`` side alike. The trim places five pairs of unit nfets beside the input
pair, with the input pair's length and 2 um fingers. A resistor ladder of
unit res_high_po segments gives each bit b two taps 2^b units either side of
VDD/2, and the bit selects, through transmission gates at the pair's gates,
which side of the latch takes the upper tap, so no switch sits in the legs.
Each pair is driven symmetrically about VDD/2, so its current difference is
close to linear in the tap voltage. The trim step is a resistor ratio times a
device ratio times VDD, so it follows the supply. Every tap is held by a MIM
capacitor against the kickback of the strobe.

The bench takes decision levels with both inputs ramped about VDD/2 at a
100 MHz strobe, to within 0.2 mV, at codes 0 to 4, 29 to 31 and both sides of
every carry into bit 2 and above. The range is measured from the trim's
centre, halfway between codes 15 and 16. The decision time is taken at code
16 with 10 mV at the input, and with zero asserted code 0 must decide 0 and
code 31 must decide 1 against 100 mV of the opposite sign at the input.

The table below gives the trim at each corner (the comparator bench at the
three corners as ``make comparator_corners`` runs it, schematic with
estimated wire loads, no mismatch).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - decision time at 10 mV (ns)
     - 0.657
     - 0.910
     - 0.473
   * - largest step (mV)
     - 4.74
     - 4.14
     - 4.65
   * - range below the centre, code 31 (mV)
     - -67.1
     - -61.0
     - -69.0
   * - range above the centre, code 0 (mV)
     - +66.9
     - +60.8
     - +69.4
   * - decision level at the centre (mV)
     - 1.00
     - 0.30
     - 1.37

The plan is a step of at most 4 mV and a range of at least +-60 mV at every
corner. The ladder is set for the range at 1.71 V, and the range is met at
every corner. The step misses by up to 0.74 mV, because it follows VDD,
10.5% from ss to ff, where the plan leaves 3.3% (failure note 4.10). A
6-bit trim or a ladder on a supply-independent reference would meet both.
This is open with the duty loop.

3.2 DCA
-------

The DCA code steers a binary DAC of repeated unit legs between the two
starved inverters, and a higher code raises the duty cycle. Its code devices
are single fingers of 2.4 um (pfet) and 1.44 um (nfet), which set the range.
The table below gives the duty of the DCA output at 800 MHz at each corner
(``make dca_corners``, schematic with estimated wire loads). The largest
step is taken across codes 0, 1, 15, 16, 31, 32, 33, 47, 48, 62 and 63, which
include every major carry.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - duty at codes 0, 32 and 63 (%)
     - 44.2, 50.8, 57.1
     - 43.8, 52.6, 61.0
     - 42.3, 48.6, 54.7
   * - range (%)
     - 12.9
     - 17.2
     - 12.5
   * - largest step (%)
     - 0.229
     - 0.287
     - 0.210
   * - smallest step (%)
     - 0.156
     - 0.219
     - 0.167

The largest step lies within its 0.19 to 0.3% plan at every corner. The
range is close to ±6% at tt and ff and ±8.6% at ss_1v71_125c, where the
starved edges are slowest. Narrower code devices would take the largest step
at ff_1v89_m40c, now 0.210%, towards its 0.19% floor.

4 Logic
=======

4.1 Registers
-------------

The logic runs on the inverted reference. The table below lists its
registers on the synchronous bus, with the bit of each field in brackets and
the value read after reset.

.. list-table::
   :header-rows: 1
   :widths: 8 12 60 10

   * - Address
     - Register
     - Fields
     - Reset
   * - 0
     - CONTROL
     - enable [0], start calibration [1], warm start [2], duty enable [3].
       Start calibration and warm start are commands and read as 0.
     - 0x0000
   * - 1
     - DIVIDE
     - N preset [4:0], from 12 to 16 (other values are refused and the old
       value is kept), N on the divider [12:8] (read only)
     - 0x1010
   * - 2
     - GAIN
     - Kp to acquire [2:0], Ki to acquire [5:3], Kp to track [8:6], Ki to
       track [11:9], lock count in fours [15:12]
     - 0x8B1E
   * - 3
     - STATUS
     - locked [0] (also cleared by a stopped reference), loss of lock [1]
       (sticky, cleared by any write), calibration failed [2], busy [3],
       lock timeout [4]
     - 0x0000
   * - 4
     - BAND
     - chosen coarse code [5:0] (read only), band preset for a warm start
       [13:8]
     - 0x2020
   * - 5
     - FINE
     - fine code [10:0] on read, integrator preset for a warm start on
       write
     - 0x0400
   * - 6
     - DUTY
     - DCA code [5:0] on read and override code on write, trim code [12:8]
       (read only), tracking [14] (read only), override [15]
     - 0x1020

The presets in DIVIDE, BAND and FINE act only on a command, so they can be
written while the loop is locked. Every reset starts a settling wait of 6144
reference cycles (122.9 us, 8.2 time constants of the fine gate line), which
runs once whatever the first command is. A start-calibration command takes
the N preset and runs a band search once the wait has ended, and a write
during a search aborts it and starts a new one. A warm-start command takes
all three presets at once, and the codes it took are held on the bank while
it waits for the end of the same wait. It then restarts the divider and
closes the loop. An enabling
write of CONTROL with no command bit set also starts a band search. The
search keeps its last trial on the bank until the chosen band replaces it.

The divider output ``div_rst`` is asserted from reset, while the loop is
idle and through the settle wait, because the divider's twisted-ring counter
keeps a power-up state off its count cycle until it is reset. It is released
on the reference edge that starts the band search, four cycles before the
first count. A warm start asserts it for one cycle and releases it on the
reference edge that starts acquisition, since a new N applied to a running
counter can leave the cycle. If an acquisition, or a relock after loss of
lock, has not locked within 8192 cycles (164 us), the loop stops with
calibration failed and lock timeout set and busy clear. The bound is five
times the slowest capture seen, a 5.2% start at the slow corner's loop
gain, which the logic bench locks in 1606 cycles. Any start command clears
both flags.

The logic runs on the reference, so a reference that stops also stops the
sequencer, which would stay in LOCKED with its codes frozen while the ring
runs free. A stop detector clocked by the divider output therefore counts
the divider edges since it last saw a reference cycle, through a two-flop
synchroniser of a 3-bit Gray count of reference cycles. After 8 divider
edges with no reference edge it sets a stop flag, which clears ``locked``
and the locked bit of STATUS directly, with no logic clock edge. In lock the
divider runs at the reference rate, so locked falls within 11 divider edges
(about 220 ns) of the last reference edge, the synchroniser included. While
the reference is stopped, STATUS reads locked, busy and loss of lock clear,
and the bus takes no write. When the reference returns, the flag reaches
the logic clock through a second synchroniser and is taken as a loss of
lock, so the sticky loss-of-lock flag is set on the third rising edge of
the logic clock.
Acquisition then restarts on the same band with the integrator reloaded
from the last locked code, as after any loss of lock. The stop flag clears
after 4 reference cycles, by which time the sequencer has left LOCKED. The
divider is held in reset through the settling wait and between a search
and acquisition, and a search gives at most 3.2 divider edges a reference
cycle (at ff and N = 12), so the detector flags nothing while the
reference runs.

A reference that stops during the settling wait, the band search or
acquisition also sets the stop flag, but its return is taken as a loss of
lock only in lock. The sequencer then goes on from the step at which it
stood, so a band trial that spans the stop can count wrongly and end in a
wrong band or a calibration failure. No logic bench case stops the
reference outside lock, and no case checks the 4-cycle hold-off of the stop
flag.

Each Kp field counts quarters from 0 to 7/4, and each Ki field k gives
2^-(k+1). The reset gains are Kp = 3/2 and Ki = 1/16 while acquiring and
Kp = 1 and Ki = 1/64 while tracking, and lock is declared after 32 cycles.
While the slip count is not zero the error is forced to 8 with its sign,
and each step of the count moves the integrator by 32 codes. This frequency
term damps the capture of a band-search miss and nets to zero once the count
has unwound (failure note 1.10).

4.2 Duty loop
-------------

The duty loop runs while duty enable is set. It takes one comparator
decision every 8 reference cycles, and the table below lists its signals.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Signal
     - Direction
     - Function
   * - compare
     - in
     - comparator decision, 1 when the averaged output is above VDD/2
   * - compare_clk
     - out
     - comparator strobe, high for one logic cycle every 8 cycles
   * - zero
     - out
     - shorts both comparator inputs to the VDD/2 reference
   * - trim[4:0]
     - out
     - comparator offset trim, a higher code lowers the decision level
   * - dca[5:0]
     - out
     - DCA code, a higher code raises the duty cycle

The strobe rises on a reference edge and the decision is taken on the next
logic edge, 10 ns later. Each code change therefore has 150 ns to settle in
the averager before the next strobe. The loop first asserts zero and
searches the trim code from its top bit for the step at which the decisions
change sign. It then releases zero and searches the DCA code in the same way
against the averaged output. From then on each decision moves the DCA code
by one step, down when the output is above VDD/2 and up otherwise, so the
code alternates between the two codes on either side of 50%. Every 4096
decisions the trim is searched again with the DCA code held, to follow the
offset's drift with temperature. The searches take 11 decisions (1.76 us).
In the clkgen top, zero is tied low and the trim is held at code 16, so the
comparator's offset is not trimmed.

A DUTY write with the override bit set puts the written code on the DCA and
holds the loop in reset. Clearing the bit restarts the loop from the trim
search. With duty enable clear, the trim code is 16 and the DCA code is 32.

4.3 Verification
----------------

The logic bench (``make logic``) closes the loop around a plant model. Its
plant steps the divider's own counter state, and the bench starts the
divider from each of the 240 power-up states off the count cycle at N = 16
and the 208 at N = 12, every one of which calibrates and locks. It has a
case for each register, one for each of the design review's findings FL7 to
FL10, CP4 and TL9, the end-band cases of the calibration-failure rule
(failure note 1.7), a warm start and a relock that cannot lock and end in
the timeout 8194 cycles later, and sweeps of starts up to 5.2% off at the
three corners' loop gains. The logic bench of the whole CI run of commit
c2c2bc4 passed all 36 cases. Its plant comparator has a trim step of 3.75 mV and its
DCA a step of 0.25% from 48.6% at code 32. The table below gives the duty
cases of that run, each run for 4400 decisions with one repeated trim
search.

.. list-table::
   :header-rows: 1

   * - Comparator offset
     - Trim code
     - DCA codes while tracking
     - Duty
   * - +45 mV
     - 4
     - 37 and 38
     - 49.85 and 50.10%
   * - -45 mV
     - 28
     - 37 and 38
     - 49.85 and 50.10%

The stock OpenROAD flow (``make flow``) routes it with no violation, and the
worst slacks of the same commit's run are +1.225 ns for setup and +0.196 ns
for hold at
``ss_n40C_1v60`` and ``ff_n40C_1v95`` with a 5% derate.

Three cases cover the stop detector. The first stops the reference for
2 us while the loop is locked at N = 16. The second runs a band search at
N = 12 on a plant ring whose first trial gives 3.2 divider edges a reference
cycle, so every trial is fast and the search ends in calibration failure.
The third checks that no stop was flagged in any other case, while the
reference ran. The table below gives their figures from ``make logic`` with
the detector, which passed all 43 cases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - locked low after the last reference edge
     - 200.3 ns (11 divider edges)
   * - STATUS while the reference is stopped
     - 0x0000
   * - Rising edge of the logic clock after the return that sets loss of lock
     - third
   * - Integrator reload and last locked code
     - 958 and 958
   * - Relock after the reload
     - 43 cycles, on band 6 as before
   * - Divider edges a reference cycle in the fast search
     - 3.20
   * - Longest run of divider edges with no reference edge, reference running
     - 3 (8 flag a stop)
   * - Stops flagged with the reference running
     - 0 in 1,121,313 divider edges

The flow bounds each direction of the crossings between the logic clock
and the divider clock at 5 ns, and the stop flag's paths to ``locked`` and
``rdata`` at 10 ns, with the divider clock timed at 6.25 ns. A run of the
flow with the detector routed with no violation, and its worst slacks were
+1.589 ns for setup at ``ss_n40C_1v60`` and +0.198 ns for hold at
``ff_n40C_1v95``. Its worst crossing slack was +2.80 ns, from the stop flag
to ``rdata[0]`` at ``ss_n40C_1v60``.

5 Closed loop
=============

The loop is judged in two runs at each corner, as the README describes. A
settling run starts 7 TDC codes late around a behavioural ring and divider
fitted to the bench's own measurements at that corner, with the TDC and
every boundary gate on transistors, and must lock. Ten reference cycles on
transistors alone then start in lock in the acquisition gear and take a 4
tau step of the reference after the second cycle. The spur and the power are
taken over the four reference cycles that end on the stepped edge, and the
agreement compares the divider-edge times after the step with the model's
phase after the same step. The TDC's 16 thresholds come from the bench's
own TDC run (section 2.3), the alignment aims five code checks at them, and
the scored model run starts where the transistor run's reads of the two
cycles before the step, of the stepped edge and of the cycle after it put
the divider edge, in widths of the lock code's bin above its lower edge.
Three more runs at 1/6, 1/2 and 5/6 of the lock bin give the spread printed
beside it (failure note 5.23). The table gives the figures of the ``loop``
bench from the whole CI run of commit f349c85 (extracted layout of the DCO,
the other blocks on their schematics with estimated wire loads, and the
model for the agreement). The transistor runs start from an operating point
at the presets (failure note 5.15), and the bench places the divider's phase
itself until the logic has released it (failure note 1.9).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
   * - Band and fine preset for 800 MHz
     - 16, 1152
     - 7, 940
     - 31, 923
   * - Tap delay tau (ps)
     - 33.7
     - 42.2
     - 27.4
   * - Later switching of the flops that take a falling tap (ps)
     - 28.3
     - 27.8
     - 20.4
   * - Settling run, lock after (cycles)
     - 40
     - 41
     - 37
   * - Code change across the 4 tau step
     - -3
     - -4
     - -4
   * - Fine correction after the step (LSB)
     - -5
     - -7
     - -7
   * - Reference spur (dBc)
     - -61.8
     - -67.7
     - -58.2
   * - Power (mW)
     - 5.20
     - 4.26
     - 6.25
   * - Start phase, widths of the lock bin above its lower edge
     - -1.07
     - 0.64
     - 3.82
   * - Largest read outside its bin at the best offset (ps)
     - 15.5
     - 12.8
     - 1.5
   * - Agreement with the model from that phase (%)
     - 7.83
     - 14.39
     - 12.00
   * - Agreement at 1/6, 1/2 and 5/6 of the lock bin, largest and range (%)
     - 8.26, 2.51
     - 21.64, 14.59
     - 18.56, 3.56

The lock bin is the narrow one of the alternating pair, so a start phase
outside 0 to 1 lies in a neighbouring bin (code 7 at tt, code 9 at ff).

The full transistor warm start at tt (``make loop``, cells of commit 9a02745,
schematic with estimated wire loads) locked 38 cycles after its start at code
15, and the 20 cycles after the lock flag ran at 799.963 MHz with code 7 in
every cycle, a spur of -71.5 dBc and 5.04 mW. ``doc/plots/lock_tt.png`` shows
its TDC and fine codes.

6 Loop dynamics
===============

The loop's dynamics are judged on the phase-domain model, whose DCO table,
TDC thresholds and divider latency the ``model`` bench measures on the
schematic at each corner. The table below gives its figures from the whole
CI run of commit 2bb8f0a. The bandwidth and peaking come from dithered
trains of 4 tau reference steps in the tracking gear for N 12 to 16, at the
corner's lowest and highest loop gain g = alpha T_ref / tau over the five
output frequencies. The ramps run from lock at -40 C up to 125 C and back,
each in 1 ms, for N 12 and N 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
     - Limit
   * - Lock held through both ramps, N 12 and 16
     - 1
     - 1
     - 1
     - 1
   * - Largest TDC error on the ramps (codes)
     - 2
     - 3
     - 1
     - 
   * - Fine-code excursion on the ramps (LSB)
     - 399
     - 664
     - 111
     - 
   * - Time to lock, N 12 and N 16 (us)
     - 166.9, 166.4
     - 166.3, 174.9
     - 167.4, 165.5
     - 
   * - Slowest capture after the search (us)
     - 9.2
     - 20.3
     - 8.0
     - 
   * - Loop gain g, lowest and highest
     - 0.098, 0.104
     - 0.062, 0.067
     - 0.153, 0.158
     - 
   * - Bandwidth over N 12 to 16 (MHz)
     - 0.993 to 1.094
     - 0.637 to 0.689
     - 1.695 to 1.748
     - 0.7 to 1.3 at tt
   * - Peaking from 4 tau step trains, which hide the integral path under
       the fine code's rounding and so understate the small-signal peaking;
       the small-signal figure is not built yet (pending row
       review_tl3_tc3) (dB)
     - 0
     - 0.510
     - 0.007
     - at most 2
   * - Tap delay tau (ps)
     - 33.7
     - 42.2
     - 27.4
     - 
   * - Divider latency (ps)
     - 427
     - 520
     - 360
     - 

The time to lock counts from the release of the logic's reset and includes
the wait after reset and the six-bit band search. The 6144-cycle wait
(122.9 us) is most of it. The
capture is timed from the search's last change of the coarse code to the
lock, over the cold starts at N 12 and 16 and at -40 C, 125 C and the
corner's own temperature, and its slowest, 20.3 us, is well inside the
164 us bound on acquisition. A cold start that ends in calibration failure
gives no time.

7 Jitter
========

The jitter is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in a transient. Charge kicks at 36 phases of the
ring's cycle give the impulse sensitivity of its nodes and of its two control
lines, and ``.noise`` of the ring's devices and of the bias at the cycle's
bias points gives the sources. TDC quantization, the ring's noise and the
fine code's quantization are each shaped by the loop's transfer at the
tracking gear and integrated from 10 kHz to 25 MHz. The table below gives the
terms at 800 MHz and tt from the ``model`` bench of the same CI run.

.. list-table::
   :header-rows: 1

   * - Term
     - ps rms
   * - TDC quantization
     - 2.51
   * - Ring inside the loop
     - 11.96
   * - of which the control lines
     - 10.30
   * - DCO quantization
     - 2.36
   * - Total, root sum of squares
     - 12.45

The free-running ring gives -93.1 dBc/Hz at 1 MHz against the plan's
-100 dBc/Hz. The same budget gives 14.02 ps at ss_1v71_125c and 12.31 ps at
ff_1v89_m40c, where the specification sets no limit.

``doc/plots/phase_noise_tt.png`` shows the phase noise by source, from
``make noise`` at tt (schematic with estimated wire loads, the model's loop
transfer, cells of commit 9a02745), which gave 12.52 ps.

8 Duty-cycle correction
=======================

The ``duty`` bench drives the DCA from an 800 MHz source at 47% duty, with
80 ps edges through 50 ohm and two kit inverters, and places the output
buffer with 200 fF, the averager, the comparator and the bias cell on
transistors. The duty loop runs in d_cosim and makes its trim search, its
DCA search and two or three tracking decisions. The table below gives the
duty at ``clk_out`` from the same CI run, with the DCA at code 32 before the
loop acts and over the tracking decisions after it, worst over the five
mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v71_125c
     - ff_1v89_m40c
     - Limit
   * - Duty before correction, nominal (%)
     - 43.9
     - 33.1
     - 45.2
     - reported
   * - Duty before correction, samples (%)
     - 40.9 to 45.2
     - 26.6 to 37.0
     - 43.8 to 45.8
     - reported
   * - Duty after correction, nominal (%)
     - 49.1
     - 43.2
     - 49.3
     - 48 to 52
   * - Duty after correction, worst sample (%)
     - 47.8
     - 38.0
     - 48.6
     - 48 to 52
   * - DCA code after the search, samples
     - 59 to 63
     - 63
     - 60 to 63
     -

The DCA moves its output duty about 2.5 times as far as its input duty
(failure note 4.12), so at ss the 3% error of the source uses up its range,
and the row is listed as pending.
