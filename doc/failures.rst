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
