# Preamplifier input pair out of headroom at fast_hot

The first run of the headroom bench at fast_hot, with the supply at 2.97 V, gave the preamplifier input pair only 38 mV of VDS - VDSsat, against the plan's 100 mV. With the tester voltage following VREF, so that the pair sits balanced as at the last decisions of a search, it still had 46 mV at tap 0, the lowest common mode that a search compares (0.80 V at fast_hot). The supply does not enter: the pair's source sits one VSG above the input, and its drains sit one VSG of the cascodes above ground, because the cascode gates are at VSS. At ff and 125 C the pair's VSG shrinks more than the cascodes' does, and the narrow cascodes (3/2 um) ran at a VDSsat of 0.43 V.

Fix: cascodes of 6/2 um. Their VSG drops, so the pair drains move down, and their own VDSsat drops with it. Headroom bench (schematic, taps 0 and 62, VTEST = VREF, 2.97 V), least margin of the preamplifier:

| cascode W/L | slow_cold | fast_hot |
|---|---|---|
| 3/2 um (before) | over 121 mV | 46 mV (input pair) |
| 6/2 um | over 121 mV | over 126 mV |
| 12/2 um | over 121 mV | 64 mV (cascode) |
| 12/1 um | over 121 mV | -3 mV (cascode) |
| 24/2 um | over 121 mV | 8 mV (cascode) |

"Over" means the least margin of the whole bench belongs to a core device at that value. The whole-circuit search still landed within 0.24% at the three corners with the 6/2 um cascodes (extracted core and ladder), but the kick on VREF at the fast_hot MSB decision rose from 0.38 to 0.56 mV.

The crossings then showed the other side of the same budget. With ff transistors at 125 C and wcs resistors, the 148 kOhm loads put the preamplifier outputs so high that the 6/2 um cascodes kept only 9 mV, and the search kick reached 1.26 mV against the 1 mV row. The loads are now 104 kOhm (rhigh, 70 um), which lowers the outputs by about 0.15 V at tt and the preamplifier gain from 10 to 7. The latch pair's 1.1 mV sigma is then 0.16 mV at the input, beside the input pair's 0.6 mV.

| loads | ff, 125 C, wcs resistors: least preamplifier margin | search kick there | search kick at fast_hot |
|---|---|---|---|
| 148 kOhm | 9 mV (cascode) | 1.26 mV | 0.56 mV |
| 104 kOhm | 168 mV (cascode) | 0.47 mV | 0.06 mV |

Runs: `signoff sim` of `headroom` and `search` with `benches/dev/crossings.toml` and the comparator variant, extracted core and ladder.

The lower gain has a cost. The latch's offset is divided by less, and the latch pair, whose gates now sit lower, runs at a larger overdrive. Over the 20 mismatch samples of `search` the worst error rose to 0.70% (`make test` on commit 2c1ccf1; the first landing's worst was 0.38%), still within the 1.5% row. Sample 18 shows it: with the same mismatch draw, the search picks code 17 (0.70%) with 104 kOhm loads and code 16 (0.25%) with 148 kOhm loads, so the comparator's offset there is more than half a step. A 126 kOhm load keeps only 89 mV of cascode margin with ff transistors and wcs resistors, so no load value gives both the gain of 10 and the 100 mV of headroom; a larger gain at low output voltage would need a different preamplifier load, such as a current-source load with common-mode feedback.
