# Calibration and the latch's reset time

The offset calibration runs the latch at one bit every two cycles, so the latch clock is low for 1 us before each calibration decision. The search clocks it once in four cycles, so it is low for 3 us. In the StrongARM latch the tail node LT floated while the clock was low. It fell from 3.3 V through the input pair into the reset drains LP and LN, slower and slower, so its voltage at the next clock edge depended on how long the clock had been low. The latch's own offset followed that starting voltage. The calibration therefore nulled the offset seen after a 1 us reset, and the search decided with the offset seen after a 3 us reset.

In the mismatch samples the latch's offset is large (about 14 mV at the preamplifier outputs in sample 1, or 2.3 mV at the input), and a shift of one eighth of it is enough to move the search's last decision across 0.35 mV. Without mismatch the latch's offset and its shift are small, which is why tt, slow_cold and fast_hot hit.

The fix is one more reset device, XMR5, a minimum hv NMOS from LT to VSS gated by CLKB like the other four reset devices. Every decision now starts with LT at 0 V, whatever the reset time and the previous decision.

## Probe of tt sample 1

We copied the run folder of tt sample 1 of `signoff sim signoff/vref.toml search --corner tt --samples 4 --out build/sim/base_tt_mm`, added the comparator's nodes to its `save` lines and a `wrdata` after the `tran`, and reran it with ngspice. It gave the same code (18, expected 17) and offset code (50) as the sign-off run. Core and ladder are extracted, the comparator is schematic. Values are taken 10 ns before each rising edge of the latch clock. AP - AN is the preamplifier's differential output, and CMP is the decision that follows.

| edge | CAL | offset code | VTEST - VREF at the gates (mV) | AP - AN (mV) | LT (V) | CMP |
|---|---|---|---|---|---|---|
| 10.5 us | high | 64 | 0 | -2.11 | 0.343 | 1 |
| 12.5 us | high | 32 | 0 | 36.53 | 0.788 | 0 |
| 14.5 us | high | 48 | 0 | 17.14 | 0.790 | 0 |
| 16.5 us | high | 56 | 0 | 7.45 | 0.791 | 1 |
| 18.5 us | high | 52 | 0 | 12.34 | 0.790 | 1 |
| 20.5 us | high | 50 | 0 | 14.70 | 0.790 | 0 |
| 22.5 us | high | 51 | 0 | 13.48 | 0.790 | 1 |
| 25.5 us | low | 50 | 7.64 | -32.30 | 0.761 | 1 |
| 29.5 us | low | 50 | -24.85 | 162.83 | 0.712 | 0 |
| 33.5 us | low | 50 | -8.64 | 66.49 | 0.712 | 0 |
| 37.5 us | low | 50 | -0.40 | 16.53 | 0.742 | 1 |
| 41.5 us | low | 50 | -4.64 | 42.20 | 0.744 | 0 |

During the calibration the latch turned at an AP - AN between 13.48 and 14.70 mV. In the search it gave CMP = 1 at 16.53 mV, so its threshold had risen by at least 1.8 mV at the preamplifier outputs, 0.3 mV at the input with the preamplifier's gain of 6.0 (from the search edges at 25.5 and 29.5 us). The 37.5 us decision is the last one near VTEST and came out wrong.

The other candidates were ruled out on the same run:

- The preamplifier's output at zero input is the same in both modes. At offset code 50 it was 14.70 mV with CAL high, and the five search edges give 13.6 to 14.6 mV after the input times the gain is taken off.
- AP - AN moved by less than 0.01 mV in the last 200 ns before every calibration edge, so the trim and the preamplifier had settled within the calibration's one cycle.
- PG stayed within 0.04 mV of 2.4614 V from the first calibration edge to the last search edge.
- With CAL high, GP followed VREF within 0.5 uV, so the CAL switches leave no charge on the gates at the decisions.
- The common mode at the latch inputs (AP near 0.370 V) was the same in both modes.

The run alone does not separate the reset time from the previous decision. Both change LT at the next edge, and with a tail that starts at 0 V neither can.

## Fix and results

Runs of `signoff sim signoff/vref.toml search --corner X --samples N --out build/sim/NAME` with the core and the ladder extracted and the comparator from its schematic. Codes are 5-bit trim codes and offset codes 7-bit comparator trim codes. Residuals and kicks are in mV.

The test of the fix itself was a copy of the sample 1 and sample 3 run folders with XMR5 added to the comparator in `cells.spice`. XMR5 follows XMR4 in the netlist, so the mismatch draws of the pair, the trim and the latch are unchanged. Sample 1 gave code 17 with offset code 53 and sample 3 gave code 17 with offset code 74.

| run | code | expected_code | code_miss | residual_mv | offset_code | kick_mv |
|---|---|---|---|---|---|---|
| base_tt_mm, tt | 16 | 16 | 0 | -0.386 | 62 | 0.044 |
| base_tt_mm, sample 1 | 18 | 17 | 1 | 0.422 | 50 | 0.050 |
| base_tt_mm, sample 2 | 17 | 17 | 0 | -0.478 | 55 | 0.050 |
| base_tt_mm, sample 3 | 18 | 17 | 1 | 0.289 | 81 | 0.049 |
| base_tt_mm, sample 4 | 16 | 16 | 0 | -0.333 | 69 | 0.051 |
| fix_tt_mm, tt | 16 | 16 | 0 | -0.386 | 63 | 0.043 |
| fix_tt_mm, sample 1 | 17 | 17 | 0 | -0.444 | 53 | 0.049 |
| fix_tt_mm, sample 2 | 17 | 17 | 0 | -0.478 | 54 | 0.050 |
| fix_tt_mm, sample 3 | 17 | 17 | 0 | -0.310 | 74 | 0.049 |
| fix_tt_mm, sample 4 | 16 | 16 | 0 | -0.333 | 68 | 0.051 |
| fix_slow_cold, slow_cold | 8 | 8 | 0 | -0.307 | 63 | 0.050 |
| fix_fast_hot, fast_hot | 27 | 27 | 0 | -0.370 | 59 | 0.044 |

With the fix the calibration moves the trim by 11 and 10 codes at samples 1 and 3 instead of 14 and 17, and every run returns the expected code. The kick stays near 0.05 mV against the limit of 1 mV. The offset trim, headroom and idle-current benches hold the latch clock low or take the preamplifier in DC, where LT only moves from a floating node to VSS, so we did not rerun them.

## Attempts that failed

A comparator block bench with a core stand-in diode and the mismatch libraries at seed 1 was meant to measure the latch threshold after either decision and after either reset time. Its monotonic ramp over 6 mV never crossed that seed's threshold, and its finer run with ±20 mV presets between the tests stopped with 'timestep too small' at the mirror gate. We dropped it and kept to the whole-circuit runs.

## Open

- The fast_hot mismatch samples that missed by one code before the fix are not yet rerun.
- Without mismatch the calibration ends at offset code 59 at fast_hot, against 63 at tt and slow_cold.
- The latch's own offset reaches 2.3 mV at the input in sample 1. The calibration covers it, but a latch whose regeneration devices are referred to the input with more gain would leave less to calibrate.

With the fix, CI's 20 samples at tt all returned the expected code (`signoff sim signoff/vref.toml search --corner tt --samples 20` on commit 1abba4d, outside CI): offset codes 40 to 90, residual -0.478 to -0.231 mV, error 0.155 to 0.232%.
