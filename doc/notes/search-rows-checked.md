# Do the search and supply rows catch what they guard?

The whole-circuit `search` bench places VTEST 0.35 mV to one side of the half tap nearest the chosen VREF and judges the calibrated search by search_nearest (code_miss, at most 0) and search_residual (residual_mv, at most 0.7 mV), each also over the 20 mismatch samples. The `iq_reset` bench resets the trim logic in the middle of a calibration and judges the added supply current by iq_after_reset (added_ua, at most 0.3 uA at tt). We broke each guarded function in a patched copy of main at commit f2bc5f0 and ran the rows, and we ran the search over the mismatch samples at fast_hot on main itself.

Commit f2bc5f0 predates the reset of the latch's tail (`doc/notes/calibration-mismatch.md`), which these runs led to, and its VTEST went above the half tap at even half taps and below it at odd ones. After the tail reset CI's 20 samples at tt all return the nearest code. The fast_hot mismatch run below was not repeated with the tail reset, so its misses inside the trim's range describe the comparator before it; the two samples whose offset lies beyond the trim's range (6 and 9) raise RANGE and would be rejected with or without it.

Every figure below is from `signoff sim signoff/vref.toml BENCH --corner X --samples N --out build/sim/NAME`, run in the copy named. The core and the ladder are extracted (C only, coupling lumped to ground), and the start-up, the level shifters and the comparator are schematic. No run failed. Residuals are in mV, codes are 5-bit trim codes and offset codes 7-bit comparator trim codes.

## Calibration without effect

In the copy's `rtl/vref_trim.sv` the offset register takes 64 at the end of the calibration instead of the calibrated code (`offset <= 7'd64;` in place of `offset <= ofs_decided;`). The calibration still runs and its seven clock edges are unchanged, but the search runs at offset code 64.

| run (copy without calibration) | code | expected_code | code_miss | residual_mv | offset_code |
|---|---|---|---|---|---|
| search_tt, tt | 17 | 17 | 0 | -0.314 | 64 |
| search_slow_cold, slow_cold | 7 | 7 | 0 | -0.367 | 64 |
| search_fast_hot, fast_hot | 27 | 27 | 0 | -0.370 | 64 |
| search_tt_mm, tt sample 1 | 18 | 17 | 1 | 0.422 | 64 |
| search_tt_mm, tt sample 2 | 18 | 17 | 1 | 0.456 | 64 |
| search_tt_mm, tt sample 3 | 17 | 17 | 0 | -0.310 | 64 |
| search_tt_mm, tt sample 4 | 15 | 15 | 0 | -0.347 | 64 |

Without mismatch the comparator has almost no offset, so the search finds the nearest code at every corner with or without the calibration, and neither row can miss there. Over the mismatch samples search_nearest_mismatch misses at samples 1 and 2. search_residual_mismatch does not miss.

For comparison, the same four samples on unpatched main (run search_tt_mm in the worktree):

| run (main) | code | expected_code | code_miss | residual_mv | offset_code |
|---|---|---|---|---|---|
| tt | 17 | 17 | 0 | -0.314 | 62 |
| tt sample 1 | 18 | 17 | 1 | 0.422 | 50 |
| tt sample 2 | 17 | 17 | 0 | -0.478 | 55 |
| tt sample 3 | 18 | 17 | 1 | 0.289 | 81 |
| tt sample 4 | 15 | 15 | 0 | -0.347 | 69 |

Main misses search_nearest_mismatch at tt as well, at samples 1 and 3. The calibration mends sample 2 but makes sample 3 miss, which it hits without the calibration. So the row tells a search without calibration apart from main only sample by sample, and main does not meet it.

## Comparator left enabled after a reset

In the copy's `rtl/vref_trim.sv` the idle clears of EN and the latch clock are gated by a held code again, as they were before commit f8e5e64 (for example at 14862cd).

```
en_clr  <= ready_sync && !searching && have_code;
clk_clr <= ready_sync && searching && (phase != 2'd2) || (ready_sync && !searching && have_code);
```

| run iq_reset_tt, tt | after_reset_ua | idle_ua | added_ua | en_high | iq_after_reset |
|---|---|---|---|---|---|
| copy with the old drive | 21.988 | 14.748 | 7.240 | 1 | missed |
| main | 14.748 | 14.747 | 0.0002 | 0 | met |

The row catches the comparator left on by a wide margin.

## Mismatch samples at fast_hot on main

Run search_fh_mm, `--corner fast_hot --samples 20 -j 2`, in the unpatched worktree:

| run | code | expected_code | code_miss | residual_mv | kick_mv | error_pct | offset_code | settle_done_us |
|---|---|---|---|---|---|---|---|---|
| fast_hot | 27 | 27 | 0 | -0.370 | 0.038 | 0.224 | 59 | 3.03 |
| sample 1 | 27 | 27 | 0 | -0.318 | 0.031 | 0.244 | 20 | 3.06 |
| sample 2 | 27 | 27 | 0 | -0.446 | 0.039 | 0.228 | 53 | 3.05 |
| sample 3 | 27 | 27 | 0 | -0.388 | 0.050 | 0.233 | 117 | 3.06 |
| sample 4 | 27 | 27 | 0 | -0.377 | 0.042 | 0.129 | 81 | 3.05 |
| sample 5 | 27 | 27 | 0 | -0.236 | 0.048 | 0.251 | 106 | 3.05 |
| sample 6 | 30 | 27 | 3 | 8.443 | 0.030 | 1.123 | 0 | 3.07 |
| sample 7 | 27 | 27 | 0 | -0.304 | 0.041 | 0.140 | 82 | 3.05 |
| sample 8 | 26 | 27 | 1 | 0.368 | 0.031 | 0.314 | 21 | 3.06 |
| sample 9 | 26 | 29 | 3 | 8.210 | 0.053 | 1.191 | 127 | 3.04 |
| sample 10 | 27 | 27 | 0 | -0.274 | 0.033 | 0.239 | 21 | 3.04 |
| sample 11 | 27 | 27 | 0 | -0.296 | 0.040 | 0.247 | 74 | 3.05 |
| sample 12 | 26 | 27 | 1 | 0.334 | 0.044 | 0.309 | 117 | 3.05 |
| sample 13 | 25 | 25 | 0 | -0.417 | 0.033 | 0.129 | 58 | 3.05 |
| sample 14 | 27 | 27 | 0 | -0.412 | 0.047 | 0.127 | 106 | 3.05 |
| sample 15 | 25 | 25 | 0 | -0.363 | 0.036 | 0.233 | 85 | 3.04 |
| sample 16 | 27 | 27 | 0 | -0.344 | 0.030 | 0.241 | 9 | 3.06 |
| sample 17 | 23 | 23 | 0 | -0.382 | 0.038 | 0.236 | 93 | 3.03 |
| sample 18 | 25 | 25 | 0 | -0.331 | 0.032 | 0.227 | 55 | 3.04 |
| sample 19 | 26 | 27 | 1 | 0.322 | 0.045 | 0.307 | 106 | 3.05 |
| sample 20 | 27 | 27 | 0 | -0.379 | 0.051 | 0.224 | 117 | 3.04 |

All 21 runs gave figures. search_nearest_mismatch misses at samples 6, 8, 9, 12 and 19, and search_residual_mismatch at samples 6 and 9. In samples 6 and 9 the calibration ended at offset code 0 or 127 and the search ended with RANGE high, so the part would be rejected. Samples 8, 12 and 19 end one code low with RANGE low and offset codes well inside the range.

## Findings

- search_residual cannot see a miss of one code. With VTEST 0.35 mV beyond the half tap, such a result reads about +0.35 mV (0.29 to 0.46 mV in these runs), under the 0.7 mV limit. It misses only for two codes or more, so search_nearest is the row that guards the nearest code.
- Main misses search_nearest_mismatch at tt (samples 1 and 3 of the first four) and at fast_hot (five of 20). A calibrated offset code well inside the range does not give the nearest code, which suggests that the offset nulled with CAL high differs from the one the search sees. We did not look for the cause.
- At fast_hot two of the 20 samples need more offset trim than the 7-bit trim gives.
- search_accuracy_mismatch (at most 1.5%) passes every run above, including three-code misses at 1.19%.
