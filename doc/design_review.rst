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
     - ``search_below`` and ``search_above`` (project rows search_range_low and search_range_high)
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
     - ``search`` (error_pct), ``search_below``, ``search_above``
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
     - Held at first: with the kit's own limits apart (rhigh 1700, rsil
       6.02 Ohm a square) the largest step was 0.641% at tt and 0.702% at
       fast_hot. Fixed by T2 below.
     - ``codes`` with the two sheet resistances set apart (project rows
       trim_step_split, trim_monotonic_split, trim_coverage_split)

Cases of the review of the first circuit
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The loop probe ``Vloop``, an ideal source, sat inside ``vref_core``.
       LVS refuses ideal elements, and the IP must contain none.
     - serious
     - The core has separate NG and M4-gate ports, joined in ``vref_top``.
       The ``loop`` bench builds its own top with the probe between them.
     - LVS of the drawn core (``signoff/vref_core.toml``); ``loop`` on the
       extracted core (loop_gain_margin, core_loop_gain_margin)
   * - T2
     - With rhigh and rsil at opposite sheet limits the largest step was
       0.702% at fast_hot.
     - moderate
     - Shorter segment units that grow by 0.44% a code, so every step is
       the same share of VREF, and a recentred R2 base
       (``doc/notes/resistor-split.md``, attempts 1 and 2).
     - ``codes`` (trim_step_split, trim_monotonic_split,
       trim_coverage_split), ``trim`` at the corners and over mismatch,
       ``doc/crossings.md``
   * - T3
     - The brownout bench compared VREF after each dip with VREF before it,
       so a part stuck at code 16 passed.
     - moderate
     - VREF before the dips is also held against the code-5 tap of the
       ladder at the same instant.
     - ``brownout`` (project row brownout_loaded)
   * - T4
     - The start-up benches' conducting reference failed to converge at ss,
       125 C, 2.97 V and fell back to an unsettled transient (VREF 0.17 V),
       so final_error read 100%.
     - serious
     - 1 TOhm node shunts in the start-up benches, made possible by a
       tighter current tolerance in every transient
       (``doc/notes/startup-reference.md``).
     - ``startup``, ``startup_forced``, ``startup_slow`` at the corners and
       at the crossings of ``doc/crossings.md``
   * - T5
     - No bench showed the plan's 100 mV of saturation margin at 2.97 V.
       Once one did, the comparator's preamplifier pair had 46 mV at
       fast_hot, its cascodes 9 mV with ff transistors and wcs resistors,
       and the core's M9 79 mV with ss transistors and bcs resistors.
     - moderate
     - Headroom bench over the core, its cascode bias and the preamplifier;
       preamplifier cascodes of 6/2 um and loads of 104 kOhm
       (``doc/notes/comparator-headroom.md``); MB3 of 60 um, whose body
       effect had lifted the cascode bias stack
       (``doc/notes/bias-stack-headroom.md``).
     - ``headroom`` at 2.97 V at every corner (project row headroom) and at
       the crossings of ``doc/crossings.md``
   * - T6
     - The kit's resistor mismatch draws may be centred off nominal.
     - moderate
     - Measured: rhigh units sit about one sigma high over 20 samples,
       rsil units are centred. R1 and the R2 base share their units, so
       their ratio is unbiased (``doc/notes/resistor-mismatch-centring.md``).
     - ``benches/dev/resistor_units.sp``; trim_coverage_mismatch,
       trimmed_accuracy_mismatch
   * - T7
     - Trimmed accuracy was judged at the corners only, not over mismatch.
     - moderate
     - A row on the same 20 trim runs as trim_coverage_mismatch.
     - ``trim`` (project row trimmed_accuracy_mismatch)
   * - T8
     - The search kick read 0.468 mV at fast_hot against 1 mV with no
       known cause, and 1.26 mV at a crossing once the preamplifier
       cascodes were widened.
     - moderate
     - The kick grows with the preamplifier's imbalance and peaks at the
       MSB decision, where the VREF-side input device nears triode. Lower
       preamplifier loads keep it in saturation (``doc/notes/search-kick.md``).
     - ``search`` (project row search_kick) at the corners and the
       crossings
   * - T9
     - Moving R1 into the ladder cell would leave the core unable to bias
       alone, and its own configuration without a row.
     - moderate
     - R1 stays in the core as common-centroid rsil and rhigh arrays on the
       east edge, the R2 base in the same orientation on the ladder's west
       edge, so the two face each other.
     - extracted trim rows; core_loop_gain_margin in
       ``signoff/vref_core.toml``
   * - T10
     - Extracted netlists could double CI's transient time.
     - moderate
     - Few wide fingers; the coupling capacitance of the whole-circuit
       netlists lumped to ground, after Magic's netlist with coupling made
       the slow_cold search over five times slower
       (``doc/notes/extracted-cost.md``).
     - CI's time in the README's bench table

Cases of the model and logic work
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The chosen VREF lies about 0.4 mV from the boundary between codes
       15 and 16 at tt. A model that trims itself can pick the other code
       and differ from the transistors by a whole step (4.1 to 4.6 mV)
       while its equations are right.
     - serious
     - The ``model`` bench compares model and transistors at the code that
       the transistors' trim chose, and at codes 0, 16 and 31, from -40 to
       125 C at 2.97, 3.3 and 3.63 V. The model's own search serves only
       the logic bench and the 1,000-part record.
     - ``model`` (model_agreement at every corner); unit tests in
       ``tests/test_model_bench.py``
   * - L2
     - TRIM fed an edge detector and the state machine straight from the
       pin, so an edge near the clock could set the pending request and
       clear DONE on different cycles. LOAD also reached the state machine
       unsynchronised.
     - serious
     - Two-flop synchronisers on TRIM and LOAD; the request edge is taken
       from the synchronised signal.
     - ``logic`` (logic_bench); ``reset`` (logic_reset); ``search``,
       ``search_below``, ``search_above``, ``brownout``, ``brownout_deep`` and
       ``iq_reset`` through d_cosim

Findings of the review of the drawn blocks
------------------------------------------

The numbers are those of the review's list. Findings 18 to 21 and 23 concern
the low-noise output and the drawn comparator, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The trim segments' mirrored units were joined by nested Metal2
       tracks 0.2 um wide and up to about 150 um long, in series with the
       reference current. The extraction was capacitance only. With Magic's
       wire resistance the code 0 to 1 step grew from 1024 to 1219 Ohm,
       trim_step read 0.555% and trim_step_split 0.684% at fast_hot, and
       the half-step tap of segment 0 sat at 38% of its step.
     - serious
     - The ladder is redrawn as two mirrored strings of narrow units in
       parallel, neighbours joined at their pads, so no long wire carries
       the reference current, and each half tap is taken at the middle of
       its segment. The ladder's own configuration extracts it with wire
       resistance.
     - ``signoff/vref_ladder.toml``: ``ladder_codes`` on the rc extraction
       at every corner (ladder_step, ladder_monotonic, ladder_step_split),
       DRC and LVS of the drawn ladder
   * - 17
     - No ladder of rhigh segments covers both sheet splits at one corner.
       At ff with rhigh 1020 and rsil 7.98 Ohm a square the margin is
       -1.59% and RANGE rejects the part, while the row written for that
       corner used both sheets high and called it the lowest VREF.
     - serious
     - The about of trim_coverage_ff_wcs is corrected, the split is
       printed as a stretch row, and coverage is stated as a yield from the
       model over the kit's statistical sheet spread, the MOS corners and
       the mismatch run.
     - ``trim`` (stretch row trim_coverage_ff_split, listed in
       ``signoff/pending``); ``make coverage-yield``
       (``doc/coverage_yield.md``)
   * - 22
     - The step rows never saw mismatch, although each segment is two small
       rhigh units.
     - moderate
     - The codes bench over the fixed-seed mismatch run at tt.
     - ``codes`` over 20 samples (trim_step_mismatch,
       trim_monotonic_mismatch)
   * - 24
     - The comparator's offset outgrew half a step once the preamplifier's
       gain was lowered for headroom: a mismatch sample landed 0.70%
       (1.6 steps) from VTEST.
     - serious
     - A 7-bit offset trim in the preamplifier (a current DAC steered
       between the pair's degenerated sources) and a calibration through
       the latch before each search, with both inputs on the tap
       (``doc/notes/comparator-offset-trim.md``). The search is judged by
       its residual beyond half the local step.
     - ``search`` at every corner and over mismatch (search_residual,
       search_residual_mismatch); ``logic`` (the calibration's cases);
       ``comparator_trim`` for the trim's range and step at each corner,
       with the planted fault offset_trim_reversed
   * - 25
     - Averaging a normal and an input-swapped search rounds wrongly: with
       +5 mV of offset and VTEST a quarter step either side of a half tap
       both cases give codes 17 and 14, and RANGE is wrong at the ends.
     - serious
     - Not adopted; the calibration of finding 24 instead.
     - as 24
   * - 26
     - Taking each decision twice cancels nothing once the offset exceeds a
       step: the two decisions disagree at three neighbouring half taps.
     - moderate
     - Not adopted; the calibration of finding 24 instead.
     - as 24
   * - 27
     - A flat 0.3% accuracy budget for the search cannot be met at every
       corner, because half of a 0.477% step plus 0.7 mV is 0.32%.
     - moderate
     - The row is the residual beyond half the local step, at most 0.7 mV.
       The noise that a transient cannot show is estimated by .noise at
       VREF, weighted by the preamplifier's output pole, and printed.
     - ``search`` (search_residual, search_residual_mismatch); ``noise``
       (band_noise_mv)

Findings of the review of the calibration and of the sign-off's time
-----------------------------------------------------------------------

The numbers are those of the review's list. Finding 35 (the span's centre
against the spread) and findings 28 to 34 (the temperature trim) belong to
work that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The sign-off's budget leaned on tolerances that cure recorded
       failures: its runs added up to about 234 CPU-minutes, the longest
       single runs 497 to 707 s, and the default abstol and chgtol bring
       back the ESD-diode ramp failure and a 1-in-20 latch failure.
     - serious
     - KLU for every DC and transient deck, the tight tolerances kept in
       every transient, the whole-circuit benches started by a 2 us ramp
       and ended 4 us after DONE, ``search_range`` and ``brownout`` each
       split in two, and the offset trim's and the ladder's faults moved to
       short benches (``doc/notes/signoff-time.md``). The last clean-clone
       run took 21 min 59 s and 157.8 CPU-minutes, its longest run 244 s;
       the CPU budget of 150 and the 240 s are still missed (ci_time in
       ``signoff/pending``).
     - the README's CPU table from the clean-clone run of ``.ci/run``
   * - 36
     - The residual rows could not see the error that they bound: with
       VTEST 0.26 mV inside a half tap at tt, any comparator error from
       -3.6 to +4.2 mV kept them met, and 4 us after DONE VREF was still
       0.19 mV off its tap from EN's kick on PG.
     - serious
     - Each search run places VTEST 0.35 mV from the half tap nearest the
       chosen VREF toward it, from an operating point earlier in the same
       run, and a row holds the returned code to the nearest one. The
       residual is read from the taps and VTEST 5 ns before the last
       decision edge, and VREF is still checked against the result's tap
       4 us after DONE. The new rows showed that the latch's floating tail
       gave the calibration (1 us of reset) another offset than the search
       (3 us), so the tail is now reset with the latch
       (``doc/notes/calibration-mismatch.md``).
     - ``search`` at every corner and over mismatch (search_nearest,
       search_nearest_mismatch, search_residual, search_residual_mismatch);
       the rows with the calibration switched off on a copy
       (``doc/notes/search-rows-checked.md``)
   * - 37
     - The calibration left its threshold 0 to 1 least step towards the
       lower code, and an offset code of 0 or 127 raised nothing.
     - moderate
     - The trim's fixed unit leaves SP once CAL falls, which centres the
       residual by half a step. RANGE rises when the calibration ends at
       code 0 or 127, and the tester rejects the part.
     - ``comparator_trim`` at every corner (offset_trim_range_low,
       offset_trim_range_high, offset_trim_step, offset_trim_monotonic);
       ``logic`` (cases at both ends and the centred cases); the search over
       the mismatch run at fast_hot once (``doc/notes/search-rows-checked.md``)
   * - 38
     - A reset during a search left EN high and the comparator drawing
       about 7.5 uA, because en_clr and clk_clr were driven only once a
       code was held.
     - moderate
     - en_clr and clk_clr are driven whenever READY is up and no search
       runs; the tap stays undriven until a code is held.
     - ``logic`` (reset during the calibration and during the bits);
       ``iq_reset`` at tt (iq_after_reset)
   * - 39
     - VREF moved by about 60 mV for about 1.5 us as EN fell after DONE,
       and VALID rose while the tree's charge still settled.
     - moderate
     - VREF's settling to 0.1% is printed from DONE and from VALID at every
       corner and given in the datasheet's timing table.
     - ``search`` (settle_done_us); ``brownout`` (settle_valid_us)
   * - 40
     - Four statements omitted their conditions: supply current before the
       logic drives the shifters, VALID after a field load, the nearest
       code, the untrimmed error.
     - moderate
     - Conditions stated in the README and datasheet.
     - documents only, no bench
