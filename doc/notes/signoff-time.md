# Sign-off within its time

`.ci/run` took 49 min 28 s on 8 cores on commit 556cd5d, and a clean-clone run of commit 14862cd took 52 min 08 s and 253 CPU-minutes. Most of it was simulation in one thread per run, and most of that was the whole-circuit transients: `search` at three corners and over 20 mismatch samples (about 90 CPU-minutes), `search_range` (two calibrated searches in one run, 497 to 707 s), `brownout` (330 us, 326 to 489 s) and the planted reversed offset trim, which reran `search` at three corners.

## Where a transient's time goes

We ran the `search` deck of commit 14862cd at slow_cold by hand, once with the default sparse solver and once with `.options klu`, each on one thread with `rusage all` after the transient:

| solver | analysis time | matrix load | factor | solve | Newton iterations | time points |
|---|---|---|---|---|---|---|
| default | 301.5 s | 184.8 s | 91.4 s | 14.1 s | 55,327 | 18,863 |
| KLU | 204.2 s | 169.5 s | 15.9 s | 5.2 s | 55,327 | 18,863 |

The load, that is the evaluation of the PSP and r3_cmc models through OSDI, takes most of the time, and KLU removes 80% of the factor and solve time at the same iterations and points, 28% of the run. In the DC decks the factor and solve are a smaller share and KLU saves about 2 s a run (`doc/notes/dc-bench-time.md`). A run's time is otherwise set by its time points: in the search at tt the clock edges at which the logic's outputs change each cost 200 to 300 time points in the following 50 ns, as the level shifters, the latch and the tree switch, and the quiet rest of a cycle about 80 points a microsecond.

## What we changed

- KLU in every transient deck (`benches/lib/solver.sp`). The DC decks keep the default solver, because KLU lost Newton in the trim bench's temperature sweeps at up to eight of the kit's fifteen process and resistor corners (`doc/notes/dc-bench-time.md`). `.noise` keeps the default as well, because KLU breaks it.
- Tolerances: every transient keeps abstol 1e-13 and chgtol 1e-16, because each of them passes the pad's diodes on its ramp or has a latch decide. No bench was loosened, so there is no table of loosened benches. The search benches keep their reltol of 1e-3 (`doc/notes/search-time.md`): the "timestep too small" that one mismatch sample of another seed met was caused by the tester's clock edges during the ramp, not by the tolerance (`doc/notes/timestep-seeds.md`).
- The whole-circuit benches whose subject is not start-up ramp VDD in 2 us, raise VDDL at 3 us, clock the logic from 3.5 us, release reset at 4.2 us and raise TRIM at 5.2 us (`benches/lib/trim_request.sp`). The search ends 4.5 us after DONE (its measurement reads VREF 4 us after DONE), and the range searches 1.5 us after DONE (RANGE is read 1 us after it). The start-up benches keep the specification's 10 us ramp.
- `search_range` became `search_below` and `search_above`, one search each, which run side by side.
- `brownout` became `brownout` (the dip to 2.0 V) and `brownout_deep` (the drop to 0.3 V), each with a 2 us ramp, a field load, its 20 us dip and 40 us of recovery after VDD returns (83 us against 330 us before). VREF came back within 0.01% of its loaded value 2.7 us after the dip and 4 us after the drop in the old bench at tt, so the 40 us still leave a wide margin.
- The DC decks take reltol 1e-6, `itl2=20` and `noopiter`, and the slow start-up transients a larger step cap (`doc/notes/dc-bench-time.md`).
- The planted reversed offset trim is caught by the offset trim's own DC bench `comparator_trim` (about 15 s a corner) instead of three whole searches, and the planted ladder growth by `model_fit`, the model bench's block runs and fit alone (about 12 s a corner alone, 13 to 24 s beside the other faults), instead of the whole model bench (49 to 67 s).

## Time after

The clean-clone runs of `.ci/run`, with HOME empty and nothing else on the machine, at commit 556cd5d (from the README of that commit), at commit e11edf7, at commit a13cf58, which adds the `model_fit` bench for the planted ladder fault, and at commit e583cfa, whose benches differ from a13cf58's only in the search's placement beyond the end half taps (`/usr/bin/time -v` around `.ci/run`):

| | 556cd5d | e11edf7 | a13cf58 | e583cfa |
|---|---|---|---|---|
| wall time, 8 cores | 49 min 28 s | 24 min 36 s | 21 min 52 s | 21 min 59 s |
| CPU time, all processes | about 253 CPU-minutes (14862cd) | 162.5 CPU-minutes | 157.1 CPU-minutes | 157.8 CPU-minutes |
| rows of `signoff/vref.toml` | 35 min | 19 min 21 s | 18 min 57 s | 18 min 59 s |
| its planted faults | 12 min | 3 min 12 s | 50 s | 50 s |
| longest single run | 707 s (search_range, slow_cold) | 270 s (search_above, slow_cold) | 235 s (a search sample) | 244 s (a search sample) |

The same runs took 235 s and 244 s at the most in the last two: with eight runs sharing the memory bandwidth a run's time varies by a few percent from run to run, so the 240 s are met in one run and missed in the other.

Each bench's runs, added up, as wall times of single-thread runs with eight runs sharing eight cores (which stand for their CPU time; the runs' sum exceeds the processes' CPU time a little, because eight runs share the memory bandwidth):

| bench | runs | 556cd5d (min) | a13cf58 (min) |
|---|---|---|---|
| search | 23 | 106 | 84.3 |
| search_range, then search_below and search_above | 3, then 6 | 28.6 | 21.6 |
| trim | 26 | about 25 | 13.6 |
| brownout, then brownout and brownout_deep | 3, then 6 | 19.0 | 11.2 |
| codes | 27 | about 10.5 | 5.3 |
| model, and model_fit | 3, and 3 | 2.8 | 2.8, 0.6 |
| startup, startup_forced, startup_slow | 9 | 10.0 | 4.0 |
| iq_reset (new) | 1 | | 1.9 |
| comparator_trim (new) | 3 | | 0.7 |
| every other bench | 20 | 5.2 | 4.1 |

The search benches are now two thirds of the total, at about 3.5 minutes a run. In a search at tt the calibration's 16 cycles take 45% of the time points (about 380 a cycle) and the search's 20 cycles 37% (about 280 a cycle), almost all of them in the 50 ns after each clock edge at which the logic's outputs change. Cutting those further needs the circuit's switching events, not the benches' timing, to cost less, and that is where the 150 CPU-minutes are still missed (ci_time in `signoff/pending`).
