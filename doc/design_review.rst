Design review
=============

The plan was reviewed against the specification before any circuit was drawn.
Each fault below was worked as a concrete case, and the plan was changed for
it. The last column names the bench or run that covers the case in
``signoff/vref.toml``. Where a covering row is still open it stands in
``signoff/pending`` with its figure.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Segments with the same rsil/rhigh mix as R1 give a PTAT step: 0.48% at
       27 C grows to 0.71 to 0.74% at code 0 at fast_hot, and a PTAT step
       tilts the TC of every trimmed part.
     - serious
     - Trim segments of rhigh alone against an R1 and R2 base that share one
       rsil/rhigh proportion, so the step stays nearly flat.
     - ``codes`` at every corner (trim_step, trim_monotonic), ``trim``
       (trimmed_accuracy)
   * - 2
     - StrongARM kickback of 20 to 60 fC on the high-impedance VREF holds it
       20 to 50 mV high through the decision, so the search lands 2 to 5% off.
     - serious
     - Continuous-time hv preamplifier ahead of the latch, biased from the
       core and enabled only during a search.
     - ``search`` at every corner and over mismatch (error_pct), kick_mv in
       the project row search_kick
   * - 3
     - A VDD dip that restarts the core presets code 16 while VDDL rides
       through, and the field code is lost with nothing to tell the logic.
     - serious
     - READY from the start-up block into the logic, which drives its code
       again whenever READY is high.
     - ``brownout`` (project row brownout_recovery), logic bench (pending)
   * - 4
     - M4's drain follows VDD under the PMOS diode; its DIBL moves node A by
       0.6 to 4 mV over the supply range, 2 to 26 mV at VREF.
     - serious
     - hv NMOS cascode M4C holds VDS(M4) at VDS(M5).
     - ``line`` at every corner (line_regulation)
   * - 5
     - With K = 8 the loop gain is 0.46 (6.7 dB margin), 5.2 dB at fast_hot
       with M4/M5 in moderate inversion.
     - serious
     - K = 24 as a 5 x 5 common-centroid array, M4/M5 in weak inversion at
       fast_hot.
     - ``loop`` at every corner (loop_gain_margin)
   * - 6
     - The SAR never compares code 0, so a tester voltage outside the codes'
       span returns code 0 or 31 with DONE and no warning.
     - moderate
     - One more compare at code 0 or code 31 after the search, and a RANGE
       output.
     - ``search_range`` (project rows search_range_low and search_range_high)
   * - 7
     - The accuracy budget had no line for the TC that a PTAT step adds to
       the trimmed offset.
     - moderate
     - Flat step of finding 1, and a 0.4% budget line for the residual.
     - ``trim`` at every corner (trimmed_accuracy)
   * - 8
     - The kit's bondpad subcircuit is empty, so VTEST saw 1 kOhm and
       nothing else.
     - moderate
     - VTEST through 1 kOhm, 2 pF of kit MIM and the kit's ESD diodes
       (diodevdd_2kv, diodevss_2kv).
     - ``bench_pad`` in every whole-circuit bench

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A core that never starts sits flat after the ramp and passes the
       settling row, and a 10 us ramp hides a dead start-up through the
       displacement current of the mirror gate.
     - serious
     - Every start is also judged on its final VREF against the conducting
       code-16 operating point, from the 10 us ramp, from a zero-current
       state forced at steady VDD, and from a 10 ms ramp.
     - ``startup``, ``startup_forced``, ``startup_slow`` (project rows
       startup_final, startup_forced, startup_slow_ramp) at every corner
   * - S2
     - The search returned the highest code below VTEST, up to one step from
       the nearest, and code 31 always raised RANGE.
     - moderate
     - Each trim segment is two equal rhigh units with a half-step tap
       between them, and a sixth tree level selects the half taps during a
       search only. Trial code c is judged at tap c - 1/2, so the search
       returns the nearest code. RANGE is judged at code 0 and code 31, the
       span that trim_coverage counts as covered.
     - ``search`` (error_pct), ``search_range``
   * - S3
     - TRIM raised while the core is still starting, or a VDD dip during a
       search, leaves stale compares and reports DONE with a wrong code.
     - serious
     - A search starts only while READY is high and a request made earlier
       waits for it. A READY drop during a search abandons it, keeps DONE low
       and starts again from the MSB once READY returns.
     - logic bench (pending); ``brownout`` (project row
       brownout_deep_ready: READY falls when VDD collapses)
   * - S4
     - rsil and rhigh come from different process steps. At opposite limits
       (rhigh 10% high, rsil 10% low) the step grows by 8 to 13%, to 0.63 to
       0.65% against the 0.6% limit, and no corner separates them.
     - moderate
     - Open. The case holds: with the kit's own limits apart (rhigh 1700,
       rsil 6.02 Ohm a square) the largest step is 0.641% at tt and 0.702%
       at fast_hot. A flat step and a split-insensitive step pull the rsil
       share of R1 in opposite directions (``doc/notes/resistor-split.md``);
       the step and span still have to be rebalanced.
     - ``codes`` with the two sheet resistances set apart (project rows
       trim_step_split, trim_monotonic_split, trim_coverage_split);
       trim_step_split stands in ``signoff/pending``
