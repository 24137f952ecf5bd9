# Comparator offset trim

The comparator's offset is trimmed by a 7-bit PMOS current DAC in the preamplifier. Every unit is a copy of the core mirror device scaled down by 128 (0.6/12 um), biased from PG on the enabled supply TS. Bit k steers 2^k units into the degenerated source SP of the VTEST side when OFSk is low, and into SN of the VTAP side when it is high. One fixed unit always feeds SP. Each source has its own degeneration resistor to TAIL (rhigh 2/4.6 um, 3.2 kOhm).

At balance the two pair currents are equal, so the pair's sources differ by Rs times the difference of the trim currents that they receive. At code 64, SP receives the fixed unit and bits 0 to 5 (64 units) and SN receives bit 6 (64 units), so the trim adds no offset. Every code moves one unit from SP to SN, which changes the difference by two units. The threshold therefore falls by 2 Iu Rs a code, or I Rs / 64 with I the current of 128 units. It spans +64 and -63 steps around code 64.

In the testbench at tt, the voltages across XRS1 at codes 0 and 127 give Iu Rs = 0.101 mV, so Iu is about 31 nA with Rs at 3.2 kOhm. The tail itself carries about 112 units (3.5 uA), slightly less than the 128 that its W/L suggests.

CAL high ties the VTEST-side gate GP to INN through XMCT and opens XMCS, so both gates sit on VTAP and the trim logic sees the latch and pair offset alone.

## Requirements

| figure | limit |
|---|---|
| range below code 64, th(0) - th(64) | at least 8 mV |
| range above code 64, th(64) - th(127) | at least 8 mV |
| largest step, max abs(th(k) - th(k+1)) | at most 0.25 mV |
| smallest step, min (th(k) - th(k+1)) | above 0 (monotonic) |
| idle current with EN low | well under 100 nA |
| threshold with CAL high | independent of VTEST |

## Testbench

`benches/comparator_trim.sp` (a sign-off bench since, with its figures in `benches/measure/offset_trim.sp`) biases the comparator from the real core, so the unit current follows the corner, temperature and resistor spread as on the chip. A servo moves VTEST until the preamplifier outputs balance, and the threshold is V(pad) - V(inn). Vcode is swept from 0 to 127 in quarter codes, with every bit moving linearly between integer codes, so the DC solution follows a continuous path through each carry. The bench then prints:

It printed the following when the trim was designed; as a sign-off bench it prints only the summary figures and the figures of the calibration switch and the idle current.

- `th0` to `th127` in mV, and the summary `range_low`, `range_high`, `step_max` and `step_min` in mV
- `sp`, `dp`, `ap` and `tail` at codes 0 and 127, in V
- `gain`, the preamplifier's differential gain at code 64 with the servo open
- `cal_low` and `cal_high`, the threshold with CAL high and VTEST 0.5 V below and above VTAP, in mV (the output imbalance over `gain`)
- `idle_na`, the current of both comparator rails with EN low

## Results

From the schematic, run `signoff sim benches/dev/blocks.toml comparator_trim --corner X` with X as in the first column. Ranges and steps are in mV.

| corner | th(0) | th(64) | th(127) | range below | range above | largest step | smallest step | monotonic |
|---|---|---|---|---|---|---|---|---|
| tt | 12.918 | 0.0005 | -12.716 | 12.917 | 12.717 | 0.2019 | 0.2009 | yes |
| fast_hot | 10.767 | 0.0007 | -10.599 | 10.766 | 10.600 | 0.1683 | 0.1668 | yes |
| slow_cold | 13.946 | 0.0003 | -13.729 | 13.946 | 13.729 | 0.2179 | 0.2173 | yes |

Every corner meets the limits without a change of the trim. The step is largest at slow_cold, with 13% of margin, and the range is smallest at fast_hot, with 2.6 mV of margin. A shorter Rs would shift both together, so we kept 3.2 kOhm.

The same runs give the operating points and the other checks:

| corner | SP at codes 0 / 127 (V) | pair drains (V) | preamplifier outputs (V) | gain | CAL high, VTEST -0.5 / +0.5 V (mV) | idle (nA) |
|---|---|---|---|---|---|---|
| tt | 1.515 / 1.489 | 0.935 | 0.376 | 6.26 | 0.00048 / 0.00048 | 0.55 |
| fast_hot | 1.339 / 1.317 | 0.879 | 0.323 | 4.23 | 0.00074 / 0.00074 | 19.1 |
| slow_cold | 1.639 / 1.611 | 0.985 | 0.392 | 7.92 | 0.00032 / 0.00032 | 0.44 |

The pair drains and the outputs move by less than 10 uV between codes 0 and 127, so the trim costs no headroom. The cascodes keep at least 0.55 V from source to drain. With CAL high the threshold equals the code-64 value of the sweep and does not move over 1 V of VTEST.

## Problems met

**False balances in the DC sweep.** The first version of the testbench servoed VTEST with a linear gain of 1000. From code 72 up it reported thresholds of -200 to -600 mV. These points followed failed gmin stepping and had GP at -0.8 V and SP down at the pair's drain, which is no real balance. The failures began at the carry from 71 to 72, where 15 units change sides within one code. Sweeping up from the balanced code 64 in a separate sweep gave the same jump. A gain of 100 converged, but gmin stepping failed at most points on the way and the sweep ran seven times slower. The servo is now limited with tanh to 100 mV around VTAP (gain 1000 near balance), which gives a continuous sweep with no failed gmin stepping at all three corners. A threshold of exactly 100 mV would show a saturated servo.

**Idle current from an operating point.** With EN low and CLK low, the operating point settled with the SR latch at its metastable point (Q and QB both at 1.57 V), which drew 121 uA through the latch. The idle current is therefore taken from a 1 us transient that starts from the .ic state of the latch.
