# The ladder's wires undid its graded steps

In the first drawn ladder each trim segment was two units in mirrored slots, and the two units were joined by nested Metal2 tracks 0.2 um wide and up to about 150 um long. Those tracks were in series with the reference current. signoff's extraction of the whole circuit is capacitance only, so no row saw them. Magic's extraction with resistance gave 1219 Ohm for the code 0 to 1 step against 1024 Ohm drawn, and the extra fell to 21 Ohm at step 30. That undid the 0.44% a code grading of the segments: at fast_hot trim_step read 0.555% and trim_step_split 0.684%, and the half-step tap of segment 0 sat at 38% of its step.

Fix: the ladder is two mirrored strings of narrow units in parallel. Neighbouring units of one string are joined at their pads, so the reference current never leaves the row, and the Metal2 tracks between the strings tie each tap to its mirror and carry only the small difference of the two strings. Each half tap lies between the two equal units of its segment, so it sits at the middle of the segment's resistance.

The ladder's own configuration (`signoff/vref_ladder.toml`) now extracts it with wire resistance (`parasitics = "rc"`) and holds the step rows at every corner. Its first bench was the whole-circuit `codes` deck. On the rc netlist every DC point at slow_cold needed gmin stepping through the level shifters' and the comparator's latches, and one corner ran for over 14 minutes. The configuration now uses `benches/ladder_codes.sp`: the core, start-up and ladder with the tap selects from ideal sources at the level shifters' output levels. It runs all three corners and the split in 85 s. The whole-circuit benches of `signoff/vref.toml` keep the capacitance-only netlist of the ladder.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ladder_step (%) | at most 0.6 | 0.4443 | 0.4278 | 0.4457 |
| ladder_monotonic (%) | at least 0 | 0.4320 | 0.3986 | 0.4150 |
| ladder_step_split (%), rhigh 1700, rsil 6.02 | at most 0.6 | 0.5353 | 0.4854 | 0.5810 |

From the extracted layout with wire resistance, `signoff run signoff/vref_ladder.toml`.
