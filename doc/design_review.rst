.. ---------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1 Method
========

The plan was reviewed before any circuit was drawn, by reviewers who had no
part in it and were given only the specification, the plan and the locked
limits. Each finding below was shown with a failing case worked by hand or by
a short difference-equation model of the sampled loop. A second reading of the
plan against the specification added the cases R1 to R5. No limit was changed
for any finding.

2 First review
==============

The table below lists the findings of the first review, the fix taken into the
plan, and the test or run that covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Kp = 3/4 and Ki = 1/32 with the 1.5-cycle latency give 1.8 MHz and
       1.96 dB at alpha = 2.5e-4 and tau = 30 ps, and up to 3.5 dB at
       alpha = 1.6e-4 and tau = 45 ps.
     - blocker
     - Two gears. Acquisition at Kp = 3/4, Ki = 1/32 until lock, tracking at
       Kp = 5/8, Ki = 1/256. The shift keeps the integrator.
     - Logic bench case ``gear_shift`` (fine code unchanged across the
       shift). The model's bandwidth and peaking over N and the gain spread
       are not built yet.
   * - DR2
     - A transistor run of 125 reference cycles cannot reach lock when every
       acquisition presets 1024 and restarts the divider.
     - blocker
     - Warm start. BAND and FINE are written as presets and the loop closes
       on the running divider.
     - Loop bench at tt (row lock_typical) and logic bench case
       ``warm_start``.
   * - DR3
     - No divider edges reached the logic or the model, so a cold start counts
       zero in every band.
     - serious
     - The divider output enters the logic through a kit buffer as a second
       clock, crossing by Gray code.
     - Logic bench cold-start cases at N = 16 and N = 12, and the behavioural
       cold start of the first loop. The model is not built yet.
   * - DR4
     - A 4-bit wide-range count wraps beyond a 2.5% error, and a reload of
       1024 after a ramp never relocks.
     - serious
     - A 6-bit saturating count, the acquisition gear while it is not zero,
       and re-acquisition from the last locked code.
     - Logic bench cases ``capture_4pct`` and ``relock_after_drift``.
   * - DR5
     - Chopping with one tracked code leaves the whole comparator offset.
     - serious
     - Two codes, straight and swapped, with their mean on the DCA, and an
       input pair sized for 3 sigma at most 20 mV.
     - Not built yet (duty loop and duty bench).
   * - DR6
     - The fine-step bound was referred to 800 MHz, while a target can use a
       band centred at 885 MHz.
     - serious
     - alpha at mid-code from 1.3e-4 to 2.5e-4 at every corner.
     - DCO bench figure fine_step_khz over every band that a target uses at
       -40, 27 and 125 C.
   * - DR7
     - A 150 ps agreement step is three TDC codes at ss, and the model lacked
       the flip-flops' offset.
     - serious
     - Thresholds with offset from the TDC bench, and a step of 7 tau.
     - The TDC bench prints every threshold. The model and the agreement row
       are not built yet.
   * - DR8
     - The bench budgets added to 241 CPU-minutes.
     - minor
     - Budgets of 6, 3, 10 and 15 minutes for the dco, duty, model and loop
       benches.
     - CI prints its wall time.

3 Second review
===============

The table below lists the cases of the second reading. Each was worked from
the plan, so a case can be wrong for the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a 20 mV comparator offset the straight and swapped codes diverge
       under plus-or-minus-one tracking after the search, until one saturates
       and the mean settles at the edge of the dead band (1.1% instead of
       0.3%), about 7 us after the search. A 3 us bench ends first.
     - serious
     - Planned: cancel the offset in the comparator by a trim searched with
       both inputs on VDD/2, repeated periodically, and track one duty code.
       One duty bench run must last past the divergence point.
     - Not built yet (duty loop). Listed as pending.
   * - R2
     - The 1023 to 1024 carry of an 11-bit binary bank is the difference of
       bit 10 and the sum of the others, so 0.2% mismatch moves the step by
       about 370 kHz and can reverse its sign where the search centres the
       code.
     - serious
     - Planned: bits 10 to 6 as 31 equal 64-LSB units in thermometer order,
       and fixed-seed mismatch samples of the carry steps in the DCO bench.
     - Still open. The first DCO keeps a binary bank, and the DCO bench has
       no mismatch run yet. Listed as pending.
   * - R3
     - On the 1 ms ramp the steady TDC error is the drift per cycle over Ki.
       A curved drift reaches 0.163%/C at 125 C and needs 10.6 taps at
       alpha = 1.3e-4, past the detector's 8.
     - serious
     - Planned: a tracking Ki near 1/128, checked against the 2 dB peaking
       limit, and a DCO table at about 20 C intervals in the model.
     - Still open (the model and the ramp are not built yet). Listed as
       pending.
   * - R4
     - A band search started before the bias settles judges the first band
       too slow and ends 7.5% from the target with no flag.
     - serious
     - The sequencer waits a set number of reference cycles before the first
       count, and flags calibration failure when the final band misses by
       more than half a band spacing plus the count error.
     - Logic bench (calibration failure case). The wait is not yet set from
       a transistor start-up run of the bias.
   * - R5
     - No run uses the extracted ring, so every row can pass with a drawn DCO
       that is 20% slower.
     - serious
     - Planned: a configuration of kind analog for the drawn DCO with DRC,
       LVS and the DCO rows on the extracted netlist, and a loop run with it.
     - Not built yet (no layout). Listed as pending.
