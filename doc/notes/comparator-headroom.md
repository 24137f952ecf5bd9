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

"Over" means the least margin of the whole bench belongs to a core device at that value. The whole-circuit search still lands within 0.24% at the three corners with the 6/2 um cascodes (extracted core and ladder). The kick on VREF at the fast_hot MSB decision rose from 0.38 to 0.56 mV (`doc/notes/search-kick.md`).
