# What sets the kick on VREF during the search

search_kick read 0.468 mV at fast_hot in the first CI run, against 1 mV, and 0.035 mV at tt. We reran the fast_hot search (schematic) with the comparator's inner nodes saved and took, for each of the five comparator decisions, the rise of VREF after the clock edge and the steps of the preamplifier nodes:

| decision | VREF - VTEST before | VREF up | preamplifier output step | VREF-side pair drain step |
|---|---|---|---|---|
| 1 (MSB) | -40.5 mV | 0.377 mV | 0.238 V | 24.3 mV |
| 2 | -13.5 mV | 0.161 mV | 0.229 V | 12.0 mV |
| 3 | -0.1 mV | 0.102 mV | 0.222 V | 7.5 mV |
| 4 | -6.8 mV | 0.129 mV | 0.226 V | 9.5 mV |
| 5 | -3.4 mV | 0.116 mV | 0.225 V | 8.5 mV |

The kick peaks about 60 ns after the edge. When the latch tail turns on, its input pair draws charge from the preamplifier outputs, which step by about 0.23 V. The narrow preamplifier cascode passes part of that step to the drain of the input device on the VREF side, and the drain-gate capacitance of that 120 um device couples it onto VREF, which sits behind the ladder's 100 to 180 kOhm. The cascode shields less when its side of the pair carries less current, so the kick grows with the input imbalance and is largest at the MSB decision. At fast_hot the untrimmed code 16 lies 4.5% below the tester voltage, so the MSB decision sees 40 mV of imbalance, where at tt it sees almost none.

The decisions that set the result are the last ones, where VREF and VTEST are within a step, and there the kick is 0.10 to 0.13 mV. A kick at the MSB decision cannot change that decision, because it is about a hundred times smaller than the input difference, and VREF has settled again long before the next trial tap is driven. The row stays as it is. The crossings, whose process corners reach a larger untrimmed error than fast_hot, then found 1.26 mV with ff transistors and wcs resistors, once the preamplifier cascodes had been widened for headroom. There the input pair neared triode at the MSB decision, where its drain-gate capacitance is largest. Lower preamplifier loads mended both (`doc/notes/comparator-headroom.md`): 0.47 mV at that crossing and 0.06 mV at fast_hot. The figures of every crossing are in `doc/crossings.md`.
