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
       Kp = 5/8, Ki = 1/256. The shift keeps the integrator. Both gears were
       set again from the gains that the benches measure (FL16), now Kp = 1
       and Ki = 1/64 to track.
     - Logic bench case ``gear_shift`` (fine code unchanged across the
       shift), and the model bench's bandwidth and peaking over N 12 to 16
       at the corner's gain extremes.
   * - DR2
     - A transistor run of 125 reference cycles cannot reach lock when every
       acquisition presets 1024 and restarts the divider.
     - blocker
     - Warm start. BAND and FINE are written as presets and the loop closes
       on the running divider.
     - Loop bench at every corner, settling run and transistor cycles (rows
       lock_typical and lock_corners), ``make loop`` at tt, and logic bench
       case ``warm_start``.
   * - DR3
     - No divider edges reached the logic or the model, so a cold start counts
       zero in every band.
     - serious
     - The divider output enters the logic through a kit buffer as a second
       clock, crossing by Gray code.
     - Logic bench cold-start cases at N = 16 and N = 12, and the model
       bench's cold starts at N 12 and 16, whose divider edges the logic
       counts in the search.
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
       input pair sized for 3 sigma at most 20 mV. The two codes were
       dropped for the trim of R1.
     - See R1.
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
     - The model takes each tap's threshold from the TDC staircase that the
       model and loop benches run at their corner. The agreement is taken on
       divider-edge times after a 4 tau step (CP1 and CP2).
   * - DR8
     - The bench budgets added to 241 CPU-minutes.
     - minor
     - Budgets of 6, 3, 10 and 15 minutes for the dco, duty, model and loop
       benches.
     - CI prints its wall time, and the README records each bench's CPU
       time. The loop, model and duty benches are over their budgets, which
       is listed as pending.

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
     - Cancel the offset in the comparator by a trim searched with both
       inputs on VDD/2, repeated every 4096 decisions, and track one duty
       code. One duty bench run must last past the divergence point.
     - Logic bench cases ``duty_offset_pos45`` and ``duty_offset_neg45``
       (4400 decisions each, one repeated trim search, the DCA code within
       one step), and the duty bench with the logic in d_cosim at every
       corner. The bench's runs are too short to reach a repeated trim
       search, and duty_corrected is not met at ss (pending).
   * - R2
     - The 1023 to 1024 carry of an 11-bit binary bank is the difference of
       bit 10 and the sum of the others, so 0.2% mismatch moves the step by
       about 370 kHz and can reverse its sign where the search centres the
       code.
     - serious
     - Planned: bits 10 to 6 as 31 equal 64-LSB units in thermometer order,
       and fixed-seed mismatch samples of the carry steps in the DCO bench.
     - Bits 10 to 6 drive 31 equal units through a thermometer decoder in
       the cell, and bench ``carry`` takes every carry of the 800 MHz band
       under five fixed-seed mismatch samples (row dco_fine_step_mismatch,
       221.8 to 243.1 kHz in the CI run of commit 4cff024).
   * - R3
     - On the 1 ms ramp the steady TDC error is the drift per cycle over Ki.
       A curved drift reaches 0.163%/C at 125 C and needs 10.6 taps at
       alpha = 1.3e-4, past the detector's 8.
     - serious
     - A tracking Ki of 1/128, and a DCO table at 20 C intervals from -40
       to 125 C in the model for each band on which it settles.
     - Model bench, both 1 ms ramps for N 12 and 16: at most 2 codes of TDC
       error and 370 LSB of fine excursion at ss, 1 code at tt and ff.
   * - R4
     - A band search started before the bias settles judges the first band
       too slow and ends 7.5% from the target with no flag.
     - serious
     - The sequencer waits before the first count, now 6144 reference
       cycles (122.9 us), 8.2 time constants of the fine gate line (FR5,
       FC2), after an earlier 2048 cycles set from the 3.4 us of ``nbias``'s
       filter (failure note 2.9). Calibration failure is flagged when the search ends on an
       end band that misses by more than one band (failure note 1.7).
     - Logic bench (calibration failure cases). ``make bias_startup`` ramps
       the supply in 100 ns with the ring at band 8 and runs bias and DCO on
       transistors at tt, ss and ff. Before the filters were added the ring
       was within 0.01% of its settled frequency 200 ns after the ramp at
       every corner. It now runs through the whole wait (FR5).
   * - R5
     - No run uses the extracted ring, so every row can pass with a drawn DCO
       that is 20% slower.
     - serious
     - Planned: a configuration of kind analog for the drawn DCO with DRC,
       LVS and the DCO rows on the extracted netlist, and a loop run with it.
     - ``signoff/dco.toml`` (kind analog) judges the drawn DCO alone: DRC,
       LVS, extraction and row drawn_range_high on the extracted netlist.
       In ``signoff/gantrim.toml`` the dco cell has its layout, so the dco,
       carry, model and loop benches run on the extracted ring. The planted
       fault ``layout_coarse_via`` is caught by LVS.

4 Review of the first loop
==========================

The first landing was read as a design review, with its netlists, its loop
deck and waveforms and its measurement code. The table below lists the
findings, the fix and the test or run that covers each now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FL1
     - The transistor loop at tt costs 2.75 CPU-seconds a simulated ns, so a
       warm start to lock plus 20 cycles runs past the bench's time limit.
     - serious
     - The two-run form at every corner. A settling run with the fitted
       behavioural ring and divider gives locked, and ten transistor cycles
       started in lock, with a 4 tau reference step, give the count, the
       correction's sign, the spur and the power.
     - Loop bench at every corner, which prints the CPU time of each
       stage.
   * - FL2
     - locked trusted the logic's own flag, so a start that happened to land
       on code 8 passed.
     - serious
     - locked needs the planned first code, codes within 2 of 8 from the
       lock flag to the end, no loss flag, 20 cycles after lock, and the
       output within 0.05% of 800 MHz over them.
     - Unit tests of ``settled_lock`` and ``judge_lock`` (a loss pulse, 19
       cycles after lock, a code off by 3, a wrong start, 800.5 MHz).
   * - FL3
     - The worst-case selections of the DCO figures had no test.
     - serious
     - Tests with unequal worsts in both orders.
     - The loop's figures have such tests, and so does the DCO bench's
       ``figures`` on synthetic plans (``test_figures_pick_worst_temperature_in_both_orders``,
       ``test_headroom_takes_the_larger_drift``).
   * - FL4
     - The DCO bench's band search compares exact frequencies, not the
       logic's integer counts.
     - serious
     - The bench decides on the window's integer counts by the logic's
       comparisons, and where the two neighbours miss by one count or less
       of each other it rates both and keeps the worse headroom.
     - Unit tests ``test_search_matches_brute_force``,
       ``test_search_lists_a_neighbour_within_one_count`` and
       ``test_headroom_rates_both_bands_of_a_tie`` (bands counting 261 and
       251 at N = 16, in both orders), and the DCO bench at every corner.
   * - FL5
     - A garbled wave line was dropped silently.
     - moderate
     - The DCO bench reads its waves with the strict reader.
     - Unit test ``test_wrdata_garbled_line_fails``.
   * - FL6
     - power_mw left out the boundary gates, the averager and the comparator.
     - serious
     - Every block is placed in the top netlist, and power_mw adds the analog
       supply and the gate supply.
     - Loop bench (power_mw, with analog_mw and boundary_mw apart).
   * - FL7
     - A start-calibration write during a search was ignored, and the search
       went on at the new N and ended in calibration failure.
     - serious
     - The write aborts the running search, and a new one starts after the
       settle wait.
     - Logic bench case ``fl7_restart`` (DIVIDE 12 and start calibration at
       cycles 100, 400 and 900 of a search at N = 16, each ending on the
       N = 12 band with no calibration failure).
   * - FL8
     - CONTROL read back with the warm-start bit set, so a read-modify-write
       in lock started a new warm start.
     - serious
     - Start calibration and warm start are commands that read as 0.
     - Logic bench cases ``reg_control`` and ``fl8_control_rmw`` (duty
       enable set by a read-modify-write in lock, with no restart and the
       lock kept).
   * - FL9
     - A BAND write while locked changed the coarse code on the next cycle.
     - serious
     - BAND is a preset, copied to the bank only on a warm start.
     - Logic bench cases ``reg_band_fine`` and ``fl9_presets_in_lock`` (BAND
       and DIVIDE written in lock with the band, N and lock kept, and both
       presets taken on the next warm start).
   * - FL10
     - The off coarse plates floated, so the ring drifted for some hundred ns
       after a band change, and every search left band 16 on the bank for
       one cycle before the chosen band.
     - moderate
     - A hold pfet from each off plate group to its ring node. The search
       keeps its last trial on the bank until the chosen band replaces it.
     - ``make steps`` (``benches/dco_band_step_tb.spice``), settled within
       0.002% from 20 ns after the change at tt. Logic bench case
       ``fl10_search_end`` (coarse code sampled every cycle from the last
       trial to the loop closing).
   * - FL11
     - The fine carries fail under mismatch.
     - serious
     - Planned: carries designed for mismatch and bench carry.
     - Bench ``carry`` (row dco_fine_step_mismatch), as TL2.
   * - FL12
     - Schematics are written by scripts.
     - moderate
     - The .sch files are the sources, and their generators are removed.
     - ``make`` netlists every cell from its .sch, and the DCO fault patch
       edits ``cells/dco.sch``.
   * - FL13
     - CI took three times its aim.
     - moderate
     - The two-run form and the bench time limits.
     - CI wall time and each bench's CPU time are recorded in the README.
       The loop bench's transistor cycles fell from 420 to 381 ns and from
       3.4 to 1.5 CPU-seconds a ns (failure notes 5.12 and 5.13), but CI is
       still over its 30-minute aim (README section 2).
   * - FL14
     - Capture of a 4% error took 15,700 reference cycles.
     - moderate
     - The doubled gains of FL16 cut it to about 4,100 cycles (82 us) in the
       logic bench. A frequency term of 32 codes for each step of the slip
       count was added when a cold start at ss did not lock within 164 us
       (failure note 1.10).
     - Logic bench cases ``capture_slow_4pct`` and ``capture_fast_4pct``
       (about 860 cycles) and ``capture_sweep_ss``, ``_tt`` and ``_ff``
       (every start within 5.2% locks within 1606 cycles at the three
       corners' loop gains), and the model bench's cold starts for N 12 and
       16 at every corner (row ramp_lock).
   * - FL15
     - The DCO bench ran at its own time limit in CI.
     - serious
     - Every bench limit is at least twice its CPU time at its slowest
       corner.
     - The limits are dco 30, carry 15, model 60, duty 30, loop 55 and flow
       60 minutes. In the whole CI run of commit edffba5 (README section 1),
       with the other benches beside them, the slowest corners took dco
       576, carry 170 a sample, model 1301 and loop 843 CPU-seconds, and a
       duty run at most 269 s of wall time; in the CI run of commit 3900766
       the loop took at most 1183 CPU-seconds, at ff. Each limit is at least
       twice these. The DCO and model benches are over their plans of 6 and
       10 CPU-minutes (pending rows dco_cpu and model_cpu, failure note
       2.17).
   * - FL16
     - The gains were set for twice the loop gain that the transistors have.
     - serious
     - Kp counts in quarters, and the reset gains are Kp = 3/2, Ki = 1/16 to
       acquire and Kp = 1, Ki = 1/64 to track, set from the alpha and tau
       that the model bench measures at tt.
     - Model bench in the CI run of commit edffba5: 0.934 to 1.082 MHz over
       N 12 to 16 at tt, and 0.014, 0.669 and 0.024 dB of peaking at tt, ss
       and ff.
   * - FL17
     - ``make loop`` ended without lock at tt.
     - serious
     - The plates held (FL10), the gains of FL16, a run that stops 20
       cycles after the lock flag, and a fine bank whose switching moves
       little charge into ``pctrl`` (failure note 5.9).
     - ``make loop`` on the cells of commit 9a02745, which locks after 38
       cycles at tt with code 7 in the 20 cycles after the flag (README
       section 2).

5 Review of the changed plan
============================

The table below lists the findings on the plan as changed for FL1 to FL14.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CP1
     - A 7 tau step in ten transistor cycles trips loss of lock or never
       leaves acquisition.
     - serious
     - A warm start in the acquisition gear and a 4 tau step after the
       second loop cycle. The spur and power are taken over the four
       reference cycles that end on the stepped edge.
     - Loop bench (step_jump, step_correction).
   * - CP2
     - An agreement taken on TDC codes cannot fail.
     - serious
     - The divider-edge times of the transistor cycles after the step
       against the model's phase after the same step, started at the
       frequency offset measured before it, in percent of the largest
       correction.
     - Loop bench (agreement_pct) at every corner, and unit tests in which
       half the correction gives 50% and a swapped sign 200%.
   * - CP3
     - The model's DCO table missed the bands that the search visits.
     - serious
     - Every band at -40, 27 and 125 C, built from the DCO bench's edge and
       single-bit bands, and a 20 C grid up to 125 C for each band on which
       the model settles.
     - Model bench at every corner.
   * - CP4
     - A DIVIDE write strands the loop on its band.
     - serious
     - DIVIDE is a preset that acts only on a start-calibration or
       warm-start command.
     - Logic bench cases ``divide_refused`` and ``fl9_presets_in_lock``
       (N unchanged after a DIVIDE write in lock, taken on the next
       command).
   * - CP5
     - The trim and the DCA have no room for gain spread.
     - serious
     - A 5-bit trim with a zero input, and a DCA range of 6% either side.
     - ``make comparator_corners`` and ``make dca_corners``. The trim spans
       at least +-60.9 mV at the three corners, but its largest step is 4.14
       to 4.74 mV against 4 mV (failure notes 4.9 and 4.10). The DCA's step
       is within 0.19 to 0.3% at the three corners, its range at
       ss_1v71_125c is 17.2%, and its gain on the input duty uses up the
       range in the duty bench (failure note 4.12). Listed as pending.


6 Review of the third landing
=============================

The third landing was read as a design review, with a whole CI run, short
single-threaded runs of the DCO, DCA and output buffer, a difference-equation
model of the sampled loop and the waveforms of the loop and duty benches at
the three corners. The table below lists its findings. A row marked "not built
yet" stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TL1
     - Band 0 at ss runs 878.5 MHz at full code, so about 18 fF of
       extracted wiring a ring node takes it under 800 MHz, and band 31 at
       ff runs 617 to 630 MHz at mid code, so the N = 12 search ends in
       calibration failure and dco_fine_headroom and ramp_lock miss at ff.
     - blocker
     - A 6-bit coarse bank with a smaller fixed node capacitance and a
       larger bank, and the six bits in the band search, the BAND register,
       the boundary gates and every deck.
     - The dco bench at the three corners (band 0 at full code 998.3 MHz at
       ss, band 63 at mid code 508.0 MHz at ff, headroom met at every
       corner), the model bench's ramps at every corner (row ramp_lock),
       and logic bench cases ``cold_band0``, ``cold_band63`` and
       ``cal_fail_band63``.
   * - TL2
     - The fine carries are binary above bit 6, with a carry sigma near
       8.8 LSB under the kit's mismatch models.
     - blocker
     - Bits 10 to 6 as 31 equal units behind the binary port, decoded inside
       the cell by kit gates, with a unit area sized for mismatch.
     - Bench ``carry`` with five fixed-seed mismatch samples at tt (row
       dco_fine_step_mismatch), failure note 2.15.
   * - TL3
     - Bandwidth and peaking come from dithered step trains, whose fine-code
       rounding hides the integral path, and the model's TDC is a
       straight-line fit.
     - serious
     - Bandwidth and peaking from the small-signal transfer of the sampled
       loop at the measured gains, and all 16 thresholds in the model.
     - In part. The loop bench's agreement run takes the 16 thresholds from
       the tap times and staircase of its own TDC run (failure note 5.23).
       The model bench and the small-signal transfer are not built yet.
   * - TL4
     - The TDC's bins alternate near 45 and 20 ps at tt.
     - serious
     - Every bin within 25% of tau, the two lock bins within 10%.
     - Not built yet. The loop bench's TDC run measures the bins near 59 and
       6 ps at tt, 70 and 13 ps at ss and 44 and 9 ps at ff (failure note
       5.23).
   * - TL5
     - The DCA moves its output duty 2.45 times its input duty at tt and 6.1
       times at ss, and ends at code 63 in 16 of 18 duty runs.
     - blocker
     - Decoupled DCA bias lines and stronger rail switches, a duty gain of at
       most 1.3 at every corner, and a 47% input case.
     - Not built yet (pending rows duty_corrected and dca_duty_gain).
   * - TL6
     - Every block sits on one ideal supply, and the spur is taken over four
       cycles that include the loop's closing and the step.
     - serious
     - Analog blocks and boundary gates on their own packaged supplies, and
       the spur over locked cycles before the step.
     - Not built yet.
   * - TL7
     - The documents claimed every TDC threshold, a segmented fine bank and
       a GAIN reset value that the code did not bear out.
     - moderate
     - Every figure from a named run, retaken when its block changes.
     - In part. The datasheet's DCO section and the README describe the
       segmented bank and name the runs of their figures. The datasheet's
       TDC section gives the bins that the loop bench measures, and says that
       the model bench still spaces its thresholds by tau.
   * - TL8
     - N = 16 is written in five places of the loop bench, so no settling
       run exists at the other ratios.
     - moderate
     - N as one parameter of the loop bench, and the settling run at each
       ratio as a make target.
     - Not built yet.
   * - TL9
     - The divider starts the band search from its power-up state, 240 of
       256 states at N = 16 lie outside its cycle, and calibration fails.
     - blocker
     - The divider held in reset from the logic's reset and while idle
       through the settle wait, released on the reference edge that starts
       the search and held for a cycle at a warm start, and a bound of 8192
       cycles on acquisition and relock that raises calibration failure and
       the lock timeout flag.
     - Logic bench cases ``cold_stray_n16`` and ``cold_stray_n12``, which
       start the plant's counter from each of the 240 and 208 states off
       the cycle, ``warm_stray_state``, ``warm_timeout`` and
       ``relock_timeout`` (row logic_bench), the reset test's lock timeout
       output (row logic_reset), the divider runs of the model and loop
       benches at every corner from every qb node low, and failure note 1.9.
   * - TL10
     - The comparator's offset has sigma = 29 mV under mismatch, and one
       seed in 40 lies outside the trim range.
     - serious
     - Longer latch devices, a simpler trim, and a mismatch run of the
       comparator bench.
     - Not built yet.
   * - TL11
     - The duty bench stops two tracking decisions after the searches, and a
       DCA code at its end stop still passes.
     - serious
     - At least 20 tracking decisions judged as a limit cycle, an end-stop
       code counted as a miss, and one run of the trim's re-search.
     - Not built yet.

7 Review of the plan changed for TL1 to TL8
===========================================

The table below lists the findings on the plan as changed for TL1 to TL8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TC1
     - A DCA of 9% either side in 63 steps of at most 0.3% leaves every
       corner between 18.0 and 18.9% of span.
     - blocker
     - At least 9% either side with no step above 0.45%.
     - Not built yet.
   * - TC2
     - 920 MHz on the schematic allows only about 8.5 fF of extracted
       wiring a ring node, against an estimate of 18 fF.
     - serious
     - Band 0 at full code at least 965 MHz at ss on the schematic, the
       top step at most 4%, and wire loads from a sketch of the cell.
     - The dco bench's figures ``top_band_full_mhz`` and
       ``slow_band_mid_mhz`` at every corner, and the wire loads of failure
       note 2.14. The extracted ring is not built yet.
   * - TC3
     - With bins at 25% the lock bin alone moves the bandwidth from 0.975 to
       1.83 MHz.
     - serious
     - Bandwidth at tt from the mean gain of the lock bins, peaking from the
       extremes at every corner, and lock bins within 10%.
     - Not built yet.
   * - TC4
     - A lock bin at 1.25 tau cuts the bandwidth to 0.975 MHz and raises the
       jitter estimate from 13.80 to 16.2 ps.
     - serious
     - Every noise term shaped by the transfer at the lock bins' own gain.
     - Not built yet.
   * - TC5
     - Eight more transistor cycles take the ff loop bench to about 29
       minutes.
     - moderate
     - Two transistor runs of ten cycles from one warm start, side by side.
     - Not built yet.

8 Review of the fourth landing
==============================

The fourth landing was read as a design review, with a hazard scan of the
fine decoder, a settling run of the bias and DCO from a supply ramp, a
transistor trace of the duty path and a whole CI run. The table below lists
its findings. A row marked "not built yet" stands in ``signoff/pending`` with
the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FR1
     - Band 0 at ss and -40 C runs 888.8 MHz at fine code 1024, so a cold
       start at N = 16 fails calibration once the extracted ring runs below
       0.868 of the schematic, and 18 fF a node of extracted wiring sits at
       that edge.
     - serious
     - Draw and extract the ring with one node's bank first, measure the
       ratio k at ss, and resize the ring so that the N = 16 search
       succeeds with k 0.05 lower.
     - A floor plan of the drawn cell with each ring node's routes (failure
       note 2.20) estimates 20.5 to 21.8 fF on ``n1`` and ``n2`` and 26.1 to
       28.7 fF on ``n3``, so k = 0.956 to 0.967 for band 0 at ss and
       -40 C. The drawn cell carries 53 to 59 fF a node (failure note
       2.24), so the fixed loads were cut from 5.25 to 3.0 um. On the
       extracted ring band 0 at full fine code runs 1152 MHz at ss at its
       slowest temperature (``dco`` bench), against 999.9 MHz on the
       schematic with estimated wire loads and the old loads, and the model
       bench's cold starts at N = 16 run on the extracted ring's table.
   * - FR2
     - The decoder inside the dco cell pulses units 9 to 15 off for about
       100 ps on each step from 1024 to 1023, a 12 ps phase kick against a
       twin ring, and the search centres the code there.
     - serious
     - The thermometer decode moves into the logic, every unit line leaves
       it from a flip-flop loaded with the decode of the next code, and the
       dco cell holds no kit gate.
     - The dco cell holds no kit gate, and the logic's ``fine_decode``
       registers the six binary and 31 unit lines from the next code. Logic
       bench cases ``decoder_codes`` (every code from 0 to 2047) and
       ``decoder_steps`` (every one-code step up and down switches only its
       own lines), the flow's check that all 37 lines leave flip-flops, and
       the carry deck of ``make steps`` against a twin ring before and after
       the change (failure note 2.21).
   * - FR3
     - The DCA's output duty moves 2.18 times its input's at tt and 4.68
       times at ss at 800 MHz, because its stages do not settle in the half
       period.
     - blocker
     - A DCA whose every node settles within a quarter period at ss and
       whose code sets one edge's delay.
     - Not built yet (the DCA and the duty bench, pending rows
       duty_corrected, dca_duty_gain and review_fr3).
   * - FR4
     - The duty bench's 100 ps step and reltol of 3e-3 give 33.1% where a
       converged run gives 40.8%, and its source errors all lie below 50%.
     - serious
     - A step checked against a run at half the step, and sources on both
       sides of 50%.
     - Not built yet (pending row review_fr4_fc4).
   * - FR5
     - The fine gate line settles with 14.3 us and is 62 mV low when the
       search counts at 41 us, which moves a band choice at ff and 125 C.
     - moderate
     - A settling wait of 5120 reference cycles, and a transistor start-up
       run through it.
     - A 6144-cycle wait in the sequencer, and ``make bias_startup``, which
       ramps the supply and runs the bias and the DCO on transistors
       through the wait at tt, ss and ff. On the present cell every bias
       line was within 0.27, 0.34 and 0.29 mV of its final value at the
       first count at tt, ss and ff (failure note 2.22).
   * - FR6
     - A reference that stops leaves locked asserted while the DCO
       free-runs at a frozen code.
     - moderate
     - A counter clocked by the divider raises loss of lock after 8 divider
       edges with no reference edge.
     - The stop detector of the logic, and the logic bench cases
       ``reference_stop`` (a 2 us stop at N = 16, locked low 200 ns after the
       last reference edge, relocked on its band), ``reference_fast`` (a
       search at 3.2 divider edges a reference cycle flags no stop) and
       ``reference_quiet`` (no stop flagged in any other case).
   * - FR7
     - The agreement moved from 3.5 to 16.4% at tt with a few picoseconds
       of start phase.
     - moderate
     - The scored model run starts at the transistor run's own phase and
       offset, with the spread of three start phases printed.
     - The loop bench places the transistor run's divider edge inside the
       lock code's bin from its own reads before the step
       (``cycles_start_phase``), scores the model run started there, and
       prints ``agreement_spread_pct`` and ``agreement_worst_pct`` of runs
       at 1/6, 1/2 and 5/6 of the bin. Alignment reads that show the bins
       moved are left out of the phase (failure note 5.21). The whole CI
       run of commit 2bb8f0a gave 17.31, 8.44 and 4.89% at tt, ss and ff
       from 0.013, 0.453 and 0.599 of a bin, and 11.77, 10.14 and 18.35% at
       worst over the three phases. Unit tests with made-up
       edges give 0 within 1 point for a model identical to the
       transistors at phases 0.1, 0.2 and 0.9, and over 20% for half or
       twice the gain.

9 Review of the plan changed for FR1 to FR7
===========================================

The table below lists the findings on the plan as changed for FR1 to FR7.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - With the model identical to the transistors and only the start phase
       moved within one bin, the worst of three phases scores 13.5 to 34%.
     - serious
     - The run started at the transistor run's phase is the one scored,
       with the three-phase spread beside it.
     - As for FR7. The unit test of the identical model also shows that the
       same model started elsewhere in the bin scores over 5%.
   * - FC2
     - A wait of 4096 cycles is 5.7 time constants of the fine gate line
       and leaves it 3.5 mV low at the first count.
     - moderate
     - 5120 cycles, 7.2 time constants.
     - The sequencer's 6144 cycles (8.2 time constants of the 15 us that the
       line has with its 100 pF), the logic bench's ``settle_once`` and
       ``reset_in_search`` cases, and ``make bias_startup`` as for FR5.
   * - FC3
     - A warm start 45 to 60 us after power-up locks and then loses lock in
       the tracking gear while the fine gate line still drifts.
     - moderate
     - The settling wait runs once after every reset whatever the first
       command is, and a warm start waits for it.
     - Logic bench cases ``settle_once`` and ``warm_in_settling``, a warm
       start 45 us after reset on a ring whose deficit decays with 14.3 us,
       which locks at 104.3 us and holds lock for 2000 cycles. The same case
       also passes with a 16-cycle wait, so it shows the clean lock but not
       the fault (failure note 1.12).
   * - FC4
     - A converged duty bench with 20 tracking decisions takes about 1,000
       to 1,250 CPU-seconds a run.
     - serious
     - The step set by a half-step check at ss, at least 8 tracking
       decisions in CI and 100 in a recorded run outside it.
     - Not built yet (pending row review_fr4_fc4).
   * - FC5
     - The whole CI took 15,639 CPU-seconds, about 130 minutes on two
       cores.
     - serious
     - The whole CI within 180 CPU-minutes, the model bench within 600
       CPU-seconds a corner, and each fault on the shortest bench of its
       row.
     - Each fault reruns the shortest bench of its row: the segment fault
       the carry bench, the logic fault the logic bench, and the TDC fault
       the model bench at tt. Every bench prints its CPU beside its budget.
       The model bench dropped from 1297 to 1058 CPU-seconds at tt (failure
       note 2.23). The whole CI run of commit 2bb8f0a took 12,555
       CPU-seconds (209 CPU-minutes), 1,404 of them in the fault phase, so
       the finding stays open (pending rows review_fc5, dco_cpu, model_cpu
       and duty_cpu).
