# The trim step grows past 0.6% when rsil and rhigh move apart

The kit's resistor corners move every resistor together (res_bcs and res_wcs set rhigh to 1020 or 1700 Ohm a square and rsil to 6.02 or 7.98), but the two materials come from different process steps. The codes bench prints the sheet values it ran with, and the rows trim_step_split, trim_monotonic_split and trim_coverage_split run it with the two set apart.

Runs of `signoff sim signoff/vref.toml codes --samples 0 --at rsh_rhigh=... --at rsh_rsil=...` on the schematic:

| corner | rhigh, rsil (Ohm a square) | step max | step min | VREF code 0 / 31 | cover margin |
|---|---|---|---|---|---|
| tt | 1360, 7 (kit typical) | 0.528% | 0.456% | 0.8223 / 0.9569 V | 7.52% |
| tt | 1700, 6.02 | 0.641% | 0.538% | 0.8221 / 0.9855 V | 7.63% |
| tt | 1020, 7.98 | 0.415% | 0.369% | 0.8224 / 0.9282 V | 4.29% |
| slow_cold | 1700, 7.98 (kit wcs) | 0.506% | 0.401% | 0.8600 / 0.9918 V | (-40 C, not the coverage condition) |
| slow_cold | 1700, 6.02 | 0.562% | 0.481% | 0.8651 / 1.0157 V | (-40 C, not the coverage condition) |
| fast_hot | 1700, 6.02 | 0.702% | 0.583% | 0.7698 / 0.9385 V | (125 C, not the coverage condition) |
| fast_hot | 1020, 7.98 | 0.423% | 0.376% | 0.7652 / 0.8658 V | (125 C, not the coverage condition) |

Cause. The step is I x Rseg = n VT ln(24) x Rseg / R1. With Rseg of rhigh and R1 a share s of rsil, the step's TC is about 1/T + s (TCrhigh - TCrsil) = 3300 - 5400 s ppm/K, flat at s = 0.6, and its split sensitivity is s (d_rhigh - d_rsil), 0.6 x (25% + 14%) = 23% at the kit's limits. Adding rppd to R1 or rsil to the segments gives the same product: a flat step needs a TC difference of about -3300 ppm/K between Rseg and R1, and the kit's three poly resistors carry that difference only together with their independent process spreads. Lowering s to 0.5 gives a worst factor of about 1.27 (split 1.20, heat 1.06), and raising it to 0.7 about 1.31 (cold), against 1.24 at 0.6. At fast_hot the step also grows because VREF at code 0 falls to 0.770 V at 125 C.

What would close it. At s = 0.6, the fast_hot split figure falls below 0.6% only with a nominal maximum near 0.45% at tt, a span of about 13% against the 15% that the untrimmed spread takes (process 4%, mismatch 2.5%, and the split moves code 16 by -1.7% to +1.6%). Segments that grow geometrically with the code, so that every step is the same share of VREF, take about 7% off the largest step for the same span, but they make VREF(k) a table of taps.

## Attempt 1: shorter segment units, base recentred

We kept the segments uniform and scaled the step instead. Each segment unit is now an rhigh unit of w = 2 um and l = 0.6 um (505 Ohm at tt against 611 Ohm for the base and R1 unit, both with their contact resistance), so every step is 0.83 times its old size and the span shrinks from 15.1% to 12.5%. The shorter steps lowered code 16 by 12 mV, so the R2 base grew from 32 rsil and 48 rhigh units to 34 and 49, which puts code 16 back at 0.8916 V. The base's rsil share by resistance moves from 60.8% to 61.7% of R1's, a small first-order TC that the trim rows absorb.

Runs of `signoff sim signoff/vref.toml codes` and `trim` (schematic, `--samples 0`, and `--samples 20` for the mismatch run at tt):

| corner | sheets (Ohm a square) | step max | step min | trim coverage | trimmed accuracy |
|---|---|---|---|---|---|
| tt | kit typical | 0.430% | 0.381% | 6.23% | 1.02% |
| tt | rhigh 1700, rsil 6.02 | 0.520% | 0.450% | | |
| tt | rhigh 1020, rsil 7.98 | | | 3.76% (codes) | |
| slow_cold | kit wcs | 0.402% | 0.354% | 1.92% | 0.65% |
| slow_cold | rhigh 1700, rsil 6.02 | 0.491% | 0.400% | | |
| fast_hot | kit bcs | 0.421% | 0.375% | 1.25% | 1.30% |
| fast_hot | rhigh 1700, rsil 6.02 | 0.565% | 0.486% | | |
| tt, 20 mismatch samples | kit typical | | | 5.40 to 6.40% | 0.98 to 1.15% |

trim_step_split is met at every corner (0.565% at fast_hot). The cost is coverage: 1.25% is left at fast_hot and 1.92% at slow_cold, against 2.25% and 3.25% before, and the worst trimmed accuracy rose from 0.95% to 1.30% because the shorter units carry a larger share of contact resistance, whose TC differs from the rhigh body's. The crossings of the resistors against the transistors are recorded in `doc/crossings.md`.

Attempt 1 did not hold at the crossings of the resistors against the transistors. With the core and the ladder extracted, trim coverage with ff transistors and wcs resistors was -0.18%, and with ss transistors and bcs resistors 0.25% (`signoff sim benches/dev/crossings.toml trim`), so a fast part with high-ohmic resistors could not be trimmed to the chosen VREF.

## Attempt 2: graded segments

Both units of segment k are now 1.00441^k times the resistance of segment 0 (unit lengths from 0.610 to 0.715 um on the 5 nm grid, `circuits/gen_ladder.py`), so every step is the same share of VREF: at tt the steps run from 0.438% to 0.441% instead of 0.381% to 0.430%. For the same largest step the span grows by the 7% that the uniform segments wasted at the top codes, and the mean step was raised 9%, which brings the split step at fast_hot to 0.581%. The base lost one rhigh unit (34 rsil and 48 rhigh) to centre the crossings. The layout draws each trim unit at its own length from `layout/vref_ladder_sizes.tcl`, which the generator writes with the netlist; the lengths of the extracted units equal the schematic's, unit by unit.

From `make test` on commit 2c1ccf1 (core and ladder extracted) and `make crossings`:

| case | step max | step min | trim coverage | trimmed accuracy |
|---|---|---|---|---|
| tt | 0.441% | 0.438% | 6.63% | 1.01% |
| tt, rhigh 1700, rsil 6.02 | 0.532% | 0.520% | | |
| tt, rhigh 1020, rsil 7.98 | | | 3.94% (codes) | |
| slow_cold | 0.477% | 0.354% | 2.60% | 0.65% |
| slow_cold, rhigh 1700, rsil 6.02 | 0.514% | 0.418% | | |
| fast_hot | 0.432% | 0.427% | 1.57% | 1.30% |
| fast_hot, rhigh 1700, rsil 6.02 | 0.581% | 0.562% | | |
| ss with bcs resistors (project row trim_coverage_ss_bcs) | | | 0.56% | |
| ff with wcs resistors (project row trim_coverage_ff_wcs) | | | 0.63% | |
| tt, 20 mismatch samples | | | 5.75 to 6.99% | 0.95 to 1.15% |

Every step, split and coverage row is met, at the corners, at the crossings and over the mismatch run. The margins are thin in two places: the split step at fast_hot keeps 0.019% below 0.6%, and the crossings of the resistors against the transistors keep about 0.6% of coverage, less than the 0.9% that the mismatch run takes off at tt (6.63% nominal, 5.75% worst). A part at those crossings with a three-sigma mismatch could fall outside the codes, which RANGE reports at the tester. VREF(k) is now a table of taps; the model must take the tap resistances from the ladder's netlist.
