# CPU time of the DC and start-up benches

Nearly all of a DC or start-up bench's time goes into loading the matrix, that is into evaluating the PSP and r3_cmc models through OSDI. `rusage all` after the codes sweep at slow_cold gave 28.0 s of load, 3.0 s of factoring and 1.0 s of solving in 32.3 s, for 12,764 Newton iterations. The time of a bench is therefore set by its Newton iterations and time points, and KLU can only shorten the small factor and solve share.

| run (hand-run deck, one thread) | analysis time | load | factor | solve |
|---|---|---|---|---|
| codes sweep, slow_cold, KLU | 20.6 s | 17.8 s | 1.8 s | 0.6 s |
| codes sweep, slow_cold, default solver | 29.0 s | 23.8 s | 3.5 s | 1.3 s |
| startup_slow at 5 us, tt, KLU | 24.0 s | 19.7 s | 1.8 s | 0.6 s |
| startup_slow at 5 us, tt, default solver | 25.4 s | 20.0 s | 2.9 s | 1.1 s |

KLU saves about 2 s of factor and solve in each of these runs. The load times differ by more than that between the two codes runs only because the machine was shared.

## Why codes takes ten times as long at slow_cold

At tt Newton reaches nearly every code from the last code's solution in a few iterations, and 2 of the 32 points need gmin stepping. At slow_cold 26 of the 31 code steps fail. Each failure cost the full `itl2=200` iterations of the sweep, then the operating point's own Newton attempt (`itl1=300`), then about 200 iterations of dynamic gmin stepping. This came to about 400 iterations a point against about 50 at tt.

We did not find what keeps Newton from converging. It fails even with 3,000 iterations from the last code, so it cycles rather than converging slowly. A VDD or VTEST step of 1 mV at a fixed code converges in two iterations. The following changes left every code step in gmin stepping:

- the pad replaced by its 1 kOhm resistor
- B-source helpers that pull the level shifters' latch nodes (and, in a second try, their outputs) to the new code's levels on a first sweep point, released on a second
- each code reached at 27 C and carried to -40 C by a temperature step (ss fails at 27 C as well)
- a fresh `op` at each code (17,614 iterations, worse)
- `gminsteps` above 1 (the spice3 gmin stepping fails) and `gminfactor=100` (no gain)

The cure that works is to give up on Newton early. `.options itl2=20 noopiter` sends a failing point to gmin stepping after 20 iterations and skips the operating point's own Newton attempt. The slow_cold codes sweep falls from 12,764 to 7,206 iterations and from 36.3 s to 23.7 s (the two decks run side by side). Still about 220 iterations a code, so slow_cold stays about three times tt.

## The slow_cold codes figures were not converged

With the default reltol of 1e-3 a point that leaves gmin stepping is accepted once Newton's last update is under about 0.9 mV. At slow_cold this left codes 2, 3 and 16 between 0.39 and 0.56 mV high, and codes 14, 20 and 25 between 12 and 35 uV high. A sweep with reltol 1e-6, and a separate `op` at each code, agree with each other within 0.5 uV and give the even steps that tt shows. The DC decks now set reltol to 1e-6, which costs no iterations. The three options stand once, in `benches/lib/dc_newton.sp`, which the codes, line, trim and model decks include. The figures of the codes bench at slow_cold therefore move by far more than 10 uV, towards the converged values:

| codes at slow_cold | before | after |
|---|---|---|
| vref_code16 (V) | 0.92167 | 0.92111 |
| step_max_pct | 0.47433 | 0.41631 |
| step_min_pct | 0.35245 | 0.41001 |
| step_max_pct, rhigh 1700, rsil 6.02 | 0.53212 | 0.46734 |
| step_min_pct, rhigh 1700, rsil 6.02 | 0.39929 | 0.46466 |
| vref_code31 (V), rhigh 1020, rsil 7.98 | 0.96647 | 0.96603 |
| step_max_pct, rhigh 1020, rsil 7.98 | 0.38154 | 0.33569 |
| step_min_pct, rhigh 1020, rsil 7.98 | 0.29387 | 0.32592 |

Every other codes figure at slow_cold, and every codes figure at tt, at fast_hot and in mismatch samples 1 and 2, is unchanged. The slow_cold conducting VREF of the start-up benches (0.92111 V) agrees with the corrected code-16 value.

## Changes

| bench | change |
|---|---|
| codes, line | `.options reltol=1e-6 itl2=20 noopiter` after the shared includes |
| trim (and the codes and sweep decks of model, which take trim's deck body) | the same options in the deck body of `benches/trim.py` |
| model, block deck | the same options in place of `itl2=200` |
| startup_slow | step capped at 5 us instead of 1 us |
| startup_forced | step capped at 1 us instead of 200 ns |

Each op and each temperature sweep in the trim and model decks starts from scratch, and Newton alone fails there, so noopiter saves most. The trim sweep deck at tt fell from 6,922 to 3,968 iterations and the model's block deck from 5,506 to 3,493. An itl2 of 10 was worse (10,960 iterations in the trim sweep), because temperature steps need 10 to 20 iterations, and 40 or 100 gained nothing over 20.

The start-up of `startup_slow` is slow: VREF follows the ramp from 5% to 99% of its final value between 2.6 and 5.8 ms at tt and between 4.3 and 7.6 ms at slow_cold, and nothing moves faster. A 10 us step matched the 1 us run at tt and fast_hot, but at slow_cold the run stopped with "timestep too small" at the pad's ESD diode at 2.3 ms, and VREF ended at 9 mV. A 50 us step at tt ended at 1.6 mV, in the zero-current state. At 5 us VREF stays within 2 mV of the 1 us run throughout at slow_cold and is equal at the end, and the time points fall from 11,247 to 2,494 at tt. If this bench ever stops early again, a 1 us run should be made first to tell a numerical stop from a real one.

`startup` is left at 200 ns, because its settling time is printed to 10 ns. The tolerances of `benches/lib/transient.sp` are unchanged everywhere.

We also measured a single ngspice session for the trim bench's two decks. Loading and expanding the netlist costs 1.2 s a deck, against 15 s for the sweep deck after the change, so the merge would save about 1.2 s a trim run. It needs the nearest-code choice moved into the control script and was not done.

## CPU time

User time of `signoff sim signoff/vref.toml BENCH --corner X --samples N` on the shared machine, two runs at a time. Trim and codes runs include the sheet-resistance variants that signoff adds for their rows (three for trim, two for codes), and "tt, 2 samples" adds mismatch samples 1 and 2 to the tt run.

| bench | tt | slow_cold | fast_hot | tt, 2 samples |
|---|---|---|---|---|
| codes, before | 26.5 s | 101.4 s | 26.9 s | 46.9 s |
| codes, after | 23.8 s | 84.0 s | 23.6 s | 40.0 s |
| trim, before | 182.5 s | 141.3 s | 183.6 s | 282.5 s |
| trim, after | 107.6 s | 80.2 s | 117.5 s | 151.3 s |
| model, before | 75.4 s | 85.3 s | 91.6 s | |
| model, after | 46.9 s | 47.7 s | 56.8 s | |
| line, before | 12.9 s | 14.1 s | 20.0 s | |
| line, after | 11.5 s | 11.1 s | 11.7 s | |
| startup_slow, before | 99.2 s | 99.8 s | 97.0 s | |
| startup_slow, after | 29.3 s | 36.3 s | 26.8 s | |
| startup_forced, before | 25.8 s | 30.0 s | 26.8 s | |
| startup_forced, after | 19.7 s | 21.6 s | 19.6 s | |

A trim mismatch sample costs about 22 s instead of 50 s, and a codes sample about 6 s instead of 10 s (the difference between the runs with and without samples). Over the 20 samples and three corners of CI this saves about 20 CPU-minutes.

## Figures that moved

Apart from the slow_cold codes figures above, no figure moved by more than 10 uV of VREF. The codes figures at tt, at fast_hot and in mismatch samples 1 and 2, and the trim figures at tt and in samples 1 and 2, are equal. The largest moves of the others:

| figure (schematic run of the table) | before | after | VREF |
|---|---|---|---|
| trim fast_hot deviation_pct | 1.2954 | 1.2950 | 3.6 uV |
| trim fast_hot untrimmed_deviation_pct | 1.1483 | 1.1479 | 3.6 uV |
| trim fast_hot deviation_pct, rhigh 1700, rsil 7.98 | 1.3449 | 1.3441 | 7 uV |
| trim fast_hot deviation_pct, rhigh 1020, rsil 7.98 | 0.7530 | 0.7523 | 6 uV |
| trim slow_cold untrimmed_deviation_pct, rhigh 1020, rsil 7.98 | 0.5752 | 0.5751 | 1 uV |
| model error_mv at tt, slow_cold, fast_hot | 0.1339, 0.1537, 0.0976 | 0.1345, 0.1547, 0.0968 | 1 uV or less |
| model vgs_supply at tt | 9.4697e-06 | 9.596e-06 | under 1 uV |
| model i_supply at fast_hot | 0.00024047 | 0.00024017 | |
| line shift_pct at fast_hot | 0.0071063 | 0.007109 | 25 nV |
| startup_forced error_pct at fast_hot | 1.8791e-07 | 1.5386e-07 | under 1 nV |
| startup_slow error_pct at fast_hot | 3.0794e-08 | 1.8046e-08 | under 1 nV |

The other figures of line, model and the start-up benches moved by less than 10 uV of VREF. The model's vgs_supply and i_supply come from differences of VREF and current at the supplies, which the decks print to six digits, so they move by one step of that print. Its step_max_pct (model_trim_step) is unchanged at all three corners.

## KLU taken out of the DC decks

The trim bench was then run at 3.3 V and 27 C at every process (tt, ss, ff, sf, fs) with every resistor corner (typ, bcs, wcs), with KLU and with the default solver (`signoff sim` of a scratch configuration with those 15 corners). With KLU the temperature sweeps lost Newton at seven corners (ff with bcs and wcs, fs with typ and wcs, sf with typ, bcs and wcs) before the options above, and at eight with them (ff with typ as well). With the default solver and the default options only sf with typ and bcs failed (`doc/notes/timestep-seeds.md`). Because KLU saves about 2 s a DC run, the DC decks (codes, line, the ladder's codes, and the decks of the trim, headroom and model benches) keep the default solver, and only the transients take KLU.
