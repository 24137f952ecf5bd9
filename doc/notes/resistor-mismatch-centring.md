# Resistor mismatch draws are centred one sigma high

The kit's mismatch library writes each resistor's sheet-resistance draw as `gauss(1, 1, 1)` standard deviations, so every mismatch sample moves every resistor by one standard deviation of its own area on average, not by zero.

We checked it with `benches/dev/resistor_units.sp`, which forces 1 uA through one unit of each kind (`signoff sim benches/dev/blocks.toml resistor_units --corner tt`, once with `--samples 0` and once with `--samples 20`, schematic):

| unit | nominal | mean of 20 samples | sigma | mean - nominal |
|---|---|---|---|---|
| rsil, w = 1 um, l = 200 um (R1, R2 base) | 1381.5 Ohm | 1381.6 Ohm | 0.09% | +0.01%, 0.1 sigma |
| rhigh, w = 2 um, l = 0.75 um (R1, R2 base) | 611.3 Ohm | 649.7 Ohm | 4.1% | +6.3%, 1.5 sigma |
| rhigh, w = 2 um, l = 0.6 um (trim segment) | 505.0 Ohm | 524.4 Ohm | 4.6% | +3.8%, 0.8 sigma |
| trim step, two segment units | 1010 Ohm | 1063 Ohm | 3.0% | +5.3%, 1.8 sigma |

The standard error of a 20-sample mean is 0.22 sigma, so the rhigh offsets are real and about one sigma, as the library's text reads. The large rsil units sit within 0.1% of nominal, because their sigma is small.

What it does to the mismatch rows:
- R1 and the R2 base are built from the same two units in nearly the same proportion, so their ratio, and with it the untrimmed VREF and its TC, carries no bias. The spread of trim_coverage_mismatch (5.40 to 6.40% at tt) is the honest spread.
- In every sample the rhigh units read about 4 to 6% high against the rsil units, as if the sheets were split by that much. The step (rhigh segments over an R1 that is 40% rhigh) comes out about 2 to 3% larger than nominal, and the span with it. This slightly favours trim_coverage_mismatch and slightly penalises a step row, but no step row is judged over mismatch, and the step limit keeps 6% of margin at the split corners.
- The segment units are shorter than the R1 units, so their offset differs by about 0.3 sigma of a unit. That shifts the step by under 1% and has no effect on monotonicity, which holds by construction.
- The segments now grow from 0.610 to 0.715 um (`doc/notes/resistor-split.md`, attempt 2), so their own offsets differ by a few tenths of a sigma from code 0 to code 31: a step error of well under 1% of a step. The units that must match, those of R1 and the R2 base, are still of one rsil and one rhigh size.
