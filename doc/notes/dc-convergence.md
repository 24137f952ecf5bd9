# Operating points that hang in gmin stepping

An `.op` of the core before a transient, and 32 separate `.op` runs of the whole circuit for the codes, fell into gmin stepping. At slow_cold one operating point took 625 s. The current-fed resistor string of the r3_cmc model also failed with "greater than vmax" from a cold start.

Fix: DC benches sweep instead of restarting. The `codes` and `trim` benches sweep a tap-index source (`Vtap`) that the bench decodes into the logic levels, so each code starts from the last. The whole-circuit `codes` run dropped from 190 s to 7 s at tt.

A second cause appeared at slow_cold: Newton landed the idle SR latch of the comparator on its metastable point, and gmin stepping then failed. `benches/lib/nodeset.sp` gives every whole-circuit operating point a starting point with the core conducting and the SR latch on one side; the DC benches include it.

The start-up benches first took their conducting reference from a DC sweep of VDD up from 0 V. With VDDL off in that sweep, the level-shifter latches had no defined state at low VDD and could end on a half-step tap, so the reference was not the code-16 value. They now take it from an operating point with the nodeset and with VDDL at its DC value, so the logic levels hold tap 32; the transient then starts with VDDL off (`PWL(0 0 1 0)`).

At slow_cold the codes sweep still fell into gmin stepping at every code and failed at code 30 (singular matrix at inner tree nodes), and the trim bench's temperature sweeps ran for over 9 minutes. Inner tree nodes between two open switches hang on leakage alone, which is near singular at -40 C, and latches that flip between sweep points need more than 50 Newton iterations. `benches/lib/nodeset.sp` now raises the Newton limits (`itl1=300 itl2=200`), and the DC sweep benches (`codes`, `line`, `trim`) also include `benches/lib/dc_sweep.sp` (now `benches/lib/shunt.sp`), which puts 1 TOhm from every node to ground (`rshunt=1e12`). The slow_cold codes run now takes about 26 s, and VREF moves by 30 uV at tt.

rshunt was first set for every bench that takes the nodeset. In the whole CI run that followed, the transients of `startup` at fast_hot and `startup_slow` at slow_cold then stopped with "timestep too small" at the pad's ESD diodes, so it is kept to the DC sweeps. The operating point of `startup_forced` at slow_cold still converges only through ngspice's transient fallback (a note of `signoff run`); its conducting VREF, 0.92805 V, is the same as that of `startup` and `startup_slow` at that corner.
