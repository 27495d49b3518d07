.. ---------------------------------------------------------------------------
.. crossings.rst  leaf blocks at the corner crossings
.. ---------------------------------------------------------------------------

=================
Corner crossings
=================

1 Crossings
===========

The sign-off corners pair slow transistors with the hot end, low supply and
high passives, and fast transistors with the cold end, high supply and low
passives. Each leaf block's shortest bench is also run once at the crossings
that the specification's ranges allow and the corners leave out. The slow and
fast crossings keep the passives corner that the sign-off corner gives the
same transistors, so only temperature and supply move. The table below lists
the crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_1v71_m40c_rchigh
     - ss
     - 1.71
     - -40
     - high
   * - ff_1v71_125c_rclow
     - ff
     - 1.71
     - 125
     - low
   * - tt_1v80_27c_rclow
     - tt
     - 1.80
     - 27
     - low
   * - tt_1v80_27c_rchigh
     - tt
     - 1.80
     - 27
     - high

``make crossings`` runs outside CI. For each crossing it writes the lines of
the kit's section for the transistor corner with the res and cap parameter
files of the passives corner, as signoff writes a corner header, and runs the
benches two at a time. The last sweep, in a detached worktree of commit
9a02745 with other runs beside it, took 23 minutes of wall time and 44
CPU-minutes.

2 Benches
=========

The table below gives the bench that is run for each block. The targets are
the specification's rows for the DCO, and the first-cut targets of the
architecture (section 2, with the DCA range and the 1% margin of section 5)
for the other blocks.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - bias
     - ``benches/bias_check.spice``
     - unit current after start-up and after a power-down pulse
   * - dco
     - ``benches/dco.py --own-temperature``
     - bands, overlap and fine step at the crossing's own temperature
   * - tdc
     - ``benches/tdc_tb.spice``
     - tap delay, 16-tap range, bubbles and unsettled samples
   * - divider
     - ``benches/divider_tb.spice``
     - largest distance of the measured ratio from N, over N 12 to 16 at 800
       MHz and 1.15 GHz
   * - dca
     - ``benches/dca_tb.spice``
     - duty at codes 0 and 63, range and largest step at 800 MHz
   * - outbuf
     - ``benches/outbuf_tb.spice``
     - 20-80% rise and fall at 200 fF
   * - averager
     - ``benches/averager_tb.spice``
     - ripple and settling to 1%
   * - comparator
     - ``benches/comparator_tb.spice``
     - decision time at 10 mV, decision errors, trim step and trim range

The DCO run measures the tuning at one temperature only, so it gives no
headroom, which needs the tuning at -40, 27 and 125 C. It took 118 to 176
CPU-seconds at each crossing.

3 Results
=========

The bias, DCO, divider and output buffer meet their targets at every
crossing, and the TDC does at every crossing where its run finished. The DCA
cannot reach 50% duty at slow and cold, the averager and the comparator miss
some targets, and two runs failed (the TDC at fast and hot, the comparator at
slow and cold). The table below gives every figure against its target, from
the sweep of commit 9a02745 (schematic with estimated wire loads).

.. include:: crossings_table.rst

The DCO's figures also meet the span targets of the architecture (section
3): band 0 at fine code 2047 gives 998.3 MHz at ss_1v71_m40c_rchigh (at least
965 MHz at ss), and band 63 at fine code 1024 gives 466.9 MHz at
ff_1v71_125c_rclow (at most 522 MHz at ff).

3.1 DCO on the extracted layout
-------------------------------

The DCO is now drawn, and ``make crossings`` runs its bench on the extracted
layout (``build/layout/dco_extracted.spice``) with the schematic bias cell.
The table above still holds the schematic sweep. The table below gives the
DCO's four runs on the extracted layout of commit 2b6ffca, where the fine
bank's control lines enter from the top edge (failure note 2.28), made with
``benches/run_corner.sh`` on commit 9113ba5, two at a time beside other
runs, in 114 to 169 CPU-seconds each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - ss_1v71_m40c_rchigh
     - ff_1v71_125c_rclow
     - tt_1v80_27c_rclow
     - tt_1v80_27c_rchigh
   * - band_low_mhz
     - <= 600
     - 171.7
     - 387.8
     - 364.4
     - 195.4
   * - band_high_mhz
     - >= 800
     - 1152
     - 1788
     - 1690
     - 1430
   * - band_overlap_pct
     - >= 25
     - 87.94
     - 77.52
     - 82.84
     - 87.13
   * - fine_step_khz
     - <= 250
     - 220.7
     - 163.3
     - 184.6
     - 222

The range, overlap and fine step hold at every crossing. Band 0 at fine code
2047 gives 1152 MHz at ss_1v71_m40c_rchigh (at least 965 MHz at ss), and band
63 at fine code 1024 gives 476.6 MHz at ff_1v71_125c_rclow (at most 522 MHz at
ff). The first drawing, on commit a4d640a, gave a largest fine step of
278.1 kHz at ss_1v71_m40c_rchigh; its control lines crossed the bank's sink
nodes (section 4).

4 Misses
========

The table below lists every case where a block stopped working or missed its
target at a crossing, with what was done about it.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Action
   * - tdc
     - ff_1v71_125c_rclow
     - the last transient, which gives the tap delay and the power, ended
       with timestep too small at its stop time, so the run failed, as in
       the sweep of commit c89bad7. The figures printed before the abort
       were a tap delay of 32.6 ps, a range of 510 ps and 67.5 uW. In
       single runs of that transient, the sparse solver instead of KLU let
       it finish at this crossing but failed the same way at
       ss_1v71_m40c_rchigh. With KLU a stop time of 40.25 ns failed at this
       crossing; with the sparse solver, stop times of 40.15, 41 and 45 ns
       and the gear method failed at 40.15 to 40.3 ns at both crossings; a
       5 ps step limit had failed at ss_1v71_m40c_rchigh before. The bench
       was left as it was (failure note 3.4).
     - listed as pending
   * - dco
     - ss_1v71_m40c_rchigh
     - largest fine step 278.1 kHz on the first extracted layout (commit
       a4d640a), where the control lines crossed the fine bank's sink nodes
       and filtered gate lines (failure note 2.28)
     - mended in the layout: 220.7 kHz on commit 2b6ffca, kept as a row
   * - averager
     - every crossing
     - the bench placed the comparator with the ports it had before the zero
       input and trim, so no run started
     - mended in the bench, with zero held low and the trim at mid code, and
       kept as a row
   * - dca
     - ss_1v71_m40c_rchigh
     - duty 55.3% at code 0 and 71.0% at code 63 from a 52.4% input, so 50%
       is out of reach, and a largest step of 0.304%
     - listed as pending
   * - dca
     - tt_1v80_27c_rchigh
     - range 11.8%
     - listed as pending
   * - averager
     - tt_1v80_27c_rclow
     - ripple 0.63 mV
     - listed as pending
   * - averager
     - ss_1v71_m40c_rchigh, tt_1v80_27c_rchigh
     - settling in 156 and 166 ns
     - listed as pending
   * - comparator
     - ss_1v71_m40c_rchigh
     - the trim levels run from +94.4 mV at code 0 to -95.8 mV at code 31,
       with 10.5 mV between codes 0 and 1 and two codes that step the wrong
       way (code 16 above code 15, code 29 above code 28); 21 of the bench's
       measurements found no output edge, so the run failed and printed no
       figure
     - listed as pending
   * - comparator
     - ff_1v71_125c_rclow
     - trim range -57.8 to +57.8 mV
     - listed as pending
   * - comparator
     - tt_1v80_27c_rclow, tt_1v80_27c_rchigh
     - trim step 4.81 and 4.68 mV
     - listed as pending
