# Failures at other seeds and corners, and the pad's ESD diode

Two failures outside CI named the tester pad's ESD diode (`diodevdd_2kv` in `bench_pad`, `benches/lib/parts.sp`):

- The `search` bench with a mismatch sample that CI does not draw stopped with "timestep too small" 0.5 us into the 10 us VDD ramp.
- The `trim` bench's temperature sweep stopped with "Timestep too small; temp = 50" at a process and resistor corner that CI does not run.

We reproduced both. Neither is caused by the pad. The findings below are from the schematic of the start-up, level shifters and comparator with the extracted core and ladder (the netlists of `make all` on this branch).

## Reproduction

Search decks were taken from `signoff sim signoff/vref.toml search --corner tt --samples 20 --seed 21`, and copies were cut to the first 8 us (`tran 20n 8u 0 20n`, no measurements) and run with `ngspice -b` in their own folders. A sample's copy takes the `_mismatch` libraries and `.option seed=N` (CI draws seeds 1 to 20, and signoff's `--seed 21` draws 210001 to 210020). The corner copies change the MOS, resistor, capacitor and HBT libraries, the temperature and both supplies as in `signoff/corners.toml`. A run passes when it reaches 8 us.

| corner | VDD ramp | seeds | failed |
|---|---|---|---|
| tt | 10 us | 21 to 80 | seed 80, at 0.506 us |
| tt | 2 us | 21 to 40 | none |
| slow_cold | 10 us | 21 to 24 | none |
| fast_hot | 10 us | 21 to 24 | none |

The trim bench was run as `python3 benches/trim.py` with signoff's environment, at 3.3 V and 27 C (sweeps upwards from -40 C), for the processes ss, ff, sf and fs with every resistor corner (typ, bcs, wcs), capacitors and HBT typical and the diode library of the process.

| process | typ | bcs | wcs |
|---|---|---|---|
| ss | pass | pass | pass |
| ff | pass | pass | pass |
| sf | fails at 50 C | fails at 50 C | not finished (sweep over 12 min) |
| fs | pass | pass | pass |

Both sf failures are in the sweep of the untrimmed code (tap 32) at 3.3 V, after the points up to 35 C had converged. A deck with only that sweep (sf with typ resistors) fails the same way, so the failure does not depend on the sweeps before it. tt with bcs and wcs resistors was not run.

## What the diode does

The kit's ESD diodes are level-1 ngspice diodes with a recombination current (`isr`). ngspice 45 adds that current only in the forward branch of the model (vd above -3 n Vt), so the current steps at vd = -3 n Vt. A DC sweep of `diodevdd_2kv` alone shows the step at -80.6 mV: 0.235 pA at -80 mV and 0.081 pA at -81 mV (gmin's 0.08 pA included), a step of 0.15 pA. `diodevss_2kv` has a step of about 0.11 pA at -79.8 mV. Both are above the transient benches' abstol of 0.1 pA. The diode of the search run passes its step at 0.24 us, a quarter of a microsecond before the failure, without trouble.

At the failing instant the diode sits quietly. In seed 80 VDD is 0.167 V, VTEST is 9.4 uV (the junction capacitance's displacement current through the 1 kOhm), and `diodevdd_2kv` is reverse biased by 0.167 V. The last accepted point (0.50595 us) has no node out of range. The next step's Newton iterations drive the ladder's r3_cmc resistors beyond their vmax (several hundred warnings, against 4 in a passing seed) and then return NaN, first reported at VTEST. Every shorter step after that fails the same way down to 2.5e-20 s.

## Cause

The diode is named because it is the only built-in nonlinear device in the circuit. Every MOS device and resistor is an OSDI model, and these do not record themselves as ngspice's trouble element, so any divergence of the whole circuit is reported at whichever ESD diode flagged non-convergence last. VTEST is reported because it is the first node in the node list. The same holds for the earlier "timestep too small at the pad's ESD diode" entries of `doc/notes/startup-reference.md`, `doc/notes/dc-convergence.md` and `doc/notes/output-noise.md`.

The search failure follows the first clock edge of the tester, not the VDD level. With the clock moved from 0.5 to 0.7 us, seed 80 failed at 0.705 us (the end of that edge) with no trouble element named. Nothing analog changes at that edge, because the trim logic is held in reset and its outputs stay low, but the edge's breakpoints restart the step sequence while VDD is at 0.17 V and VDDL is off. Every level shifter is then unpowered, so the tree switches are off and the ladder's inner tree nodes hang on 0.1 fF of node shunt alone. The failure is sensitive to tiny changes: seed 80 passes with the probe resistor at 1000.1 Ohm, without the pad's diodes, or with the recombination current taken out of either diode model.

The trim failure is a DC convergence failure of the whole circuit. Every temperature point of the failing sweep needed gmin stepping. At 50 C dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, with the same r3_cmc vmax warnings in the ladder.

## Fix of the search failure

The whole-circuit benches now clock the logic from 3.5 us, once VDDL is up, as a tester would (`benches/lib/trim_request.sp`, `benches/lib/field_load.sp`, `benches/iq_reset.sp`), and ramp VDD in 2 us. Seed 80, which stopped at 0.506 us in the old deck, runs through the first 8 us of the new one, and of a copy of it with the clock moved back to 0.5 us. The pad is unchanged, because a change there only moved the failure.

Copies of the new `search` deck (the benches of commit 12cf2fc: 2 us ramp, clock from 3.5 us) cut to the first 6 us, past reset and the first clock edges, were run for more seeds than before:

| corner | seeds | failed |
|---|---|---|
| tt | 41 to 80 | none |
| slow_cold | 21 to 30 | none |
| fast_hot | 21 to 30 | none |

The whole search at tt over 20 samples of another seed (`signoff sim signoff/vref.toml search --corner tt --samples 20 --seed 7`, seeds 70001 to 70020, outside CI on commit 3134f3a) ran through in every sample with no "timestep too small", and every sample returned the code nearest its VTEST (search error 0.152 to 0.224%, residual -0.506 to -0.237 mV). The whole old search was not run over those 20 samples; its failure at the start is shown by the cut decks above.

## The trim bench at the skewed corners

The temperature sweeps of the trim bench were run once more at 3.3 V and 27 C at all fifteen combinations of process and resistor corner, with a scratch configuration of those corners (`signoff sim CONFIG trim --corner ...`). The results depend on the solver and on the Newton options of the DC decks:

| deck options | corners that fail |
|---|---|
| default solver and options (before) | sf with typ and bcs; sf with wcs did not finish in 12 min |
| KLU, default options | ff with bcs and wcs, fs with typ and wcs, sf with typ, bcs and wcs |
| KLU, reltol 1e-6, itl2 20, noopiter | as above, and ff with typ |
| default solver, reltol 1e-6, itl2 20, noopiter (now) | fs with typ and wcs, sf with bcs; sf with wcs did not finish in 13 min; sf with typ passes |

Every failure is a whole-circuit DC point at which Newton, gmin stepping, source stepping and the transient operating point all fail, with the ladder's r3_cmc resistors driven past vmax on the way. The CI corners (tt, slow_cold, fast_hot) pass with every set. We have not found the node that keeps Newton from converging (the same search for the slow codes sweep is in `doc/notes/dc-bench-time.md`), so the trim bench does not yet hold at every corner of the kit: at the skewed corners it still stops, and this stays open.
