# Extracted netlists made the search four times slower

The first extracted core and ladder came out of Magic with their coupling capacitance: 365 capacitors in the core and 2,869 in the ladder, about 1,000 of them between tap nodes where the Metal3 tap wires cross the nested Metal2 tracks. The whole-circuit `search` at slow_cold took 162 s on the schematic. With the extracted core alone it took 324 s, and with both blocks extracted it had not finished after 15.7 CPU minutes.

We split the cost on the first 25 us of that run with the extracted core (ngspice `rusage`, one thread each):

| core netlist | analysis time | time points |
|---|---|---|
| schematic | 68 s | 8,898 |
| extracted, as Magic writes it | 173 s | 9,035 |
| extracted, 50 dummies removed | 172 s | 9,033 |
| extracted, coupling capacitors removed, capacitors to ground kept | 104 s | 8,966 |
| extracted, every capacitor removed | 96 s | 8,977 |

The number of time points hardly moved. The coupling capacitors add off-diagonal terms that make every matrix solve dearer, and the dummies cost nothing worth keeping out.

Fix: `make extracted` takes signoff's extraction of each drawn block and lumps every coupling capacitor to ground at both of its ends (`layout/ground_coupling.py`), and `signoff/vref.toml` simulates that netlist (`extracted` key of each drawn cell). Each net keeps all the capacitance that touches it, as if its neighbours were quiet. The DC rows do not see capacitance at all. The blocks' own configurations, `signoff/vref_core.toml` and `signoff/vref_ladder.toml`, simulate Magic's netlist with its coupling. The same search with both blocks extracted and grounded took 207 s at slow_cold.
