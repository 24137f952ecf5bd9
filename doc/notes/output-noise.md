# What sets the output noise, and three attempts on it

The stretch row output_noise asks for at most 50 uV rms at VREF from 10 Hz to 100 kHz. `make test` on commit 2c1ccf1 gave 68.9, 65.6 and 74.0 uV at tt, slow_cold and fast_hot with the core and the ladder extracted. Every figure below comes from the schematic, from `signoff sim signoff/vref.toml BENCH --corner CORNER --samples 0 --schematic` run in a private copy of the working tree at commit 4f5cfc8, with the change under test made in that copy's `circuits/`. On the schematic the baseline reads 69.24, 66.05 and 74.27 uV, within 0.5 uV of the extracted figures.

At tt the output density is 4.9 uV/rtHz at 10 Hz, 1.39 uV at 100 Hz, 0.44 uV at 1 kHz, 0.22 uV at 10 kHz and 0.18 uV at 100 kHz. The white floor alone gives 57.4 uV and the core's flicker noise 38.7 uV (added in power). Because the floor on its own is above 50 uV, no change that only acts on the flicker part can meet the row.

## Contributors

The per-device list that `noise ... pts_per_summary` prints does not add up for the kit's OSDI devices, so we found the contributors by silencing one device or group at a time. The kit's hv MOS and resistor models were copied under new names with their noise parameters set to zero (PSP `fnto` and `fntedgeo` for the thermal part, `nfalw`, `nfblw`, `nfclw` and their edge counterparts for the flicker part, `kfn` or `sw_noise = 0` for rsil and rhigh) and swapped in by instance, so the operating point does not move. A source's share is the difference of the two totals in power. The runs used the noise deck that signoff wrote for the tt baseline, with its cells edited.

| silenced | left (uV) | share of the power | at 10 Hz (nV/rtHz) | at 100 kHz (nV/rtHz) |
|---|---|---|---|---|
| M1 (mirror, diode side) | 53.87 | 39.5% | 3290 | 117 |
| M3 (mirror, output copy) | 63.75 | 15.2% | 2045 | 73 |
| M2 (mirror, branch 2) | 67.31 | 5.5% | 1230 | 44 |
| M7 | 66.10 | 8.9% | 1760 | 41 |
| M4 | 67.40 | 5.3% | 1377 | 31 |
| M5 | 67.42 | 5.2% | 1370 | 31 |
| M6, 24 units | 68.23 | 2.9% | 373 | 36 |
| M8 | 68.96 | 0.8% | 528 | 12 |
| R1 rsil units | 66.60 | 7.5% | 63 | 60 |
| R1 rhigh units | 67.41 | 5.2% | 298 | 49 |
| R2 and the tap tree | 67.94 | 3.7% | 171 | 42 |
| cascodes, cascode bias, start-up, comparator | 69.24 | under 0.1% | 36 | 1 |

The shares add up to 99.7%. The mirror sets 60% of the noise, the PTAT devices M4 to M7 another 22% and R1 13%. The tap tree's switches make 14 nV/rtHz, positive at every frequency. The flicker noise of the ladder's resistors adds 2 uV.

## Hand estimate

Each branch carries I = n VT ln(24) / R1 = 3.55 uA with R1 = 32.2 kOhm. At code 16 the output branch turns a current into VREF through Z = R2 + 1/gm8 = 93.3 + 10.9 = 104 kOhm.

- A voltage in series with the PTAT loop (the gate noise of M4 to M7, or R1's thermal noise) moves the branch current by v / R1, so it reaches VREF with a gain of Z / R1 = 3.24.
- A noise current i1 in M1 moves PG, so M2 and M3 copy -i1. In branch 2 that copy moves NG, and the loop returns a further a times it to branch 1, with a = (1/gm5 + 1/gm7) / R1 = 0.65. The output branch carries i3 - (1 + a) i1 + a i2, which is why M1 weighs 1.65 times as much as M3.
- R2's thermal noise and M8's own noise appear at VREF directly.

The mirror devices run at gm/ID = 8.7 /V, in moderate inversion, with 0.70 pA/rtHz of white current noise each (PSP `sid`). M4 to M7 have 10.4 to 11.3 nV/rtHz of white gate noise, and M6 as 24 units in parallel 10.7 nV/rtHz.

| source | own noise at 100 kHz | gain to VREF | estimate (nV/rtHz) | measured (nV/rtHz) |
|---|---|---|---|---|
| M1 | 0.70 pA | 1.65 x 104 kOhm | 120 | 117 |
| M3 | 0.70 pA | 104 kOhm | 73 | 73 |
| M2 | 0.70 pA | 0.65 x 104 kOhm | 47 | 44 |
| M4 to M7, together | 21.4 nV | 3.24 | 69 | 70 |
| R1 thermal | 23.1 nV | 3.24 | 75 | 77 |
| R2 thermal | 39.3 nV | 1 | 39 | 42 |
| M8 | 11.3 nV | 1 | 11 | 12 |
| total | | | 184 | 184 |

The same gains explain the flicker part. The mirror's flicker current is 19.6 pA/rtHz at 10 Hz, which gives 3.37, 2.04 and 1.33 uV/rtHz for M1, M3 and M2 against 3.29, 2.05 and 1.23 measured. M4, M5 and M7 have about 0.52 uV/rtHz of gate noise at 10 Hz, which gives 1.7 uV/rtHz each against 1.4 to 1.8 measured.

Every term scales the same way with the core current when the current density is kept. If every branch device is widened by k at its own length and R1 and R2 are divided by k, the voltages and VREF stay put, Z falls by k, noise currents grow by k in power, and gate noise voltages and resistor thermal noise fall by k in power. The output noise then falls as the square root of k. Meeting 50 uV at fast_hot needs k of at least (74.27 / 50)^2 = 2.21. The three branches carry 10.64 uA of the 14.76 uA, so the quiescent-current row allows k up to 2.43.

## Attempt 1: RC low-pass at the VREF pin

The tree output became an inner node VTAP, which the comparator reads, and a series rhigh resistor led from VTAP to VREF, with kit MIM capacitance from VREF to VSS. The first version has ten rhigh units of w = 1 um and l = 52.5 um (745 kOhm) and four `cap_cmim` of 56.3 um square (19.0 pF), which with the bench's 1 pF load gives a time constant of 15 us. A second version with seven units (522 kOhm, 10.4 us) was run for noise and start-up only.

| figure | baseline | 15 us | 10.4 us | limit |
|---|---|---|---|---|
| output_noise (uV), tt / slow_cold / fast_hot | 69.24 / 66.05 / 74.27 | 42.46 / 36.81 / 51.08 | 44.40 / 38.45 / 53.39 | 50 |
| startup_settling (us), tt / slow_cold / fast_hot | 8.1 / 10.1 / 6.1 | 88.6 / 136 / 51.8 | 67.0 / no figure / 40.3 | 100 |
| search at tt: code, error (%), kick (mV) | 16, 0.16, 0.018 | 24, 10.4, 6.2 | not run | 1.5% and 1 mV |
| brownout_loaded (%) at tt | 0.0002 | 8.3 | not run | 0.1 |
| quiescent_current (uA) | 14.76 | 14.76 | | 30 |
| headroom (mV) at slow_cold | 121.0 | 121.0 | | 100 |

The 10.4 us start-up run at slow_cold stopped at 4.8 us with "timestep too small" in the pad's ESD diode, so it gave no figure. The filter misses the row at fast_hot, where the bcs rhigh shortens the time constant and the filter adds its own resistor noise, nearly all of kT/C (14 uV at 20 pF and 27 C). The 15 us filter already settles too late at slow_cold, where the wcs rhigh lengthens the time constant, so no time constant meets both limits. The filter also breaks the search. The 745 kOhm hangs on a tap whose source resistance is about 104 kOhm, so the comparator reads the tap pulled about 12% of the way towards the filter capacitor. That capacitor is still charging when the search starts at 16 us, so the search climbed to code 24. For the same reason VREF lagged the field load of code 5 by 8.3% in the brownout bench. The filter costs 12,700 um2 of MIM and about 600 um2 of rhigh (estimated, not drawn). It does not meet the row.

## Attempt 2: more core current, lower R1 and R2

With k = 2.34 in the scaling above, M1 to M3, M1C to M3C, M4C, M4, M5, the 25 units of M6 and M7, and M8 are widened 2.34 times at their own lengths. The rsil units of R1 and the R2 base are shortened to 85.47 um and every rhigh unit is widened to 4.68 um, with `circuits/gen_ladder.py` recomputing the trim segments for that width. M9, the cascode bias and the comparator's tail copies are unchanged, so their currents stay. The first run moved VREF at code 16 up by 2.2 mV (the contact resistance is a slightly different share of the new units) and took trim_coverage_ss_bcs to -0.11%. One rhigh unit less in the base (47 instead of 48) put code 16 back at 0.8918 V, and the figures below are from that version.

| figure | baseline | k = 2.34 | limit |
|---|---|---|---|
| output_noise (uV), tt / slow_cold / fast_hot | 69.24 / 66.05 / 74.27 | 45.33 / 43.11 / 48.82 | 50 |
| quiescent_current (uA), tt | 14.76 | 29.12 | 30 |
| startup_settling (us), tt / slow_cold / fast_hot | 8.10 / 10.11 / 6.10 | 7.63 / 9.72 / 5.62 | 100 |
| headroom (mV), tt / slow_cold / fast_hot | 153.6 / 121.0 / 126.2 | 153.8 / 121.3 / 126.2 | 100 |
| trim_step (%), tt / slow_cold / fast_hot | 0.440 / 0.463 / 0.431 | 0.437 / 0.424 / 0.426 | 0.6 |
| trim_step_split (%), tt / slow_cold / fast_hot | 0.530 / 0.492 / 0.580 | 0.528 / 0.518 / 0.574 | 0.6 |
| trim_coverage (%), tt / slow_cold / fast_hot | 6.57 / 2.23 / 1.92 | 6.52 / 2.17 / 1.86 | 0 |
| trim_coverage_ss_bcs, trim_coverage_ff_wcs (%) | 0.19, 0.98 | 0.12, 0.94 | 0 |
| trimmed_accuracy (%), tt / slow_cold / fast_hot | 1.01 / 0.63 / 1.30 | 0.97 / 0.61 / 1.25 | 3 |
| 20 mismatch samples at tt: trim coverage, trimmed accuracy (%) | 6.13 to 6.84, 0.97 to 1.15 | 6.21 to 6.79, 0.94 to 1.06 | 0, 3 |
| loop_gain_margin (dB), tt / slow_cold / fast_hot | 8.51 / 8.43 / 8.63 | 8.51 / 8.42 / 8.63 | 6 |
| psrr (dB), tt | 74.9 | 78.6 | 40 |
| search at tt: code, error (%), kick (mV) | 16, 0.16, 0.018 | 16, 0.18, 0.018 | 1.5% and 1 mV |
| search_accuracy_mismatch (%), 20 samples at tt | 0.009 to 0.701 (`make test`, extracted) | 0.018 to 0.769 | 1.5 |

The other rows were run for k = 2.34 alone and are met: line_regulation 0.0071, 0.0089 and 0.0068%, startup_final, startup_forced and (at tt) startup_slow within 0.002%, search_range_low and search_range_high both 1 at tt, and at tt brownout_loaded 0.0002%, brownout_recovery 0.0006% and brownout_deep 0.0009% with READY falling. Over the mismatch run the untrimmed error has a sigma of 0.29% against 0.45%, so the larger transistors outweigh the shorter rsil units.

The row is met at every corner with 1.2 uV to spare at fast_hot, and the supply current keeps 0.88 uA below its limit. The cost is area, which is estimated here and not drawn. The widened devices hold 4,627 um2 of gate today and would hold 10,827 um2. Taking the core's area outside R1 in proportion to its gate area, the core grows from 31,636 um2 to about 63,000 um2, while the ladder's rsil base shrinks from 6,800 to 2,900 um2 of body and its arrays from 200 to 85 um in height.

## Attempt 3: larger devices for the flicker part

At today's current, every device with a flicker share was given four times its gate area at the same W/L: M1 to M3 60/9.4 um, with M9 (30/9.4) and the comparator's two tail copies (60/9.4) following them, M4 and M5 300/2 um, and M6, M7 and M8 240/2.4 um.

| figure | baseline | attempt 3 | limit |
|---|---|---|---|
| output_noise (uV), tt / slow_cold / fast_hot | 69.24 / 66.05 / 74.27 | 60.62 / 58.52 / 64.16 | 50 |
| quiescent_current (uA), tt | 14.76 | 14.99 | 30 |
| startup_settling (us), tt / slow_cold / fast_hot | 8.10 / 10.11 / 6.10 | 10.0 / 11.3 / 8.0 | 100 |
| headroom (mV), tt / slow_cold / fast_hot | 153.6 / 121.0 / 126.2 | 154.3 / 121.6 / 88.4 (M6) | 100 |
| loop_gain_margin (dB), tt / slow_cold / fast_hot | 8.51 / 8.43 / 8.63 | 8.46 / 8.37 / 8.58 | 6 |
| VREF at code 16 (V), tt | 0.8918 | 0.8681 | |

The flicker part fell as planned (from 4.9 to 2.5 uV/rtHz at 10 Hz in the contributor runs), but the white floor stayed, and the total cannot go below the 57 uV that the floor gives. The longer M6 units lost saturation margin at fast_hot, and VREF at code 16 fell by 24 mV, which a larger R2 base would have to take back. The MOS gate area of the core grows from 5,131 to about 18,700 um2, so the core would be roughly three times its size (estimated, not drawn).

We also tried a mirror with less gm, which cuts both of its parts. M1 to M3 at 10/10 um (same gate area, W/L 1 instead of 6.4) gave 57.1, 54.2 and 61.7 uV, but the larger VSG left M1 to M3 with -3.9, 3.1 and -12.2 mV of headroom. A longer MPB (2.5/10 um) gave the mirror its VDS back, and the shortfall moved to M9 (65.6 mV at slow_cold) and M1C (41.9 mV at fast_hot). At 2.97 V the cascoded stack has no room for a mirror in strong inversion.

## Result

The best figure is attempt 2: 45.33, 43.11 and 48.82 uV at tt, slow_cold and fast_hot on the schematic, with every other row met in the runs above. The change, against the netlists of commit 4f5cfc8:

- `circuits/vref_core.sp`: w of XM1 to XM3 from 30u to 70.2u, of XM1C to XM3C from 40u to 93.6u, of XM4C from 20u to 46.8u, of XM4 and XM5 from 150u to 351u, and of XM6U1 to XM6U24, XM7 and XM8 from 120u to 280.8u, lengths unchanged, with as and ad of 0.34 um times w and ps and pd of 2 (w + 0.34 um). Every R1 rsil unit w=1u l=85.47u, every R1 rhigh unit w=4.68u l=0.75u.
- `circuits/gen_ladder.py`: RSIL_L = "85.470u", RHIGH_W = "4.680u", SEGMENT_UNIT_OHM = 219.231, RHIGH_OHM_PER_UM = 1360 / 4.640, RHIGH_CONTACTS_OHM = 38.034, BASE_RHIGH_UNITS = 47. The trim units then run from 0.620 to 0.725 um.

The margins are thin. Noise keeps 1.2 uV at fast_hot and the supply current 0.88 uA, so neither can absorb much from the layout. The change needs the core and the ladder redrawn and about twice the core's area. No extracted figure exists for it.

Combining a smaller scale with the larger mirror of attempt 3 buys current margin for more area. With k = 2 and M1 to M3 at 120/9.4 um (M9 30/9.4, tail copies 60/9.4), the noise was 45.67, 43.84 and 48.51 uV at 25.48 uA, with headroom of 153.7, 121.2 and 127.9 mV. Its start-up run at slow_cold stopped with "timestep too small" in the pad's ESD diode, and its R2 base was not recentred (trim_coverage_ss_bcs -0.07%), so it is not offered as the change.

## Decision

Attempt 2 is not taken into the product yet. It needs the core and the ladder redrawn, with the core at about twice its area, and it leaves 1.2 uV of noise and 0.88 uA of supply current in hand on the schematic, before any layout parasitics. The row is a stretch row and gates nothing. It stays in `signoff/pending` with this note as its plan, and the drawn core and ladder keep the figures of the sign-off run (68.9, 65.6 and 74.0 uV extracted).
