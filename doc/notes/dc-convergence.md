# Operating points that hang in gmin stepping

An `.op` of the core before a transient, and 32 separate `.op` runs of the whole circuit for the codes, fell into gmin stepping. At slow_cold one operating point took 625 s. The current-fed resistor string of the r3_cmc model also failed with "greater than vmax" from a cold start.

Fix: DC benches sweep instead of restarting. The `codes` and `trim` benches sweep a tap-index source (`Vtap`) that the bench decodes into the logic levels, so each code starts from the last, and the start-up benches take their conducting reference from a DC sweep of VDD up from 0 V. The whole-circuit `codes` run dropped from 190 s to 7 s at tt.
