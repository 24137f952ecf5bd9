# The calibrated search doubled the search bench's time

The offset calibration adds seven latch decisions and sixteen clock cycles ahead of every search, and nearly every one of those cycles switches a level shifter, the latch or the offset trim. Each such cycle costs the simulator 700 to 900 time points, as the search's own cycles do. With the ladder's C-only netlist the `search` bench at tt took 8 minutes with five other runs on the machine, against 2.6 minutes for the search without calibration (commit 1364f29) on the same machine. With 20 mismatch samples and three corners this alone would take most of CI's 30 minutes.

We compared the search at tt with the transient benches' reltol of 1e-4 and with ngspice's default of 1e-3, on the same netlist:

| reltol | time points | VREF after DONE (V) | error (%) | kick (mV) | residual (mV) | offset code |
|---|---|---|---|---|---|---|
| 1e-4 | about 35,000 | 0.88831 | 0.18992 | 0.0448 | -0.2637 | 62 |
| 1e-3 | 17,898 | 0.88831 | 0.18987 | 0.0446 | -0.2642 | 62 |

At the other corners, `signoff sim signoff/vref.toml search --corner X --samples 0` with each reltol:

| corner | reltol | VREF after DONE (V) | error (%) | kick (mV) | residual (mV) | offset code |
|---|---|---|---|---|---|---|
| slow_cold | 1e-4 | 0.89124 | 0.13883 | 0.0497 | -0.5915 | 63 |
| slow_cold | 1e-3 | 0.89123 | 0.13878 | 0.0507 | -0.5921 | 63 |
| fast_hot | 1e-4 | 0.88831 | 0.18989 | 0.0386 | -0.2166 | 59 |
| fast_hot | 1e-3 | 0.88831 | 0.18979 | 0.0385 | -0.2175 | 59 |

Fix: `search.sp` and `search_range.sp` set reltol back to 1e-3 after the shared transient options. The charge tolerance and the node shunts of `benches/lib/transient.sp`, which cured the "timestep too small" failures at the latch (`doc/notes/timestep.md`), stay as they are.
