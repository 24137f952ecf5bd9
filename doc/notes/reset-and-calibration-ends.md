# A reset left the comparator on, and the calibration's ends went unflagged

## Reset within a search

Every level-shifter drive of the trim logic resets to 0, so a reset during the calibration or the search left the shifters holding EN high, the trial tap and perhaps the latch clock. After the reset no code is held, and EN and the clock were cleared only while a code was held. The comparator then stayed enabled (about 7.5 uA) until the next LOAD or TRIM.

Fix: EN and the latch clock are cleared whenever READY is synchronised high and no search runs, with or without a code. The tap is still driven only with a code, so the shifters keep whatever they hold. The logic bench cases reset_during_calibration and reset_during_search check that the model's EN, clock and CAL are low within 4 cycles of the reset's release, and that the tap drives stay low with the model's tap unchanged. They took 3 cycles in the logic bench (RTL against the model in Icarus). Both cases fail on the logic without the fix.

## Calibration at trim code 0 or 127

A calibration that ends at offset trim code 0 or 127 can leave the comparator's offset beyond the trim's range, and nothing told the tester. Such a part now ends its search with RANGE high, whatever the search itself found, so it is rejected. Note that a part whose offset null lies within half a step of code 0 or 127 is rejected as well. The logic bench checks both ends with nulls at codes 0.3 and 126.7, 2 mV beyond the range, and 30 mV either way (cases offset_limit_*, offset_beyond_* and offset_far_*). Nulls at codes 0.7 and 126.3 still calibrate to codes 1 and 126 without RANGE (offset_end_*).

## Centred residual

The fixed unit of the offset trim now feeds SP only while CAL is high. The comparator's balance point is half a trim step higher during the calibration than after it, so the calibration rounds to the nearest trim code and leaves a residual within half a step of zero, where it used to leave up to a whole step to one side. The model writes this as its balance point:

| CAL | balance point (VTEST - VREF) |
|---|---|
| low | cmp_offset_v - (ofs - 64) * cmp_trim_lsb_v |
| high | the same plus cmp_trim_lsb_v / 2 |

The model bench fits both parameters with CAL low, so the parameter file is unchanged. The logic bench cases centred_* put the offset null 0.4 step above and below code 64 and VTEST half a trim step beyond the middle of code taps 0 and 1, 15 and 16, and 30 and 31, on each side. Every one returns the nearest code. With the previous model (no half step) the null below code 64 calibrates to code 63, and the three cases above the middle return the lower code.
