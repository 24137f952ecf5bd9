# The search judged at a known nearest code

The search bench used to hold VTEST at the chosen VREF (0.890 V) and judge the result by its residual beyond half the local step, read 4 us after DONE. At tt that VTEST happened to lie 0.26 mV inside a half tap, so any comparator error from -3.6 to +4.2 mV still gave the same code and kept the row met, and the calibration could be removed without a row noticing. The read instant added its own error: EN falls one cycle after DONE and its edge kicks PG, and VREF was still 0.19 mV below its tap 4 us later.

We changed the bench in three ways:

- An operating point at the start of the same run (same corner, same mismatch sample) gives the ladder's half taps. VTEST goes 0.35 mV from the half tap nearest 0.890 V toward 0.890 V, so the code nearest VTEST is known before the search runs (`benches/measure/search_target.sp`). The side follows the corner and the sample: below the half tap at tt (code 16 expected at commit 42fe182), above it at slow_cold and fast_hot. The operating point takes the DC benches' node shunts and the transient does not.
- code_miss, the distance between the returned code and that nearest code, is held at 0 by the rows search_nearest (every corner) and search_nearest_mismatch (the 20 samples). A comparator error beyond 0.35 mV in the wrong direction now changes the code and fails these rows.
- The residual is read from the taps and VTEST 5 ns before the last decision edge, where the comparator judged them. The check that VREF equals the result's tap stays at DONE + 4 us.

The same runs print settle_done_us, the time from DONE until VREF last leaves 0.1% of its value 4 us after DONE. It is 3.03 to 3.16 us at the three corners and over CI's 20 samples (clean-clone run of the README, core and ladder extracted), which is the recovery from EN's kick on PG through the core's mirror.

With VTEST 0.35 mV from the half tap the residual reads near -0.35 mV when the search is right: -0.386, -0.307 and -0.370 mV at tt, slow_cold and fast_hot, and -0.478 to -0.231 mV over the samples. A search one code off reads about +0.35 mV, inside the residual's 0.7 mV, which is why the code rows are needed.

The first runs of these rows found a real fault: the calibrated search returned a code next to the nearest one in some mismatch samples, because the latch's floating tail gave the calibration another offset than the search (`doc/notes/calibration-mismatch.md`). With the tail reset, every corner and every sample returns the nearest code. With the calibration switched off on a copy, samples 1 and 2 at tt miss by one code (`doc/notes/search-rows-checked.md`, commit f2bc5f0, before the tail reset).
