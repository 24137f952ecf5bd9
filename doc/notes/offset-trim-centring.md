# Offset trim: centred residual and sign-off bench

## Centring

The offset calibration is a successive approximation through the latch with CAL high. It ends on the code whose threshold lies between zero and one step above balance, on the side of the lower code, so the residual was never negative. The comparator now centres it once CAL falls.

The fixed unit (XMOF) feeds SP through XMFP only while CAL is high, so code 64 still adds no offset during the calibration. When CAL falls, XMFD dumps the unit to VSS. Moving it into SN would change I(SP) - I(SN) by two units, a whole step. Dumping it changes the difference by one unit, so the threshold falls by Iu Rs, half a step, at every code. Both switches are minimum hv PMOS devices with their wells on VDD, like the bit switches, and are gated by CAL and CALB. With CAL low the unit's drain sits one VSG of XMFD above VSS (1.24 V at tt, against 1.50 V on SP), so the unit stays saturated.

The trim logic and the model must expect the new balance point. They are changed separately.

## Testbench

`benches/comparator_trim.sp` is a sign-off bench of `signoff/vref.toml`. The comparator is simulated in transistors. PG comes from the core with its start-up and the ladder at tap 32, so the unit current follows the corner. INN sees 150 kOhm and the next stage's capacitor, VTEST comes through the pad with its ESD pair, and every control input comes through 10 kOhm from a level shifter's output. The output drives `sg13g2_buf_1`. A servo, limited to 100 mV with tanh, moves VTEST until the preamplifier outputs balance, and the threshold is V(pad) - V(inn) with CAL low. The figures are computed by `benches/measure/offset_trim.sp`, which is tested by `tests/test_offset_trim_measure.py`.

| figure | definition | row | limit |
|---|---|---|---|
| range_low_mv | th(0) - th(64) | offset_trim_range_low | at least 8 mV |
| range_high_mv | th(64) - th(127) | offset_trim_range_high | at least 8 mV |
| step_max_mv | largest abs(th(k) - th(k+1)) | offset_trim_step | at most 0.25 mV |
| step_min_mv | least th(k) - th(k+1) | offset_trim_monotonic | at least 0 |

The bench also prints the thresholds at codes 0, 64 and 127, the preamplifier's gain at code 64, the threshold with CAL high and VTEST 0.5 V below and above VTAP (`cal_low_mv`, `cal_high_mv`), and the idle current of both comparator rails with EN low (`idle_na`). These are not rows.

The planted fault `offset_trim_reversed` swaps every bit's switch gates, and is caught by offset_trim_monotonic. On a copy of the tree with the patch applied, the bench at tt gave step_min_mv = -0.201 and both ranges near -12.8 mV.

## Results

Runs of `signoff sim signoff/vref.toml comparator_trim --corner X` with the core and the ladder extracted and the comparator from its schematic, before and after the centring. Values are in mV.

| corner | th(0) | th(64) | th(127) | range_low | range_high | step_max | step_min | CAL high |
|---|---|---|---|---|---|---|---|---|
| tt, before | 12.890 | 0.0005 | -12.689 | 12.890 | 12.690 | 0.2014 | 0.2005 | 0.0005 |
| tt, after | 12.790 | -0.1002 | -12.790 | 12.890 | 12.690 | 0.2014 | 0.2005 | 0.0005 |
| slow_cold, before | 13.916 | 0.0003 | -13.699 | 13.915 | 13.699 | 0.2175 | 0.2168 | 0.0003 |
| slow_cold, after | 13.807 | -0.1084 | -13.807 | 13.915 | 13.699 | 0.2175 | 0.2168 | 0.0003 |
| fast_hot, before | 10.746 | 0.0007 | -10.578 | 10.745 | 10.579 | 0.1680 | 0.1665 | 0.0007 |
| fast_hot, after | 10.662 | -0.0832 | -10.662 | 10.745 | 10.579 | 0.1680 | 0.1665 | 0.0008 |

The thresholds fall by half a step and the ranges and steps do not move. The threshold with CAL high stays at the code-64 value of the old sweep, half a step above the new one. The idle current is 0.58 nA at tt, 0.47 nA at slow_cold and 19.1 nA at fast_hot.

The headroom bench (`signoff sim signoff/vref.toml headroom --corner X`, VDD 2.97 V) gives 153.5, 120.9 and 123.7 mV at tt, slow_cold and fast_hot, the same as before, with a core device the least each time. XMOF now keeps 1.55 to 1.69 V of VDS - VDSsat.

## Sweep cost

The block bench swept the code in quarter codes, with every bit moving linearly between two codes. With the switch gates part way, Newton needed many iterations and often fell into gmin stepping. A run of the block bench at tt had used over 6 minutes of CPU when it was stopped. On the block bench's deck with KLU, the nine quarter codes from 60 to 62 took 5.4 s, while all 128 whole codes took 3.6 s with gmin stepping at the first point alone. The bench now sweeps whole codes with KLU. At codes 60 to 62 the two sweeps agree within 3e-8 mV. The run at slow_cold takes 17 CPU-s in all.
